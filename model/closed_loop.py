"""Runs of the real-number loop around the real logic: calibration and step response at each N, and
the step from the transistor runs' own start."""
from pathlib import Path

import numpy as np

from model import params, response, verilate
from model.loop import LoopParameters

ROOT = Path(__file__).resolve().parent.parent
COLD_START = ROOT / "tests" / "model" / "cold_start.sv"
STEP_FROM_LOCK = ROOT / "tests" / "model" / "step_from_lock.sv"
RATIOS = (16, 20, 24, 28)
# a 5 ps step is about 0.1 % of the period, well inside the detector's linear range
STEP = 5e-12
# the slow pole is about 430 ns at ss, so 1000 cycles after lock leave no tail at the step
SETTLE_CYCLES = 1000
RESPONSE_CYCLES = 1000
CYCLE_LIMIT = 8000
REPORTED = ("locked", "lock_s", "calibrated_s", "band", "icp", "vint", "vprop", "cal_fail")


class LoopRunError(RuntimeError):
    pass


def calibrated(folder, parameter_file, ratios=RATIOS, log=print):
    """Cold start, lock and a reference step at each N; the logic's codes, lock time, bandwidth and peaking."""
    folder = Path(folder)
    binary = verilate.build(folder, "cold_start", COLD_START)
    period = 1 / params.read_params(parameter_file)["f_ref"]
    results = {}
    for n in ratios:
        if n % 4 or not 16 <= n <= 28:
            raise LoopRunError(f"N = {n} is not 16, 20, 24 or 28")
        runs = {}
        for name, step in (("step", STEP), ("base", 0.0)):
            plusargs = dict(params=parameter_file, ndiv=n // 4 - 4, settle=SETTLE_CYCLES, response=RESPONSE_CYCLES,
                            step_ps=f"{step * 1e12:g}", cycles=CYCLE_LIMIT)
            runs[name] = verilate.run(binary, plusargs, folder / f"n{n}_{name}.log")
        found = verilate.printed(runs["base"], REPORTED)
        if found["locked"] != 1 or found["cal_fail"] != 0:
            raise LoopRunError(f"the real-number loop did not lock at N = {n}, see {folder / f'n{n}_base.log'}")
        errors = {name: response.errors(*response.edges(text), period) for name, text in runs.items()}
        step_response = response.step_response(errors["step"], errors["base"], STEP)
        bandwidth, peaking = response.bandwidth_and_peaking(step_response, period)
        result = dict(found, bandwidth=bandwidth, peaking=peaking, spe=float(np.mean(errors["base"][-20:])),
                      band=int(found["band"]), icp=int(found["icp"]))
        results[n] = result
        log(f"model N = {n}: lock {result['lock_s'] * 1e6:.2f} us after reset release, band {result['band']}, icp {result['icp']}, "
            f"vint {result['vint']:.4f} V, bandwidth {bandwidth / 1e6:.3f} MHz, peaking {peaking:.3f} dB, "
            f"static phase error {result['spe'] * 1e12:+.3f} ps")
    return results


def loop_parameters(values, n, result):
    """The linear loop at N with the codes and vint that the real-number run settled at."""
    band, vint, icp = result["band"], result["vint"], result["icp"]
    return LoopParameters(n=n, f_ref=values["f_ref"], f0=n * values["f_ref"], kvi=float(params.kvi_at(values, band, vint)),
                          kvp=float(params.kvp_at(values, band)), ii=0.5 * (values["ii_up"] + values["ii_dn"]),
                          ip=values["ip_offset"] + (7 + icp) * values["iu"], ci=values["ci"], rp=values["rp"],
                          cp=values["cp"], delay=values["div_delay"])


