"""Bench `offset`: slicer offset before and after trim over seeded mismatch, the trim DAC's step and range, and the
cal-mode leakage with the transmitter sending (design review R1, R2, R7, R11; first-light review F3).

The specification's offset: input-referred at the slicer, every CTLE and slicer input device given its own Gaussian
threshold offset of vt_sigma (the corner parameter) from a seeded generator, trimmed at the middle boost code (8)
by the search the logic runs, measured at every one of the 16 boost codes; the worst slicer, code and sample is the
figure. ASAP7 has no mismatch model, so the bench draws the offsets itself and hands them to the leaves' dvtp/dvtn
parameters (the instance parameters that rx_lane exposes as dvt_c1p ... dvt_e1n).

A sample is one lane's analog front end as rx_lane builds it: bias, rx_term with cal high (isolated, outputs tied
to vcm), two ctle_stage, gain_buf, and four slicers (D0, E0 on ck, D1, E1 on ckb; the error slicers with the
level's own instance parameters), with the level's wire loads on the nets between blocks. The threshold DAC is at
dlev = 0, as offset calibration forces it: its outputs (vmid, vthp, vthn) come from its own .op at the corner and
are applied as ideal sources. The trim DAC is a static circuit (no current reaches the slicer): its settled outputs
at all 256 words come from a .dc sweep of one DAC over its words, and the slicers' trim gates are driven by ideal
sources at those voltages; the anchors of run 2 measure the same words with the real DAC held at its word, and print
the difference.
In the stepped transients of runs 2 and 3 (design review R7) the CTLE chain, whose offset is a DC voltage, is not
simulated again: each sample's slicers hang on its own gain buffer (and bias leaf), whose inputs are ideal sources at
the second CTLE stage's outputs from the sample's .op (run 1). The slicers see the buffer's DC, its output impedance,
its common mode and their own kickback through it, as in the lane; what is left out is the kickback's way back
through the buffer into the CTLE's outputs. Run 4 (leakage) keeps the whole front end, since its figure is what
passes rx_term's isolation.

Runs (one ngspice at a time, one thread; the shared-library ngspice, so that one transient carries every step):
  0. The threshold DAC's .op at dlev 0; the trim DAC's outputs at every word (.dc); the trim DAC's settling after
     six word changes (printed against the logic's settling window).
  1. chain: one deck with every sample's bias, rx_term, CTLE and buffer, solved at each of the 16 boost codes (one
     .dc sweep of the shared boost bits): the differential DC at the slicer inputs, Voc[sample, code], and the
     second stage's outputs at code 8 that hold each sample's buffer inputs in runs 2 and 3. A trim made at code 8
     and measured at code k is o_k = t - (Voc_k - Voc_8): the 16 codes are 16 DC solutions, not 16 transients
     (the trim and the slicer do not see the boost code; only the chain's DC at the slicers moves).
  2. trim (R11, F3): a nominal slicer's threshold, found on a differential test voltage in series with its inputs
     (bracketed outward from the DAC's own output at the word, then bisected), at 18 anchor words (magnitudes 0,
     16, ..., 112, 127, both signs), with the real trim DAC and again with ideal trim sources. Every word's
     threshold is the slicer's transfer from trim voltage to threshold (a monotone cubic through the anchors) at the
     DAC's own output for that word, so each code's step carries the DAC's measured step: the step per code over the
     whole range, both signs, the range, monotonicity.
  3. mismatch: one stepped transient a sample (`--chunk`) at boost code 8. Each slicer runs the logic's search (the
     contract of the offset search: m at trim 0, sign from m, bits 6..0 kept while the decision stays m, the check
     at magnitude 127 for "input not quiet"), then finds its trimmed threshold (the test voltage at which its
     decision flips) by bracketing from zero and bisecting. The offset at code k is that threshold minus the chain's
     change of DC from code 8 to code k (run 1): o_k = t - (Voc_k - Voc_8). The untrimmed offset is the trimmed
     threshold minus the trim that run 2 gives the word found (or, with --untrim-cycles, measured at trim 0).
     The ideal trim sources carry run 2's difference of the real DAC at the word found; `--mismatch-trim dac` puts
     the real trim DACs on the trim gates instead, uncorrected, as the check of that correction (development only,
     with --settle for the DAC's settling).
  4. leakage (R1): sample 0 behind the channel, cal high, the bench transmitter sending PRBS7, and the same deck with
     the transmitter idle: the difference at the CTLE input and at the slicer inputs before the search begins, and
     the trims that the two searches find.

A step's decision: its settings (trim word, test voltage) change 10 ps after the slicer's clock has fallen,
through 5 ps RC edges on the bench's control lines; the slicer then decides `--count` times (default 2) after
`--settle` discarded decisions (default 0), and the step's decision is 1 only if every counted one is 1 (the logic's
majority over a word, in which a tie decides 0). A counted 0 therefore settles the step: with `--early 1` (default)
the slicer's program moves on at the first counted 0, in runs 2 and 3, instead of deciding again (run 4 keeps two
decisions a step, since its warm-up is counted in steps). Near its threshold a slicer's decisions alternate from
cycle to cycle (its decision memory; a transient has no noise), so a single decision is not the logic's decision
(design notes). A decision is read from q and qb early in the slicer's precharge; a slicer still regenerating there
(its input within a fraction of a millivolt of its threshold) is read again 25 ps later, 10 ps before the next
rising edge, where the lane takes q (printed: late_reads); a q or qb not at CMOS levels (10 % / 90 % of vdd) then
is an undecided slicer and fails the bench.

Cost (R7): device evaluation is nearly all of it (about 10 us per BSIM-CMG device and Newton iteration, about 45
time points and 4 iterations a clock cycle at the 4 ps step). The mismatch run therefore simulates per sample only
the buffer, its bias and the four slicers (97 devices, 123 with the whole front end), one sample a deck (a deck runs
until its slowest slicer is done), and ends a step at its first counted 0; the DC runs (trim DAC words, chain at 16
codes) are sweeps. A larger step does not pay: at 6 ps and above the transient stops ("timestep too small", at the
first clock edges), and the trims found move by one code on some slicers between 2, 3, 4 and 4.5 ps alike (design
notes), the transient's own resolution of a slicer sitting on its threshold.

Prints `name = number`: the offset rows (trimmed_mv, untrimmed_mv, samples), the residual per boost code (R2), R11's
trim figures, R1's leakage, and cpu_s. Exits non-zero when a simulation fails, a slicer stays undecided or a
threshold is not bracketed.
Run by hand: python3 benches/offset.py --corner tt [--samples 100] [--folder /tmp/...].
"""
import argparse
import ctypes
import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import BAD, ROOT, Setup, cpu_seconds  # noqa: E402
import transmitter  # noqa: E402

SEED = 20261220          # mismatch generator's seed (fixed)
SLICERS = ["d0", "d1", "e0", "e1"]
PHASE = {"d0": 0, "e0": 0, "d1": 1, "e1": 1}   # 0: clocked by ck, 1: by ckb (rx_lane)
MID_CODE = 8             # the middle boost code: trim is made there
CLOCK_EDGE = 15e-12      # the bench's clock edges (the specification's bench clocks)
LATE_READ = 25e-12       # a second read of a slicer still regenerating at the first (10 ps before the next edge)
CTRL_TAU = 5e-12         # RC of the bench's control lines (trim bits, test voltage)
# The ideal trim sources reach the trim gates through 10 Ohm (the same 5 ps edge): behind 1 kOhm and 5 fF the
# slicer's kick of its trim gates moved the threshold by 5 to 10 mV at the top words, which the anchors then
# reported as the trim DAC's own error (design notes, trim DAC and bias start-up)
TRIM_SOURCE_R = 10.0
LEAK_IDLE_UI = 16        # transmitter idle before PRBS7 in the leakage run (R10)
FIRST_RISE = 40e-12      # the clocks' first rising edge (clocks())
START_CYCLES = 1         # clock cycles at the start whose decisions are not read (the first, slow edge)


def fail(message):
    print(f"offset bench stopped: {message}", file=sys.stderr)
    raise SystemExit(1)


# ---------------------------------------------------------------------------------------------------------------
# ngspice as a shared library: one transient that stops at every decision, reads it, alters the controls, resumes.

class _VecInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


