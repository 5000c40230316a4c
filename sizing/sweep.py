#!/usr/bin/env python3
"""Sizing tables of Dabrel on ASAP7: gm/ID per device flavour, FO4 inverter delay, latch regeneration tau.

    python3 sizing/sweep.py --corner tt        (also ss, ff)

Writes ngspice decks into a scratch folder, runs them one at a time (one thread each), and writes
sizing/tables/<corner>/:
    gmid_<flavour>.csv   one fin at the kit's fixed gate length: ID, gm, gds, Cgg from the BSIM-CMG (OSDI)
                         operating point over |Vgs| = 0..vdd (10 mV) at |Vds| = 0.15, 0.25, 0.35, 0.5 V
    gmid_summary.csv     the same read at gm/ID = 5..20 1/V, |Vds| = 0.35 V (interpolated)
    delay.csv            FO4 delay of 2+2-fin inverters; regeneration tau of a cross-coupled inverter latch
Every file says in its first line that this script wrote it. No cache: each run starts from the netlists.

The equations behind the columns:
    gm/ID  = gm / ID                          (1/V; 1/(n*UT) ~ 30-38 in weak inversion)
    fT     = gm / (2*pi*Cgg)                  (Cgg: total gate capacitance incl. the kit's overlap/fringe)
    A0     = gm / gds                         (intrinsic gain)
    FO4    : inverter driving four copies of itself, input edge from a like stage; tp = (tpLH + tpHL) / 2
    latch  : dV(t) = dV0 * exp(t / tau), tau = C / (gm_n + gm_p - gds_n - gds_p) at the trip point;
             tau is the slope of ln|V(a) - V(b)| against t while |V(a) - V(b)| is small (5..50 mV)
"""

import argparse
import datetime
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "models"
OSDI = MODELS / "osdi" / "bsimcmg.osdi"

# Corners of the specification: supply 0.7 V +-5 %, the kit's slow corner hot, its fast corner cold.
CORNERS = {
    "tt": {"vdd": 0.700, "temp": 25, "models": "7nm_TT.pm"},
    "ss": {"vdd": 0.665, "temp": 100, "models": "7nm_SS.pm"},
    "ff": {"vdd": 0.735, "temp": 0, "models": "7nm_FF.pm"},
}
FLAVOURS = ["nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt", "nmos_rvt", "pmos_rvt"]
VDS = [0.15, 0.25, 0.35, 0.50]    # |Vds| of the gm/ID sweeps (V)
VGS_STEP = 0.010                  # |Vgs| step (V)
GMID_POINTS = [5, 8, 10, 12, 15, 18, 20]   # gm/ID read out in gmid_summary.csv (1/V)
VDS_SUMMARY = 0.35                # |Vds| of gmid_summary.csv (V)
INV_FINS = 2                      # FO4 and latch inverters: 2 fins n, 2 fins p
WIRE_FF = [0.0, 0.15, 0.30]       # wire load on the FO4 DUT's input and output nets: none, wire_cap, doubled
LATCH_LOAD_FF = 1.0               # extra load on each latch node (fF)
LATCH_DV0 = 1e-3                  # initial imbalance V(a) - V(b) (V)
LATCH_FIT = (5e-3, 50e-3)         # |V(a) - V(b)| window of the exponential fit (V)
TSTEP = 0.1e-12                   # transient step and its maximum (ASAP7 wants <= 1 ps)


# ----------------------------------------------------------------------------------------------------------
# ngspice