def local_ring(f0, vint0, kvi, kvi2, kvp):
    """Ring constants that give f0 + Kvi dv + Kvi2 dv^2 + Kvp dvprop about vint0 in every band.

    The model's f = (1 + a1 d + a2 d^2 + kvp_ratio a1 dvprop) / p0 with d = vint - 0.325 V, so with
    d0 = vint0 - 0.325 V, 1 / p0 = f0 - Kvi d0 + Kvi2 d0^2, a1 = (Kvi - 2 Kvi2 d0) p0 and a2 = Kvi2 p0."""
    d0 = vint0 - params.VMID
    at_mid = f0 - kvi * d0 + kvi2 * d0 ** 2
    slope = kvi - 2 * kvi2 * d0
    if not at_mid > 0 or not slope > 0:
        raise LoopRunError("the ring fit gives no positive frequency and gain at 0.325 V")
    return dict(ring_p0=1 / at_mid, ring_p1=0.0, ring_p2=0.0, ring_a1=slope / at_mid, ring_a2=kvi2 / at_mid,
                kvp_ratio=kvp / slope)


def swept_ring(points, kvp):
    """Ring constants of the quadratic through three (vint, f) runs of one band, the same in every band.

    The logic's calibration in such a ring measures the band's own Kvi across the preset taps, so its
    trim is the one that the logic would choose for that band."""
    vints, frequencies = np.array(points, float).T
    if vints.size != 3:
        raise LoopRunError("the swept ring needs three runs")
    c2, c1, c0 = np.polyfit(vints - params.VMID, frequencies, 2)
    if not c0 > 0 or not c1 > 0:
        raise LoopRunError("the swept ring gives no positive frequency and gain at 0.325 V")
    return dict(ring_p0=1 / c0, ring_p1=0.0, ring_p2=0.0, ring_a1=c1 / c0, ring_a2=c2 / c0, kvp_ratio=kvp / c1)


def ring_phase(values, vint, vprop, first_fb, band=0):
    """Ring phase at time 0 that puts the first fb edge at first_fb, the ring running from the start.

    The ring's first ck4 rising edge comes at phase 2 and the divider's first fb edge follows it by
    div_delay, so the start phase is 2 less the cycles run until then."""
    offset = vint - params.VMID
    frequency = (1 + values["ring_a1"] * offset + values["ring_a2"] * offset ** 2
                 + values["kvp_ratio"] * values["ring_a1"] * (vprop - values["vprop_ref"])) / params.period_term(values, band)
    phase = 2.0 - frequency * (first_fb - values["div_delay"])
    if phase < -1000 or phase > 2:
        raise LoopRunError(f"first fb edge at {first_fb:g} s needs a ring phase of {phase:g}")
    return float(phase)


def step_from_lock(folder, values, codes, vint, vprop, first_error, step, step_cycle, cycles, first_fb=4e-9):
    """Phase errors of the real-number loop from a lock state, with the step less without it, cycle by cycle.

    The first fb edge is placed at first_fb and the first reference edge first_error before it, as
    in the transistor runs; both runs start alike, so their difference is the response to the step."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / "step_params.txt"
    params.write_params(parameter_file, values, ["loop bench: blocks at its lock point, ring fitted about it"])
    binary = verilate.build(folder, "step_from_lock", STEP_FROM_LOCK,
                            dict(BAND=codes["band"], ICP=codes["icp"], NDIV=codes["ndiv"]))
    period = 1 / values["f_ref"]
    start = dict(params=parameter_file, vint_start=f"{vint:.9g}", vprop_start=f"{vprop:.9g}", ring_started=1,
                 ring_phase=f"{ring_phase(values, vint, vprop, first_fb):.12g}", first_ps=f"{(first_fb - first_error) * 1e12:.6f}",
                 step_cycle=step_cycle, cycles=cycles)
    errors = {}
    for name, size in (("step", step), ("base", 0.0)):
        text = verilate.run(binary, dict(start, step_ps=f"{size * 1e12:g}"), folder / f"step_from_lock_{name}.log")
        errors[name] = response.errors(*response.edges(text), period)
    size = min(errors["step"].size, errors["base"].size)
    return errors["step"][:size] - errors["base"][:size], errors["base"][:size]
