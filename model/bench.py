"""The model stage (bench `model`, and the lane bench before its transient): block runs, the model, the C bring-ups.

    model_stage(setup, channel_path) -> dict       (contract with the lane bench)
    python3 benches/lane.py --bench model           (how sign-off runs it)
    python3 model/bench.py --corner tt              (the same by hand, in its own run folder)

What it runs, at the corner of `setup`:
  1. the block runs (model/blockruns.py) and the model built from them (model/lane_model.py);
  2. the C training code (sw/train.c, through ctypes) against the model and the logic's Python reference
     (model/logic_ref.py) from reset release, 16 start phases (transmitter bit start 0 .. 15/8 UI after the bench
     clock's, a whole 8 GHz period in 16 steps) x both signs of freq_offset_ppm: lock_us is the worst time to
     locked over the runs that locked, lock_runs the number of runs that locked (a run that fails counts against
     lock_runs, never as a time);
  3. the eye and sampling margin that the model predicts for the state trained at +freq_offset_ppm from phase 0;
  4. the jitter-tolerance estimate: sinusoidal jitter at 4 MHz on the transmitter, the loop running, the largest
     amplitude at which the estimated bit-error ratio stays at or below 1e-12 (stretch row jtol);
  5. design review R6's run: +freq_offset_ppm and 0.3 UIpp at 4 MHz: the code's peak-to-peak after lock and the
     smallest sampling margin.
Stated inputs (printed): input-referred noise sigma_n, random jitter sigma_rj, the slicers' static offsets.
Every figure is printed as `name = number`; one that cannot be computed raises ModelFailed (the bench exits
non-zero), it is never printed as zero.
"""
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import blockruns  # noqa: E402
import lane_model  # noqa: E402
import train  # noqa: E402

# Stated inputs of the model (not measured by the block runs; the datasheet states them)
SIGMA_N_V = 1.0e-3          # input-referred noise at the slicer inputs, rms
SIGMA_RJ_UI = 0.01          # random jitter of the sampling instants, rms (0.625 ps)
OFFSET_SIGMA_V = 0.045     # static offsets of D0, D1, E0, E1 before trim in the lock runs: drawn per run (seeded)
                           # from this sigma, the architecture's 40 to 55 mV total at the slicer input
PHASES = 16
SJ_HZ = 4e6
# The loop's delay in the lane (the logic reference has no pipeline of its own): word k's first bit reaches the
# register of its 32-bit word 2.69 to 2.73 ns after its UI starts at the pad (bench latency, tt / ss / ff, doc/notes.md:
# the 1:8 tree and rx_capture's 8:32 stage), cdr_filter and pi_decode register the new code at the next word edge
# (+2 ns, rtl/rx_logic.sv), and the sampling instant sits about half a UI after the UI's start: the code reaches the
# clocks about 75 UI after word k's first bit, i.e. 44 UI into the word after the next (the model's first call
# after the logic consumed word k is word k + 1). With the code applied at word k + 1's first bit, as the model had
# it, the model's loop ran two words faster than the transistors' and hunted less (agree_margin at ss, doc/notes.md).
LOOP_DELAY_UI = 44
R6_SJ_UIPP = 0.3
BER_TARGET = 1e-12


class NoLock(RuntimeError):
    """No bring-up locked: lock_runs = 0 is printed and lock_us cannot be computed, so it is not printed (the row
    lock_time then fails for its missing figure). The simulations themselves ran: bench `model` ends normally, while
    the lane bench, which has no trained state to start from, stops."""


class ModelFailed(RuntimeError):
    """A model figure that could not be computed: the bench fails."""


def q_func(x):
    return 0.5 * math.erfc(x / math.sqrt(2))


def new_logic():
    from logic_ref import LogicRef  # model/logic_ref.py (the logic's cycle-accurate Python reference)
    logic = LogicRef()
    logic.reset()
    return logic


def offsets(seed):
    """The stated slicer offsets of a lock run (V): D0, D1, E0, E1, seeded."""
    return tuple(np.random.default_rng(1000 + seed).normal(0.0, OFFSET_SIGMA_V, 4))


def bringup(params, lib, ppm, start_ui, seed=1, record=False, sj_uipp=0.0, offsets_v=(0.0, 0.0, 0.0, 0.0)):
    """One C bring-up from reset release on a fresh model and logic."""
    lane = lane_model.LaneModel(params, ppm=ppm, start_ui=start_ui, sigma_n_v=SIGMA_N_V, sigma_rj_ui=SIGMA_RJ_UI,
                                offsets_v=offsets_v, seed=seed, sj_uipp=sj_uipp, sj_hz=SJ_HZ,
                                loop_delay_ui=LOOP_DELAY_UI)
    run = train.Bringup(lane, new_logic(), lib, record=record)
    run.train()
    return run


