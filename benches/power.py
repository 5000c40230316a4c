"""Power of each block of the lane at a corner (not in sign-off): one transient of the whole transistor lane.

    python3 benches/power.py --corner tt [--measured 256] [--folder /tmp/dabrel/power/tt]
            [--boost B --dlev D --trims D0,D1,E0,E1 --pi-code C]

The deck is the lane bench's (benches/lane.py): the corner's header and the leaves of blocks/, the project's
channel, the bench transmitter (benches/transmitter.py) sending PRBS7 after electrical idle at its common mode,
the bench's quadrature clocks (model/blockruns.py clock_sources), the start from rest with the supply ramped and the
bias and threshold DAC started at their operating points, the lane bench's solver and step cap (and its retry at
1 ps). Two things differ. The run folder gets a copy of blocks/rx_lane.sp, rewritten so that each instance's vdd pin
is a net of its own behind a 0 V source (the bias leaf's with the 20 uA reference on it); blocks/ is not touched.
And no loop runs: the interpolator holds one code, and the transmitter runs at the bench clocks' frequency.

The controls default to the state that the C training code reached on the model at tt, the one that bench model
hands to the lane (model_boost, model_dlev, model_trims of bench model at tt in the clean-clone CI run of commit 3740516,
2026-12-21; tools/plot_model.py prints the same as bathtub_tt_*): TRAINED_TT below. A trim of 128 is
sign 1, magnitude 0. The interpolator code, unless given, is the one whose ck edge lands on the best phase of the
symbol response at that boost code (bench lane's own choice: peak_distortion and code_for_phase, from an .ac run and
a walk over the even codes at the corner).

Measured over `measured` UI (256 by default) after IDLE_UI of idle, the channel's delay and a preamble of
PREAMBLE_UI, as the lane bench's checked bits: the mean power from vdd of each instance, power_<cell>_<instance>_uw,
their sums per cell (power_cell_<cell>_uw, with share_pct), power_total_uw from the lane's one supply source (the
control pins tied to vdd included), energy_pj_per_bit = power_total / data rate, the bits received and their errors
at the 1:8 output over the window (a sanity check that the lane decides the data it burns power on), the transistor
count per cell, and cpu_s. The bench clocks' sources are outside the lane and not counted, as for the row energy.
Exits non-zero when a simulation fails. Cost: 546 CPU-s at tt (463 UI, 1.18 CPU-s a UI, the block runs for the
code choice included; 2026-12-21).
"""
import argparse
import datetime
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from spice import ROOT, LEVELS, Setup, SimFailed, cpu_seconds, device_counts, fail, read_raw  # noqa: E402
import transmitter  # noqa: E402
import lane  # noqa: E402  (benches/lane.py: solver, step cap, channel delay, reading the bytes)
from model import blockruns  # noqa: E402

# the model's trained state at tt (see above): boost, dlev, trims D0 D1 E0 E1
TRAINED_TT = {"boost": 10, "dlev": 85, "trims": (128, 128, 128, 128)}
PREAMBLE_UI = lane.PREAMBLE_UI
MEASURED_UI = 256


def subckt_ports(text):
    """{subcircuit name: [ports]} of every .subckt in a netlist (continuation lines joined)."""
    text = re.sub(r"\n\+", " ", text)
    out = {}
    for m in re.finditer(r"(?im)^\.subckt\s+(.*)$", text):
        words = m[1].split()
        out[words[0].lower()] = [w.lower() for w in words[1:] if "=" not in w]
    return out


def powered_lane(lane_text, ports):
    """rx_lane rewritten as rx_lane_power: each instance's vdd pin on its own port vdd_<instance>, appended to the
    ports. Returns (netlist, [(instance, cell)])."""
    text = re.sub(r"\n\+", " ", lane_text)
    body = text[text.lower().index(".subckt rx_lane"):]
    body = body[: body.lower().index(".ends rx_lane")]
    lines = body.splitlines()
    head = lines[0].split()
    first_param = next((i for i, w in enumerate(head) if "=" in w), len(head))
    own, supplied = [], []
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "xX":
            cell = [w for w in words[1:] if "=" not in w][-1].lower()
            pins = ports[cell]
            k = pins.index("vdd")
            if words[1 + k].lower() != "vdd":
                raise SimFailed(f"rx_lane: {words[0]}'s vdd pin is on {words[1 + k]}, not vdd")
            name = words[0][1:].lower()
            words[1 + k] = f"vdd_{name}"
            supplied.append((name, cell))
            line = " ".join(words)
        own.append(line)
    words = ([".subckt", "rx_lane_power"] + head[2:first_param] + [f"vdd_{n}" for n, _ in supplied]
             + head[first_param:])
    wrapped = [" ".join(words[:12])] + ["+ " + " ".join(words[k:k + 12]) for k in range(12, len(words), 12)]
    return "\n".join(wrapped + own + [".ends rx_lane_power"]) + "\n", supplied


