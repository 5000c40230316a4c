#!/usr/bin/env python3
"""Dabrel channel: the RLGC model of cable plus board traces, and the ladder netlist fitted to it.

    python3 channel/fit.py            (from the project root) fits and writes channel/channel.sp

The physical channel, per line (p and n are uncoupled 50 ohm lines, so the differential loss is one line's loss):

    TX --||-- board trace (TX board) --- twinax cable --- board trace (RX board) -- RX pads
       100 nF AC coupling

Each piece is a uniform RLGC line with, per metre,
    Z(f) = R0 * sqrt(1 + j f / fc) + j w L        conductor: R0 at DC, (1 + j) Rs sqrt(f) above fc = R0^2 / (2 Rs^2)
    Y(f) = j w C * eps(f) / eps_r                  dielectric: Djordjevic-Sarkar eps(f), tan(delta) nearly flat
with L = sqrt(eps_r) Z0 / c0 and C = sqrt(eps_r) / (c0 Z0), so Z0 = 50 ohm and the delay is sqrt(eps_r) / c0.
The cable is 0.30 m; the trace length on each board is solved so that the channel loses TARGET_DB at 8 GHz.

The netlist does not carry the line's delay in lumped sections (that would take hundreds of them). The line's
propagation is split as   S21 = exp(-j w td) * exp(-X(f)):   td, the delay at infinite frequency, goes into a
lossless T line, and the excess X(f) (all the loss, and the dispersion that goes with it) into a short ladder:

    per section: series  Ls + Rdc + (Rk || Lk)          a skin-effect rung: inductive below f_k, R_k above
                 shunt   Cs + (Z0^2/Rk  in series with  Lk/Z0^2)     its dual G-C branch (Debye term)

A dual pair keeps the ladder's image impedance at Z0 at every frequency (Z = Z0^2 Y, the Heaviside condition), so
its loss exp(-sum Zk / Z0) does not depend on how short the ladder is: that is what lets the delay come out. The
rungs' poles are fixed, log-spaced; their resistances are first solved by non-negative least squares on X(f), then
refined on the netlisted ladder itself (lumping and all) against the physical S21 in magnitude and phase, with the
8 GHz point held hard. Only R, L, C and a lossless T line: LTRA stalls, and TXL/CPL give no valid .ac in ngspice.
"""
import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from numpy import pi, sqrt
from scipy.optimize import brentq, least_squares, nnls

HERE = Path(__file__).resolve().parent

Z0 = 50.0                  # ohm, each line to ground (100 ohm differential, uncoupled)
C0 = 299792458.0           # m/s
MU0 = 4e-7 * pi
RHO_CU = 1.72e-8           # ohm m, annealed copper at 25 C
SKIN = sqrt(pi * MU0 * RHO_CU)   # surface resistance of copper per sqrt(Hz), 2.61e-7 ohm

F_LOSS = 8e9               # Hz, where the specification reads the channel loss (Nyquist at 16 Gb/s)
TARGET_DB = 15.30          # dB at F_LOSS: the row asks for at least 15 dB; 0.3 dB of margin, not more
C_AC = 100e-9              # F, the board's AC-coupling capacitor on each side, at the transmitter end
CABLE_M = 0.30             # m of twinax between the boards


@dataclass
class Line:
    """A uniform 50 ohm line: permittivity, loss tangent (both at 1 GHz), DC and skin resistance per metre."""
    name: str
    eps_r: float
    tan_d: float
    r0: float      # ohm/m at DC
    rs: float      # ohm/(m sqrt(Hz)): R(f) -> rs * sqrt(f) well above the skin corner


