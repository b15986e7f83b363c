#!/usr/bin/env python3
"""The whole loop on transistors from presets until the static phase error has settled (make loop)."""
import argparse
import json
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.loop import LoopParameters, slow_time_constant  # noqa: E402
from pllsim import blocks, cosim, loop, measure, spice  # noqa: E402

CHUNK_CYCLES = 10


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--n", type=int, default=24, help="feedback divide ratio (16, 20, 24 or 28)")
    parser.add_argument("--cycles", type=int, default=400, help="most reference cycles to run")
    parser.add_argument("--early", type=float, default=20.0, help="reference lead at the start, ps")
    options = parser.parse_args()
    if options.n not in (16, 20, 24, 28):
        sys.exit("N must be 16, 20, 24 or 28")
    folder = spice.run_folder(f"loop_full_n{options.n}")
    target = options.n * loop.F_REF

    ci, rp, cp, vprop_ref = loop.filter_values(folder, 0.325)
    preset = blocks.preset_values(folder, ci, vprop_ref)["preset_mid"]
    fit = blocks.search_and_fit(folder, vprop_ref, target, preset)
    ii, ip, _ = loop.pump_currents(folder, fit.vint0, vprop_ref)
    parameters = LoopParameters(n=options.n, f_ref=loop.F_REF, f0=target, kvi=fit.kvi, kvp=fit.kvp, ii=ii, ip=ip, ci=ci, rp=rp, cp=cp)
    tau = slow_time_constant(parameters)
    print(f"{spice.corner_name()}: band {fit.band}, vint preset {fit.vint0:.5f} V, vprop preset {vprop_ref:.5f} V, "
          f"slow time constant {tau * 1e9:.0f} ns", flush=True)

    logic = cosim.build(folder, fit.band, loop.ICP, options.n // 4 - 4)
    print(f"txpll_ctrl built for band {logic.band}, icp {logic.icp}, ndiv {logic.ndiv} in {logic.build_cpu:.1f} CPU-s", flush=True)

    first, second = loop.probe_fb_edges(folder, fit, options.n, fit.vint0, vprop_ref)
    reference, last_fb = loop.reference_schedule(first, second, options.cycles, options.early * 1e-12, 12e-12)
    stop = last_fb + 0.5e-9
    chunk = CHUNK_CYCLES * loop.PERIOD
    deck = loop.transistor_deck(fit, options.n, fit.vint0, vprop_ref, reference, 1, stop, "full", chunk=chunk, logic=logic)
    started, cpu_start = clock.time(), loop.cpu_seconds()
    result = {"corner": spice.corner_name(), "n": options.n, "band": fit.band, "tau_ns": tau * 1e9, "settled": False,
              "logic_build_cpu_s": logic.build_cpu, "logic_lock": 0, "logic_lock_cycle": None}

    def progress():
        try:
            run = loop.analyse_transistor_run(folder, "full")
        except (measure.MeasureError, spice.SimulationError, ValueError) as error:
            print(f"progress: no error trajectory yet ({error})", flush=True)
            return False
        errors = run["errors"]
        spe, remainder = loop.settled_remainder(errors, tau) if errors.size >= 2 * loop.WINDOW else (float("nan"), float("inf"))
        elapsed = clock.time() - started
        if run["logic_lock"] and result["logic_lock_cycle"] is None:
            result["logic_lock_cycle"] = int(errors.size)
        print(f"progress: cycle {errors.size}, last error {errors[-1] * 1e12:.2f} ps, ten-cycle mean {spe * 1e12:.3f} ps, "
              f"tail {remainder * 1e12:.3f} ps, logic lock {run['logic_lock']}, logic counts {sorted(set(run['logic_counts'].tolist()))}, "
              f"{elapsed / 60:.1f} min", flush=True)
        result.update(cycles=int(errors.size), spe_ps=spe * 1e12, tail_ps=remainder * 1e12, minutes=elapsed / 60,
                      power_mw=run["power"] * 1e3, ring_counts=sorted(set(run["ring_counts"].tolist())),
                      vint_v=float(run["vint"][-1]), logic_lock=run["logic_lock"],
                      logic_counts=sorted(set(run["logic_counts"].tolist())),
                      logic_count_misses=int(np.count_nonzero(run["logic_counts"] != options.n // 4)))
        result["settled"] = bool(remainder < 1e-13 and errors.size >= 100)
        return result["settled"]

    spice.run_chunked(deck, folder, "full", progress)
    result["cpu_s_per_ns"] = (loop.cpu_seconds() - cpu_start) / max(1e-3, result.get("cycles", 1) * loop.PERIOD * 1e9)
    (folder / "result.json").write_text(json.dumps(result, indent=1))
    print(json.dumps(result), flush=True)
    if not result["settled"]:
        sys.exit(f"not settled after {result.get('cycles', 0)} cycles")


if __name__ == "__main__":
    main()