class Spice:
    """libngspice, loaded once a process; its output is kept and scanned for errors after every command."""
    _PRINT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    _EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    _BG = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

    def __init__(self, setup, log):
        self.out, self.log = [], open(log, "w")
        self.exited = False
        self._cb = (self._PRINT(self._print), self._STAT(lambda s, i, p: 0), self._EXIT(self._exit),
                    self._BG(lambda r, i, p: 0))
        path = os.environ.get("NGSPICE_LIBRARY", "/usr/local/lib/libngspice.so")
        self.lib = ctypes.CDLL(path)
        self.lib.ngGet_Vec_Info.restype = ctypes.POINTER(_VecInfo)
        self.lib.ngSpice_Init(self._cb[0], self._cb[1], self._cb[2], None, None, self._cb[3], None)
        # the start-up file that signoff (or Setup, by hand) provides: one thread, the OSDI models
        init = Path(setup.env.get("SPICE_USERINIT_DIR", setup.folder)) / ".spiceinit"
        if not init.exists():
            init = Path(setup.env.get("SPICE_USERINIT_DIR", setup.folder)) / "spinit"
        lines = init.read_text().splitlines() if init.exists() else []
        if not any(line.strip().startswith("osdi") for line in lines):
            fail(f"no start-up file with the OSDI models at {init}")
        self.command("set")
        have = "\n".join(self.out)
        for line in lines:
            line = line.strip()
            if not line or line.startswith("*"):
                continue
            if line.startswith("osdi") and "bsimcmg" in have.lower():
                continue
            self.command(line)
        self.command("set num_threads=1")

    def _print(self, text, ident, user):
        line = text.decode(errors="replace")
        line = re.sub(r"^(stdout|stderr) ?", "", line)
        self.out.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, unload, quit_, ident, user):
        self.exited = True
        self.out.append(f"ngspice exit {status}")
        return 0

    def command(self, text):
        start = len(self.out)
        self.lib.ngSpice_Command(text.encode())
        new = self.out[start:]
        bad = [line for line in new if BAD.search(line) or "simulation interrupted due to error" in line]
        if bad or self.exited:
            self.log.flush()
            raise SimError(f"'{text[:60]}': {bad[:2]} (log {self.log.name})")
        return new

    def circuit(self, lines):
        arr = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        start = len(self.out)
        if self.lib.ngSpice_Circ(arr) != 0:
            raise SimError("circuit not loaded")
        bad = [line for line in self.out[start:] if BAD.search(line) or "warning, can't find model" in line.lower()]
        if bad:
            raise SimError(f"circuit: {bad[:3]}")

    def last(self, name):
        """The last value of a vector of the current plot (None if it does not exist)."""
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata or p.contents.v_length < 1:
            return None
        return p.contents.v_realdata[p.contents.v_length - 1]

    def values(self, name):
        p = self.lib.ngGet_Vec_Info(name.encode())
        if not p or not p.contents.v_realdata:
            raise SimError(f"no vector {name}")
        v = p.contents
        return np.ctypeslib.as_array(v.v_realdata, shape=(v.v_length,)).copy()

    def remove(self):
        self.command("destroy all")
        self.command("remcirc")


class SimError(RuntimeError):
    pass


# ---------------------------------------------------------------------------------------------------------------
# Netlist pieces. Instances are built from each leaf's own port list, so a leaf's new port stops the bench with a
# clear message instead of a silent miswiring.

def ports(setup, cell):
    m = re.search(rf"(?im)^\.subckt\s+{cell}\s+((?:[^\n]|\n\+)*)", setup.leaves)
    if not m:
        fail(f"leaf {cell} not in the netlist")
    words = m.group(1).replace("\n+", " ").split()
    return [w for w in words if "=" not in w]


def instance(setup, name, cell, nets, params=""):
    plist = ports(setup, cell)
    missing = [p for p in plist if p not in nets]
    if missing:
        fail(f"{cell}: the bench does not know how to wire port(s) {missing}")
    return f"{name} {' '.join(nets[p] for p in plist)} {cell} {params}".rstrip()


def wire(net):
    return f"Cw_{net} {net} 0 {{wire_cap*wire_scale*cap_scale}}"


def front_end(setup, g, dvt, boost_nets, pads=None):
    """Sample g's bias, rx_term (cal high), two CTLE stages and buffer; slicer inputs at sp{g}, sn{g}.
    dvt: (c1p, c1n, c2p, c2n) in volts."""
    padp, padn = pads or (f"padp{g}", f"padn{g}")
    b = dict(zip(["b3", "b2", "b1", "b0"], boost_nets))
    lines = [f"Iref{g} vdd iref{g} dc 20u",
             instance(setup, f"Xbias{g}", "bias", {"iref": f"iref{g}", "vbn": f"vbn{g}", "vdd": "vdd", "vss": "0"}),
             instance(setup, f"Xterm{g}", "rx_term", {"padp": padp, "padn": padn, "cal": "cal", "outp": f"tp{g}",
                                                    "outn": f"tn{g}", "vdd": "vdd", "vss": "0"}),
             instance(setup, f"Xc1{g}", "ctle_stage", {"inp": f"tp{g}", "inn": f"tn{g}", "outp": f"c1p{g}",
                                                      "outn": f"c1n{g}", **b, "vbn": f"vbn{g}", "vdd": "vdd",
                                                      "vss": "0"}, f"dvtp={dvt[0]:.6e} dvtn={dvt[1]:.6e}"),
             instance(setup, f"Xc2{g}", "ctle_stage", {"inp": f"c1p{g}", "inn": f"c1n{g}", "outp": f"c2p{g}",
                                                      "outn": f"c2n{g}", **b, "vbn": f"vbn{g}", "vdd": "vdd",
                                                      "vss": "0"}, f"dvtp={dvt[2]:.6e} dvtn={dvt[3]:.6e}"),
             instance(setup, f"Xbuf{g}", "gain_buf", {"inp": f"c2p{g}", "inn": f"c2n{g}", "outp": f"sp{g}",
                                                     "outn": f"sn{g}", "vbn": f"vbn{g}", "vdd": "vdd", "vss": "0"})]
    lines += [wire(n) for n in (f"vbn{g}", f"tp{g}", f"tn{g}", f"c1p{g}", f"c1n{g}", f"c2p{g}", f"c2n{g}",
                                f"sp{g}", f"sn{g}")]
    return lines


def front_buffer(setup, g, c2, boost_nets=None):
    """Sample g's gain buffer on its own bias leaf, its inputs held by ideal sources at the second CTLE stage's
    outputs from the chain's .op (run 1, code 8): the buffer drives the slicers (their load, kickback and common
    mode are the buffer's), while the CTLE chain, whose offset is DC, is taken from its .op (design review R7).
    c2: (c2p, c2n) in volts. Slicer inputs at sp{g}, sn{g}."""
    lines = [f"Iref{g} vdd iref{g} dc 20u",
             instance(setup, f"Xbias{g}", "bias", {"iref": f"iref{g}", "vbn": f"vbn{g}", "vdd": "vdd", "vss": "0"}),
             f"Vc2p{g} c2p{g} 0 dc {c2[0]:.9e}", f"Vc2n{g} c2n{g} 0 dc {c2[1]:.9e}",
             instance(setup, f"Xbuf{g}", "gain_buf", {"inp": f"c2p{g}", "inn": f"c2n{g}", "outp": f"sp{g}",
                                                     "outn": f"sn{g}", "vbn": f"vbn{g}", "vdd": "vdd", "vss": "0"})]
    lines += [wire(n) for n in (f"iref{g}", f"vbn{g}", f"sp{g}", f"sn{g}")]
    return lines


def lane_params(cell_name):
    """The instance parameters that rx_lane gives a slicer (other than its mismatch), e.g. a threshold pair's size:
    the bench's slicers are the lane's. From the level's Xsd0 (data) and Xse0 (error) lines."""
    text = (ROOT / "blocks" / "rx_lane.sp").read_text()
    m = re.search(rf"(?im)^{cell_name}\s((?:[^\n]|\n\+)*)", text)
    if not m:
        fail(f"rx_lane has no instance {cell_name}")
    words = m.group(1).replace("\n+", " ").split()
    keep = [w for w in words if "=" in w and not w.lower().startswith(("dvtp=", "dvtn="))]
    return " ".join(keep)


