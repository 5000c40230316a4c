#!/usr/bin/env python3
"""Bench pi: the phase interpolator's absolute delay at all 64 codes and through the wrap 63 -> 0.

One transient per corner, as the loop drives the block: the bench's ideal 8 GHz I/Q clocks (rail to rail, 15 ps
edges, Q lagging I by T/4) run throughout; after a start-up of N_START periods the code steps 0, 1, ..., 63, 0,
held for HOLD periods each, with sel_i, sel_q and th[15:0] decoded from the code as the interface's
"Interpolator code" table gives (static CMOS levels with 10 ps edges, switched away from the ck edges). The
last period of each hold is measured; the bias leaf takes the bench's 20 uA; ck and ckb carry two slicer clock
inputs and one div2 input each, plus the wire between blocks. Printed (name = number):
  delay_ps_NN   bench I rising at vdd/2 to ck rising at vdd/2, code NN (absolute, for the model, R4)
  step_ps_NN    delay(NN+1) - delay(NN); step_ps_63 is the wrap, measured on the final return to code 0
  max_step_ps, min_step_ps, codes   the rows pi_step, pi_monotonic, pi_codes
  duty_pct_max_err, skew_ps_max     worst ck duty-cycle error and ck-rise to ckb-fall skew over the codes
  power_mw      mean power of the pi from vdd over the code walk (bench clocks and bias reference not counted)
  vcm_v, tail_vds_v                 the mixer's input common mode and the I pair's source, the drain of its
                                    tails, at code 0 (R8)
  devices       transistors in the pi subcircuit, its cells expanded (the lane's cost follows the count, R7)
  cpu_s         CPU seconds of the bench
Corner: from $SIGNOFF_HEADER (models, .temp, .param vdd and the corner's parameters), cells from
$SIGNOFF_NETLIST (pi and bias), working in $SIGNOFF_DIR. Without them (while designing) it writes its own header
for --corner tt|ss|ff (and --wire-scale) from the locked corner table and includes blocks/bias.sp and blocks/pi.sp.
Exits non-zero if ngspice fails or any figure cannot be read.
"""
import argparse, os, resource, subprocess, sys, tempfile
from pathlib import Path
import numpy as np

T = 125e-12            # 8 GHz bench clocks
TR = 15e-12            # bench clock edge (linear ramp)
T_I = 100e-12 + TR / 2  # first I rising edge at vdd/2
N_START = 12           # start-up periods (input coupling and converter bias settle within about 8)
HOLD = 5               # periods per code; the last one is measured
CODES = list(range(64)) + [0]
ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": ("TT", 0.70, 25, 1.00), "ss": ("SS", 0.665, 100, 1.15), "ff": ("FF", 0.735, 0, 0.85)}


def decode(code):
    """pi_code -> (sel_i, sel_q, th[j] for j = 0..15), as doc/interfaces.md 'Interpolator code'."""
    q, k = code >> 4, code & 15
    sel_i, sel_q, n_q = [(0, 0, k), (1, 0, 16 - k), (1, 1, k), (0, 1, 16 - k)][q]
    return sel_i, sel_q, [1 if j < n_q else 0 for j in range(16)]


def t_code(i):
    """Start of the i-th code's hold: a quarter period after an I edge, clear of the ck edges' settling."""
    return T_I + (N_START + i * HOLD) * T + T / 4


def header(corner, wire_scale=1):
    if os.environ.get("SIGNOFF_HEADER"):
        return f'.include "{os.environ["SIGNOFF_HEADER"]}"\n.include "{os.environ["SIGNOFF_NETLIST"]}"\n'
    proc, vdd, temp, scale = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    return (f".include {pdk}/asap7/models/ngspice/7nm_{proc}.pm\n.temp {temp}\n.param vdd={vdd}\n"
            f".param res_scale={scale} cap_scale={scale} wire_scale={wire_scale} wire_cap=0.15e-15 pad_cap=150e-15 term_res=50\n"
            f'.include "{ROOT}/blocks/bias.sp"\n.include "{ROOT}/blocks/pi.sp"\n')


def pwl(levels):
    """PWL (in units of vdd) holding levels[i] over code i's hold, with 10 ps transitions."""
    pts = [(0.0, levels[0])]
    for i in range(1, len(levels)):
        if levels[i] != levels[i - 1]:
            pts += [(t_code(i), levels[i - 1]), (t_code(i) + 10e-12, levels[i])]
    return "PWL(" + " ".join(f"{t:.6e} {{{v}*vdd}}" for t, v in pts) + ")"


