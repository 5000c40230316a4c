#!/usr/bin/env python3
"""Bench pi: the phase interpolator's absolute delay at all 64 codes and through the wrap 63 -> 0.

One transient per corner, as the loop drives the block. Clocks: the lane's own, from model/blockruns.py
clock_sources(p, start) (the lane, the latency bench and the model's block runs take them from there): cki, ckq at
half the data rate (8 GHz), rail to rail and smooth, vdd/2 (1 + tanh(a sin(2 pi f (t - t_rise)))) with each edge
tx_edge long from 10 to 90 %, I rising through vdd/2 at start + m T (start = CLOCK_START, as the lane places it), Q a
quarter period later, ckib and ckqb their mirror images; B-sources of time, so they set no breakpoints. After a
start-up of N_START periods the code steps 0, 1, ..., 63, 0, each held HOLD periods, with sel_i, sel_q and th[15:0]
decoded from the code as the interface's "Interpolator code" table gives (static CMOS levels with 10 ps edges,
switched a quarter period after an I edge, away from the ck edges). The last period of each hold is measured; the
bias leaf takes the bench's 20 uA; ck and ckb carry two slicer clock inputs and one div2 input each, plus the wire
between blocks. Printed (name = number):
  delay_ps_NN   bench I rising at vdd/2 to ck rising at vdd/2, code NN (absolute, for the model, R4)
  step_ps_NN    delay(NN+1) - delay(NN); step_ps_63 is the wrap, measured on the final return to code 0
  max_step_ps, min_step_ps, codes   the rows pi_step, pi_monotonic, pi_codes
  duty_pct_max_err, skew_ps_max     worst ck duty-cycle error and ck-rise to ckb-fall skew over the codes
  power_mw      mean power of the pi from vdd over the code walk (bench clocks and bias reference not counted)
  vcm_v, source_v                   the mixer's input common mode and the I pair's common source in the
                                    operating point at code 0 (R8)
  pair_vds_min_v, tail_vds_min_v    headroom (design review T6): the least drain-source voltage of any CML pair
                                    device and of any of the 16 cells' tails, over the measured period of every
                                    code (the last of its hold, the period whose edge gives delay_ps_NN), so over
                                    the transient and all 64 codes, not in the operating point: the pairs' drains
                                    and common sources swing with the clocks, and the least Vds falls at the
                                    peaks. A pair counts at a code when at least one cell steers to it (the pair
                                    with no cells carries no current). Also printed: pair_vds_code, tail_vds_code
                                    (the code where each least falls)
  devices       transistors in the pi subcircuit, its cells expanded (the lane's cost follows the count, R7)
  cpu_s         CPU seconds of the bench
Cost (design review R7): a 2 ps step cap (the lane transient's), not 0.5 ps, and KLU (the same figures as the
default solver's at 69 % of its CPU); the schedule stays, as a code change settles slowly: in the 5-period walk
the delay still moved by up to 0.37 / 0.11 / 0.04 ps in the second / third / fourth period after a change at tt and
1.88 / 0.60 / 0.24 ps at ss, and where sel flips 0.14 ps (tt) and 0.48 ps (ss) in the fourth; 4 periods a code, or
4 and 5 mixed, moved steps by up to 0.27 ps at ss. Against the 0.5 ps cap the steps moved by at most 0.036 /
0.020 / 0.054 ps at tt / ss / ff and every delay by +0.11 to +0.31 ps (later), at about a fifth of the CPU (bench
pi on the lane's clocks, 2026-12-20; Design notes, Interpolator).
Corner: from $SIGNOFF_HEADER (models, .temp, .param vdd and the corner's parameters), cells from
$SIGNOFF_NETLIST (pi and bias), working in $SIGNOFF_DIR. Without them (while designing) it writes its own header
for --corner tt|ss|ff (and --wire-scale) from the locked corner table and includes blocks/bias.sp and blocks/pi.sp.
Exits non-zero if ngspice fails or any figure cannot be read.
"""
import argparse, os, re, resource, subprocess, sys, tempfile
from pathlib import Path
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from model.blockruns import CLOCK_START, clock_sources  # noqa: E402  (the lane's quadrature clocks)
from spice import MODELS, locked_corners, transistors  # noqa: E402

