"""Dabrel's register map, as "Dabrel register map and training interface" gives it and rtl/regs.sv implements it.

The one source of addresses, fields, reset values and timing constants for the Python reference of the logic
(model/logic_ref.py), the model's bring-ups and the generated C header (sw/dabrel_regs.h, by tools/gen_regs_h.py).
"""

# Loop integral format (rtl/dabrel_pkg.sv CDR_INT_FRAC): CDR_INT is signed 16-bit, codes per word, with this many
# fractional bits; the phase accumulator has the same fractional bits.
CDR_INT_FRAC = 10

# The loop integral's bound (review T2): CDR_INT saturates at +-CDR_INT_LIM and a write beyond it is refused
# (ACC_ERR 3). Sized from the measured need, "Dabrel register map and training interface", section "Loop integral".
CDR_INT_LIM = 768

# Clocks
WORD_NS = 2.0            # word clock: clk2g / 4 = 500 MHz
HCLK_MIN_MHZ = 100.0     # lowest host clock the register port is specified for

# Worst-case register access at the lowest hclk (rtl/regs.sv): the host's toggle of reg_req crosses two flops into
# the word clock and is served at the third word edge (3 x 2 ns); the acknowledge crosses two hclk flops back and
# the host acts on it at its next edge (3 x 10 ns): 36 ns, taken as 40 ns. The model and the training code advance
# model time by this on every read and every write (second review, case 4).
T_ACCESS_NS = 40.0
T_ACCESS_WORDS = int(T_ACCESS_NS / WORD_NS)   # 20 word cycles

# Addresses
ID, CTRL, CMD, STATUS = 0x00, 0x01, 0x02, 0x03
BOOST, DLEV, TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1 = 0x04, 0x05, 0x06, 0x07, 0x08, 0x09
PI_CODE, CDR_INT, CDR_CFG = 0x0A, 0x0B, 0x0C
TO_STEP1, TO_STEP2, TO_STEP3, TO_STEP4 = 0x0D, 0x0E, 0x0F, 0x10
CAL_CFG, BOOST_CFG, STEP2_CFG = 0x11, 0x12, 0x13
PRBS_ERR, PRBS_RUN, WTIME_LO, WTIME_HI = 0x14, 0x15, 0x16, 0x17
CAUSES, STEP2_LIM = 0x18, 0x19
ACC_ERR = 0x3F

ID_VALUE = 0xDAB7

NAMES = {ID: "ID", CTRL: "CTRL", CMD: "CMD", STATUS: "STATUS", BOOST: "BOOST", DLEV: "DLEV",
         TRIM_D0: "TRIM_D0", TRIM_D1: "TRIM_D1", TRIM_E0: "TRIM_E0", TRIM_E1: "TRIM_E1", PI_CODE: "PI_CODE",
         CDR_INT: "CDR_INT", CDR_CFG: "CDR_CFG", TO_STEP1: "TO_STEP1", TO_STEP2: "TO_STEP2", TO_STEP3: "TO_STEP3",
         TO_STEP4: "TO_STEP4", CAL_CFG: "CAL_CFG", BOOST_CFG: "BOOST_CFG", STEP2_CFG: "STEP2_CFG",
         PRBS_ERR: "PRBS_ERR", PRBS_RUN: "PRBS_RUN", WTIME_LO: "WTIME_LO", WTIME_HI: "WTIME_HI",
         CAUSES: "CAUSES", STEP2_LIM: "STEP2_LIM", ACC_ERR: "ACC_ERR"}
READ_ONLY = {ID, STATUS, PRBS_ERR, PRBS_RUN, WTIME_LO, WTIME_HI, CAUSES, ACC_ERR}
WRITE_ONLY = {CMD}   # reads as 0

# Reset values of the read-write registers
RESET = {
    CTRL: 0x0001,        # run = 1; loop_en, dlev_en, checker_en 0; PRBS7
    BOOST: 8,            # the middle code (design review R5)
    DLEV: 0,
    TRIM_D0: 0, TRIM_D1: 0, TRIM_E0: 0, TRIM_E1: 0,
    PI_CODE: 0,
    CDR_INT: 0,
    CDR_CFG: 0x0048,     # integral shift 8 (2^-8 code per word per word), vote bias 4 during step 3
    TO_STEP1: 64,        # 1024 words (2.05 us)
    TO_STEP2: 96,        # 1536 words
    TO_STEP3: 128,       # 2048 words
    TO_STEP4: 64,        # 1024 words
    CAL_CFG: 0x0408,     # 8 words a decision, 4 words of settling after each trim change
    BOOST_CFG: 0x1020,   # 32-word window, 16 words of settling after each boost step
    STEP2_CFG: 0x1840,   # at least 64 x 16 = 1024 valid error samples in a 24 x 8 = 192-word window
    STEP2_LIM: 0x20F8,   # dlev span <= 8 codes, dlev >= 15 codes (8-bit dlev, about 2 mV a code: 16 and 30 mV at
                         # the slicer input; 0x2044 held 4 and 4 codes of the 6-bit dlev, 32 mV each), integral
                         # span <= 32 x 4 = 128 LSB
}

# CTRL fields
CTRL_RUN, CTRL_PRBS31, CTRL_LOOP_EN, CTRL_DLEV_EN, CTRL_CHECKER_EN = 0x01, 0x02, 0x04, 0x08, 0x10
CTRL_MASK = 0x1F

# STATUS fields
ST_BUSY, ST_DONE, ST_FAIL, ST_LOCKED = 0x001, 0x002, 0x004, 0x400
ST_BOOST_END = 0x800     # step 3's search reached code 0 or 15 with h1's sign unchanged (a state, not a failure)
ST_LOST = 0x1000         # loss of lock: an errored word at the checker after step 4 ended locked
ST_CAUSE_SHIFT, ST_CAUSE_MASK = 3, 0xF
ST_STEP_SHIFT, ST_STEP_MASK = 7, 0x7

