#!/usr/bin/env python3
"""Closed loop at one corner: block fits, settling run, transistor runs and the model beside them."""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import LoopParameters, phase_error_trajectory, quiet_start, settled_cycle, slow_time_constant  # noqa: E402
from pllsim import loop, spice  # noqa: E402

N = 24
REMAINDER_LIMIT = 1e-13
LOCK_WINDOW_ERROR = 10e-12
# the model's own settling, after which the tail rule may judge the run
QUIET_LIMIT = 0.05e-12


def log(message):
    print(f"* {message}", file=sys.stderr, flush=True)


def main():
    folder = spice.run_folder("loop")
    corner = spice.corner_name()
    target = N * loop.F_REF

    # filter and pumps at this corner
    ci, rp, cp, vprop_ref = loop.filter_values(folder, 0.325)
    log(f"filter: Ci {ci * 1e12:.3f} pF, Rp {rp / 1e3:.3f} kOhm, Cp {cp * 1e15:.1f} fF, vprop_ref {vprop_ref:.4f} V")

    # ring and dividers, open loop
    fit = loop.fit_ring(folder, vprop_ref, target)
    log(f"ring: band {fit.band}, vint {fit.vint0:.5f} V for {fit.f0 / 1e9:.6f} GHz, Kvi {fit.kvi / 1e9:.3f} GHz/V, "
        f"Kvp {fit.kvp / 1e9:.3f} GHz/V, divider delay {fit.delay * 1e12:.1f} ps")

    ii, ip, currents = loop.pump_currents(folder, fit.vint0, vprop_ref)
    log(f"pumps at the lock point: Ii {ii * 1e6:.2f} uA (up {currents['up'][0] * 1e6:.3f}, down {-currents['down'][0] * 1e6:.3f}), "
        f"Ip {ip * 1e6:.2f} uA")

    parameters = LoopParameters(n=N, f_ref=loop.F_REF, f0=target, kvi=fit.kvi, kvp=fit.kvp, ii=ii, ip=ip, ci=ci, rp=rp, cp=cp,
                                delay=fit.delay)
    tau = slow_time_constant(parameters)

    # settling run from the lock state that a held-ring run and the model predict, the reference early by the step
    rest = loop.pump_rest_state(folder, fit.vint0, vprop_ref)
    lock, held = loop.predicted_lock(folder, fit, N, ci, rp, vprop_ref, ii, ip, rest)
    offset = quiet_start(parameters, loop.STEP - lock["error"])
    quiet = settled_cycle(phase_error_trajectory(parameters, loop.STEP - lock["error"], 0.0, 0, loop.SETTLE_CYCLES, offset),
                          QUIET_LIMIT)
    least = max(loop.SETTLE_LEAST_CYCLES, quiet + 2 * loop.WINDOW)
    log(f"held ring: error {held['error'] * 1e12:.3f} ps, net charge {held['charge_int'] * 1e15:+.4f} fC on vint and "
        f"{held['charge_prop'] * 1e15:+.4f} fC on vprop per cycle, {lock['slope'] * 1e6:.2f} uA of integral charge a second of "
        f"error, so lock at {lock['error'] * 1e12:+.3f} ps with vint {lock['vint']:.6f} V and vprop {lock['vprop']:.6f} V")
    log(f"model: slow closed-loop time constant {tau * 1e9:.0f} ns, vint started {offset * 1e6:+.1f} uV off its lock value, "
        f"within {QUIET_LIMIT * 1e12:g} ps from cycle {quiet}")
    starts = loop.compensated_starts(dict(vint=lock["vint"] + offset, vprop=lock["vprop"]), held["steps"])
    settle = loop.settling_run(folder, fit, starts["vint"], starts["vprop"], N, tau, least=least, rest=rest)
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
    counts_right = bool(np.all(run["step"]["ring_counts"] == N) and np.all(run["base"]["ring_counts"] == N)
                        and np.all(run["step"]["ck4_counts"] == N // 4) and np.all(run["base"]["ck4_counts"] == N // 4))
    sign_right = loop.correction_right(run["response"], run["vint_response"], run["vprop_response"])
    log(f"transistor runs: counts between fb edges {sorted(set(counts.tolist()))}, "
        f"errors without the step {np.round(run['base']['errors'] * 1e12, 2).tolist()} ps, "
        f"move from the first cycle {run['hold_drift'] * 1e12:.2f} ps, "
        f"response to the step {np.round(run['response'] * 1e12, 2).tolist()} ps, {run['cpu_per_ns']:.2f} s CPU per simulated ns")

    # model from the same start, the step alone
    predicted = phase_error_trajectory(parameters, 0.0, loop.STEP, loop.STEP_CYCLE, run["response"].size - 1)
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
    spice.figure("hold_drift_ps", run["hold_drift"] * 1e12)
    spice.figure("deterministic_jitter_pp_ps", run["deterministic_jitter"] * 1e12)
    spice.figure("ring_offset_ppm", run["ring_offset"] / target * 1e6)
    spice.figure("settle_cycles", errors.size)
    spice.figure("settle_tail_ps", remainder * 1e12)
    spice.figure("settle_cpu_s_per_ns", settle["cpu_per_ns"])
    spice.figure("transistor_cpu_s_per_ns", run["cpu_per_ns"])


if __name__ == "__main__":
    main()