def sampling_phases(run, words):
    """Run the locked lane `words` more word cycles; return per word the sampling phase (UI, in the transmitter's UI
    counted from the EMF's bit start, SJ included) of its first even (ck) and first odd (ckb) bit, and the codes."""
    lane = run.lane
    out, codes = [], []
    for _ in range(words):
        code = run.logic.pi_code
        run.step(1)
        t = lane.sample_times_of_last()          # the effective sampling instants (clock pin + aperture)
        out.append((lane.phase_ui(t[0]), lane.phase_ui(t[1])))
        codes.append(code)
    return np.array(out), np.array(codes)


def margins(phases, eye_ph, lo1, hi0):
    """Sampling margin (UI) of each phase against the eye's open span (zero threshold); negative outside it."""
    n = len(eye_ph)
    good = (lo1 > 0) & (hi0 < 0)
    if not good.any():
        raise ModelFailed("the model's eye is closed at zero threshold")
    best = int(np.argmax(lo1 - hi0))
    left = right = best
    while good[(left - 1) % n] and best - left < n:
        left -= 1
    while good[(right + 1) % n] and right - best < n:
        right += 1
    lo_edge, hi_edge = left / n, (right + 1) / n
    centre = (lo_edge + hi_edge) / 2
    x = ((np.asarray(phases) - centre + 0.5) % 1.0) - 0.5 + centre
    return np.minimum(x - lo_edge, hi_edge - x), (lo_edge, hi_edge)


def ber_estimate(run, words):
    """Run `words` word cycles and estimate the data slicers' bit-error ratio from the noise-free input at each
    sampling instant: P = Q(|v - theta| / sqrt(sigma_n^2 + (dv/dt sigma_rj)^2)), averaged over the samples."""
    lane = run.lane
    total, count = 0.0, 0
    for _ in range(words):
        lg = run.logic
        boost, trims = lg.boost, list(lg.trims)
        run.step(1)
        t = lane.sample_times_of_last()
        v = lane.signal(t, boost)
        dv = (lane.signal(t + 0.5e-12, boost) - lane.signal(t - 0.5e-12, boost)) / 1e-12
        theta = np.empty(32)
        for s in range(2):
            theta[s::2] = (lane.p["slicer_offset_v"] + lane.offsets[s]
                           + lane_model.trim_volts(lane.p["trim_curve"], int(trims[s])))
        # the bit each sample decides: the transmitter bit whose main cursor is nearest
        bits = lane.bits_at(t)
        sigma = np.sqrt(lane.sigma_n ** 2 + (dv * lane.sigma_rj) ** 2)
        dist = (v - theta) * bits
        total += sum(q_func(x) for x in dist / sigma)
        count += 32
    return total / count


def pulse_cursors(blocks, ui, codes=(0, 8, 15)):
    """(code, main cursor, first post-cursor) of the symbol response at each boost code, in volts."""
    step = int(round(ui / blocks["dt"]))
    out = []
    for code in codes:
        pulse = blocks["pulse"][code]
        k = int(np.argmax(pulse))
        out.append((code, float(pulse[k]), float(pulse[k + step])))
    return out


def model_stage(setup, channel_path=blockruns.CHANNEL, log=print):
    """Contract 9: block runs, model, C bring-ups, jitter tolerance, R6's run; prints and returns the figures."""
    blocks = blockruns.run_all(setup, channel_path, log=log)
    lib = train.build_library(setup.folder)
    return model_figures(blocks, float(setup.params["freq_offset_ppm"]), lib, log)