def deck(corner, wave, wire_scale=1):
    dec = [decode(c) for c in CODES]
    lines = [f"Vsi sel_i 0 {pwl([d[0] for d in dec])}", f"Vsq sel_q 0 {pwl([d[1] for d in dec])}"]
    lines += [f"Vth{j} th{j} 0 {pwl([d[2][j] for d in dec])}" for j in range(16)]
    th_ports = " ".join(f"th{j}" for j in range(15, -1, -1))
    tstop = t_code(len(CODES)) + T / 2
    ctl = "\n".join(lines)
    return f"""* pi bench: code walk 0..63, 0
{header(corner, wire_scale)}
Vdd vdd 0 {{vdd}}
* the bias reference and the control levels have their own sources (not the pi's supply)
Vddb vddb 0 {{vdd}}
Iref vddb iref 20u
Xbias iref vbn vddb 0 bias
Vi cki 0 PULSE(0 {{vdd}} 100p {TR} {TR} {T/2-TR} {T})
Vib ckib 0 PULSE({{vdd}} 0 100p {TR} {TR} {T/2-TR} {T})
Vq ckq 0 PULSE(0 {{vdd}} {100e-12+T/4} {TR} {TR} {T/2-TR} {T})
Vqb ckqb 0 PULSE({{vdd}} 0 {100e-12+T/4} {TR} {TR} {T/2-TR} {T})
{ctl}
Xpi cki ckib ckq ckqb sel_i sel_q {th_ports} ck ckb vbn vdd 0 pi
* loads: two slicer clock inputs (3 fF each) and one div2 input (1.5 fF) per phase, plus the wire between blocks
Cck ck 0 {{2*3f+1.5f+wire_cap*wire_scale*cap_scale}}
Cckb ckb 0 {{2*3f+1.5f+wire_cap*wire_scale*cap_scale}}
.control
op
echo "vcm_v = $&v(xpi.vcm)"
echo "tail_vds_v = $&v(xpi.si)"
tran 0.5p {tstop:.4e} 0 0.5p
wrdata {wave} v(ck) v(ckb) i(vdd)
echo "pi_done = 1"
.endc
.end
"""


def devices(text, top="pi"):
    """Transistors (instance lines starting with N) in subcircuit `top`, its X instances expanded."""
    subckts, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name = words[1].lower()
            subckts[name] = []
        elif head == ".ends":
            name = None
        elif name is not None and head[0] in "nx":
            subckts[name].append(None if head[0] == "n" else [w for w in words[1:] if "=" not in w][-1].lower())
    count = lambda cell: sum(1 if k is None else count(k) for k in subckts.get(cell, []))
    return count(top)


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
    vdd = float(os.environ.get("SIGNOFF_VDD", CORNERS[args.corner][1]))
    env = dict(os.environ)
    if "SPICE_USERINIT_DIR" not in env:
        (work / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                        f"osdi {env.get('PDK_ROOT', '/opt/pdk')}/asap7/models/osdi/bsimcmg.osdi\n")
        env["SPICE_USERINIT_DIR"] = str(work)
    sp, log, wave = work / "pi.sp", work / "pi.log", work / "pi_wave.txt"
    sp.write_text(deck(args.corner, wave, args.wire_scale))
    done = subprocess.run(["ngspice", "-b", str(sp)], cwd=work, env=env, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    ops = {}
    for line in done.stdout.splitlines():
        if line.startswith(("vcm_v =", "tail_vds_v =")):
            ops[line.split()[0]] = float(line.split()[2])
    if done.returncode != 0 or "pi_done = 1" not in done.stdout or len(ops) != 2 or not wave.exists():
        print(f"ngspice failed, see {log}", file=sys.stderr)
        return 1
    d = np.loadtxt(wave)
    wave.unlink()
    t, ck, ckb, idd = d[:, 0], d[:, 1], d[:, 3], d[:, 5]
    r = crossings(t, ck, vdd / 2, True)
    f = crossings(t, ck, vdd / 2, False)
    fb = crossings(t, ckb, vdd / 2, False)
    delay, duty, skew = [], [], []
    for i in range(len(CODES)):
        t0 = T_I + (N_START + (i + 1) * HOLD - 1) * T      # I edge of the hold's last period
        r0 = r[(r >= t0) & (r < t0 + T)]
        r1 = r[(r >= t0 + T) & (r < t0 + 2 * T)] if i + 1 < len(CODES) else r0 + T
        if len(r0) != 1:
            print(f"no single ck edge at code {CODES[i]}", file=sys.stderr)
            return 1
        r0 = r0[0]
        delay.append(r0 - t0)
        f0 = f[f > r0][0]
        duty.append((f0 - r0) / T)
        skew.append(fb[np.argmin(abs(fb - r0))] - r0)
    # unwrap: the delay grows by about T/64 per code, so add T where it falls back across the period
    d = np.array(delay)
    d = d[0] + np.unwrap((d - d[0]) * 2 * np.pi / T) * T / (2 * np.pi)
    steps = np.diff(d)
    steps[-1] = d[-1] + T - d[-2] if steps[-1] < -T / 2 else steps[-1]
    for c in range(64):
        print(f"delay_ps_{c:02d} = {d[c] * 1e12:.3f}")
    for c in range(64):
        print(f"step_ps_{c:02d} = {steps[c] * 1e12:.3f}")
    m = t >= T_I + N_START * T
    p = -np.trapezoid(idd[m], t[m]) / (t[m][-1] - t[m][0]) * vdd
    print(f"codes = 64")
    print(f"max_step_ps = {steps.max() * 1e12:.3f}")
    print(f"min_step_ps = {steps.min() * 1e12:.3f}")
    print(f"wrap_step_ps = {steps[63] * 1e12:.3f}")
    print(f"duty_pct_max_err = {max(abs(x - 0.5) for x in duty) * 100:.2f}")
    print(f"skew_ps_max = {max(abs(x) for x in skew) * 1e12:.3f}")
    print(f"power_mw = {p * 1e3:.3f}")
    netlist = Path(os.environ["SIGNOFF_NETLIST"]) if os.environ.get("SIGNOFF_NETLIST") else ROOT / "blocks" / "pi.sp"
    print(f"devices = {devices(netlist.read_text())}")
    for k, v in ops.items():
        print(f"{k} = {v:.4f}")
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
