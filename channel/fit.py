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

# The cable set (channel/cable*.sp): one short board trace for the whole set, the cable's length solved per member.
SET_TRACE_M = 0.025        # m on each board: 1.1 dB each at 8 GHz, short enough for the 3 dB member
SET_DB = {"cable03": 3.0, "cable07": 7.0, "cable11": 11.0, "cable15": 15.0, "cable18": 18.0}
REFL_OF = "cable07"        # the member rebuilt with a connector at each end of its cable (channel/cable_refl.sp)
CONNECTOR_Z0 = 40.0        # ohm: a capacitive connector with its launch pads, 20 % below the line
CONNECTOR_TD = 40e-12      # s: about 8 mm of connector and launch at eps_r 3.5
TRACE_SECTIONS = 12        # ladder sections for a board trace alone (1.1 dB; the cable's ladder keeps 24)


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


def physical(f, trace_m, with_caps=True, cable_m=CABLE_M):
    """ABCD of one line of the physical channel and its delay at infinite frequency."""
    f = np.asarray(f, float)
    trace, td_trace = line_abcd(TRACE, trace_m, f)
    cable, td_cable = line_abcd(CABLE, cable_m, f)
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
    n: int = N_SECTIONS       # sections a line

    @property
    def uses(self):
        return self.n // len(self.rung_r)

    def section(self, i):
        """Element values of section i: (Ls, Cs, Rdc, Rk, Lk); rung i mod M."""
        k = i % len(self.rung_r)
        rk = self.rung_r[k] / self.uses
        return Z0 * TD_SECTION, TD_SECTION / Z0, self.rdc / self.n, rk, rk / (2 * pi * self.rung_f[k])

    def abcd(self, f, with_caps=True, with_tline=True):
        f = np.asarray(f, float)
        s = 2j * pi * f
        mats = [coupling(f)] if with_caps else []
        for i in range(self.n):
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


def fit(trace_m, cable_m=CABLE_M, n=N_SECTIONS):
    """Fit the ladder to the physical line; returns the Ladder and a report of the fit."""
    rdc = 2 * trace_m * TRACE.r0 + cable_m * CABLE.r0
    return fit_abcd(lambda f, caps: physical(f, trace_m, caps, cable_m), rdc, True, n)


def fit_abcd(model, rdc, with_caps=True, n=N_SECTIONS):
    """Fit an n-section ladder and T line to model(f, with_caps) -> (ABCD, delay at infinite f), whose DC
    resistance is rdc; the coupling capacitors are in both or in neither. Returns the Ladder and a report."""
    f = np.geomspace(*FIT_F, 240)
    f = np.sort(np.append(f, F_LOSS))
    i8 = int(np.nonzero(f == F_LOSS)[0][0])
    target, td_inf = model(f, with_caps)
    s_target = s21(target)

    # 1. Non-negative least squares on the excess X = -ln(S21 e^{jw td}) of the line alone, less the DC part:
    #    each rung adds (R_k / Z0) * (j f/f_k) / (1 + j f/f_k); a free delay term absorbs what td_inf misses.
    line_only = s21(model(f, False)[0])
    x = -np.log(line_only * np.exp(2j * pi * f * td_inf))
    x = x.real + 1j * np.unwrap(x.imag) - np.log(1 + rdc / (2 * Z0))
    cols = [(1j * f / fk) / (1 + 1j * f / fk) / Z0 for fk in RUNG_F] + [2j * pi * f, -2j * pi * f]
    a = np.array(cols).T
    sol, _ = nnls(np.concatenate([a.real, a.imag]), np.concatenate([x.real, x.imag]))
    r_first = sol[:len(RUNG_F)]

    # 2. Refine on the netlisted ladder (lumped, caps in, T line out): dB error, 8 GHz held 30 times harder,
    #    and the phase after the delay (rad, weighted as 2.6 dB per rad). Unknowns: log R_k and the T line's delay.
    td_ladder = n * TD_SECTION

    def residual(p):
        lad = Ladder(rdc, np.exp(p[:-1]), RUNG_F, 0.0, n)
        ratio = s21(lad.abcd(f, with_caps, with_tline=False)) / s_target * np.exp(-2j * pi * f * p[-1] * 1e-12)
        err_db = 20 * np.log10(np.abs(ratio))
        return np.concatenate([err_db, [30 * err_db[i8]], 2.6 * np.unwrap(np.angle(ratio))])

    p0 = np.append(np.log(np.maximum(r_first, 1e-3)), (td_inf - td_ladder) * 1e12)
    p = least_squares(residual, p0).x
    ladder = Ladder(rdc, np.exp(p[:-1]), RUNG_F, p[-1] * 1e-12, n)

    s_lad = s21(ladder.abcd(f, with_caps))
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


# ---- the cable set -------------------------------------------------------------------------------------------

def solve_cable_length(target_db, trace_m=SET_TRACE_M):
    """Metres of cable that make the channel with trace_m on each board lose target_db at F_LOSS."""
    return brentq(lambda m: loss_db(s21(physical([F_LOSS], trace_m, True, m)[0]))[0] - target_db, 1e-4, 20.0,
                  xtol=1e-7)