def slicer_group(setup, g, dvt, trims, deltas, levels=None):
    """Sample g's four slicers and their trims. Each slicer's inputs pass a test-voltage source pair in series with
    the buffer's outputs (ip - in = sp - sn + delta). With levels None each slicer has its trim DAC, every trim bit a
    bench source behind a 5 ps RC; with levels ({word: (trp, trn)}, the DAC's settled outputs from its .op) the
    slicer's trim gates are bench sources at those voltages behind 10 Ohm, with the same 5 ps edge.
    dvt: {slicer: (dvtp, dvtn)}; trims: {slicer: 8-bit word}; deltas: {slicer: volts}."""
    lines = []
    for s in SLICERS:
        u = f"{s}_{g}"
        clk = "ck" if PHASE[s] == 0 else "ckb"
        thp, thn = ("vmid", "vmid") if s[0] == "d" else ("vthp", "vthn")
        lines += [f"Vdp_{u} sp{g} ip_{u} dc {-deltas[s] / 2:.9e}", f"Vdn_{u} sn{g} in_{u} dc {deltas[s] / 2:.9e}"]
        nets = {"inp": f"ip_{u}", "inn": f"in_{u}", "thp": thp, "thn": thn, "clk": clk, "q": f"q_{u}",
                "qb": f"qb_{u}", "trp": f"trp_{u}", "trn": f"trn_{u}", "vdd": "vdd", "vss": "0"}
        extra = lane_params("Xsd0" if s[0] == "d" else "Xse0")
        lines.append(instance(setup, f"Xs_{u}", "slicer", nets,
                              f"dvtp={dvt[s][0]:.6e} dvtn={dvt[s][1]:.6e} {extra}".strip()))
        word = trims[s]
        if levels is not None:
            for side, v in zip(("p", "n"), levels[word]):
                lines += [f"Vtr{side}_{u} tr{side}_{u}r 0 dc {v:.9e}",
                          f"Rtr{side}_{u} tr{side}_{u}r tr{side}_{u} {TRIM_SOURCE_R:g}",
                          f"Ctr{side}_{u} tr{side}_{u} 0 {CTRL_TAU / TRIM_SOURCE_R:.3e}"]
        else:
            bits = {f"t{k}": f"t{k}_{u}" for k in range(7)}
            bits["sgn"] = f"t7_{u}"
            lines.append(instance(setup, f"Xt_{u}", "trim_dac", {**bits, "trp": f"trp_{u}", "trn": f"trn_{u}",
                                                                 "vmid": "vmid", "vbn": f"vbn{g}", "vdd": "vdd",
                                                                 "vss": "0"}))
            for k in range(8):
                lines += [f"Vt{k}_{u} t{k}_{u}r 0 dc {'{vdd}' if word >> k & 1 else 0}",
                          f"Rt{k}_{u} t{k}_{u}r t{k}_{u} 1k", f"Ct{k}_{u} t{k}_{u} 0 {CTRL_TAU / 1e3:.3e}"]
        lines += [wire(n) for n in (f"ip_{u}", f"in_{u}", f"q_{u}", f"qb_{u}", f"trp_{u}", f"trn_{u}")]
    return lines


def clocks(period):
    """ck and ckb, both low at the start (both slicer groups precharged at the operating point), then
    complementary: ck's first rising edge at T/2, ckb's at T. Each clock's first rising edge takes FIRST_RISE
    (a pwl in series with the pulse, which begins one period later): from the operating point the first evaluation
    on a 15 ps edge stopped the transient at ff ("timestep too small" at a 4 and a 3 ps step; design notes), later
    edges do not. The decisions of that first cycle are not read (START_CYCLES)."""
    high = period / 2 - CLOCK_EDGE
    out = []
    for name, t0 in (("ck", period / 2), ("ckb", period)):
        fall = t0 + CLOCK_EDGE + high
        out += [f"V{name} {name} {name}_r pwl(0 0 {t0:.6e} 0 {t0 + FIRST_RISE:.6e} {{vdd}} {fall:.6e} {{vdd}} "
                f"{fall + CLOCK_EDGE:.6e} 0)",
                f"V{name}_r {name}_r 0 pulse(0 {{vdd}} {t0 + period:.6e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.6e} "
                f"{period:.6e})", wire(name)]
    return out


