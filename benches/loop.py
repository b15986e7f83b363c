#!/usr/bin/env python3
"""Closed loop at one corner: block fits, settling run, transistor run and the model beside it."""
import csv
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import LoopParameters, phase_error_trajectory, slow_time_constant  # noqa: E402
from pllsim import loop, spice  # noqa: E402

N = 24
REMAINDER_LIMIT = 1e-13
LOCK_WINDOW_ERROR = 10e-12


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
    log(f"model: slow closed-loop time constant {tau * 1e9:.0f} ns")

    # settling run: ring and dividers behavioural
    settle = loop.settling_run(folder, fit, fit.vint0, vprop_ref, N)
    errors = settle["errors"]
    spe, remainder = loop.settled_remainder(errors, tau)
    log(f"settling run: {errors.size} cycles, first error {errors[0] * 1e12:.2f} ps, last ten {spe * 1e12:.3f} ps, "
        f"tail still to come {remainder * 1e12:.3f} ps, {settle['cpu_per_ns']:.2f} s CPU per simulated ns")
    with open(folder / "settle_errors.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["time_s", "error_s", "vint_v", "vprop_v"])
        writer.writerows(zip(settle["ref_edges"], errors, settle["vint"], settle["vprop"]))
    settled = remainder < REMAINDER_LIMIT and np.all(np.abs(errors[-4 * loop.WINDOW:]) < LOCK_WINDOW_ERROR)

    # transistor run from the settled state
    vint_settled = float(np.mean(settle["vint"][-loop.WINDOW:]))
    vprop_settled = float(np.mean(settle["vprop"][-loop.WINDOW:]))
    run = loop.transistor_run(folder, fit, N, vint_settled, vprop_settled, spe, settle["buffer_delay"])
    counts = np.concatenate([run[name][key] for name in ("step", "base") for key in ("ring_counts", "ck4_counts")])
    counts_right = bool(np.all(run["step"]["ring_counts"] == N) and np.all(run["base"]["ring_counts"] == N)
                        and np.all(run["step"]["ck4_counts"] == N // 4) and np.all(run["base"]["ck4_counts"] == N // 4))
    sign_right = loop.correction_right(run["response"], run["vint_response"], run["vprop_response"])
    log(f"transistor runs: counts between fb edges {sorted(set(counts.tolist()))}, "
        f"errors without the step {np.round(run['base']['errors'] * 1e12, 2).tolist()} ps, "
        f"response to the step {np.round(run['response'] * 1e12, 2).tolist()} ps, {run['cpu_per_ns']:.2f} s CPU per simulated ns")

    # model from the same start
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
    spice.figure("settle_tail_ps", remainder * 1e12)
    spice.figure("settle_cpu_s_per_ns", settle["cpu_per_ns"])
    spice.figure("transistor_cpu_s_per_ns", run["cpu_per_ns"])


if __name__ == "__main__":
    main()
