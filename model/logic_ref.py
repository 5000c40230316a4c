"""Cycle-accurate Python reference of Dabrel's logic (rtl/rx_logic.sv), one word cycle at a time.

It follows the RTL's word-clock domain register for register, with the same word-cycle latencies, so that the
cocotb bench can compare the two word by word and the model's bring-ups can run the training code against it.

Use:
    ref = LogicRef()                 # reset state
    ref.word(d_word, e_word)         # one word-clock edge consuming the registered 32-bit words (bit 0 earliest)
    ref.reg_write(addr, value)       # a register access served at the current word cycle (see below)
    ref.word(d, e, write=(a, v))     # a word edge at which the RTL also serves a write (the cocotb bench)
    ref.reg_read(addr) -> value
    ref.boost, ref.dlev, ref.trims (D0, D1, E0, E1), ref.cal, ref.pi_code, ref.cdr_int   (after each word)

Timing, as in the RTL: the word that rx_capture registers at word edge n is consumed at edge n + 1, where the loop,
dlev, the searches, the checker and the sequencer all take their new values; `word()` is that edge. A register
access is served at a word edge too: a read returns the values from before that edge, a write overrides what the
logic computed at that edge, and whether it is refused (ACC_ERR) is judged on the state from before the edge. So for
an access at the same edge as a word: `reg_read` before `word()`, and a write through `word(d, e, write=(a, v))`;
a lone `reg_write` is a write at an edge with no other change. Each access costs the host T_ACCESS_NS
(model/regmap.py) of time, which the caller accounts for.

Equations (F = CDR_INT_FRAC fractional bits; d, e as bits, +-1 where said):
    vote  = sum_k [d_k=1] e_k d_(k-1) - [d_(k-1)=1] e_(k-1) d_k  (+ bias in step 3),   pd = sign(vote)
    int'  = clamp(int + pd 2^(F-ki), +-CDR_INT_LIM);   phase' = phase + clamp(pd 2^F + int', +-2^F)   (mod 64 2^F)
    dlev' = dlev + sign(sum over 4 words of [d_k=1] e_k),  0..255 (8 bits)
    h1    = sum over a window of [d_k=1] e_k d_(k-1)        (boost search: step boost while sign(h1) holds)
    errors = popcount(d ^ pred) (32 for a flat word);   pred' = next(d if errors > 8 else pred)
"""
try:
    from model import regmap as R
except ImportError:      # model/ itself on the path
    import regmap as R

F = R.CDR_INT_FRAC
LIM = R.CDR_INT_LIM
RESYNC_ERRORS = 8          # the checker re-seeds from a word with more errors than this
PHASE_BITS = 6 + F
PHASE_MOD = 1 << PHASE_BITS
HALF = 1 << (F - 1)
M32 = 0xFFFFFFFF


def _signed16(v):
    v &= 0xFFFF
    return v - 0x10000 if v & 0x8000 else v


def _sign(x):
    return (x > 0) - (x < 0)


def vote(d, e, d_last, e_last, bias=0):
    """Mueller-Muller vote of one word; d_last, e_last are the previous word's bit 31."""
    dp = ((d << 1) | d_last) & M32
    ep = ((e << 1) | e_last) & M32
    t1_pos = d & ~(e ^ dp) & M32
    t1_neg = d & (e ^ dp)
    t2_pos = dp & ~(ep ^ d) & M32
    t2_neg = dp & (ep ^ d)
    return (t1_pos.bit_count() + t2_neg.bit_count()) - (t1_neg.bit_count() + t2_pos.bit_count()) + bias


def h1_vote(d, e, d_last):
    """Sum over the word of [d_k = 1] e_k d_(k-1) (+-1 each): the sign of the first post-cursor."""
    dp = ((d << 1) | d_last) & M32
    return (d & ~(e ^ dp) & M32).bit_count() - (d & (e ^ dp)).bit_count()