# Board trace: 100 um (4 mil) stripline in half-ounce (17.5 um) copper on an FR-4 class laminate.
#   R0 = rho / (w t); skin current on both faces of the strip (2 w), times 1.5 for the planes' return and the
#   foil's roughness.  8 GHz: about 15 dB/m conductor + 29 dB/m dielectric = 1.1 dB per inch.
TRACE = Line("trace", eps_r=4.0, tan_d=0.020, r0=RHO_CU / (100e-6 * 17.5e-6), rs=1.5 * SKIN / (2 * 100e-6))
# Cable: 30 AWG (0.255 mm) silver-plated conductor in foamed dielectric, each conductor 50 ohm to the shield.
#   R0 = rho / (pi r^2); skin on the wire's circumference, times 1.3 for the shield's return.
#   8 GHz: about 3.3 dB/m conductor + 0.4 dB/m dielectric.
CABLE = Line("cable", eps_r=1.6, tan_d=0.0004, r0=RHO_CU / (pi * (0.255e-3 / 2) ** 2),
             rs=1.3 * SKIN / (pi * 0.255e-3))

# Ladder: six rungs, one per section in turn, four turns: 24 sections a line.
N_SECTIONS = 24
TD_SECTION = 2e-12          # s: the ladder's own LC delay a section (its Bragg cutoff is 160 GHz)
RUNG_F = np.geomspace(30e6, 80e9, 6)   # Hz: rung corners, about 0.7 decade apart, 30 MHz to 80 GHz
FIT_F = (10e6, 25e9)        # Hz: fitted band (the pulse's energy lies below 25 GHz)


# ---- the physical model ---------------------------------------------------------------------------------------

def permittivity(line, f, f_ref=1e9, m1=4, m2=12):
    """Djordjevic-Sarkar: eps(w) = eps_inf + d_eps/(m2-m1) * log10((w2 + jw)/(w1 + jw)), fitted to eps_r and
    tan(delta) at f_ref; tan(delta) is nearly flat between w1 = 1e4 and w2 = 1e12 rad/s. Returns eps(f), eps_inf."""
    shape = lambda w: np.log10((10.0 ** m2 + 1j * w) / (10.0 ** m1 + 1j * w)) / (m2 - m1)
    ref = shape(2 * pi * f_ref)
    d_eps = -line.tan_d * line.eps_r / ref.imag
    eps_inf = line.eps_r - d_eps * ref.real
    return eps_inf + d_eps * shape(2 * pi * np.asarray(f, float)), eps_inf


def line_abcd(line, length, f):
    """ABCD matrix (2, 2, nf) of `length` metres of the line, and its delay at infinite frequency."""
    w = 2 * pi * f
    L = sqrt(line.eps_r) * Z0 / C0
    C = sqrt(line.eps_r) / (C0 * Z0)
    fc = line.r0 ** 2 / (2 * line.rs ** 2)
    eps, eps_inf = permittivity(line, f)
    Z = line.r0 * np.sqrt(1 + 1j * f / fc) + 1j * w * L
    Y = 1j * w * C * eps / line.eps_r
    gl, zc = np.sqrt(Z * Y) * length, np.sqrt(Z / Y)
    abcd = np.array([[np.cosh(gl), zc * np.sinh(gl)], [np.sinh(gl) / zc, np.cosh(gl)]])
    return abcd, length * sqrt(L * C * eps_inf / line.eps_r)


def series(z):
    one, zero = np.ones_like(z), np.zeros_like(z)
    return np.array([[one, z], [zero, one]])


def shunt(y):
    one, zero = np.ones_like(y), np.zeros_like(y)
    return np.array([[one, zero], [y, one]])


def cascade(*mats):
    out = mats[0]
    for m in mats[1:]:
        out = np.einsum("ijf,jkf->ikf", out, m)
    return out


def s21(abcd):
    """S21 between Z0 ports."""
    (a, b), (c, d) = abcd
    return 2 / (a + b / Z0 + c * Z0 + d)


def coupling(f):
    return series(1 / (2j * pi * np.asarray(f, float) * C_AC))