def tline(z0, td, f):
    wt = 2 * pi * np.asarray(f, float) * td
    return np.array([[np.cos(wt), 1j * z0 * np.sin(wt)], [1j * np.sin(wt) / z0, np.cos(wt)]])


def physical_refl(f, trace_m, cable_m, with_caps=True):
    """ABCD of one line of the member with a connector (CONNECTOR_Z0, CONNECTOR_TD) at each end of its cable."""
    f = np.asarray(f, float)
    trace, td_trace = line_abcd(TRACE, trace_m, f)
    cable, td_cable = line_abcd(CABLE, cable_m, f)
    conn = tline(CONNECTOR_Z0, CONNECTOR_TD, f)
    mats = ([coupling(f)] if with_caps else []) + [trace, conn, cable, conn, trace]
    return cascade(*mats), 2 * td_trace + td_cable + 2 * CONNECTOR_TD


def set_head(name, title, lines):
    return "\n".join([f"* Dabrel channel {name}: {title}",
                      f"* WRITTEN BY channel/fit.py --set -- do not edit by hand; rebuild with `python3 channel/fit.py "
                      "--set` from the project root.", "*",
                      "* Ports: txp txn (transmitter side, ahead of the board's AC coupling), rxp rxn (receiver pads); "
                      "ground is node 0.",
                      "* p and n are uncoupled 50 ohm lines (100 ohm differential), so Sdd21 = each line's S21.",
                      "* Passive and off-chip: no corner parameter acts on it. The ladder and its fit are those of "
                      "channel.sp (channel/README.md).", *lines, ""])


def set_section(name):
    ls, cs = Z0 * TD_SECTION, TD_SECTION / Z0
    return f"""
.subckt {name}_section a b rk=1 lk=1n rdc=0.1
Ls  a  x1 {ls:.6e}
Rdc x1 x2 {{rdc}}
Rk  x2 b  {{rk}}
Lk  x2 b  {{lk}}
Ca  a  0  {cs / 2:.6e}
Cb  b  0  {cs / 2:.6e}
Rg  b  x3 {{{Z0 ** 2:.1f}/rk}}
Cg  x3 0  {{lk/{Z0 ** 2:.1f}}}
.ends {name}_section
"""


def ladder_lines(name, label, prefix, ladder, start, end, side):
    """Instance lines of one ladder on one side from node start, then its T line to node end; its inner nodes and
    instances are named by side, prefix and section."""
    out = [f"* {label}, {side} side: {ladder.n} sections, then {ladder.td_line * 1e9:.4f} ns of lossless 50 ohm line"]
    node = start
    for i in range(ladder.n):
        _, _, rdc, rk, lk = ladder.section(i)
        nxt = f"{side}{prefix}{i + 1}"
        out.append(f"X{side}{prefix}{i + 1:02d} {node} {nxt} {name}_section rk={rk:.6e} lk={lk:.6e} rdc={rdc:.6e}")
        node = nxt
    out.append(f"T{side}{prefix} {node} 0 {end} 0 z0={Z0:g} td={ladder.td_line:.6e} rel=10")
    return out


def write_member(name, target_db, folder):
    cable_m = solve_cable_length(target_db)
    ladder, rep = fit(SET_TRACE_M, cable_m)
    td_cable = line_abcd(CABLE, cable_m, np.array([1e9]))[1]
    head = set_head(name, f"the project's cable model at {target_db:.0f} dB at 8 GHz.", [
        f"* Per side a {SET_TRACE_M * 1e3:.1f} mm trace on each board (the set's), {cable_m * 1e3:.1f} mm of 30 AWG twinax.",
        f"* Loss at 8 GHz: model {rep['target_8g']:.2f} dB, this ladder {rep['loss_8g']:.2f} dB (fit, ABCD). Delay "
        f"{rep['td_inf'] * 1e9:.3f} ns at infinite f (cable {td_cable * 1e9:.3f} ns).",
        f"* Fit error {FIT_F[0] / 1e6:.0f} MHz to {FIT_F[1] / 1e9:.0f} GHz: {rep['max_err_db']:.3f} dB, "
        f"{rep['max_err_rad']:.3f} rad after the delay. DC resistance {ladder.rdc:.3f} ohm a side."])
    body = [f"\n.subckt {name} txp txn rxp rxn", f"Cacp txp p0 {C_AC:.3e}", f"Cacn txn n0 {C_AC:.3e}"]
    for side in "pn":
        body += ladder_lines(name, "ladder", "l", ladder, f"{side}0", f"rx{side}", side)
    body += [f".ends {name}", ""]
    (folder / f"{name}.sp").write_text(head + set_section(name) + "\n".join(body))
    return dict(name=name, cable_m=cable_m, trace_m=SET_TRACE_M, loss_model=rep["target_8g"],
                loss_ladder=rep["loss_8g"], td=rep["td_inf"], err_db=rep["max_err_db"], err_rad=rep["max_err_rad"])