N_START = 12           # start-up periods (code 0's delay moves less than 0.04 ps a period by its last)
HOLD = 5               # periods per code, all alike; the last one is measured
STEP = 2e-12           # step cap, as the lane transient's
CODES = list(range(64)) + [0]
# headroom probes: the pairs' drains and common sources, and each cell's tail drain
PAIR_NODES = ["xpi.op", "xpi.on", "xpi.si", "xpi.sq"]
TAIL_NODES = [f"xpi.x{j}.nt" for j in range(16)]
HEAD_NODES = " ".join(f"v({n})" for n in PAIR_NODES + TAIL_NODES)


def decode(code):
    """pi_code -> (sel_i, sel_q, th[j] for j = 0..15), as doc/interfaces.md 'Interpolator code'."""
    q, k = code >> 4, code & 15
    sel_i, sel_q, n_q = [(0, 0, k), (1, 0, 16 - k), (1, 1, k), (0, 1, 16 - k)][q]
    return sel_i, sel_q, [1 if j < n_q else 0 for j in range(16)]


def schedule(period, start=CLOCK_START):
    """Start of each code's hold (a quarter period after an I edge, clear of the ck edges' settling) and the end of
    the last hold."""
    starts = [start + (N_START + i * HOLD) * period + period / 4 for i in range(len(CODES))]
    return starts, starts[-1] + HOLD * period


def corner_params(corner, wire_scale=1):
    """vdd and the corner's parameters: from $SIGNOFF_HEADER, else the locked corner table."""
    if os.environ.get("SIGNOFF_HEADER"):
        params = {}
        for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
            if line.lower().startswith(".param"):
                for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", line[6:]):
                    params[name] = float(value)
        for name in ("vdd", "data_rate", "tx_edge"):      # signoff also hands each one as SIGNOFF_<NAME>
            if name not in params and os.environ.get(f"SIGNOFF_{name.upper()}"):
                params[name] = float(os.environ[f"SIGNOFF_{name.upper()}"])
        return params
    _, vdd, _, params = locked_corners()[corner]
    return {"vdd": vdd, **{k: float(v) for k, v in params.items()}, "wire_scale": float(wire_scale)}


def header(corner, wire_scale=1):
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    proc, vdd, temp, params = locked_corners()[corner]
    params = {**params, "wire_scale": wire_scale}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".include {pdk}/asap7/models/ngspice/{MODELS[proc]}\n.temp {temp}\n.param vdd={vdd}\n"
            + "".join(f".param {k}={v}\n" for k, v in params.items())
            + f'.include "{ROOT}/blocks/bias.sp"\n.include "{ROOT}/blocks/pi.sp"\n')


def pwl(levels, starts):
    """PWL (in units of vdd) holding levels[i] over code i's hold, with 10 ps transitions."""
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(starts[i], levels[i - 1]), (starts[i] + 10e-12, levels[i])]
    return "PWL(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"


def deck(corner, wave, p, wire_scale=1):
    period = 2.0 / p["data_rate"]
    starts, stop = schedule(period)
    dec = [decode(c) for c in CODES]
    lines = [f"Vsi sel_i 0 {pwl([d[0] for d in dec], starts)}", f"Vsq sel_q 0 {pwl([d[1] for d in dec], starts)}"]
    lines += [f"Vth{j} th{j} 0 {pwl([d[2][j] for d in dec], starts)}" for j in range(16)]
    th_ports = " ".join(f"th{j}" for j in range(15, -1, -1))
    ctl = "\n".join(lines)
    return f"""* pi bench: code walk 0..63, 0
{header(corner, wire_scale)}
Vdd vdd 0 {{vdd}}
* the bias reference and the control levels have their own sources (not the pi's supply)
Vddb vddb 0 {{vdd}}
Iref vddb iref 20u
Xbias iref vbn vddb 0 bias
* the lane's quadrature clocks (model/blockruns.py clock_sources)
{clock_sources(p)}
{ctl}
Xpi cki ckib ckq ckqb sel_i sel_q {th_ports} ck ckb vbn vdd 0 pi
* loads: two slicer clock inputs (3 fF each) and one div2 input (1.5 fF) per phase, plus the wire between blocks
Cck ck 0 {{2*3f+1.5f+wire_cap*wire_scale*cap_scale}}
Cckb ckb 0 {{2*3f+1.5f+wire_cap*wire_scale*cap_scale}}
* KLU: every figure the same as the default solver's to the printed digit, at 69 % of its CPU (tt, 2026-12-20)
.options klu
.control
op
echo "vcm_v = $&v(xpi.vcm)"
echo "source_v = $&v(xpi.si)"
tran {STEP:.3e} {stop + period / 2:.4e} 0 {STEP:.3e}
wrdata {wave} v(ck) v(ckb) i(vdd) {HEAD_NODES}
echo "pi_done = 1"
.endc
.end
"""