def physical(f, trace_m, with_caps=True):
    """ABCD of one line of the physical channel and its delay at infinite frequency."""
    f = np.asarray(f, float)
    trace, td_trace = line_abcd(TRACE, trace_m, f)
    cable, td_cable = line_abcd(CABLE, CABLE_M, f)
    mats = ([coupling(f)] if with_caps else []) + [trace, cable, trace]
    return cascade(*mats), 2 * td_trace + td_cable


def loss_db(s):
    return -20 * np.log10(np.abs(s))


def solve_trace_length():
    """Metres of trace on each board that make the channel lose TARGET_DB at F_LOSS."""
    return brentq(lambda m: loss_db(s21(physical([F_LOSS], m)[0]))[0] - TARGET_DB, 1e-3, 1.0, xtol=1e-7)


# ---- the ladder -----------------------------------------------------------------------------------------------

@dataclass
class Ladder:
    rdc: float                # ohm, the whole DC resistance of the line (series only: no shunt DC path)
    rung_r: np.ndarray        # ohm, each rung's whole resistance, shared by the sections that carry it
    rung_f: np.ndarray        # Hz, each rung's corner f_k = R_k / (2 pi L_k)
    td_line: float            # s, the lossless T line behind the ladder

    @property
    def uses(self):
        return N_SECTIONS // len(self.rung_r)

    def section(self, i):
        """Element values of section i: (Ls, Cs, Rdc, Rk, Lk); rung i mod M."""
        k = i % len(self.rung_r)
        rk = self.rung_r[k] / self.uses
        return Z0 * TD_SECTION, TD_SECTION / Z0, self.rdc / N_SECTIONS, rk, rk / (2 * pi * self.rung_f[k])

    def abcd(self, f, with_caps=True, with_tline=True):
        f = np.asarray(f, float)
        s = 2j * pi * f
        mats = [coupling(f)] if with_caps else []
        for i in range(N_SECTIONS):
            ls, cs, rdc, rk, lk = self.section(i)
            zk = rk * s * lk / (rk + s * lk)
            yk = 1 / (Z0 ** 2 / rk + Z0 ** 2 / (s * lk))
            # symmetric pi: Cs/2 at each end of a section, so inner nodes carry Cs and the two ends Cs/2
            mats += [shunt(s * cs / 2), series(s * ls + rdc + zk), shunt(s * cs / 2 + yk)]
        m = cascade(*mats)
        if with_tline:
            wt = 2 * pi * f * self.td_line
            m = cascade(m, np.array([[np.cos(wt), 1j * Z0 * np.sin(wt)], [1j * np.sin(wt) / Z0, np.cos(wt)]]))
        return m