def write_refl(folder):
    """The member REFL_OF with a connector at each end of its cable: each piece fitted alone (traces without the
    coupling capacitors), connectors as lossless lines, so each echo travels the loss between its steps."""
    name, target_db = "cable_refl", SET_DB[REFL_OF]
    cable_m = solve_cable_length(target_db)
    lad_t, rep_t = fit_abcd(lambda f, caps: line_abcd(TRACE, SET_TRACE_M, f), SET_TRACE_M * TRACE.r0, False,
                            TRACE_SECTIONS)
    lad_c, rep_c = fit_abcd(lambda f, caps: line_abcd(CABLE, cable_m, f), cable_m * CABLE.r0, False)
    f = np.sort(np.append(np.geomspace(*FIT_F, 240), F_LOSS))
    i8 = int(np.nonzero(f == F_LOSS)[0][0])
    conn = tline(CONNECTOR_Z0, CONNECTOR_TD, f)
    net = cascade(coupling(f), lad_t.abcd(f, False), conn, lad_c.abcd(f, False), conn, lad_t.abcd(f, False))
    model, td_inf = physical_refl(f, SET_TRACE_M, cable_m)
    s_net, s_mod = s21(net), s21(model)
    err_db = np.abs(loss_db(s_net) - loss_db(s_mod)).max()
    gamma = (CONNECTOR_Z0 - Z0) / (CONNECTOR_Z0 + Z0)
    head = set_head(name, f"{REFL_OF} with a connector at each end of its cable (reflections).", [
        f"* Per side: {SET_TRACE_M * 1e3:.1f} mm trace, connector, {cable_m * 1e3:.1f} mm of 30 AWG twinax, connector, "
        f"{SET_TRACE_M * 1e3:.1f} mm trace.",
        f"* Connector: {CONNECTOR_TD * 1e12:.0f} ps of {CONNECTOR_Z0:.0f} ohm line (reflection {gamma:+.3f} at each of its "
        "edges). Each trace and the cable fitted alone.",
        f"* Loss at 8 GHz: model {loss_db(s_mod)[i8]:.2f} dB, this netlist {loss_db(s_net)[i8]:.2f} dB (ABCD). "
        f"Delay {td_inf * 1e9:.3f} ns at infinite f.",
        f"* Netlist against model {FIT_F[0] / 1e6:.0f} MHz to {FIT_F[1] / 1e9:.0f} GHz: {err_db:.3f} dB "
        f"(trace fit {rep_t['max_err_db']:.3f} dB, cable fit {rep_c['max_err_db']:.3f} dB)."])
    body = [f"\n.subckt {name} txp txn rxp rxn", f"Cacp txp p0 {C_AC:.3e}", f"Cacn txn n0 {C_AC:.3e}"]
    for side in "pn":
        body += ladder_lines(name, "trace on the TX board", "t", lad_t, f"{side}0", f"{side}j1", side)
        body += [f"* connector, {side} side", f"T{side}k1 {side}j1 0 {side}j2 0 z0={CONNECTOR_Z0:g} "
                 f"td={CONNECTOR_TD:.6e} rel=10"]
        body += ladder_lines(name, "cable", "c", lad_c, f"{side}j2", f"{side}j3", side)
        body += [f"* connector, {side} side", f"T{side}k2 {side}j3 0 {side}j4 0 z0={CONNECTOR_Z0:g} "
                 f"td={CONNECTOR_TD:.6e} rel=10"]
        body += ladder_lines(name, "trace on the RX board", "r", lad_t, f"{side}j4", f"rx{side}", side)
    body += [f".ends {name}", ""]
    (folder / f"{name}.sp").write_text(head + set_section(name) + "\n".join(body))
    return dict(name=name, cable_m=cable_m, trace_m=SET_TRACE_M, loss_model=loss_db(s_mod)[i8],
                loss_ladder=loss_db(s_net)[i8], td=td_inf, err_db=err_db, err_rad=float("nan"))


def write_set(folder=HERE):
    rows = [write_member(name, db, folder) for name, db in SET_DB.items()] + [write_refl(folder)]
    print(f"{'netlist':12s} {'cable mm':>9s} {'trace mm':>9s} {'model dB':>9s} {'netlist dB':>10s} {'delay ns':>9s} "
          f"{'fit dB':>7s}")
    for r in rows:
        print(f"{r['name']:12s} {r['cable_m'] * 1e3:9.1f} {r['trace_m'] * 1e3:9.1f} {r['loss_model']:9.3f} "
              f"{r['loss_ladder']:10.3f} {r['td'] * 1e9:9.3f} {r['err_db']:7.3f}")
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=str(HERE / "channel.sp"))
    ap.add_argument("--set", action="store_true", help="write the cable set (cable03.sp .. cable18.sp, cable_refl.sp)")
    args = ap.parse_args(argv)
    if args.set:
        write_set()
        return 0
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