def prbs_next_word(d, prbs31):
    """The 32 bits that follow word d in PRBS7 (x^7 + x^6 + 1) or PRBS31 (x^31 + x^28 + 1), bit 0 earliest."""
    n, tap = (31, 28) if prbs31 else (7, 6)
    hist = [(d >> k) & 1 for k in range(32)]
    out = 0
    for k in range(32):
        bit = hist[-n] ^ hist[-tap]
        hist.append(bit)
        out |= bit << k
    return out


class LogicRef:
    def __init__(self):
        self.reset()

    # ---------------------------------------------------------------- state
    def reset(self):
        self.regs = dict(R.RESET)
        self.phase = HALF                       # code 0 and a half
        self.integ = 0
        self.d_last = self.e_last = 0
        self.dl_acc = self.dl_cnt = 0           # dlev adaptation window
        self.pred = 0                           # checker's prediction of the next word
        self.err_cnt = self.run_cnt = 0
        self.busy = self.done = self.fail = self.locked = 0
        self.boost_end = self.lost = 0
        self._pre = (0, 0)                      # locked, boost_end before the edge being served
        self.cause = self.step = 0
        self.causes = 0
        self.loop_on = self.dlev_on = 0
        self.tcnt = 0
        # step 1: offset search
        self.c_phase = self.c_cnt = 0
        self.c_acc = [0, 0, 0, 0]
        self.c_m = [0, 0, 0, 0]
        self.c_notq = [0, 0, 0, 0]
        self.c_mag = [0, 0, 0, 0]
        # step 2: settling window
        self.w_cnt = self.w_valid = 0
        self.w_dmin, self.w_dmax, self.w_imin, self.w_imax = R.DLEV_MAX, 0, 32767, -32768
        self.w_valid_ok = 0
        # step 3: boost search
        self.b_cnt = self.b_acc = self.b_dir = 0
        self.b_first = 0
        self.wtime = 0
        self.wtime_hi = 0
        self.acc_err = 0

    # attributes of the contract
    @property
    def boost(self):
        return self.regs[R.BOOST]

    @property
    def dlev(self):
        return self.regs[R.DLEV]

    @property
    def trims(self):
        return [self.regs[R.TRIM_D0], self.regs[R.TRIM_D1], self.regs[R.TRIM_E0], self.regs[R.TRIM_E1]]

    @property
    def cal(self):
        return int(self.busy == 1 and self.step == 1)

    @property
    def pi_code(self):
        return self.phase >> F

    @property
    def cdr_int(self):
        return self.integ

    @property
    def status(self):
        return (self.busy | self.done << 1 | self.fail << 2 | self.cause << 3 | self.step << 7 |
                self.locked << 10 | self.boost_end << 11 | self.lost << 12)

    # ---------------------------------------------------------------- derived controls
    def _ctrl(self, bit):
        return int(bool(self.regs[R.CTRL] & bit))

    def _step1_busy(self):
        return self.busy and self.step == 1

    def loop_running(self):
        return (self._ctrl(R.CTRL_RUN) and not self._step1_busy() and
                (self._ctrl(R.CTRL_LOOP_EN) or self.loop_on))

    def dlev_running(self):
        return (self._ctrl(R.CTRL_RUN) and not self._step1_busy() and
                (self._ctrl(R.CTRL_DLEV_EN) or self.dlev_on))

    # ---------------------------------------------------------------- one word edge
    def word(self, d, e, write=None):
        d &= M32
        e &= M32
        if write is not None:
            w_addr, w_value = write
            w_err, w_busy = self._write_error(w_addr, w_value), self.busy
        self._pre = (self.locked, self.boost_end)
        run = self._ctrl(R.CTRL_RUN)
        active = self.busy and run
        cdr_cfg = R.cfg_fields(R.CDR_CFG, self.regs[R.CDR_CFG])
        bias = cdr_cfg["bias"] if (active and self.step == 3) else 0
        loop_run = self.loop_running()
        dlev_run = self.dlev_running()
        count_en = run and (self._ctrl(R.CTRL_CHECKER_EN) or (self.busy and self.step == 4))
        dlev_now, integ_now = self.regs[R.DLEV], self.integ
        h1 = h1_vote(d, e, self.d_last)

        # phase detector and loop filter
        v = vote(d, e, self.d_last, self.e_last, bias)
        pd = _sign(v)
        if loop_run:
            ki = min(cdr_cfg["ki"], F)
            step_i = 1 << (F - ki)
            integ = (min(LIM, self.integ + step_i) if pd > 0 else max(-LIM, self.integ - step_i) if pd < 0
                     else self.integ)
            step = max(-(1 << F), min(1 << F, pd * (1 << F) + integ))
            self.integ = integ
            self.phase = (self.phase + step) % PHASE_MOD
        self.d_last, self.e_last = d >> 31, e >> 31

        # dlev adaptation
        if active and self.step == 1:
            self.regs[R.DLEV] = 0
            self.dl_acc = self.dl_cnt = 0
        elif dlev_run:
            s = (d & e).bit_count() - (d & ~e & M32).bit_count()
            if self.dl_cnt == R.DLEV_WINDOW - 1:
                self.regs[R.DLEV] = max(0, min(R.DLEV_MAX, self.regs[R.DLEV] + _sign(self.dl_acc + s)))
                self.dl_acc = self.dl_cnt = 0
            else:
                self.dl_acc += s
                self.dl_cnt += 1
        else:
            self.dl_acc = self.dl_cnt = 0

        # PRBS checker: an all-zero or all-one word is a word of errors (second review, case 2)
        prbs31 = self._ctrl(R.CTRL_PRBS31)
        errors = 32 if d in (0, M32) else (d ^ self.pred).bit_count()
        self.pred = prbs_next_word(d if errors > RESYNC_ERRORS else self.pred, prbs31)
        word_err = count_en and errors > 0
        was_locked = self.locked
        if count_en:
            self.err_cnt = min(0xFFFF, self.err_cnt + errors)
            self.run_cnt = 0 if errors else min(0xFFFF, self.run_cnt + 1)

        # training sequencer
        if active:
            end = None      # (ok, cause)
            to_words = self.regs[R.TO_STEP1 + self.step - 1] * 16
            timeout = self.tcnt == to_words - 1
            self.tcnt += 1
            if self.step == 1:
                end = self._offset_cal(d, e)
                if end is None and timeout:
                    end = (0, R.CAUSE_STEP1_TIMEOUT)
                    self._offset_best()
            elif self.step == 2:
                end = self._settle(d, dlev_now, integ_now)
                if end is None and timeout:
                    end = (0, R.CAUSE_STEP2_TIMEOUT if self.w_valid_ok else R.CAUSE_FEW_SAMPLES)
            elif self.step == 3:
                end = self._boost_search(h1)
                if end is None and timeout:
                    end = (0, R.CAUSE_STEP3_TIMEOUT)
            elif self.step == 4:
                if self.run_cnt >= R.LOCK_RUN_WORDS:
                    end = (1, R.CAUSE_NONE)
                    self.locked = 1
                elif timeout:
                    end = (0, R.CAUSE_STEP4_TIMEOUT)
            if end is not None:
                self._end(*end)

        # loss of lock
        if was_locked and word_err:
            self.locked, self.lost = 0, 1

        self.wtime = (self.wtime + 1) & M32
        if write is not None:
            if w_err:
                self.acc_err = w_err
            else:
                self._apply_write(w_addr, w_value, w_busy)

    def _end(self, ok, cause):
        self.busy = 0
        self.done, self.fail, self.cause = int(ok), int(not ok), cause
        shift = 4 * (self.step - 1)
        self.causes = (self.causes & ~(15 << shift)) | (cause << shift)

    # step 1: offset search on all four slicers at once (contract 5)
    def _offset_cal(self, d, e):
        cfg = R.cfg_fields(R.CAL_CFG, self.regs[R.CAL_CFG])
        words, settle = cfg["words"], cfg["settle"]
        ev, od = 0x55555555, 0xAAAAAAAA
        ones = [(d & ev).bit_count(), (d & od).bit_count(), (e & ev).bit_count(), (e & od).bit_count()]
        if self.c_cnt >= settle:
            acc = [a + o for a, o in zip(self.c_acc, ones)]
        else:
            acc = self.c_acc
        if self.c_cnt != settle + words - 1:
            self.c_acc = acc
            self.c_cnt += 1
            return None
        self.c_acc, self.c_cnt = [0, 0, 0, 0], 0
        dec = [int(2 * a > 16 * words) for a in acc]
        p = self.c_phase
        trims = [R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1]
        for s in range(4):
            t = self.regs[trims[s]]
            if p == 0:
                self.c_m[s] = dec[s]
                sgn = 0 if dec[s] else 1
                t = (sgn << 7) | 0x40
            elif p <= 7:
                bit = 1 << (7 - p)                  # the bit under test: 6 at p = 1 .. 0 at p = 7
                if dec[s] != self.c_m[s]:
                    t &= ~bit
                if p < 7:
                    t |= bit >> 1
                else:
                    self.c_mag[s] = t & 0x7F
                    t |= 0x7F                     # the final check at magnitude 127
            else:
                self.c_notq[s] = int(dec[s] == self.c_m[s])
                t = (t & 0x80) | self.c_mag[s]
            self.regs[trims[s]] = t
        self.c_phase = p + 1
        if p == 8:
            return (0, R.CAUSE_NOT_QUIET) if any(self.c_notq) else (1, R.CAUSE_NONE)
        return None

    def _offset_best(self):
        """Step 1 stopped early: each trim to its best code so far (the bit under test cleared, not a trial)."""
        p = self.c_phase
        for s, a in enumerate((R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1)):
            t = self.regs[a]
            if 1 <= p <= 7:
                t &= ~(0x80 >> p) & 0xFF
            elif p >= 8:
                t = (t & 0x80) | self.c_mag[s]
            self.regs[a] = t

    # step 2: loop and dlev settled over a window, with enough valid error samples (second review, case 2)
    def _settle(self, d, dlev_now, integ_now):
        cfg = R.cfg_fields(R.STEP2_CFG, self.regs[R.STEP2_CFG])
        lim = R.cfg_fields(R.STEP2_LIM, self.regs[R.STEP2_LIM])
        self.w_valid = min(0xFFFF, self.w_valid + d.bit_count())
        self.w_dmin, self.w_dmax = min(self.w_dmin, dlev_now), max(self.w_dmax, dlev_now)
        self.w_imin, self.w_imax = min(self.w_imin, integ_now), max(self.w_imax, integ_now)
        if self.w_cnt != cfg["window"] - 1:
            self.w_cnt += 1
            return None
        self.w_valid_ok = int(self.w_valid >= cfg["min_valid"])
        settled = (self.w_valid_ok and self.w_dmax - self.w_dmin <= lim["dlev_span"] and
                   self.w_dmin >= lim["dlev_floor"] and self.w_imax - self.w_imin <= lim["int_span"])
        self._window_restart()
        return (1, R.CAUSE_NONE) if settled else None

    def _window_restart(self):
        self.w_cnt = self.w_valid = 0
        self.w_dmin, self.w_dmax, self.w_imin, self.w_imax = R.DLEV_MAX, 0, 32767, -32768

    # step 3: boost search on the sign of the residual first post-cursor
    def _boost_search(self, h1):
        cfg = R.cfg_fields(R.BOOST_CFG, self.regs[R.BOOST_CFG])
        words, settle = cfg["words"], cfg["settle"]
        acc = self.b_acc + h1 if self.b_cnt >= settle else self.b_acc
        if self.b_cnt != settle + words - 1:
            self.b_acc = acc
            self.b_cnt += 1
            return None
        self.b_acc, self.b_cnt = 0, 0
        s = _sign(acc)
        if self.b_first:
            if s == 0:
                return (1, R.CAUSE_NONE)
            self.b_dir, self.b_first = s, 0
        elif s != self.b_dir:
            return (1, R.CAUSE_NONE)
        boost = self.regs[R.BOOST]
        if (self.b_dir > 0 and boost == 15) or (self.b_dir < 0 and boost == 0):
            self.boost_end = 1                      # an end of the range is a state: step 4 decides
            return (1, R.CAUSE_NONE)
        self.regs[R.BOOST] = boost + self.b_dir
        return None

    # ---------------------------------------------------------------- register access
    def reg_read(self, addr):
        if addr not in R.NAMES:
            self.acc_err = R.ERR_NO_REG
            return 0
        if addr == R.ID:
            return R.ID_VALUE
        if addr == R.CMD:
            return 0
        if addr == R.STATUS:
            return self.status
        if addr == R.PI_CODE:
            return self.pi_code
        if addr == R.CDR_INT:
            return self.integ & 0xFFFF
        if addr == R.PRBS_ERR:
            return self.err_cnt
        if addr == R.PRBS_RUN:
            return self.run_cnt
        if addr == R.WTIME_LO:
            self.wtime_hi = self.wtime >> 16
            return self.wtime & 0xFFFF
        if addr == R.WTIME_HI:
            return self.wtime_hi
        if addr == R.CAUSES:
            return self.causes
        if addr == R.ACC_ERR:
            v, self.acc_err = self.acc_err, R.ERR_NONE
            return v
        return self.regs[addr]

    def reg_write(self, addr, value):
        """Returns the access error code (also kept in ACC_ERR); 0 when the write took effect."""
        err = self._write_error(addr, value)
        if err:
            self.acc_err = err
            return err
        self._pre = (self.locked, self.boost_end)
        self._apply_write(addr, value, self.busy)
        return 0

    def _apply_write(self, addr, value, was_busy):
        if addr == R.CTRL:
            if value & R.CTRL_CHECKER_EN and not self.regs[R.CTRL] & R.CTRL_CHECKER_EN:
                self.err_cnt = self.run_cnt = 0
            self.regs[R.CTRL] = value
        elif addr == R.CMD:
            if value == 0:
                if was_busy:
                    if self.step == 1:
                        self._offset_best()
                    self._end(0, R.CAUSE_ABORTED)
                    # the abort wins over the step's own end at this edge
                    self.locked, self.boost_end = self._pre
            else:
                self._start(value)
        elif addr == R.PI_CODE:
            self.phase = (value << F) | HALF
        elif addr == R.CDR_INT:
            self.integ = _signed16(value)
        else:
            self.regs[addr] = value

    def _write_error(self, addr, value):
        if addr not in R.NAMES:
            return R.ERR_NO_REG
        if addr in R.READ_ONLY:
            return R.ERR_READ_ONLY
        if self.busy and not (addr == R.CTRL or (addr == R.CMD and value == 0)):
            return R.ERR_BUSY
        if addr in (R.PI_CODE, R.CDR_INT) and self.loop_running():
            return R.ERR_BUSY
        if addr == R.DLEV and self.dlev_running():
            return R.ERR_BUSY
        if not R.in_range(addr, value, self.regs):
            return R.ERR_RANGE
        return R.ERR_NONE

    def _start(self, n):
        self.busy, self.done, self.fail, self.cause, self.locked, self.lost = 1, 0, 0, 0, 0, 0
        if n != 4:
            self.boost_end = 0
        if n in (1, 2):
            self.integ = 0
        self.step = n
        self.causes &= ~(15 << (4 * (n - 1)))
        self.tcnt = 0
        if n == 1:
            for a in (R.TRIM_D0, R.TRIM_D1, R.TRIM_E0, R.TRIM_E1):
                self.regs[a] = 0
            self.regs[R.DLEV] = 0                      # second review, case 3: dlev forced to 0 through step 1
            self.loop_on = self.dlev_on = 0
            self.c_phase = self.c_cnt = 0
            self.c_acc = [0, 0, 0, 0]
            self.c_notq = [0, 0, 0, 0]
        else:
            self.loop_on = self.dlev_on = 1
        if n == 2:
            self.regs[R.BOOST] = R.STEP2_BOOST
            self._window_restart()
            self.w_valid_ok = 0
        if n == 3:
            self.b_cnt = self.b_acc = self.b_dir = 0
            self.b_first = 1
        if n == 4:
            self.err_cnt = self.run_cnt = 0