def crossings(t, v, level, rising):
    s = v - level
    i = np.where((s[:-1] < 0) & (s[1:] >= 0))[0] if rising else np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    ap.add_argument("--wire-scale", type=float, default=1, help="without $SIGNOFF_HEADER only: wire load multiplier")
    args = ap.parse_args()
    work = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix=f"pi_bench_{args.corner}_"))
    work.mkdir(parents=True, exist_ok=True)
    p = corner_params(args.corner, args.wire_scale)
    vdd = p["vdd"]
    period = 2.0 / p["data_rate"]
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                        f"osdi {env.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(work)
    sp, log, wave = work / "pi.sp", work / "pi.log", work / "pi_wave.txt"
    sp.write_text(deck(args.corner, wave, p, args.wire_scale))
    done = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    ops = {}
    for line in done.stdout.splitlines():
        if line.startswith(("vcm_v =", "source_v =")):
            ops[line.split()[0]] = float(line.split()[2])
    if done.returncode != 0 or "pi_done = 1" not in done.stdout or len(ops) != 2 or not wave.exists():
        print(f"ngspice failed, see {log}", file=sys.stderr)
        return 1
    d = np.loadtxt(wave)
    wave.unlink()
    t, ck, ckb, idd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    op, on, si, sq = (d[:, 7 + 2 * k] for k in range(4))
    nt = d[:, 15::2]
    if nt.shape[1] != len(TAIL_NODES):
        print("headroom probes missing from the wave file", file=sys.stderr)
        return 1
    r = crossings(t, ck, vdd / 2, True)
    f = crossings(t, ck, vdd / 2, False)
    fb = crossings(t, ckb, vdd / 2, False)
    starts, end = schedule(period)
    ends = starts[1:] + [end]
    delay, duty, skew = [], [], []
    pair_vds, tail_vds = [], []
    for i in range(len(CODES)):
        t0 = ends[i] - period / 4 - period       # I edge of the hold's last period
        r0 = r[(r >= t0) & (r < t0 + period)]
        if len(r0) != 1:
            print(f"no single ck edge at code {CODES[i]}", file=sys.stderr)
            return 1
        r0 = r0[0]
        delay.append(r0 - t0)
        f0 = f[f > r0][0]
        duty.append((f0 - r0) / period)
        skew.append(fb[np.argmin(abs(fb - r0))] - r0)
        w = (t >= t0) & (t < t0 + period)
        _, _, th = decode(CODES[i])
        pairs = ([si] if sum(th) < 16 else []) + ([sq] if sum(th) > 0 else [])
        pair_vds.append(min((np.minimum(op[w], on[w]) - src[w]).min() for src in pairs))
        tail_vds.append(nt[w].min())
    # unwrap: the delay grows by about T/64 per code, so add T where it falls back across the period
    d = np.array(delay)
    d = d[0] + np.unwrap((d - d[0]) * 2 * np.pi / period) * period / (2 * np.pi)
    steps = np.diff(d)
    steps[-1] = d[-1] + period - d[-2] if steps[-1] < -period / 2 else steps[-1]
    for c in range(64):
        print(f"delay_ps_{c:02d} = {d[c] * 1e12:.3f}")
    for c in range(64):
        print(f"step_ps_{c:02d} = {steps[c] * 1e12:.3f}")
    m = t >= CLOCK_START + N_START * period
    pw = -np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    print(f"codes = 64")
    print(f"max_step_ps = {steps.max() * 1e12:.3f}")
    print(f"min_step_ps = {steps.min() * 1e12:.3f}")
    print(f"wrap_step_ps = {steps[63] * 1e12:.3f}")
    print(f"duty_pct_max_err = {max(abs(x - 0.5) for x in duty) * 100:.2f}")
    print(f"skew_ps_max = {max(abs(x) for x in skew) * 1e12:.3f}")
    print(f"power_mw = {pw * 1e3:.3f}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "blocks" / "pi.sp"
    print(f"devices = {transistors(netlist.read_text(), 'pi')}")
    for k, v in ops.items():
        print(f"{k} = {v:.4f}")
    print(f"pair_vds_min_v = {min(pair_vds):.4f}")
    print(f"pair_vds_code = {CODES[int(np.argmin(pair_vds))]}")
    print(f"tail_vds_min_v = {min(tail_vds):.4f}")
    print(f"tail_vds_code = {CODES[int(np.argmin(tail_vds))]}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