def fit(trace_m):
    """Fit the ladder to the physical line; returns the Ladder and a report of the fit."""
    f = np.geomspace(*FIT_F, 240)
    f = np.sort(np.append(f, F_LOSS))
    i8 = int(np.nonzero(f == F_LOSS)[0][0])
    target, td_inf = physical(f, trace_m, with_caps=True)
    s_target = s21(target)
    rdc = 2 * trace_m * TRACE.r0 + CABLE_M * CABLE.r0

    # 1. Non-negative least squares on the excess X = -ln(S21 e^{jw td}) of the line alone, less the DC part:
    #    each rung adds (R_k / Z0) * (j f/f_k) / (1 + j f/f_k); a free delay term absorbs what td_inf misses.
    line_only = s21(physical(f, trace_m, with_caps=False)[0])
    x = -np.log(line_only * np.exp(2j * pi * f * td_inf))
    x = x.real + 1j * np.unwrap(x.imag) - np.log(1 + rdc / (2 * Z0))
    cols = [(1j * f / fk) / (1 + 1j * f / fk) / Z0 for fk in RUNG_F] + [2j * pi * f, -2j * pi * f]
    a = np.array(cols).T
    sol, _ = nnls(np.concatenate([a.real, a.imag]), np.concatenate([x.real, x.imag]))
    r_first = sol[:len(RUNG_F)]

    # 2. Refine on the netlisted ladder (lumped, caps in, T line out): dB error, 8 GHz held 30 times harder,
    #    and the phase after the delay (rad, weighted as 2.6 dB per rad). Unknowns: log R_k and the T line's delay.
    td_ladder = N_SECTIONS * TD_SECTION

    def residual(p):
        lad = Ladder(rdc, np.exp(p[:-1]), RUNG_F, 0.0)
        ratio = s21(lad.abcd(f, with_tline=False)) / s_target * np.exp(-2j * pi * f * p[-1] * 1e-12)
        err_db = 20 * np.log10(np.abs(ratio))
        return np.concatenate([err_db, [30 * err_db[i8]], 2.6 * np.unwrap(np.angle(ratio))])

    p0 = np.append(np.log(np.maximum(r_first, 1e-3)), (td_inf - td_ladder) * 1e12)
    p = least_squares(residual, p0).x
    ladder = Ladder(rdc, np.exp(p[:-1]), RUNG_F, p[-1] * 1e-12)

    s_lad = s21(ladder.abcd(f))
    err_db = loss_db(s_target) - loss_db(s_lad)
    err_ph = np.unwrap(np.angle(s_lad / s_target))
    report = dict(td_inf=td_inf, rdc=rdc, r_first=r_first, max_err_db=np.abs(err_db).max(),
                  max_err_rad=np.abs(err_ph).max(), err_8g=err_db[i8], loss_8g=loss_db(s_lad)[i8],
                  target_8g=loss_db(s_target)[i8])
    return ladder, report


# ---- the netlist ----------------------------------------------------------------------------------------------