def thresholds(sp, setup):
    """The threshold DAC at dlev = 0, alone with its bias, at the corner: (vmid, vthp, vthn) from its .op."""
    nets = {w: "0" for w in ports(setup, "thresh_dac") if re.fullmatch(r"d\d+", w)}   # every dlev bit low
    nets.update({"vthp": "vthp", "vthn": "vthn", "vmid": "vmid", "vdd": "vdd", "vss": "0", "vbn": "vbn",
                 "iref": "iref"})
    lines = [f"* threshold DAC at dlev = 0 ({setup.corner})", "Vdd vdd 0 {vdd}",
             "Iref vdd iref dc 20u",
             instance(setup, "Xbias", "bias", {"iref": "iref", "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
             instance(setup, "Xth", "thresh_dac", nets), wire("vthp"), wire("vthn"), wire("vmid"),
             # KLU: with the default solver the eight-bit DAC's .op at ff (leaves of 17:34 UTC) ended on vmid =
             # -44617 V after gmin stepping; KLU (and a nodeset) give 0.5561 V, and the same values as the default
             # solver at tt and ss within 0.03 uV (design notes)
             ".options klu"]
    sp.circuit(deck_lines(setup, lines))
    sp.command("op")
    vals = [sp.last(n) for n in ("vmid", "vthp", "vthn")]
    sp.remove()
    if any(v is None for v in vals):
        fail("threshold DAC .op gave no vmid/vthp/vthn")
    if not all(0.0 < v < setup.params["vdd"] for v in vals):
        fail(f"threshold DAC .op: vmid, vthp, vthn = {vals} V, not between the rails")
    return vals


def deck_lines(setup, body):
    text = "\n".join([f"* offset bench at {setup.corner}", setup.header, setup.leaves, *body, ".end"])
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def bus_levels(code, vdd):
    return [vdd if code >> k & 1 else 0.0 for k in (3, 2, 1, 0)]


# ---------------------------------------------------------------------------------------------------------------
# Per-slicer programs: generators that yield (trim word, test voltage) for each decision and receive the decision.

def search(delta=0.0):
    """The logic's offset search (contract 5). Returns (word, quiet)."""
    m = yield (0, delta)
    sgn = 0 if m == 1 else 1
    mag = 0
    for bit in range(6, -1, -1):
        trial = mag | 1 << bit
        d = yield (sgn << 7 | trial, delta)
        if d == m:
            mag = trial
    d = yield (sgn << 7 | 127, delta)
    return sgn << 7 | mag, d != m


def threshold(word, guess, step, cycles, known=None):
    """Find the test voltage at which the decision flips, at a fixed trim word: bracket from a guess (steps
    doubling outward), then bisect. known: (x, decision) already seen. Returns (lo, hi) or with None for a side
    not found; q = 1 means the input is above the threshold."""
    lo = hi = None
    if known is not None:
        x, d = known
        lo, hi = (None, x) if d else (x, None)
    x = guess if known is None else None
    for _ in range(cycles):
        if x is None:
            if lo is not None and hi is not None:
                x = (lo + hi) / 2
            elif hi is not None:
                x = hi - step
                step *= 2
            else:
                x = lo + step
                step *= 2
        d = yield (word, x)
        if d:
            hi = x if hi is None else min(hi, x)
        else:
            lo = x if lo is None else max(lo, x)
        x = None
    return lo, hi


def bisect(word, lo, hi, cycles):
    """Bisection on a fixed bracket; the ends are not decided, so a result at an end means 'beyond it'."""
    a, b = lo, hi
    a_seen = b_seen = False
    for _ in range(cycles):
        x = (a + b) / 2
        d = yield (word, x)
        if d:
            b, b_seen = x, True
        else:
            a, a_seen = x, True
    return (a if a_seen else None, b if b_seen else None)


def mismatch_program(res_cycles, untrim_cycles, untrim_guess, warmup=1, start_word=0):
    """Warm-up decisions (discarded), the search, the trimmed threshold, and (untrim_cycles > 0) the untrimmed one."""
    for _ in range(warmup):
        yield (start_word, 0.0)
    word, quiet = yield from search()
    m_at_word = 1 if (word >> 7) == 0 else 0     # the decision at the final word is m (sgn 0 <=> m = 1)
    if word & 127 == 127 or not quiet or word == 1 << 7:
        # not bracketed by the search, or the word 0x80 (sgn 1, magnitude 0) that the search never tried
        lo_hi = yield from threshold(word, 0.0, 1e-3, res_cycles + 1)
    else:
        lo_hi = yield from threshold(word, 0.0, 1e-3, res_cycles, known=(0.0, m_at_word))
    untrim = (None, None)
    if untrim_cycles:
        untrim = yield from threshold(0, untrim_guess(word, lo_hi), 1e-3, untrim_cycles)
    return {"word": word, "quiet": quiet, "trimmed": lo_hi, "untrimmed": untrim}


def trim_program(word, span, cycles, guess=None, step=0.25e-3):
    """The threshold at a fixed word: bisection on +-span, or bracketing outward from a guess and bisecting."""
    if guess is None:
        return (yield from bisect(word, -span, span, cycles))
    return (yield from threshold(word, guess, step, cycles))


# ---------------------------------------------------------------------------------------------------------------
# The stepped transient: every slicer's program advanced one decision a clock cycle.

def step_decision(seen, settle, count, early):
    """A step's decision from the decisions seen since its settings changed, or None while it is still open: the
    first `settle` are discarded, and the step decides 1 only if all `count` counted ones are 1 (the logic's
    majority, a tie deciding 0). early: a counted 0 settles the step at once (its decision is 0 whatever follows)."""
    counted = seen[settle:]
    if early and 0 in counted:
        return 0
    if len(counted) < count:
        return None
    return int(all(counted))


class Stepper:
    def __init__(self, sp, setup, groups, programs, period, extra_saves=(), start_cycle=0, settle=0, count=1,
                 levels=None):
        """groups: list of group indices; programs: {(slicer, g): generator}. The circuit is loaded already, its
        sources at each program's first settings (see first_settings)."""
        self.sp, self.setup, self.period = sp, setup, period
        self.programs = programs
        self.vdd = setup.params["vdd"]
        self.undecided = 0
        self.late = 0                # reads made again LATE_READ later (a slicer still regenerating)
        self.saves = [f"q_{s}_{g}" for (s, g) in programs] + [f"qb_{s}_{g}" for (s, g) in programs]
        self.saves += list(extra_saves)
        self.results, self.current, self.start_cycle = {}, {}, start_cycle
        self.settle, self.count, self.seen, self.flips, self.ties = settle, count, {}, 0, 0
        self.levels = levels
        self.early = False
        self.names = None        # a name for each group in messages (the mismatch run's sample numbers)

    @staticmethod
    def first_settings(programs):
        first = {}
        for key, prog in programs.items():
            first[key] = next(prog)
        return first

    def apply(self, key, new):
        s, g = key
        u = f"{s}_{g}"
        old = self.current.get(key)
        word, delta = new
        cmds = []
        if self.levels is not None and (old is None or old[0] != word):
            cmds += [f"alter Vtrp_{u} dc = {self.levels[word][0]:.9e}", f"alter Vtrn_{u} dc = {self.levels[word][1]:.9e}"]
        elif old is None or old[0] != word:
            for k in range(8):
                if old is None or (old[0] >> k & 1) != (word >> k & 1):
                    cmds.append(f"alter Vt{k}_{u} dc = {self.vdd if word >> k & 1 else 0.0}")
        if old is None or old[1] != delta:
            cmds += [f"alter Vdp_{u} dc = {-delta / 2:.9e}", f"alter Vdn_{u} dc = {delta / 2:.9e}"]
        for c in cmds:
            self.sp.command(c)
        self.current[key] = new

    def run(self, first, cycles, tstep):
        """Run until every program has returned, or cycles; tstep: the transient's maximum step."""
        T = self.period
        self.current = dict(first)
        stop_final = (cycles + START_CYCLES + 1) * T + 0.5 * T + 40e-12
        for i in range(0, len(self.saves), 40):
            self.sp.command("save " + " ".join(self.saves[i:i + 40]))
        # stops: phase 0 (ck) at nT + 25 ps, phase 1 (ckb) at nT + T/2 + 25 ps, after the first START_CYCLES cycles
        stops = []
        for n in range(1 + START_CYCLES, cycles + START_CYCLES + 1):
            stops += [(n * T + CLOCK_EDGE + 10e-12, 0, n), (n * T + T / 2 + CLOCK_EDGE + 10e-12, 1, n)]
        started = False
        for t_stop, phase, n in stops:
            self.sp.command("delete all")
            self.sp.command(f"stop when time > {t_stop:.6e}")
            if not started:
                self.sp.command(f"tran {tstep:.3e} {stop_final:.6e} 0 {tstep:.3e}")
                started = True
            else:
                self.sp.command("resume")
            now = self.sp.last("time")
            if now is None or now < t_stop - 1e-15 or now > t_stop + 2 * tstep:
                raise SimError(f"transient stopped at {now} instead of {t_stop:.4e}")
            live = [k for k in self.programs if PHASE[k[0]] == phase and k not in self.results]
            lo, hi = 0.1 * self.vdd, 0.9 * self.vdd
            read = {k: (self.sp.last(f"q_{k[0]}_{k[1]}"), self.sp.last(f"qb_{k[0]}_{k[1]}")) for k in live}
            slow = [k for k, (q, qb) in read.items() if not ((q > hi and qb < lo) or (q < lo and qb > hi))]
            if slow:
                # A slicer whose input sits within a fraction of a millivolt of its threshold (the search's last
                # steps, no noise in a transient) may still be regenerating at the first read (at ss: q 0.51 to
                # 0.60 V with qb under 0.04 V). The lane takes q at the next clock edge (the retiming latch holds
                # at ck rising; the odd slicers' first deserialiser stage samples on ck4, after it), so such a
                # slicer is read again LATE_READ later, still before the next rising edge; one not at CMOS levels
                # then is undecided and fails the bench (design notes).
                self.sp.command("delete all")
                self.sp.command(f"stop when time > {t_stop + LATE_READ:.6e}")
                self.sp.command("resume")
                self.late += len(slow)
                for k in slow:
                    read[k] = (self.sp.last(f"q_{k[0]}_{k[1]}"), self.sp.last(f"qb_{k[0]}_{k[1]}"))
            for key in live:
                s, g = key
                q, qb = read[key]
                if not ((q > hi and qb < lo) or (q < lo and qb > hi)):
                    self.undecided += 1
                    print(f"undecided: slicer {s} of {self.names[g] if self.names else f'group {g}'}, cycle "
                          f"{n - START_CYCLES}: q {q:.3f} V, qb {qb:.3f} V", file=sys.stderr)
                d = 1 if q > qb else 0
                seen = self.seen.setdefault(key, [])
                seen.append(d)
                d = step_decision(seen, self.settle, self.count, self.early)
                if d is None:
                    continue                     # a settling decision, or the first of the counted pair
                self.flips += int(len(set(seen)) > 1)
                if len(set(seen[self.settle:])) > 1:
                    self.ties += 1
                self.seen[key] = []
                try:
                    new = self.programs[key].send(d)
                except StopIteration as done:
                    self.results[key] = done.value
                    continue
                self.apply(key, new)
            self.cycles_run = n - START_CYCLES
            if len(self.results) == len(self.programs):
                break
        if os.environ.get("OFFSET_RUSAGE"):
            print("\n".join(l for l in self.sp.command("rusage all") if "time" in l.lower() or "points" in l.lower()
                             or "iterations" in l.lower()))
        if len(self.results) != len(self.programs):
            raise SimError(f"{len(self.programs) - len(self.results)} programs unfinished after {cycles} cycles")
        return self.results


# ---------------------------------------------------------------------------------------------------------------

def mismatch_draw(samples, sigma):
    """Seeded threshold offsets: per sample c1p c1n c2p c2n, then (p, n) for d0 d1 e0 e1."""
    rng = np.random.default_rng(SEED)
    return rng.normal(0.0, sigma, size=(samples, 12))


def slicer_dvt(row):
    return {s: (row[4 + 2 * i], row[5 + 2 * i]) for i, s in enumerate(SLICERS)}


def chain_offsets(sp, setup, dvt):
    """Run 1: every sample's chain at each boost code, one .dc sweep of the code (the four boost bits decoded by the
    bench from a swept code voltage; each code starts from the last one's solution, where 16 separate .op runs each
    began from nothing): Voc[sample, code], the common mode at code 8 and the second stage's outputs at code 8."""
    S = len(dvt)
    body = ["Vdd vdd 0 {vdd}", "Vcal cal 0 {vdd}", "Vcode code 0 dc 0"]
    body += [f"Bb{k} bst{k} 0 v = {{vdd}} * (floor((v(code) + 0.25) / {2 ** k}) - "
             f"2 * floor((v(code) + 0.25) / {2 ** (k + 1)}))" for k in (3, 2, 1, 0)]
    for g in range(S):
        body += front_end(setup, g, dvt[g][:4], ["bst3", "bst2", "bst1", "bst0"])
    sp.circuit(deck_lines(setup, body))
    sp.command("dc vcode 0 15 1")
    code = sp.values("code")
    if len(code) != 16 or np.abs(code - np.arange(16)).max() > 1e-6:
        raise SimError(f"chain sweep: {len(code)} points instead of the 16 codes")
    voc = np.zeros((S, 16))
    cm = np.zeros(S)
    c2 = np.zeros((S, 2))
    for g in range(S):
        a, b = sp.values(f"sp{g}"), sp.values(f"sn{g}")
        voc[g] = a - b
        cm[g] = (a[MID_CODE] + b[MID_CODE]) / 2
        c2[g] = sp.values(f"c2p{g}")[MID_CODE], sp.values(f"c2n{g}")[MID_CODE]
    sp.remove()
    return voc, cm, c2


def stepped_deck(setup, groups, period, vth, extra=()):
    vmid, vthp, vthn = vth
    body = ["Vdd vdd 0 {vdd}", "Vcal cal 0 {vdd}", f"Vmid vmid 0 dc {vmid:.9e}", f"Vthp vthp 0 dc {vthp:.9e}",
            f"Vthn vthn 0 dc {vthn:.9e}", wire("vmid"), wire("vthp"), wire("vthn")]
    body += clocks(period) + list(extra)
    for lines in groups:
        body += lines
    body += [".options klu"]
    return body


def boost_sources(code, vdd):
    return [f"Vb{k} bst{k} 0 dc {lv}" for k, lv in zip((3, 2, 1, 0), bus_levels(code, vdd))]


def ics(keys, vdd):
    """Start each NAND latch in a defined state (q high): ngspice's .op otherwise finds it balanced."""
    return [".ic " + " ".join(f"v(q_{s}_{g})={vdd} v(qb_{s}_{g})=0" for s, g in keys[i:i + 8])
            for i in range(0, len(keys), 8)]


_STEP = {}              # the step that last ran, per kind of deck (trim curve, mismatch, leakage)
LAST = {}                # the last stepped run's counts (slicers, steps not all equal, ties, clock cycles)


def stepped_run(sp, setup, period, vth, plan, cycles, tstep, kind="", **kw):
    """plan: a function returning the plan (fresh programs), so that a run the solver stops ("timestep too small",
    met at ff with a 4 ps step) is made again from its start with a maximum step of 3, then 2 ps. Later runs of the
    same kind start from the step that ran."""
    step = min(tstep, _STEP.get(kind, 1.0))
    for attempt in range(3):
        try:
            out = _stepped_run(sp, setup, period, vth, plan(), cycles, step, **kw)
            _STEP[kind] = step
            return out
        except SimError as err:
            if "Timestep too small" not in str(err) or attempt == 2:
                raise
            sp.lib.ngSpice_Command(b"destroy all")
            sp.lib.ngSpice_Command(b"remcirc")
            print(f"  the solver stopped at a {step * 1e12:.2f} ps maximum step (its time step fell below its "
                  f"minimum; ngspice's log): the run is made again at {step * 0.75 * 1e12:.2f} ps", flush=True)
            step *= 0.75


def _stepped_run(sp, setup, period, vth, plan, cycles, tstep, boost=MID_CODE, extra=(), saves=(), front=None,
                 settle=0, count=1, levels=None, ideal=(), early=False, report=True, names=None):
    """ideal: groups whose slicers take the ideal trim sources at `levels` (all groups when ideal is None)."""
    """One stepped transient: plan is a list of (dvt row of 12, {slicer: program}) per group. Returns the programs'
    results {(slicer, g): value}, the undecided count and, for the saved vectors, their values."""
    vdd = setup.params["vdd"]
    programs, keys, groups = {}, [], []
    for g, (row, progs, *_) in enumerate(plan):
        for s in SLICERS:
            programs[(s, g)] = progs[s]
            keys.append((s, g))
    first = Stepper.first_settings(programs)
    for g, (row, progs, *c2) in enumerate(plan):
        if c2 and c2[0] is not None:
            lines = front_buffer(setup, g, c2[0])
        else:
            lines = (front or front_end)(setup, g, row[:4], ["bst3", "bst2", "bst1", "bst0"])
        use = levels if (ideal is None or g in ideal) else None
        lines += slicer_group(setup, g, slicer_dvt(row), {s: first[(s, g)][0] for s in SLICERS},
                              {s: first[(s, g)][1] for s in SLICERS}, use)
        groups.append(lines)
    body = stepped_deck(setup, groups, period, vth, boost_sources(boost, vdd) + list(extra)) + ics(keys, vdd)
    sp.circuit(deck_lines(setup, body))
    stepper = Stepper(sp, setup, list(range(len(plan))), programs, period, saves, settle=settle, count=count,
                      levels=levels if ideal is None else None)
    stepper.early, stepper.names = early, names
    res = stepper.run(first, (cycles + 1) * (settle + count), tstep)
    LAST.update(slicers=len(programs), flips=stepper.flips, ties=stepper.ties, cycles=stepper.cycles_run,
                late=stepper.late)
    if report:
        print(f"  stepped run: {len(programs)} slicers, {settle} settling and {count} counted decisions a step"
              f"{' (a step ends at its first counted 0)' if early else ''}; {stepper.flips} steps whose decisions "
              f"were not all equal, {stepper.ties} ties in the counted ones; {stepper.cycles_run} clock cycles")
    saved = {name: sp.values(name) for name in saves}
    if saves:
        saved["time"] = sp.values("time")
    sp.remove()
    return res, stepper.undecided, saved


def trim_words(stride=1):
    """Every trim word in the order of its threshold: sgn 1 from magnitude 127 down to 1, the two zero words
    (sgn 1, then sgn 0), sgn 0 from 1 up to 127. stride > 1 keeps every stride-th magnitude (development only)."""
    mags = [m for m in range(1, 128) if m % stride == 0 or m == 127]
    return [1 << 7 | m for m in reversed(mags)] + [1 << 7, 0] + mags


def dac_levels(sp, setup, vmid):
    """The trim DAC's settled outputs (trp, trn) at every word: one DAC on its bias leaf and an ideal vmid (the DAC
    carries no mismatch), in one .dc sweep over its 256 words (a .op of 256 DACs cost 44 CPU-s at tt in gmin
    stepping). The bench decodes the eight bits from a swept voltage x: the words follow the Gray code (one bit
    changes from a word to the next) and a changing bit ramps over the quarter steps between two words, so each
    point starts close to the last one's solution (a sweep in binary order, several bits thrown at once, stopped in
    gmin stepping at word 234 on the leaves of 16:40 UTC). The points at whole x are the words."""
    vdd = setup.params["vdd"]
    def gray_bit(k, x):
        b = [f"(floor(({x}) / {2 ** j}) - 2 * floor(({x}) / {2 ** (j + 1)}))" for j in (k, k + 1)]
        return f"abs({b[0]} - {b[1]})"
    i0, i1 = "floor(v(x) + 1e-6)", "(floor(v(x) + 1e-6) + 1)"
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref dc 20u", f"Vmid vmid 0 dc {vmid:.9e}",
            instance(setup, "Xbias", "bias", {"iref": "iref", "vbn": "vbn", "vdd": "vdd", "vss": "0"}),
            "Vx x 0 dc 0", wire("vbn"), wire("trp"), wire("trn"),
            # reltol 1e-5: at the default 1e-3 the sweep and a .op of 256 DACs differed by up to 0.24 mV at some
            # words (leaves of 17:34 UTC); at 1e-5 by 5 uV (design notes)
            ".options reltol=1e-5"]
    for k in range(8):
        a, b = gray_bit(k, i0), gray_bit(k, i1)
        body.append(f"Bt{k} b{k} 0 v = {{vdd}} * ({a} + ({b} - {a}) * (v(x) - {i0}))")
    nets = {f"t{k}": f"b{k}" for k in range(7)}
    nets["sgn"] = "b7"
    body.append(instance(setup, "Xt", "trim_dac", {**nets, "trp": "trp", "trn": "trn", "vmid": "vmid", "vbn": "vbn",
                                                   "vdd": "vdd", "vss": "0"}))
    sp.circuit(deck_lines(setup, body))
    sp.command("dc vx 0 255 0.25")
    x, a, b = sp.values("x"), sp.values("trp"), sp.values("trn")
    bits = np.array([sp.values(f"b{k}") for k in range(8)])
    sp.remove()
    whole = np.nonzero(np.abs(x - np.round(x)) < 1e-6)[0]
    if len(whole) != 256 or np.abs(x[whole] - np.arange(256)).max() > 1e-6:
        raise SimError(f"trim DAC sweep: {len(whole)} whole points instead of the 256 words")
    out = {}
    for i, n in enumerate(whole):
        word = i ^ (i >> 1)
        got = sum(int(bits[k, n] > vdd / 2) << k for k in range(8))
        if got != word or np.abs(bits[:, n] - vdd * np.array([word >> k & 1 for k in range(8)])).max() > 1e-6:
            raise SimError(f"trim DAC sweep: bits {got} at x = {i}, not the word {word}")
        out[word] = (a[n], b[n])
    return out


def dac_settling(sp, setup, vmid, levels):
    """The trim DAC's settling after a word change (one DAC, steps 0 -> 64, 64 -> 63, 63 -> 127, 127 -> 0x80|127,
    0x80|127 -> 0x80|1, every 2 ns): the time until trp - trn stays within 0.1 mV of its .op value."""
    seq = [0, 64, 63, 127, 0x80 | 127, 0x80 | 1]
    step = 2e-9
    body = ["Vdd vdd 0 {vdd}", "Iref vdd iref dc 20u", f"Vmid vmid 0 dc {vmid:.9e}",
            instance(setup, "Xbias", "bias", {"iref": "iref", "vbn": "vbn", "vdd": "vdd", "vss": "0"}), wire("vbn")]
    for k in range(8):
        pts = [f"0 {'{vdd}' if seq[0] >> k & 1 else 0}"]
        for j in range(1, len(seq)):
            a, b = seq[j - 1] >> k & 1, seq[j] >> k & 1
            t = j * step
            pts.append(f"{t:.4e} {'{vdd}' if a else 0} {t + 10e-12:.4e} {'{vdd}' if b else 0}")
        body.append(f"Vb{k} b{k} 0 pwl({' '.join(pts)})")
    nets = {f"t{k}": f"b{k}" for k in range(7)}
    nets["sgn"] = "b7"
    body += [instance(setup, "Xt", "trim_dac", {**nets, "trp": "trp", "trn": "trn", "vmid": "vmid", "vbn": "vbn",
                                                "vdd": "vdd", "vss": "0"}), wire("trp"), wire("trn"), ".options klu"]
    sp.circuit(deck_lines(setup, body))
    sp.command("save v(trp) v(trn)")
    sp.command(f"tran 2p {len(seq) * step:.4e}")
    t = sp.values("time")
    if t[-1] < len(seq) * step * 0.999:
        raise SimError("trim DAC settling run did not reach its end")
    v = sp.values("trp") - sp.values("trn")
    sp.remove()
    worst = 0.0
    for j in range(1, len(seq)):
        final = levels[seq[j]][0] - levels[seq[j]][1]
        w = (t > j * step) & (t < (j + 1) * step)
        bad = np.nonzero(np.abs(v[w] - final) > 1e-4)[0]
        ts = (t[w][bad[-1]] - j * step) if len(bad) else 0.0
        if len(bad) and bad[-1] == len(t[w]) - 1:
            ts = np.inf
        worst = max(worst, ts)
    return worst


def run_trim_curve(sp, setup, period, vth, span, cycles, tstep, levels, settle=1, count=2, c2=None, early=False):
    """Run 2 (R11, F3): the threshold of a nominal slicer at every trim word, both signs. The trim DAC is static:
    its settled outputs at every word are its .op (dac_levels). The slicer's threshold is measured through the
    slicer, by bisection on the test voltage, at anchor words (magnitudes 0, 16, ..., 112, 127 of both signs) with
    the real trim DAC held at the word from the start, and at the same anchors with the trim gates driven by ideal
    sources at the DAC's .op outputs (the check that the mismatch run's ideal trim sources are the DAC). Every
    word's threshold is then the slicer's transfer from trim voltage to threshold (monotone cubic through the
    anchors) at the DAC's own output for that word, so each code's step carries the DAC's measured step.
    Each anchor's threshold is bracketed outward from the DAC's own output trp - trn at the word (the trim pair
    refers it 1:1), steps of 2, 4, 8 ... mV, then bisected (span None), or bisected on +-span: ten decisions bracket
    a threshold up to 30 mV from the DAC's output to 0.25 mV.
    c2: the nominal chain's second-stage outputs (the slicers' gain buffer on ideal inputs, as in the mismatch
    run), or None for the whole front end."""
    from scipy.interpolate import PchipInterpolator
    zero = [0.0] * 12
    words = trim_words()
    anchors = [w for w in words if (w & 127) % 16 == 0 or (w & 127) == 127]
    def make():
        plan = []
        for twin in (False, True):
            for i in range(0, len(anchors), 4):
                chunk = (anchors[i:i + 4] + anchors[:4])[:4]
                plan.append((zero, {s: trim_program(w, span, cycles, None if span else
                                                    levels[w][0] - levels[w][1], 2e-3)
                                     for s, w in zip(SLICERS, chunk)}, c2))
        return plan
    plan = make()
    ideal = set(range(len(plan) // 2, len(plan)))
    res, und, _ = stepped_run(sp, setup, period, vth, make, cycles + 1, tstep, "trim", settle=settle, count=count,
                              levels=levels, ideal=ideal, early=early)
    real, twin = {}, {}
    half = len(plan) // 2
    for g in range(len(plan)):
        for i, s in enumerate(SLICERS):
            k = 4 * (g % half) + i
            if k < len(anchors):
                lo, hi = res[(s, g)]
                val = (lo + hi) / 2 if lo is not None and hi is not None else np.nan
                (twin if g >= half else real)[anchors[k]] = (val, (hi - lo) if lo is not None and hi is not None
                                                             else np.nan)
    vt = {w: levels[w][0] - levels[w][1] for w in words}
    print("trim anchors through the slicer (mV): word, DAC output trp - trn, threshold with the real DAC, with ideal "
          "sources at its .op outputs, difference")
    for w in anchors:
        print(f"  {signed(w):5d}{'s' if w == 1 << 7 else ' '} {vt[w] * 1e3:8.2f} {real[w][0] * 1e3:8.2f} "
              f"{twin[w][0] * 1e3:8.2f} {(real[w][0] - twin[w][0]) * 1e3:6.2f}")
    step = np.nanmax([real[w][1] for w in anchors] + [twin[w][1] for w in anchors])
    print(f"  bisection step {step * 1e3:.3f} mV")
    bad = [w for w in anchors if np.isnan(real[w][0]) or np.isnan(twin[w][0])]
    # one smooth transfer a sign: trim voltage -> threshold, and the real DAC's shift against ideal sources
    transfer, shift = {}, {}
    for sgn in (0, 1):
        pts = sorted((vt[w], real[w][0], real[w][0] - twin[w][0]) for w in anchors
                     if w >> 7 == sgn and not (np.isnan(real[w][0]) or np.isnan(twin[w][0])))
        if len(pts) < 4:
            raise SimError(f"trim curve: fewer than four anchors bracketed at sign {sgn}")
        xs = [x for x, _, _ in pts]
        transfer[sgn] = PchipInterpolator(xs, [y for _, y, _ in pts], extrapolate=False)
        shift[sgn] = PchipInterpolator(xs, [d for _, _, d in pts], extrapolate=False)
    curve = [(w, float(transfer[w >> 7](vt[w])), real.get(w, (np.nan,))[0]) for w in words]
    correction = {w: float(shift[w >> 7](vt[w])) for w in words}
    return curve, und + len(bad), vt, correction


def signed(word):
    return -(word & 127) if word >> 7 else (word & 127)


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--samples", type=int, default=100)
    ap.add_argument("--folder", default=None)
    ap.add_argument("--channel", default=str(ROOT / "channel" / "channel.sp"),
                    help="channel netlist with channel/channel.sp's ports, for the leakage run")
    ap.add_argument("--tstep", type=float, default=4e-12, help="transient maximum step (s)")
    ap.add_argument("--warmup", type=int, default=0, help="extra discarded steps at the start of the mismatch run")
    ap.add_argument("--settle", type=int, default=0, help="decisions discarded after every change of settings")
    ap.add_argument("--count", type=int, default=2,
                    help="decisions counted a step: 1 only if all are 1 (the logic's majority, a tie decides 0)")
    ap.add_argument("--res-cycles", type=int, default=4, help="decisions for each trimmed threshold")
    ap.add_argument("--untrim-cycles", type=int, default=0,
                    help="decisions for each untrimmed threshold (0: untrimmed from the trimmed one and the trim curve)")
    ap.add_argument("--trim-cycles", type=int, default=10, help="decisions for each anchor of the trim curve")
    ap.add_argument("--trim-span", type=float, default=0.0,
                    help="the trim curve's bisection bracket, +- volts (0: bracket outward from the DAC's output)")
    ap.add_argument("--chunk", type=int, default=1, help="samples a stepped transient (the mismatch run)")
    ap.add_argument("--front", default="buffer", choices=["buffer", "full"],
                    help="slicers driven by their gain buffer on the chain's .op (buffer), or by the whole front end "
                         "in the transient (full; development only)")
    ap.add_argument("--early", type=int, default=1,
                    help="1: a step ends at its first counted 0 (its decision is then 0 whatever follows)")
    ap.add_argument("--skip", default="", help="comma list of runs to skip: trim, mismatch, leak (development only)")
    ap.add_argument("--mismatch-trim", default="sources", choices=["sources", "dac"],
                    help="the mismatch run's trim gates: ideal sources at the DAC's .op outputs, corrected by the "
                         "anchors (sources), or the real trim DACs, uncorrected, with --settle for their settling "
                         "(dac; the check of the correction, development only)")
    ap.add_argument("--dump", default="", help="JSON file for each slicer's trim word and trimmed threshold at code "
                                               "8 (development only)")
    args = ap.parse_args()
    t0 = time.time()
    setup = Setup.from_environment(args.corner, folder=args.folder or ROOT / "build" / "offset" / args.corner)
    p = setup.params
    sigma = p["vt_sigma"]
    period = 2.0 / p["data_rate"]
    skip = set(filter(None, args.skip.split(",")))
    sp = Spice(setup, setup.folder / "offset_ngspice.log")
    print(f"offset bench at {setup.corner}: vt_sigma {sigma * 1e3:.1f} mV, {args.samples} samples, seed {SEED}, "
          f"max step {args.tstep * 1e12:.1f} ps, {time.strftime('%Y-%m-%d %H:%M UTC', time.gmtime())}")
    failed = 0
    quiet_words = None
    try:
        vth = thresholds(sp, setup)
        print(f"threshold DAC at dlev 0: vmid {vth[0]:.4f} V, vthp - vthn {1e3 * (vth[1] - vth[2]):.3f} mV")
        levels = dac_levels(sp, setup, vth[0])
        settle_s = dac_settling(sp, setup, vth[0], levels)
        trim_curve, correction = None, None
        if "trim" not in skip:
            c0 = cpu_seconds()
            c2 = chain_offsets(sp, setup, np.zeros((1, 12)))[2][0] if args.front == "buffer" else None
            curve, und, vt, correction = run_trim_curve(sp, setup, period, vth, args.trim_span or None,
                                                        args.trim_cycles, args.tstep, levels, args.settle,
                                                        args.count, c2, bool(args.early))
            failed += und
            trim_curve, nb = report_trim(curve, vt, settle_s)
            failed += nb
            print(f"trim curve run: cpu {cpu_seconds() - c0:.0f} s")
        if "mismatch" not in skip:
            c0 = cpu_seconds()
            bad, quiet_words, dvt0 = run_mismatch(sp, setup, args, period, vth, trim_curve, levels, correction)
            failed += bad
            print(f"mismatch run: cpu {cpu_seconds() - c0:.0f} s")
        if "leak" not in skip:
            c0 = cpu_seconds()
            failed += run_leak(sp, setup, args, period, vth, quiet_words, levels)
            print(f"leakage run: cpu {cpu_seconds() - c0:.0f} s")
    except SimError as err:
        fail(f"simulation failed: {err}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"wall_s = {time.time() - t0:.0f}")
    if failed:
        fail(f"{failed} failed measurements (undecided slicers or unbracketed thresholds; see above)")


def report_trim(curve, vt, settle_s):
    """Print R11's figures from [(word, threshold, anchor's own measurement or nan)] in threshold order; return
    ({word: threshold - threshold at word 0}, count of words without a threshold)."""
    words = [w for w, _, _ in curve]
    thr = np.array([t for _, t, _ in curve])
    bad = [w for w, t in zip(words, thr) if np.isnan(t)]
    if bad:
        print(f"trim words outside the anchors' span (no threshold): {len(bad)}: "
              + ", ".join(str(signed(w)) for w in bad[:16]))
    zero, z = words.index(0), words.index(1 << 7)
    print("trim per word: the DAC's output trp - trn (its .op) and the slicer's threshold (mV; sgn 0 raises it):")
    for m in list(range(0, 128, 16)) + [127]:
        wp, wn = m, 1 << 7 | m
        print(f"  magnitude {m:3d}: sgn 0 {vt[wp] * 1e3:8.2f} -> {thr[words.index(wp)] * 1e3:8.2f}   "
              f"sgn 1 {vt[wn] * 1e3:8.2f} -> {thr[words.index(wn)] * 1e3:8.2f}")
    steps = np.diff(thr)
    real = [i for i in range(len(steps)) if i != z]          # the two zero words (0x80, 0x00) are the same code
    st = steps[real]
    dac_steps = np.diff([vt[w] for w in words])[real]
    print(f"trim_zero_words_mv = {(thr[zero] - thr[z]) * 1e3:.3f}")
    print(f"trim_dac_step_max_mv = {np.max(np.abs(dac_steps)) * 1e3:.3f}")
    print(f"trim_lsb_max_mv = {np.nanmax(st) * 1e3:.3f}")
    print(f"trim_lsb_min_mv = {np.nanmin(st) * 1e3:.3f}")
    print(f"trim_range_pos_mv = {(thr[-1] - thr[zero]) * 1e3:.2f}")
    print(f"trim_range_neg_mv = {(thr[0] - thr[zero]) * 1e3:.2f}")
    print(f"trim_monotonic = {int(not np.isnan(st).any() and bool((st > 0).all()))}")
    print(f"trim_settle_ps = {settle_s * 1e12:.0f}")
    big = [(words[i], words[i + 1], steps[i] * 1e3) for i in real if not steps[i] < 3e-3 or steps[i] <= 0]
    if big:
        print(f"trim steps above 3 mV or not rising: {len(big)} (signed code -> code: mV) " +
              ", ".join(f"{signed(a)}->{signed(b)}: {s_:.2f}" for a, b, s_ in big[:12]) +
              (" ..." if len(big) > 12 else ""))
    return {w: t - thr[zero] for w, t in zip(words, thr)}, len(bad)


def run_mismatch(sp, setup, args, period, vth, trim_curve, levels, correction):
    p = setup.params
    sigma, S = p["vt_sigma"], args.samples
    dvt = mismatch_draw(S, sigma)
    voc, cm, c2 = chain_offsets(sp, setup, dvt)
    print(f"chain .op: common mode at the slicers {cm.min():.4f} .. {cm.max():.4f} V; "
          f"Voc at code 8 sigma {voc[:, MID_CODE].std() * 1e3:.2f} mV, worst {np.abs(voc[:, MID_CODE]).max() * 1e3:.2f}"
          f" mV; largest change over the 16 codes {np.abs(voc - voc[:, [MID_CODE]]).max() * 1e3:.4f} mV")

    def guess(word, lo_hi):
        lo, hi = lo_hi
        t = (lo + hi) / 2 if lo is not None and hi is not None else 0.0
        if trim_curve is None or np.isnan(trim_curve.get(word, np.nan)):
            return t
        return t - trim_curve[word]

    cycles = args.warmup + 9 + args.res_cycles + 1 + args.untrim_cycles
    res, undecided, saved = {}, 0, {}
    tally = {"slicers": 0, "flips": 0, "ties": 0, "cycles": []}
    late = 0
    for c0 in range(0, S, args.chunk):                # decks of `chunk` samples: a deck runs until its slowest
        part = range(c0, min(S, c0 + args.chunk))     # slicer is done, so small decks waste fewest cycles
        def make(part=part):
            return [(dvt[g], {s: mismatch_program(args.res_cycles, args.untrim_cycles, guess, args.warmup)
                              for s in SLICERS}, c2[g] if args.front == "buffer" else None) for g in part]
        saves = [f"sp{k}" for k in range(len(part))] + [f"sn{k}" for k in range(len(part))]
        r, u, sv = stepped_run(sp, setup, period, vth, make, cycles, args.tstep, "mismatch", saves=saves,
                               settle=args.settle, count=args.count, levels=levels,
                               ideal=None if args.mismatch_trim == "sources" else (),
                               early=bool(args.early), report=False, names=[f"sample {g}" for g in part])
        undecided += u
        for (s, k), v in r.items():
            res[(s, part[k])] = v
        for k, g in enumerate(part):
            saved[f"sp{g}"], saved[f"sn{g}"] = sv[f"sp{k}"], sv[f"sn{k}"]
        if c0 == 0:
            saved["time"] = sv["time"]
        for k in ("slicers", "flips", "ties"):
            tally[k] += LAST[k]
        late += LAST["late"]
        tally["cycles"].append(LAST["cycles"])
        if (part[-1] + 1) % 10 == 0 or part[-1] == S - 1:
            print(f"  samples ..{part[-1]} done: {tally['slicers']} slicers in decks of {args.chunk} sample(s), "
                  f"{args.settle} settling and {args.count} counted decisions a step"
                  f"{' (a step ends at its first counted 0)' if args.early else ''}; {tally['flips']} steps whose "
                  f"decisions were not all equal, {tally['ties']} ties; clock cycles a deck "
                  f"{min(tally['cycles'])}..{max(tally['cycles'])}, mean {np.mean(tally['cycles']):.1f}; "
                  f"cpu {cpu_seconds():.0f} s", flush=True)
            tally = {"slicers": 0, "flips": 0, "ties": 0, "cycles": []}
    print(f"late_reads = {late}")     # decisions read a second time, still regenerating at the first read
    v0 = np.array([saved[f"sp{g}"][0] - saved[f"sn{g}"][0] for g in range(S)])
    print(f"chain offset at code 8, the transient's operating point against the .op run: largest difference "
          f"{np.abs(v0 - voc[:, MID_CODE]).max() * 1e6:.2f} uV")
    shift = voc - voc[:, [MID_CODE]]                 # the chain's DC change from code 8 to each code
    trimmed = np.full((S, 4, 16), np.nan)
    width = np.zeros((S, 4))
    ideal_t = np.full((S, 4, 16), np.nan)
    untrim = np.full((S, 4, 16), np.nan)
    derived = np.full((S, 4, 16), np.nan)
    unbr, not_quiet = [], []
    for g in range(S):
        for i, s in enumerate(SLICERS):
            r = res[(s, g)]
            lo, hi = r["trimmed"]
            if not r["quiet"]:
                not_quiet.append((g, s))
            if lo is None or hi is None:
                unbr.append((g, s, "trimmed"))
                continue
            # the real trim DAC's shift against the ideal trim sources at this word (run 2's anchors)
            c = correction.get(r["word"], np.nan) if correction and args.mismatch_trim == "sources" else 0.0
            lo_c, hi_c = lo + c, hi + c
            t = lo_c if abs(lo_c) > abs(hi_c) else hi_c    # the bracket end farther from zero
            trimmed[g, i] = t - shift[g]
            ideal_t[g, i] = (lo if abs(lo) > abs(hi) else hi) - shift[g]
            width[g, i] = hi - lo
            if trim_curve is not None and not np.isnan(trim_curve.get(r["word"], np.nan)):
                derived[g, i] = (lo + hi) / 2 + c - trim_curve[r["word"]] - shift[g]
            ulo, uhi = r["untrimmed"]
            if ulo is not None and uhi is not None:
                untrim[g, i] = (ulo + uhi) / 2 - shift[g]
            elif args.untrim_cycles:
                unbr.append((g, s, "untrimmed"))
    per_code = np.nanmax(np.abs(trimmed), axis=(0, 1))
    print("residual after trim at code 8, worst |offset| over samples and slicers at each boost code (mV, R2):")
    print("  " + " ".join(f"{k}:{per_code[k] * 1e3:.2f}" for k in range(16)))
    for i, s in enumerate(SLICERS):
        print(f"  slicer {s}: worst {np.nanmax(np.abs(trimmed[:, i])) * 1e3:.2f} mV, "
              f"mean {np.nanmean(trimmed[:, i, MID_CODE]) * 1e3:+.2f} mV at code 8")
    w = np.unravel_index(np.nanargmax(np.abs(trimmed)), trimmed.shape)
    print(f"worst: sample {w[0]}, slicer {SLICERS[w[1]]}, boost code {w[2]}: {trimmed[w] * 1e3:.3f} mV "
          f"(trim word 0x{res[(SLICERS[w[1]], w[0])]['word']:02x})")
    print(f"trimmed thresholds bracketed to {width.max() * 1e3:.3f} mV or better; each figure is the bracket end "
          f"farther from zero")
    words = np.array([[signed(res[(s, g)]["word"]) for s in SLICERS] for g in range(S)])
    print(f"trim codes found (signed): {words.min()} .. {words.max()}, sigma {words.std():.1f}; "
          f"'input not quiet' reported by {len(not_quiet)} slicers")
    if unbr:
        print(f"thresholds not bracketed: {len(unbr)}: {unbr[:6]}")
    if not np.isnan(untrim).all():
        print(f"untrimmed offset (measured at trim 0): sigma {np.nanstd(untrim[:, :, MID_CODE]) * 1e3:.2f} mV at "
              f"code 8")
        if not np.isnan(derived).all():
            print(f"  against the trimmed threshold minus the trim curve's value at its word: largest difference "
                  f"{np.nanmax(np.abs(untrim - derived)) * 1e3:.2f} mV")
        print(f"untrimmed_mv = {np.nanmax(np.abs(untrim)) * 1e3:.2f}")
    elif not np.isnan(derived).all():
        print(f"untrimmed offset (trimmed threshold minus the nominal slicer's trim at the word found, trim curve "
              f"run): sigma {np.nanstd(derived[:, :, MID_CODE]) * 1e3:.2f} mV at code 8")
        print(f"untrimmed_mv = {np.nanmax(np.abs(derived)) * 1e3:.2f}")
    if args.mismatch_trim == "dac":
        print("the mismatch run's trim gates are the real trim DACs: the figures are uncorrected")
    elif correction is None:
        print("no trim curve run: the figures are with ideal trim sources, uncorrected")
    else:
        print(f"the same with ideal trim sources, uncorrected: worst {np.nanmax(np.abs(ideal_t)) * 1e3:.3f} mV")
    n_ok = sum(1 for g in range(S) if not np.isnan(trimmed[g]).any())
    if args.dump:
        import json
        Path(args.dump).write_text(json.dumps({f"{g} {s}": [res[(s, g)]["word"], trimmed[g, i, MID_CODE] * 1e3,
                                                            ideal_t[g, i, MID_CODE] * 1e3]
                                               for g in range(S) for i, s in enumerate(SLICERS)}, indent=0))
    print(f"samples = {n_ok}")
    print(f"trimmed_mv = {np.nanmax(np.abs(trimmed)) * 1e3:.3f}")
    quiet_words = {s: res[(s, 0)]["word"] for s in SLICERS}
    # the slicer inputs of sample 0 over the search, quiet: the reference for the leakage run (clock kickback)
    t = saved["time"]
    per_step = args.settle + args.count
    begin = (args.warmup * per_step + 0.5 + START_CYCLES) * period
    win = (t >= begin) & (t <= begin + 9 * per_step * period)
    quiet_words["pp"] = np.ptp((saved["sp0"] - saved["sn0"])[win]) if win.any() else np.nan
    return undecided + len([u for u in unbr if u[2] == "trimmed"]), quiet_words, dvt[0]


def run_leak(sp, setup, args, period, vth, quiet_words, levels):
    """Run 4 (R1): sample 0 behind the channel, the transmitter sending PRBS7 through the whole search; and the same
    deck with the transmitter idle throughout, so that the two searches differ only by what the input lets in."""
    p = setup.params
    ui = 1.0 / p["data_rate"]
    dvt = mismatch_draw(max(args.samples, 1), p["vt_sigma"])[0]
    path = Path(args.channel)
    names = re.findall(r"(?im)^\.subckt\s+(\S+)\s+\S+\s+\S+\s+\S+\s+\S+\s*$", path.read_text())
    if not names:
        fail(f"{path}: no four-port channel subcircuit")
    chan = "channel" if "channel" in [n.lower() for n in names] else names[-1]
    # warm-up steps: the transmitter's idle time and 5 ns for the channel; the run checks from its own pads that
    # data arrived before the search began, and stops otherwise (a longer channel needs a longer warm-up)
    per_step = args.settle + args.count
    warm = int(np.ceil((LEAK_IDLE_UI * ui + 5e-9) / period / per_step))
    cycles = warm + 9 + args.res_cycles + 1
    bits = transmitter.prbs7(int(2 * per_step * (cycles + 2)) + 8)
    saves = ["sp0", "sn0", "padp0", "padn0", "tp0", "tn0"]
    runs = {}
    for name, send in (("sending", bits), ("idle", np.zeros(0, dtype=np.int8))):
        tx = transmitter.sources(send, ui, LEAK_IDLE_UI * ui, p) if len(send) else \
            "Vtxp txep 0 dc 0\nVtxn txen 0 dc 0\nRtxp txep txp 50\nRtxn txen txn 50"
        extra = [f".include {path}", f"Xch txp txn padp0 padn0 {chan}", *tx.splitlines()]
        def make():
            return [(dvt, {s: mismatch_program(args.res_cycles, 0, None, warm) for s in SLICERS})]
        runs[name] = stepped_run(sp, setup, period, vth, make, cycles, args.tstep, "leak", extra=extra, saves=saves,
                                 settle=args.settle, count=args.count, levels=levels, ideal=None)
    undecided = runs["sending"][1] + runs["idle"][1]
    search_from = (warm * per_step + 0.5 + START_CYCLES) * period
    pp = {}
    for name, (res, _, saved) in runs.items():
        t = saved["time"]
        win = (t >= search_from) & (t <= search_from + 9 * per_step * period)
        pp[name] = [np.ptp(x[win]) for x in (saved["padp0"] - saved["padn0"], saved["tp0"] - saved["tn0"],
                                              saved["sp0"] - saved["sn0"])]
    s_saved, i_saved = runs["sending"][2], runs["idle"][2]
    t = s_saved["time"]
    pad = s_saved["padp0"] - s_saved["padn0"]
    first = t[np.argmax(np.abs(pad) > 0.05)] if (np.abs(pad) > 0.05).any() else np.nan
    print(f"leakage run (R1): sample 0, cal high, the transmitter sending PRBS7 through {path.name} (pads carry "
          f"data from {first * 1e9:.2f} ns) or idle; search from {search_from * 1e9:.2f} ns")
    if not (first + 0.5e-9 < search_from):
        fail("leakage run: the pads carried no data half a nanosecond before the search began")
    # the leakage itself: sending minus idle while both runs still hold trim 0 (data at the pads, search not begun)
    win = (t >= first) & (t < search_from - period)
    leak = {}
    for node, (a, b) in {"ctle_in": ("tp0", "tn0"), "slicer_in": ("sp0", "sn0")}.items():
        idle = np.interp(t, i_saved["time"], i_saved[a] - i_saved[b])
        leak[node] = np.ptp(((s_saved[a] - s_saved[b]) - idle)[win])
    print(f"  over the search: pads {pp['sending'][0] * 1e3:.1f} mVpp sending; slicer inputs "
          f"{pp['sending'][2] * 1e3:.4f} mVpp sending, {pp['idle'][2] * 1e3:.4f} idle (the slicers' own kickback)")
    print(f"  sending minus idle, {(search_from - period - first) * 1e9:.2f} ns of data before the search, trims at 0:")
    print(f"leak_pad_mvpp = {np.ptp(pad[win]) * 1e3:.1f}")
    print(f"leak_ctle_in_mvpp = {leak['ctle_in'] * 1e3:.5f}")
    print(f"leak_mvpp = {leak['slicer_in'] * 1e3:.4f}")
    same = 0
    for s in SLICERS:
        a, b = runs["sending"][0][(s, 0)], runs["idle"][0][(s, 0)]
        same += int(a["word"] == b["word"])
        def fig(r):
            lo, hi = r["trimmed"]
            return f"{(lo if abs(lo) > abs(hi) else hi) * 1e3:.2f} mV" if lo is not None and hi is not None else "n/b"
        print(f"  slicer {s}: trim 0x{a['word']:02x} sending, 0x{b['word']:02x} idle; threshold after trim "
              f"{fig(a)} sending, {fig(b)} idle; input not quiet: {int(not a['quiet'])}"
              + (f"; quiet run (no channel, no warm-up) 0x{quiet_words[s]:02x}" if quiet_words else ""))
    print(f"leak_trims_equal = {same}")
    return undecided


if __name__ == "__main__":
    main()