# Causes
CAUSE_NONE = 0
CAUSE_STEP1_TIMEOUT = 1
CAUSE_NOT_QUIET = 2          # no trim code changes a slicer's decision (design review R1)
CAUSE_STEP2_TIMEOUT = 3      # loop or dlev not settled
CAUSE_FEW_SAMPLES = 4        # step 2 time-out with too few valid error samples (second review, case 2)
CAUSE_BOOST_LIMIT = 5        # not produced: an end of the boost range is STATUS.boost_end (review T3)
CAUSE_STEP3_TIMEOUT = 6
CAUSE_STEP4_TIMEOUT = 7      # no run of 256 error-free words
CAUSE_ABORTED = 8
CAUSE_NAMES = {0: "none", 1: "step 1 time-out", 2: "input not quiet", 3: "step 2 time-out (not settled)",
               4: "step 2 time-out (too few valid error samples)", 5: "(not used)", 6: "step 3 time-out",
               7: "step 4 time-out", 8: "aborted"}

# Access errors (ACC_ERR)
ERR_NONE, ERR_NO_REG, ERR_READ_ONLY, ERR_RANGE, ERR_BUSY = 0, 1, 2, 3, 4

# Fixed parameters of the logic
STEP2_BOOST = 8          # step 2 runs at the middle boost code
DLEV_WINDOW = 4          # dlev adaptation: one code a 4-word window, on the sign of the summed error votes
DLEV_BITS = 8            # dlev[7:0] (first-light review F2; rtl/dabrel_pkg.sv DLEV_BITS)
DLEV_MAX = (1 << DLEV_BITS) - 1
LOCK_RUN_WORDS = 256     # step 4 ends after this many error-free words in a row (design review R5)
KI_MAX = CDR_INT_FRAC    # largest integral shift accepted


def cfg_fields(addr, value):
    """The named fields of a configuration register's value."""
    if addr == CDR_CFG:
        return {"ki": value & 15, "bias": (value >> 4) & 15}
    if addr == CAL_CFG:
        return {"words": value & 255, "settle": (value >> 8) & 255}
    if addr == BOOST_CFG:
        return {"words": value & 255, "settle": (value >> 8) & 255}
    if addr == STEP2_CFG:
        return {"min_valid": (value & 255) * 16, "window": ((value >> 8) & 255) * 8}
    if addr == STEP2_LIM:
        return {"dlev_span": value & 15, "dlev_floor": (value >> 4) & 15, "int_span": ((value >> 8) & 255) * 4}
    raise KeyError(addr)


def never_succeeds(addr, value, regs):
    """Whether a write of value would pair a time-out with a configuration its step cannot finish in (ACC_ERR 3),
    judged with the other register of the pair as it stands in regs."""
    def need1(cal):
        return 9 * ((cal & 255) + (cal >> 8))
    def need3(bst):
        return (bst & 255) + (bst >> 8)
    def need2(s2):
        return (s2 >> 8) * 8
    if addr == TO_STEP4:
        return value < 16
    if addr == TO_STEP1:
        return 16 * value < need1(regs[CAL_CFG])
    if addr == CAL_CFG:
        return 16 * regs[TO_STEP1] < need1(value)
    if addr == TO_STEP2:
        return 16 * value < need2(regs[STEP2_CFG])
    if addr == STEP2_CFG:
        return 16 * regs[TO_STEP2] < need2(value)
    if addr == TO_STEP3:
        return 16 * value < need3(regs[BOOST_CFG])
    if addr == BOOST_CFG:
        return 16 * regs[TO_STEP3] < need3(value)
    return False


def in_range(addr, value, regs=None):
    """Whether a write of value to a read-write register (or CMD) is in range, the pairs of time-outs and
    configurations judged against regs (the reset values when not given)."""
    if not 0 <= value <= 0xFFFF:
        return False
    if never_succeeds(addr, value, RESET if regs is None else regs):
        return False
    if addr == CDR_INT:
        signed = value - 0x10000 if value & 0x8000 else value
        return -CDR_INT_LIM <= signed <= CDR_INT_LIM
    limits = {CTRL: CTRL_MASK, BOOST: 15, DLEV: DLEV_MAX, TRIM_D0: 255, TRIM_D1: 255, TRIM_E0: 255, TRIM_E1: 255,
              PI_CODE: 63}
    if addr in limits:
        return value <= limits[addr]
    if addr == CMD:
        return value <= 4
    if addr == CDR_CFG:
        return value <= 0xFF and (value & 15) <= KI_MAX
    if addr in (TO_STEP1, TO_STEP2, TO_STEP3, TO_STEP4):
        return value >= 1
    if addr in (CAL_CFG, BOOST_CFG):
        return (value & 255) >= 1
    if addr == STEP2_CFG:
        return (value >> 8) >= 1
    return True


def status_fields(status):
    """STATUS's fields by name."""
    return {"busy": bool(status & ST_BUSY), "done": bool(status & ST_DONE), "fail": bool(status & ST_FAIL),
            "cause": (status >> ST_CAUSE_SHIFT) & ST_CAUSE_MASK, "step": (status >> ST_STEP_SHIFT) & ST_STEP_MASK,
            "locked": bool(status & ST_LOCKED), "boost_end": bool(status & ST_BOOST_END), "lost": bool(status & ST_LOST)}


def step_cause(causes, step):
    """A step's last cause from CAUSES (step 1 in bits 3:0)."""
    return (causes >> (4 * (step - 1))) & 15


def signed16(value):
    """A 16-bit register's value as two's complement (CDR_INT)."""
    return value - 0x10000 if value & 0x8000 else value