def instance_line(boost, dlev, code, trims, supplied):
    nodes = lambda bits: " ".join("vdd" if b else "0" for b in bits)  # noqa: E731
    sel_i, sel_q, th = blockruns.pi_bits(code)
    trim = " ".join(blockruns.code_nodes(8, t) for t in trims)
    return (f"Xlane padp padn cki ckib ckq ckqb iref 0 {blockruns.code_nodes(4, boost)} "
            f"{blockruns.code_nodes(8, dlev)} {trim} {nodes([sel_i, sel_q])} {nodes(th)} "
            "d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 clk2g vdd 0 "
            + " ".join(f"vdd_{n}" for n, _ in supplied) + " rx_lane_power")


def choose_code(setup, boost, channel):
    """Bench lane's own phase choice at one boost code: the code whose ck edge lands on the pulse's best phase."""
    responses, dt, ui = blockruns.pulse_responses(setup, [boost], True, channel)
    _, t_best, _ = lane.peak_distortion(responses[boost], dt, ui)
    delays = blockruns.pi_delays(setup, list(range(0, 64, 2)))
    return lane.code_for_phase(delays, t_best, ui)


def tree_state():
    git = lambda *a: subprocess.run(["git", *a], cwd=ROOT, text=True, capture_output=True).stdout  # noqa: E731
    head = git("rev-parse", "--short", "HEAD").strip() or "no commit"
    status = git("status", "--porcelain", "--untracked-files=no", "--", "blocks", "benches", "model", "channel")
    changed = sorted({line[3:].split("/")[0] + "/" for line in status.splitlines()})
    return head + (f" with local changes in {', '.join(changed)}" if changed else "")


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--folder", help="run folder (default build/power/CORNER)")
    ap.add_argument("--channel", default=str(lane.CHANNEL))
    ap.add_argument("--measured", type=int, default=MEASURED_UI, help="UI over which the power is averaged")
    ap.add_argument("--boost", type=int, default=TRAINED_TT["boost"])
    ap.add_argument("--dlev", type=int, default=TRAINED_TT["dlev"])
    ap.add_argument("--trims", default=",".join(map(str, TRAINED_TT["trims"])), help="D0,D1,E0,E1 (8-bit codes)")
    ap.add_argument("--pi-code", type=int, help="interpolator code (default: bench lane's choice at --boost)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, folder=args.folder or ROOT / "build" / "power" / args.corner)
    p = setup.params
    vdd, ui = p["vdd"], 1.0 / p["data_rate"]
    trims = tuple(int(x) for x in args.trims.split(","))
    print(f"run = benches/power.py at {setup.corner}, tree {tree_state()}, "
          f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M UTC}", flush=True)
    try:
        code = args.pi_code if args.pi_code is not None else choose_code(setup, args.boost, args.channel)
        ports = subckt_ports(setup.leaves + "\n" + LEVELS[0].read_text())
        copy, supplied = powered_lane(LEVELS[1].read_text(), ports)
        (setup.folder / "rx_lane_power.sp").write_text(copy)
        t_channel = lane.channel_delay(setup, args.channel)
        tail = math.ceil(t_channel / ui) + lane.LANE_ALLOWANCE_UI
        nbits = PREAMBLE_UI + args.measured + tail
        bits = transmitter.prbs7(nbits)
        start = lane.IDLE_UI * ui
        stop = start + nbits * ui
        t0 = start + t_channel + PREAMBLE_UI * ui
        t1 = t0 + args.measured * ui
        vbn = blockruns.bias_vbn(setup)
        saved = (["i(vdd)"] + [f"i(vpw_{n})" for n, _ in supplied] + ["v(clk2g)"]
                 + [f"v(d{k})" for k in range(8)])
        body = ["Vdd vdd 0 pwl(0 0 100p {vdd})",
                *[f"Vpw_{n} vdd vdd_{n} 0" for n, _ in supplied],
                # the bias reference is drawn from the bias leaf's own supply: power_bias_bias counts it
                "Iref vdd_bias iref 20u",
                f".include {Path(args.channel).resolve()}",
                f"Xch txp txn padp padn {blockruns.channel_subckt(args.channel)}",
                *[f"Cld{k} d{k} 0 1f\nCle{k} e{k} 0 1f" for k in range(8)], "Cclk clk2g 0 2f",
                transmitter.sources(bits, ui, start, p, cm=blockruns.pad_cm(setup)), blockruns.clock_sources(p),
                instance_line(args.boost, args.dlev, code, trims, supplied),
                f".ic v(iref)={vbn:.4f} v(xlane.vbn)={vbn:.4f}", blockruns.dlev_start(setup, args.dlev),
                lane.SOLVER]
        tmax = lane.TMAX_BY_CORNER.get(setup.corner, lane.TMAX)
        control = [".control", "set filetype=binary", f"save {' '.join(saved)}",
                   f"tran 0.5p {stop:.6e} 0 {tmax:.3e} uic", f"write power.raw {' '.join(saved)}",
                   "echo dabrel_end_of_run", ".endc"]
        deck = setup.deck("lane power per block, PRBS7, interpolator code held",
                          "\n".join([LEVELS[0].read_text(), copy] + body + control), levels=False)
        try:
            setup.run("power", deck, minutes=105)
        except SimFailed as error:
            # as bench lane: a run that stops at a 2 ps cap is made again at 1 ps, and says so
            if "Timestep too small" not in str(error) or tmax <= 1e-12:
                raise
            print(f"power transient retried with a 1 ps cap: {str(error)[:120]}", file=sys.stderr)
            print("power_retry = 1")
            deck = deck.replace(f" 0 {tmax:.3e} uic", " 0 1.000e-12 uic")
            tmax = 1e-12
            setup.run("power", deck, minutes=105)
        raw = read_raw(setup.folder / "power.raw")
        if abs(raw["time"][-1] - stop) > 1e-12:
            raise SimFailed(f"power: the transient ended at {raw['time'][-1]:.4e} s, not {stop:.4e} s")
    except SimFailed as error:
        fail(str(error))

    t = raw["time"]
    sel = (t >= t0) & (t <= t1)
    mean = lambda i: float(np.trapezoid(i[sel], t[sel]) / (t[sel][-1] - t[sel][0]))  # noqa: E731
    power = {n: vdd * mean(raw[f"i(vpw_{n})"]) for n, _ in supplied}
    total = -vdd * mean(raw["i(vdd)"])
    blocks_sum = sum(power.values())

    # the bytes at the 1:8 output over the window: bits received and errors
    d, times, marginal = lane.read_bytes_flags(raw, vdd, "d")
    index = lane.align(d, times, bits, start, ui, min_latency=t_channel)
    if index is None:
        errors, checked = args.measured, 0
    else:
        window = (index >= PREAMBLE_UI) & (index < PREAMBLE_UI + args.measured)
        checked = int(np.count_nonzero(window))
        errors = int(np.count_nonzero((d[window] != bits[index[window]]) | marginal[window])) + args.measured - checked

    counts = device_counts(setup.leaves + "\n" + LEVELS[0].read_text() + "\n" + LEVELS[1].read_text(), "rx_lane")
    counts_copy = device_counts(setup.leaves + "\n" + LEVELS[0].read_text() + "\n" + copy, "rx_lane_power")
    if counts != counts_copy:
        fail(f"the rewritten lane's transistors {counts_copy} differ from rx_lane's {counts}")

    print(f"boost_code = {args.boost}")
    print(f"dlev_code = {args.dlev}")
    for name, trim in zip(("d0", "d1", "e0", "e1"), trims):
        print(f"trim_{name} = {trim}")
    print(f"pi_code = {code}")
    print(f"tmax_ps = {1e12 * tmax:g}")
    print(f"channel_delay_ns = {1e9 * t_channel:.4f}")
    print(f"window_ns = {1e9 * t0:.3f} to {1e9 * t1:.3f}")
    print(f"measured_ui = {args.measured}")
    print(f"bits = {checked}")
    print(f"errors = {errors}")
    for n, cell in supplied:
        print(f"power_{cell}_{n}_uw = {1e6 * power[n]:.2f}")
    by_cell = {}
    for n, cell in supplied:
        by_cell[cell] = by_cell.get(cell, 0.0) + power[n]
    for cell, value in sorted(by_cell.items(), key=lambda kv: -kv[1]):
        print(f"power_cell_{cell}_uw = {1e6 * value:.2f}")
        print(f"share_{cell}_pct = {100 * value / total:.2f}")
    print(f"power_blocks_sum_uw = {1e6 * blocks_sum:.2f}")
    print(f"power_other_uw = {1e6 * (total - blocks_sum):.3f}")
    print(f"power_total_uw = {1e6 * total:.2f}")
    print(f"energy_pj_per_bit = {1e12 * total / p['data_rate']:.4f}")
    for cell, count in counts.items():
        print(f"transistors_{cell} = {count}")
    print(f"transistors = {sum(counts.values())}")
    total_ui = nbits + lane.IDLE_UI
    cpu = cpu_seconds()
    print(f"run_ui = {total_ui}")
    print(f"cpu_s_per_ui = {cpu / total_ui:.3f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