def netlist(ladder, trace_m, report):
    ls, cs = Z0 * TD_SECTION, TD_SECTION / Z0
    td_cable = line_abcd(CABLE, CABLE_M, np.array([1e9]))[1]
    head = f"""\
* Dabrel channel: RLGC model of cable plus board traces, 15 dB class at 8 GHz.
* WRITTEN BY channel/fit.py -- do not edit by hand; rebuild with `python3 channel/fit.py` from the project root.
*
* Ports: txp txn (transmitter side, ahead of the board's AC coupling), rxp rxn (receiver pads); ground is node 0.
* Each side: 100 nF AC coupling, then a {N_SECTIONS}-section ladder that carries the loss, then a lossless T line
* that carries the delay. p and n are uncoupled 50 ohm lines (100 ohm differential), so Sdd21 = each line's S21.
* Passive and off-chip: no corner parameter acts on it.
*
* Physical model (see channel/fit.py): per side a {trace_m * 1e3:.1f} mm trace on each board (100 um stripline,
* FR-4 class, eps_r {TRACE.eps_r}, tan(d) {TRACE.tan_d}) and {CABLE_M * 1e3:.0f} mm of 30 AWG twinax (eps_r {CABLE.eps_r},
* tan(d) {CABLE.tan_d}). Loss at 8 GHz: model {report['target_8g']:.2f} dB, this ladder {report['loss_8g']:.2f} dB (fit, ABCD).
* Delay: {report['td_inf'] * 1e9:.3f} ns at infinite frequency (cable {td_cable * 1e9:.3f} ns); DC resistance {ladder.rdc:.2f} ohm per side.
* Fit error {FIT_F[0] / 1e6:.0f} MHz to {FIT_F[1] / 1e9:.0f} GHz: {report['max_err_db']:.3f} dB, {report['max_err_rad']:.3f} rad after the delay.
*
* One ladder section: series Ls + Rdc + (Rk || Lk), a skin-effect rung: inductive below f_k = Rk/(2 pi Lk),
* resistive above; shunt Cs + the rung's dual G-C branch (Z0^2/Rk in series with Lk/Z0^2), a Debye term.
* Dual pairs keep the image impedance at Z0 (Heaviside), so the ladder can be short: the T line holds the delay.
* Ls, Cs: {TD_SECTION * 1e12:.0f} ps of 50 ohm line a section (Bragg cutoff {1 / (pi * TD_SECTION) / 1e9:.0f} GHz).
"""
    rungs = "".join(f"*   rung {k}: f_k = {fk / 1e9:8.4f} GHz, R_k = {r:8.3f} ohm a line, "
                    f"{ladder.uses} sections of {r / ladder.uses:.4f} ohm\n"
                    for k, (fk, r) in enumerate(zip(ladder.rung_f, ladder.rung_r)))
    sec = f"""
.subckt channel_section a b rk=1 lk=1n
* series arm: {TD_SECTION * 1e12:.0f} ps of the ladder's own inductance, 1/{N_SECTIONS} of the DC resistance, one skin rung
Ls  a  x1 {ls:.6e}
Rdc x1 x2 {ladder.rdc / N_SECTIONS:.6e}
Rk  x2 b  {{rk}}
Lk  x2 b  {{lk}}
* shunt arm: half the section's own capacitance at each end, and the rung's dual G-C branch at b
Ca  a  0  {cs / 2:.6e}
Cb  b  0  {cs / 2:.6e}
Rg  b  x3 {{{Z0 ** 2:.1f}/rk}}
Cg  x3 0  {{lk/{Z0 ** 2:.1f}}}
.ends channel_section
"""
    body = [f"\n.subckt channel txp txn rxp rxn",
            f"* board AC coupling at the transmitter end, {C_AC * 1e9:.0f} nF a side",
            f"Cacp txp p0 {C_AC:.3e}", f"Cacn txn n0 {C_AC:.3e}"]
    for side in "pn":
        body.append(f"* ladder, {side} side: rung i mod {len(ladder.rung_r)} in section i")
        for i in range(N_SECTIONS):
            _, _, _, rk, lk = ladder.section(i)
            body.append(f"X{side}{i + 1:02d} {side}{i} {side}{i + 1} channel_section rk={rk:.6e} lk={lk:.6e}")
    body += [f"* the delay: {ladder.td_line * 1e9:.4f} ns of lossless 50 ohm line (ladder's own part excluded)",
             f"Tp p{N_SECTIONS} 0 rxp 0 z0={Z0:g} td={ladder.td_line:.6e} rel=10",
             f"Tn n{N_SECTIONS} 0 rxn 0 z0={Z0:g} td={ladder.td_line:.6e} rel=10",
             ".ends channel", ""]
    return head + rungs + sec + "\n".join(body)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(HERE / "channel.sp"))
    args = ap.parse_args(argv)
    trace_m = solve_trace_length()
    ladder, rep = fit(trace_m)
    Path(args.out).write_text(netlist(ladder, trace_m, rep))
    f_dc = np.array([1e6])
    print(f"trace on each board        {trace_m * 1e3:.1f} mm;  cable {CABLE_M * 1e3:.0f} mm")
    print(f"delay at infinite f        {rep['td_inf'] * 1e9:.3f} ns  (T line {ladder.td_line * 1e9:.4f} ns)")
    print(f"DC resistance a side       {rep['rdc']:.3f} ohm")
    print(f"loss at 1 MHz              model {loss_db(s21(physical(f_dc, trace_m)[0]))[0]:.3f} dB, "
          f"ladder {loss_db(s21(ladder.abcd(f_dc)))[0]:.3f} dB")
    print(f"loss at 8 GHz              model {rep['target_8g']:.3f} dB, ladder {rep['loss_8g']:.3f} dB")
    print(f"fit error {FIT_F[0] / 1e6:.0f} MHz-{FIT_F[1] / 1e9:.0f} GHz    {rep['max_err_db']:.3f} dB, "
          f"{rep['max_err_rad']:.3f} rad")
    print("rungs (GHz: ohm)          ", ", ".join(f"{fk / 1e9:.3g}: {r:.2f}" for fk, r in
                                                   zip(ladder.rung_f, ladder.rung_r)))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
