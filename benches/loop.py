#!/usr/bin/env python3
"""Closed loop at one corner. As the model bench: the blocks, the real-number loop around the real logic
at N = 16 to 28 and the noise budget. As the loop bench: the ring fit, the settling run, the transistor
runs and the real-number loop from their start."""
import argparse
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import budget, closed_loop, params  # noqa: E402
from model.loop import LoopParameters, bandwidth_and_peaking, phase_error_trajectory, quiet_start, settled_cycle  # noqa: E402
from model.loop import slow_time_constant  # noqa: E402
from model.verilate import children_cpu  # noqa: E402
from pllsim import blocks, loop, noise, spice  # noqa: E402

N = 24
REMAINDER_LIMIT = 1e-13
LOCK_WINDOW_ERROR = 10e-12
# the model's own settling, after which the tail rule may judge the run
QUIET_LIMIT = 0.05e-12


def log(message):
    print(f"* {message}", file=sys.stderr, flush=True)


def model_bench(record=None):
    folder = spice.run_folder("model")
    corner = spice.corner_name()
    values, _ = blocks.measure(folder, log=log)
    parameter_file = folder / "params.txt"
    params.write_params(parameter_file, values, [f"model bench at {corner}, from the schematic netlists"])
    measured = children_cpu()

    results = closed_loop.calibrated(folder, parameter_file, log=log)
    linear = {n: closed_loop.loop_parameters(values, n, result) for n, result in results.items()}
    for n, parameters in linear.items():
        bandwidth, peaking = bandwidth_and_peaking(parameters)
        log(f"linear loop at N = {n} with the same codes: bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB")
    verilated = children_cpu()

    # noise budget at the band of N = 24
    chosen = results[24]
    sources = noise.measure_sources(folder, band=chosen["band"], vint=chosen["vint"], vprop=values["vprop_ref"], icp=chosen["icp"])
    jitter = {n: budget.jitter(sources, parameters, t_on=values["t_on"]) for n, parameters in linear.items()}
    for n, found in jitter.items():
        log(f"random jitter estimate at N = {n}: {found['rms_s'] * 1e12:.3f} ps rms, "
            + ", ".join(f"{name} {value * 1e12:.3f}" for name, value in found["sources"].items()))
    if record:
        budget.write_record(record, sources, {n: (parameters, values["t_on"]) for n, parameters in linear.items()}, corner=corner,
                            notes=[f"model bench at {corner}, schematic netlists"])
    log(f"CPU seconds: blocks {measured:.1f}, real-number runs {verilated - measured:.1f}, noise {children_cpu() - verilated:.1f}")

    spice.figure("bw_min_mhz", min(result["bandwidth"] for result in results.values()) / 1e6)
    spice.figure("bw_max_mhz", max(result["bandwidth"] for result in results.values()) / 1e6)
    spice.figure("peaking_max_db", max(result["peaking"] for result in results.values()))
    spice.figure("lock_us", max(result["lock_s"] for result in results.values()) * 1e6)
    spice.figure("rj_rms_ps", max(found["rms_s"] for found in jitter.values()) * 1e12)
    spice.figure("band_n24", chosen["band"])
    spice.figure("icp_n24", chosen["icp"])
    spice.figure("cpu_s", children_cpu())


def loop_values(ring, currents, icp, ci, rp, cp, vprop0, delay, front):
    """A parameter file's values from the loop bench's own block runs, with the given ring constants.

    Only one Ip was measured, so the whole of it is taken as (7 + icp) units. front holds the
    detector's on-time and the preset taps, measured once for every call."""
    ip = 0.5 * (currents["up"][1] - currents["down"][1])
    values = dict(f_ref=loop.F_REF, vdd=spice.corner_value("vdd"), ring_startup_s=blocks.ring_bias_tau(), ii_up=currents["up"][0],
                  ii_dn=-currents["down"][0], ii_slope=0.0, iu=ip / (7 + icp), ip_offset=0.0,
                  ip_mismatch=(currents["up"][1] + currents["down"][1]) / ip, ci=ci, rp=rp, cp=cp, vprop_ref=vprop0,
                  div_delay=delay)
    values.update(ring)
    values.update(front)
    return {name: values[name] for name in params.NAMES}


def calibrated_icp(folder, fit, currents, ci, rp, cp, n, front):
    """icp as the logic trims it, from a cold start of the real logic around the real-number models
    whose ring is the fitted band's own sweep across the preset taps."""
    values = loop_values(closed_loop.swept_ring(fit.sweep, fit.kvp), currents, loop.ICP_DEFAULT, ci, rp, cp, fit.vprop0, fit.delay,
                         front)
    parameter_file = folder / "calibration_params.txt"
    params.write_params(parameter_file, values, ["loop bench: the fitted band's sweep as the ring of every band"])
    # Every band of this ring is the fitted one, so the band search ends at a table end; only icp is kept.
    result = closed_loop.calibrated(folder / "calibration", parameter_file, ratios=(n,),
                                    log=lambda line: log(f"{line} (one-band ring: only icp is kept)"))[n]
    return result["icp"]