def run_ngspice(scratch, name, deck):
    """Write deck to scratch/name.sp, run one single-threaded ngspice on it, return the log."""
    (scratch / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n")
    (scratch / f"{name}.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(scratch))
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=scratch, env=env,
                         capture_output=True, text=True, timeout=600)
    log = run.stdout + run.stderr
    (scratch / f"{name}.log").write_text(log)
    # an aborted ngspice run can exit 0: every deck echoes this line after its last analysis
    failed = any(line.lower().lstrip().startswith("error") for line in log.splitlines())
    if run.returncode != 0 or failed or "sweep-done" not in log:
        sys.exit(f"sweep.py: ngspice failed on {scratch / name}.sp (see {name}.log)\n{log[-2000:]}")
    return log


def read_wrdata(path, ncols):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != ncols or data.shape[0] < 2:
        sys.exit(f"sweep.py: {path} has shape {data.shape}, expected {ncols} columns")
    return data.T


def deck_head(c, title):
    return (f"* {title} (written by sizing/sweep.py)\n"
            f".include {MODELS / 'ngspice' / c['models']}\n"
            f".temp {c['temp']}\n"
            f".param vdd={c['vdd']}\n")


# ----------------------------------------------------------------------------------------------------------
# gm/ID: one fin, source and bulk at 0; a pmos is swept with negative gate and drain voltages (the same
# device as one with source and bulk at vdd), and its table gives magnitudes.


def gmid_sweep(c, flavour, scratch):
    sign = -1.0 if flavour.startswith("pmos") else 1.0
    ctl = []
    for vds in VDS:
        ctl += [f"alter vd dc = {sign * vds}",
                f"dc vg 0 {sign * c['vdd']:.4f} {sign * VGS_STEP:.4f}",
                f"wrdata gmid_{flavour}_{vds:.2f}.dat @n1[ids] @n1[gm] @n1[gds] @n1[cgg] @n1[vth]"]
    deck = (deck_head(c, f"gm/ID sweep of one fin of {flavour}")
            + "Vd d 0 0\nVg g 0 0\n"
            + f"N1 d g 0 0 {flavour} nfin=1\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + "save @n1[ids] @n1[gm] @n1[gds] @n1[cgg] @n1[vth]\n"
            + "\n".join(ctl) + "\necho sweep-done\n.endc\n.end\n")
    run_ngspice(scratch, f"gmid_{flavour}", deck)
    rows = []
    for vds in VDS:
        vg, ids, gm, gds, cgg, vth = read_wrdata(scratch / f"gmid_{flavour}_{vds:.2f}.dat", 6)
        vgs, ids, vth = np.abs(vg), np.abs(ids), np.abs(vth)
        gm, gds = np.abs(gm), np.abs(gds)
        with np.errstate(divide="ignore", invalid="ignore"):
            rows.append(np.column_stack([
                vgs, np.full_like(vgs, vds),
                ids * 1e6,                    # id_ua_per_fin
                gm * 1e6, gds * 1e6,          # gm_us, gds_us
                gm / ids,                     # gm_id (1/V)
                gm / (2 * np.pi * cgg) / 1e9,  # ft_ghz
                cgg * 1e18,                   # cgg_af
                gm / gds,                     # gm_gds
                vth]))                        # vth_v (the model's, at this bias)
    return np.vstack(rows)


GMID_COLS = "vgs_v,vds_v,id_ua_per_fin,gm_us,gds_us,gm_id,ft_ghz,cgg_af,gm_gds,vth_v"
GMID_FMT = ["%.3f", "%.2f", "%.6g", "%.6g", "%.6g", "%.5g", "%.5g", "%.5g", "%.5g", "%.4f"]


def at_gmid(table, vds, target):
    """Row of the table at |Vds| = vds interpolated to gm/ID = target, on the strong side of its peak."""
    t = table[np.isclose(table[:, 1], vds)]
    t = t[np.argmax(t[:, 5]):]                 # gm/ID falls monotonically from its peak with Vgs
    g = t[:, 5]
    if not (g[-1] <= target <= g[0]):
        return None
    return np.array([np.interp(target, g[::-1], col[::-1]) for col in t.T])


# ----------------------------------------------------------------------------------------------------------
# FO4: the pulse drives a shaping inverter (S) whose output n1 sees the DUT plus three copies (as FO4);
# the DUT drives n2 into four copies (L, 4x) whose output drives 4x again, so each load switches as in a chain.


INV_SUBCKT = """.subckt inv a y vdd fn=2 fp=2
Nn y a 0 0 nmos_{fl} nfin={{fn}}
Np y a vdd vdd pmos_{fl} nfin={{fp}}
.ends
"""


def fo4_deck(c, fl):
    f = INV_FINS
    lines = [deck_head(c, f"FO4 delay of a {f}+{f}-fin {fl} inverter"), INV_SUBCKT.format(fl=fl),
             "Vdd vdd 0 {vdd}",
             "Vin in 0 pulse(0 {vdd} 20p 10p 10p 90p 200p)"]
    saves = []
    for k, w in enumerate(WIRE_FF):
        lines += [f"* chain {k}: wire load {w} fF on the DUT's input net n1 and output net n2",
                  f"Xs{k} in n1_{k} vdd inv fn={f} fp={f}",
                  f"Xd{k} n1_{k} n2_{k} vdd inv fn={f} fp={f}         $ DUT",
                  f"Xc{k} n1_{k} c1_{k} vdd inv fn={3*f} fp={3*f}     $ three more copies on n1 (FO4 input edge)",
                  f"Xcl{k} c1_{k} c2_{k} vdd inv fn={12*f} fp={12*f}",
                  f"Xl{k} n2_{k} n3_{k} vdd inv fn={4*f} fp={4*f}     $ the four loads of the DUT",
                  f"Xll{k} n3_{k} n4_{k} vdd inv fn={16*f} fp={16*f}  $ their own FO4 load",
                  ]
        if w > 0:
            lines += [f"Cw{net}_{k} {net}_{k} 0 {w}f" for net in ("n1", "n2")]
        saves += [f"v(n1_{k})", f"v(n2_{k})"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {TSTEP:.3g} 200p 0 {TSTEP:.3g}",
              f"wrdata fo4_{fl}.dat " + " ".join(saves),
              "echo sweep-done", ".endc", ".end", ""]
    return "\n".join(lines)


def crossing(t, v, level, rising, after):
    """First time after `after` when v crosses level in the given direction (linear interpolation)."""
    s = v - level
    idx = np.nonzero((t[1:] > after) & ((s[:-1] < 0) & (s[1:] >= 0) if rising else (s[:-1] > 0) & (s[1:] <= 0)))[0]
    if idx.size == 0:
        sys.exit("sweep.py: a waveform never crossed its level: the bench is broken")
    i = idx[0]
    return t[i] - s[i] * (t[i + 1] - t[i]) / (s[i + 1] - s[i])


def fo4(c, fl, scratch):
    run_ngspice(scratch, f"fo4_{fl}", fo4_deck(c, fl))
    cols = read_wrdata(scratch / f"fo4_{fl}.dat", 1 + 2 * len(WIRE_FF))
    t, vdd, rows = cols[0], c["vdd"], []
    for k, w in enumerate(WIRE_FF):
        n1, n2 = cols[1 + 2 * k], cols[2 + 2 * k]
        # input rises at 20 ps: n1 falls, n2 rises (tpLH); input falls at 120 ps: n1 rises, n2 falls (tpHL)
        t1f = crossing(t, n1, vdd / 2, False, 0)
        tplh = crossing(t, n2, vdd / 2, True, t1f - 5e-12) - t1f
        slew_r = crossing(t, n2, 0.8 * vdd, True, t1f - 5e-12) - crossing(t, n2, 0.2 * vdd, True, t1f - 5e-12)
        t1r = crossing(t, n1, vdd / 2, True, 100e-12)
        tphl = crossing(t, n2, vdd / 2, False, t1r - 5e-12) - t1r
        slew_f = crossing(t, n2, 0.2 * vdd, False, t1r - 5e-12) - crossing(t, n2, 0.8 * vdd, False, t1r - 5e-12)
        for q, v in (("fo4_rise", tplh), ("fo4_fall", tphl), ("fo4_avg", (tplh + tphl) / 2),
                     ("fo4_slew_rise_20_80", slew_r), ("fo4_slew_fall_80_20", slew_f)):
            rows.append((q, fl, INV_FINS, INV_FINS, w, 0.0, v * 1e12))
    return rows


# ----------------------------------------------------------------------------------------------------------
# Latch tau: two inverters back to back (a -> b -> a), each node with 1 fF more. The trip point vm comes
# from an inverter with its input tied to its output; the transient starts at a = vm + dv0/2, b = vm - dv0/2.


def latch(c, fl, scratch):
    f = INV_FINS
    deck = (deck_head(c, f"trip point of a {f}+{f}-fin {fl} inverter") + INV_SUBCKT.format(fl=fl)
            + "Vdd vdd 0 {vdd}\n" + f"Xm m m vdd inv fn={f} fp={f}\n"
            + ".control\nop\necho \"vm = $&v(m)\"\necho sweep-done\n.endc\n.end\n")
    log = run_ngspice(scratch, f"trip_{fl}", deck)
    vm = float(next(l for l in log.splitlines() if l.startswith("vm = ")).split("=")[1])
    deck = (deck_head(c, f"regeneration of a {fl} latch of {f}+{f}-fin inverters") + INV_SUBCKT.format(fl=fl)
            + "Vdd vdd 0 {vdd}\n"
            + f"Xa a b vdd inv fn={f} fp={f}\nXb b a vdd inv fn={f} fp={f}\n"
            + f"Ca a 0 {LATCH_LOAD_FF}f\nCb b 0 {LATCH_LOAD_FF}f\n"
            + f".ic v(a)={vm + LATCH_DV0 / 2:.6f} v(b)={vm - LATCH_DV0 / 2:.6f}\n"
            + ".control\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran {TSTEP:.3g} 150p 0 {TSTEP:.3g}\nwrdata latch_{fl}.dat v(a) v(b)\n"
            + "echo sweep-done\n.endc\n.end\n")
    run_ngspice(scratch, f"latch_{fl}", deck)
    t, va, vb = read_wrdata(scratch / f"latch_{fl}.dat", 3)
    dv = np.abs(va - vb)
    grown = np.nonzero(dv > LATCH_FIT[1])[0]
    if grown.size == 0:
        sys.exit(f"sweep.py: the {fl} latch did not regenerate in 150 ps")
    win = np.arange(grown[0])
    win = win[dv[win] > LATCH_FIT[0]]
    slope, _ = np.polyfit(t[win], np.log(dv[win]), 1)
    tau = 1 / slope
    # the fit must be a straight line in ln|dV|: residual of the linear fit over the window
    resid = np.max(np.abs(np.log(dv[win]) - np.polyval([slope, _], t[win])))
    if win.size < 10 or resid > 0.05:
        sys.exit(f"sweep.py: {fl} latch growth is not exponential in the fit window (residual {resid:.3f})")
    return [("latch_tau", fl, f, f, 0.0, LATCH_LOAD_FF, tau * 1e12)], vm


# ----------------------------------------------------------------------------------------------------------


def header(c, corner, what, ngspice_version):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip() or "none"
    except OSError:
        head = "none"
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return [f"# Generated by sizing/sweep.py (python3 sizing/sweep.py --corner {corner}); do not edit.",
            f"# Corner {corner}: vdd {c['vdd']} V, {c['temp']} C, models {c['models']} (ASAP7 BSIM-CMG via OSDI), "
            f"{ngspice_version}",
            f"# Run {now}, repository HEAD {head}.",
            *[f"# {w}" for w in what]]


def write_csv(path, head, cols, rows, fmt):
    with open(path, "w") as out:
        out.write("\n".join(head) + "\n" + cols + "\n")
        for r in rows:
            out.write(",".join(f % v for f, v in zip(fmt, r)) + "\n")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", choices=CORNERS, default="tt")
    ap.add_argument("--scratch", type=pathlib.Path, default=None,
                    help="folder for decks, logs and waveforms (default build/sizing/<corner>)")
    args = ap.parse_args()
    c = CORNERS[args.corner]
    scratch = (args.scratch or ROOT / "build" / "sizing" / args.corner).resolve()
    scratch.mkdir(parents=True, exist_ok=True)
    out = ROOT / "sizing" / "tables" / args.corner
    out.mkdir(parents=True, exist_ok=True)
    version = subprocess.run(["ngspice", "-v"], capture_output=True, text=True).stdout
    version = next((l.strip("* ").split(":")[0].strip() for l in version.splitlines() if "ngspice-" in l), "ngspice")

    tables = {}
    for fl in FLAVOURS:
        tables[fl] = gmid_sweep(c, fl, scratch)
        what = [f"{fl}, nfin = 1, kit gate length (l = 21 nm drawn), source and bulk tied.",
                "gm, gds, Cgg and ID are the OSDI device's operating-point quantities @n1[gm], @n1[gds], "
                "@n1[cgg] (total gate capacitance, overlap and fringe included), @n1[ids] (channel current); "
                "vth_v is @n1[vth].",
                "pmos: all voltages and currents are magnitudes (|Vgs|, |Vds|, |ID|).",
                f"Sweep: |Vgs| from 0 in {VGS_STEP * 1e3:.0f} mV steps up to vdd (last step at or below it) at |Vds| = "
                + ", ".join(f"{v:.2f}" for v in VDS) + " V.",
                "Units: V, uA, uS, 1/V, GHz, aF per fin; ft = gm/(2 pi Cgg); gm_gds = intrinsic gain gm/gds."]
        write_csv(out / f"gmid_{fl}.csv", header(c, args.corner, what, version), GMID_COLS, tables[fl], GMID_FMT)
        print(f"gmid_{fl}.csv: {len(tables[fl])} rows")

    rows = []
    for fl in FLAVOURS:
        for g in GMID_POINTS:
            r = at_gmid(tables[fl], VDS_SUMMARY, g)
            if r is not None:
                rows.append([fl, *r, r[0] - r[9]])          # vov = |Vgs| - |Vth|
    what = [f"Read from gmid_<flavour>.csv at |Vds| = {VDS_SUMMARY} V: each column interpolated linearly in gm/ID "
            "on the strong-inversion side of the gm/ID peak.",
            "vov_v = |Vgs| - |Vth| (the model's vth at that bias). Units as in gmid_<flavour>.csv."]
    write_csv(out / "gmid_summary.csv", header(c, args.corner, what, version),
              "flavour," + GMID_COLS + ",vov_v", rows,
              ["%s", "%.3f", "%.2f", "%.4g", "%.4g", "%.4g", "%.3g", "%.4g", "%.4g", "%.4g", "%.4f", "%.3f"])
    print("gmid_summary.csv:", len(rows), "rows")

    rows, vms = [], {}
    for fl in ("lvt", "slvt"):
        rows += fo4(c, fl, scratch)
    for fl in ("lvt", "slvt"):
        r, vms[fl] = latch(c, fl, scratch)
        rows += r
    what = [f"Inverters of {INV_FINS} fins n + {INV_FINS} fins p, nmos_<flavour>/pmos_<flavour>, at the corner's vdd.",
            "fo4_rise / fo4_fall: 50 %-to-50 % delay of the inverter for a rising / falling output, driving four "
            "copies of itself (each loaded 4x again), its input edge from a like FO4 stage; fo4_avg their mean; "
            "fo4_slew_*: 20-80 % output transition.",
            "wire_ff: capacitance added on the DUT's input and output nets each (0, one wire_cap of 0.15 fF, doubled).",
            f"latch_tau: cross-coupled pair of these inverters, each node loaded by its own devices plus "
            f"extra_load_ff; from a {LATCH_DV0 * 1e3:.0f} mV imbalance at the trip point "
            "(vm = " + ", ".join(f"{k} {v:.4f} V" for k, v in vms.items()) + "), tau = 1/slope of ln|V(a)-V(b)| "
            f"for |V(a)-V(b)| in {LATCH_FIT[0] * 1e3:.0f}..{LATCH_FIT[1] * 1e3:.0f} mV.",
            "value_ps in ps."]
    write_csv(out / "delay.csv", header(c, args.corner, what, version),
              "quantity,flavour,nfin_n,nfin_p,wire_ff,extra_load_ff,value_ps", rows,
              ["%s", "%s", "%d", "%d", "%.2f", "%.2f", "%.3f"])
    for r in rows:
        print(f"{r[0]:22s} {r[1]:5s} wire {r[4]:.2f} fF: {r[6]:.2f} ps")


if __name__ == "__main__":
    main()