def model_figures(blocks, ppm, lib, log=print):
    """Everything after the block runs: the model, the bring-ups, jitter tolerance, R6's run (see model_stage)."""
    params = lane_model.from_blocks(blocks)
    ui = params["ui_s"]
    d_ck = lane_model.unwrap_delays(params["pi_delay_ck"], params["period_s"])
    steps = np.diff(np.append(d_ck, d_ck[0] + params["period_s"]))
    log(f"model_blocks_cpu_s = {blocks['cpu_s']:.1f}")
    log(f"model_pulse_check_mv = {blocks['pulse_check_mv']:.3f}")
    log(f"model_dc_phase_deg = {blocks.get('dc_phase_deg', float('nan')):.2f}")
    log(f"model_compress_v = {blocks['compress_v']:.4f}")
    log(f"model_compress_rms_mv = {blocks['compress_rms_mv']:.3f}")
    log(f"model_linear_rms_mv = {blocks['linear_rms_mv']:.3f}")
    log(f"model_pad_to_slicer_ps = {1e12 * blocks['pad_to_slicer_s']:.2f}")
    log(f"model_slicer_cm_v = {blocks['slicer_cm']:.4f}")
    log(f"model_pi_delay0_ps = {1e12 * d_ck[0]:.2f}")
    log(f"model_pi_step_max_ps = {1e12 * steps.max():.3f}")
    log(f"model_pi_step_min_ps = {1e12 * steps.min():.3f}")
    top = len(params["dlev"]) - 1       # the threshold DAC's top code (8-bit dlev: 255)
    log(f"model_dlev_lsb_mv = {1e3 * (params['dlev'][top] - params['dlev'][0]) / top:.3f}")
    log(f"model_dlev_top_mv = {1e3 * params['dlev'][top]:.2f}")
    log(f"model_slicer_offset_mv = {1e3 * blocks['slicer_offset']:.3f}")
    log(f"model_trim_top_mv = {1e3 * blocks['trim_curve'][127]:.2f}")
    log(f"model_trim_bottom_mv = {1e3 * blocks['trim_curve'][-127]:.2f}")
    log(f"model_aperture_ps = {1e12 * blocks['aperture_s']:.2f}")
    log(f"model_aperture_width_ps = {1e12 * blocks['aperture_width_s']:.2f}")
    log(f"model_tau_reg_ps = {1e12 * blocks['tau_reg_s']:.3f}")
    log(f"model_v_meta_uv = {1e6 * blocks['v_meta']:.4f}")
    for code, main_v, h1_v in pulse_cursors(blocks, ui):
        log(f"model_pulse_b{code}_main_mv = {1e3 * main_v:.2f}")
        log(f"model_pulse_b{code}_h1_mv = {1e3 * h1_v:.2f}")
    log(f"model_sigma_n_mv = {1e3 * SIGMA_N_V:.3f}")
    log(f"model_sigma_rj_ui = {SIGMA_RJ_UI:.4f}")
    log(f"model_offset_sigma_mv = {1e3 * OFFSET_SIGMA_V:.1f}")

    # lock runs: 16 start phases x both signs of the frequency offset, each with its own seeded slicer offsets;
    # the transmitter sends PRBS7 from reset through every step (design review R1)
    times, failed, residual = [], [], []
    for sign in (+1, -1):
        for k in range(PHASES):
            seed = k + (0 if sign > 0 else PHASES)
            off = offsets(seed)
            run = bringup(params, lib, sign * ppm, start_ui=2.0 * k / PHASES, seed=1 + seed, offsets_v=off)
            if run.rc != 0:
                failed.append((sign, k, run.rc, run.result.step, run.result.cause))
                log(f"model_bringup_fail = {sign * ppm:+.0f} ppm phase {k}: {train.ERRORS.get(run.rc)} "
                    f"step {run.result.step} cause {run.result.cause} ({train.CAUSES.get(run.result.cause)})")
                continue
            times.append(run.lock_us)
            # the offset left after trim, each slicer: its offset plus the trim's threshold shift
            for s in range(4):
                residual.append(params["slicer_offset_v"] + off[s]
                                + lane_model.trim_volts(params["trim_curve"], run.logic.trims[s]))
    log(f"lock_runs = {len(times)}")
    log(f"lock_failures = {len(failed)}")
    if not times:
        raise NoLock("no bring-up locked: lock_us cannot be computed")
    log(f"lock_us = {max(times):.4f}")
    log(f"lock_us_median = {float(np.median(times)):.4f}")
    log(f"model_trim_residual_mv = {1e3 * float(np.max(np.abs(residual))):.3f}")

    # the state handed to the lane bench: +freq_offset_ppm from phase 0, no mismatch (the transistor lane has none)
    trained = bringup(params, lib, ppm, start_ui=0.0, seed=1, record=True)
    if trained.rc != 0:
        raise ModelFailed(f"the bring-up at +freq_offset_ppm from phase 0 without mismatch did not lock: "
                          f"{train.ERRORS.get(trained.rc)}, step {trained.result.step}, cause {trained.result.cause}")
    log(f"model_handoff_lock_us = {trained.lock_us:.4f}")
    lg = trained.logic
    t_end_s = trained.lane.time_s          # model time of the state below (bench clock's I edges at clock_start_s)
    handoff_trace = trained.trace
    state = {"boost": lg.boost, "dlev": lg.dlev, "trims": list(lg.trims), "pi_code": lg.pi_code,
             "cdr_int": lg.cdr_int}
    for key, value in state.items():
        log(f"model_{key} = {value if not isinstance(value, list) else ' '.join(map(str, value))}")

    # the trained state's eye and sampling margin (after 256 more words with the loop running)
    ph_eye, lo1, hi0 = lane_model.eye(params, state["boost"])
    phases, codes = sampling_phases(trained, 256)
    m, (lo_edge, hi_edge) = margins(phases.ravel(), ph_eye, lo1, hi0)
    eye_mv = 1e3 * float(np.max(lo1 - hi0))
    margin_ui = float(np.min(m))
    log(f"model_eye_mv = {eye_mv:.2f}")
    log(f"model_eye_ui = {hi_edge - lo_edge:.4f}")
    log(f"model_margin_ui = {margin_ui:.4f}")

    # jitter tolerance at 4 MHz: largest SJ amplitude with the estimated BER <= 1e-12, loop running
    def ber_at(a):
        run = bringup(params, lib, ppm, start_ui=0.0, seed=1)     # the loop keeps running after training (CTRL)
        if run.rc != 0:
            raise ModelFailed("jitter tolerance: the bring-up did not lock")
        run.lane.sj_uipp = a
        run.step(int(2 / (SJ_HZ * 2e-9) / 4))       # half an SJ period for the loop to take up the jitter
        return ber_estimate(run, int(2 / (SJ_HZ * 2e-9)))   # two SJ periods
    lo, hi = 0.0, 2.0
    if ber_at(hi) <= BER_TARGET:
        jtol = hi
    else:
        if ber_at(lo) > BER_TARGET:
            raise ModelFailed("jitter tolerance: BER above 1e-12 with no sinusoidal jitter")
        for _ in range(7):
            mid = (lo + hi) / 2
            lo, hi = (mid, hi) if ber_at(mid) <= BER_TARGET else (lo, mid)
        jtol = lo
    log(f"jtol_uipp = {jtol:.3f}")

    # R6: +ppm and 0.3 UIpp at 4 MHz: code peak-to-peak after lock, smallest sampling margin. The lane trains
    # without the sinusoidal jitter (the jitter is a tolerance stress on a locked lane, as for jtol), then takes it
    # up for half an SJ period before the two periods measured. Trained under the jitter, step 2 can time out
    # (its integral swings with the jitter's frequency deviation, past step 2's integral span: seeds 1, 4 and 5 of
    # 1 to 5 at ss on model/params/ss.json once the model had the lane's loop delay, doc/notes.md): the count of
    # bring-ups that lock under the jitter is printed, not hidden.
    under = [bringup(params, lib, ppm, start_ui=0.0, seed=k, sj_uipp=R6_SJ_UIPP).rc == 0 for k in (1, 2, 3, 4, 5)]
    log(f"r6_trained_under_sj = {sum(under)} of {len(under)}")
    run = bringup(params, lib, ppm, start_ui=0.0, seed=3)
    if run.rc != 0:
        raise ModelFailed("R6 run: the bring-up did not lock")
    run.lane.sj_uipp = R6_SJ_UIPP
    run.step(int(1 / (SJ_HZ * 2e-9) / 2))
    phases, codes = sampling_phases(run, int(2 / (SJ_HZ * 2e-9)))
    ph_r6, lo1_r6, hi0_r6 = lane_model.eye(params, run.logic.boost)
    m, _ = margins(phases.ravel(), ph_r6, lo1_r6, hi0_r6)
    log(f"r6_boost = {run.logic.boost}")
    unwrapped = np.unwrap(codes * 2 * np.pi / 64) * 64 / (2 * np.pi)
    drift = np.polyval(np.polyfit(np.arange(len(unwrapped)), unwrapped, 1), np.arange(len(unwrapped)))
    log(f"r6_code_pp = {float(np.ptp(unwrapped - drift)):.2f}")
    log(f"r6_margin_ui_min = {float(np.min(m)):.4f}")

    return {**state, "eye_mv": eye_mv, "margin_ui": margin_ui, "lock_us": max(times), "lock_runs": len(times),
            "jtol_uipp": jtol, "blocks": blocks, "params": params, "t_end_s": t_end_s, "start_ui": 0.0,
            "trace": handoff_trace}


def main():
    import argparse
    from spice import Setup, cpu_seconds
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--channel", default=str(blockruns.CHANNEL))
    ap.add_argument("--folder", default=None)
    ap.add_argument("--params-out", help="also write the model's parameters from these block runs to this JSON file "
                                         "(model/params/<corner>.json for the logic's cocotb bench)")
    args = ap.parse_args()
    setup = Setup.from_environment(args.corner, folder=args.folder or f"/tmp/dabrel/model/{args.corner}")
    try:
        out = model_stage(setup, args.channel)
        if args.params_out:
            import params as params_file
            Path(args.params_out).write_text(params_file.to_json(out["params"], params_file.note(
                setup.corner, args.channel, "model/bench.py --params-out")) + "\n")
    except NoLock as error:
        print(f"model stage: {error}", file=sys.stderr)
    except (ModelFailed, blockruns.SimFailed) as error:
        print(f"model stage stopped: {error}", file=sys.stderr)
        raise SystemExit(1)
    print(f"cpu_s = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