def model_from_start(folder, fit, currents, icp, ci, rp, cp, state, response, n, front):
    """The real-number loop's response to the transistor runs' step, from their start."""
    ring = closed_loop.local_ring(fit.f0, fit.vint0, fit.kvi, fit.kvi2, fit.kvp)
    values = loop_values(ring, currents, icp, ci, rp, cp, fit.vprop0, fit.delay, front)
    codes = dict(band=fit.band, icp=icp, ndiv=n // 4 - 4)
    predicted, _ = closed_loop.step_from_lock(folder / "real_number", values, codes, state["vint"], state["vprop"], state["error"],
                                              loop.STEP, loop.STEP_CYCLE, response.size - 1)
    if predicted.size < response.size:
        raise spice.SimulationError(f"the real-number run gives {predicted.size} cycles, {response.size} needed")
    return predicted[:response.size]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", action="store_true", help="run as the model bench")
    parser.add_argument("--record", type=Path, help="model bench: write the noise budget's record here")
    options = parser.parse_args()
    if options.model:
        model_bench(options.record)
    else:
        loop_bench()


def loop_bench():
    folder = spice.run_folder("loop")
    corner = spice.corner_name()
    target = N * loop.F_REF

    # filter and pumps at this corner
    ci, rp, cp, vprop_ref = loop.filter_values(folder, 0.325)
    log(f"filter: Ci {ci * 1e12:.3f} pF, Rp {rp / 1e3:.3f} kOhm, Cp {cp * 1e15:.1f} fF, vprop_ref {vprop_ref:.4f} V")

    # band searched at the preset tap as the logic searches it, then the ring and dividers open loop
    front = blocks.preset_values(folder, ci, vprop_ref)
    front["t_on"] = blocks.on_time(folder)
    fit = blocks.search_and_fit(folder, vprop_ref, target, front["preset_mid"], log)
    log(f"ring: band {fit.band}, vint {fit.vint0:.5f} V for {fit.f0 / 1e9:.6f} GHz after "
        + ", ".join(f"{vint:.5f} V {frequency / 1e9:.6f}" for vint, frequency in fit.runs) + f" GHz, Kvi {fit.kvi / 1e9:.3f} GHz/V, "
        f"Kvp {fit.kvp / 1e9:.3f} GHz/V, divider delay {fit.delay * 1e12:.1f} ps")

    # icp from the logic's own trim, for every run that follows
    _, _, currents = loop.pump_currents(folder, fit.vint0, vprop_ref)
    loop.ICP = calibrated_icp(folder, fit, currents, ci, rp, cp, N, front)
    ii, ip, currents = loop.pump_currents(folder, fit.vint0, vprop_ref)
    log(f"pumps at the lock point with icp {loop.ICP}: Ii {ii * 1e6:.2f} uA (up {currents['up'][0] * 1e6:.3f}, down {-currents['down'][0] * 1e6:.3f}), "
        f"Ip {ip * 1e6:.2f} uA")

    parameters = LoopParameters(n=N, f_ref=loop.F_REF, f0=target, kvi=fit.kvi, kvp=fit.kvp, ii=ii, ip=ip, ci=ci, rp=rp, cp=cp,
                                delay=fit.delay)
    tau = slow_time_constant(parameters)

    # settling run from the lock state that a held-ring run and the model predict, the reference early by the step
    rest = loop.pump_rest_state(folder, fit.vint0, vprop_ref)
    lock, held, skew = loop.predicted_lock(folder, fit, N, ci, rp, vprop_ref, ii, ip, rest)
    offset = quiet_start(parameters, loop.STEP - lock["error"])
    quiet = settled_cycle(phase_error_trajectory(parameters, loop.STEP - lock["error"], 0.0, 0, loop.SETTLE_CYCLES, offset),
                          QUIET_LIMIT)
    least = max(loop.SETTLE_LEAST_CYCLES, quiet + 2 * loop.WINDOW)
    log(f"held ring: fb driver {skew * 1e12:+.3f} ps from the reference drivers, error {held['error'] * 1e12:.3f} ps, net charge {held['charge_int'] * 1e15:+.4f} fC on vint and "
        f"{held['charge_prop'] * 1e15:+.4f} fC on vprop per cycle, {lock['slope'] * 1e6:.2f} uA of integral charge a second of "
        f"error, so lock at {lock['error'] * 1e12:+.3f} ps with vint {lock['vint']:.6f} V and vprop {lock['vprop']:.6f} V")
    log(f"model: slow closed-loop time constant {tau * 1e9:.0f} ns, vint started {offset * 1e6:+.1f} uV off its lock value, "
        f"within {QUIET_LIMIT * 1e12:g} ps from cycle {quiet}")
    starts = loop.compensated_starts(dict(vint=lock["vint"] + offset, vprop=lock["vprop"]), held["steps"])
    settle = loop.settling_run(folder, fit, starts["vint"], starts["vprop"], N, tau, early=loop.STEP - skew, least=least, rest=rest)
    errors = settle["errors"]
    spe, remainder = loop.settled_remainder(errors, tau)
    log(f"settling run: {errors.size} cycles, first error {errors[0] * 1e12:.2f} ps, last ten {spe * 1e12:.3f} ps, "
        f"tail still to come {remainder * 1e12:.3f} ps, {settle['cpu_per_ns']:.2f} s CPU per simulated ns")
    with open(folder / "settle_errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s", "vint_v", "vprop_v"])
        writer.writerows(zip(settle["ref_edges"], errors, settle["vint"], settle["vprop"]))
    settled = loop.settle_rule_met(errors, tau, REMAINDER_LIMIT, lock_error=LOCK_WINDOW_ERROR, least=least)

    # transistor runs from the settling run's last state
    state = loop.state_at(settle, errors.size - 1)
    run = loop.transistor_run(folder, fit, N, state["vint"], state["vprop"], state["error"], settle["buffer_delay"])
    log(f"transistor runs start from the settling run at cycle {state['cycle']}: error {state['error'] * 1e12:.3f} ps, "
        f"vint {state['vint']:.5f} V, vprop {state['vprop']:.5f} V")
    log(f"transistor ring {run['ring_offset'] / target * 1e6:+.1f} ppm off its fit from 4 ns of the probe on")
    log("transistor runs start at " + ", ".join(
        f"{node} {run['starts'][node]:.5f} V for {run['targets'][node]:.5f} V (off by {run['missed'][node] * 1e6:+.0f} uV after the ramp)"
        for node in loop.START_NODES))
    counts = np.concatenate([run[name][key] for name in ("step", "base") for key in ("ring_counts", "ck4_counts")])
    logic_counts = np.concatenate([run[name]["logic_counts"] for name in ("step", "base")])
    logic_misses = int(np.count_nonzero(logic_counts != N // 4))
    counts_right = bool(np.all(run["step"]["ring_counts"] == N) and np.all(run["base"]["ring_counts"] == N)
                        and np.all(run["step"]["ck4_counts"] == N // 4) and np.all(run["base"]["ck4_counts"] == N // 4)
                        and logic_misses == 0)
    sign_right = loop.correction_right(run["response"], run["vint_response"], run["vprop_response"])
    log(f"transistor runs: counts between fb edges {sorted(set(counts.tolist()))}, the logic's counts of reference cycles "
        f"{run['base']['logic_cycles'][0]} to {run['base']['logic_cycles'][-1]} {run['step']['logic_counts'].tolist()} and "
        f"{run['base']['logic_counts'].tolist()} (library built in {run['logic_build_cpu']:.1f} CPU-s), "
        f"errors without the step {np.round(run['base']['errors'] * 1e12, 2).tolist()} ps, "
        f"move from the first cycle {run['hold_drift'] * 1e12:.2f} ps, "
        f"response to the step {np.round(run['response'] * 1e12, 2).tolist()} ps, {run['cpu_per_ns']:.2f} s CPU per simulated ns")
    spice.figure("logic_count_misses", logic_misses)

    # real-number models from the same start, the step alone
    predicted = model_from_start(folder, fit, currents, loop.ICP, ci, rp, cp, state, run["response"], N, front)
    linear = phase_error_trajectory(parameters, 0.0, loop.STEP, loop.STEP_CYCLE, run["response"].size - 1)
    log(f"real-number response {np.round(predicted * 1e12, 2).tolist()} ps, linear model "
        f"{100 * float(np.max(np.abs(run['response'] - linear))) / loop.STEP:.2f} % off the transistors")
    model_error = 100 * float(np.max(np.abs(run["response"] - predicted))) / loop.STEP
    with open(folder / "step_response.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["cycle", "transistor_s", "model_s"])
        writer.writerows(zip(range(predicted.size), run["response"], predicted))

    locked = int(settled and counts_right and sign_right)
    log(f"locked {locked}: settled {settled}, counts {counts_right}, sign {sign_right} ({corner})")
    spice.figure("locked", locked)
    spice.figure("spe_ps", spe * 1e12)
    spice.figure("power_mw", run["power"] * 1e3)
    spice.figure("model_error_pct", model_error)
    spice.figure("band", fit.band)
    spice.figure("vint_lock_v", fit.vint0)
    spice.figure("kvi_ghz_per_v", fit.kvi / 1e9)
    spice.figure("kvp_ghz_per_v", fit.kvp / 1e9)
    spice.figure("ii_ua", ii * 1e6)
    spice.figure("ip_ua", ip * 1e6)
    spice.figure("icp", loop.ICP)
    spice.figure("hold_drift_ps", run["hold_drift"] * 1e12)
    spice.figure("deterministic_jitter_pp_ps", run["deterministic_jitter"] * 1e12)
    spice.figure("ring_offset_ppm", run["ring_offset"] / target * 1e6)
    spice.figure("settle_cycles", errors.size)
    spice.figure("settle_tail_ps", remainder * 1e12)
    spice.figure("settle_cpu_s_per_ns", settle["cpu_per_ns"])
    spice.figure("transistor_cpu_s_per_ns", run["cpu_per_ns"])


if __name__ == "__main__":
    main()
