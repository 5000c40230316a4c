"""The bench transmitter of the specification, and the PRBS7 it sends.

Two taps, post-cursor -tx_post of the main tap: the differential level into a matched 100 ohm load is
    x[n] = (tx_vppd / 2) * (b[n] - tx_post * b[n-1]) / (1 + tx_post),   b = +-1,
so a transition bit swings tx_vppd peak to peak and a run (1 - tx_post) / (1 + tx_post) of it. Each side is an EMF
of +-x behind its own 50 ohm, so the matched load sees x. Edges are linear ramps whose 10-90 % time is tx_edge. The
transmitter starts in electrical idle (x = 0, design review R10) and then sends PRBS7 without pause.
"""
import numpy as np


def prbs7(count, seed=0x7F):
    """count bits of PRBS7 (x^7 + x^6 + 1) from a non-zero 7-bit seed."""
    state, bits = seed & 0x7F or 0x7F, np.empty(count, dtype=np.int8)
    for k in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits[k] = bit
    return bits


def levels(bits, tx_vppd, tx_post):
    """Differential level into the matched load for each bit (volts)."""
    b = 2.0 * bits - 1.0
    before = np.concatenate(([0.0], b[:-1]))  # electrical idle before the first bit: no post-cursor from it
    return (tx_vppd / 2) * (b - tx_post * before) / (1 + tx_post)


def pwl(bits, ui, start, tx_vppd, tx_post, tx_edge):
    """Time and differential EMF points: idle until start, then one level a UI, ramps centred on bit boundaries.

    The EMF is twice the level at the load (50 ohm source into a 50 ohm termination on each side)."""
    ramp = tx_edge / 0.8  # a linear ramp's 10-90 % time is 0.8 of its length
    x = 2.0 * levels(bits, tx_vppd, tx_post)
    times, values, last = [0.0], [0.0], 0.0
    for n, level in enumerate(x):
        if level != last:
            edge = start + n * ui
            times += [edge - ramp / 2, edge + ramp / 2]
            values += [last, level]
            last = level
    return np.array(times), np.array(values)


def sources(bits, ui, start, p, cm=0.0):
    """The ngspice lines of the transmitter: EMFs on txp/txn behind 50 ohm, from the corner's parameters p.

    cm is the EMFs' common mode. The link is AC-coupled on the board, so it carries no signal; a bench that starts
    from rest (uic) sets it to the receiver pads' own common mode so that the coupling capacitors start uncharged."""
    t, e = pwl(bits, ui, start, p["tx_vppd"], p["tx_post"], p["tx_edge"])
    # Each EMF is a B-source whose value is the same piecewise-linear function of time as a PWL source would give;
    # a PWL source sets a breakpoint at every corner (two a UI), each forcing a time point and cutting the steps
    # after it, which cost the lane transient a tenth of its CPU (design review R7, doc/notes.md).
    def card(name, node, sign):
        pairs = ", ".join(f"{a:.6e}, {cm + sign * b:.6e}" for a, b in zip(t, e / 2))
        return f"{name} {node} 0 V=pwl(time, {pairs})"
    # The bench transmitter's source impedance is the specification's 50 ohm per side (not a corner parameter).
    return "\n".join([card("Btxp", "txep", +1), card("Btxn", "txen", -1),
                      "Rtxp txep txp 50", "Rtxn txen txn 50"])
