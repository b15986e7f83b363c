"""Phase-noise budget: device noise shaped by the linear loop of model.loop, integrated into an rms jitter estimate."""
import json
from dataclasses import asdict, dataclass, field, fields
from pathlib import Path

import control
import numpy as np
from scipy.integrate import trapezoid

from model.loop import LoopParameters, sampled_open_loop

BAND = (1e5, 1e8)
GRID_POINTS = 601
# Assumed reference: a white phase-noise floor of -150 dBc/Hz at 250 MHz, the reference source and
# its drivers together, with no close-in noise inside the band
REFERENCE_DBC = -150.0
SOURCES = ("reference", "pump_int", "pump_prop", "filter", "ring_white", "ring_flicker", "ring_bias", "buffer")
# the ring's flicker figure is its rate PSD at this offset
FLICKER_AT = 1e6


class BudgetError(ValueError):
    pass


def _positive_spectrum(name, values, size):
    try:
        values = np.asarray(values, float)
    except (TypeError, ValueError):
        raise BudgetError(f"{name} holds a value that is not a number") from None
    if values.ndim != 1 or values.size != size:
        raise BudgetError(f"{name} holds {values.size} values, not {size}")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError(f"{name} holds a value that is negative or not a number")
    return values


@dataclass
class NoiseSources:
    """Noise measured at one corner, with the ring at the band for N = 24.

    Current spectra are one-sided (A^2/Hz) into a node held at its lock voltage with the pump's
    sources steered to it, voltage spectra one-sided (V^2/Hz). The ring is carried as the PSD of its
    edge-time rate d(t_edge)/dt (1/Hz), which is the same in every band to first order."""
    corner: str
    band: int
    vint: float
    vprop: float
    icp: int
    frequency: list
    pump_int: list
    pump_prop: list
    filter_vprop: list
    ring_frequency: float
    ring_white: float
    ring_flicker: float
    ring_flicker_exponent: float
    ring_bias_gain: float
    ring_bias: list
    buffer_edge: float
    detail: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        frequency = _positive_spectrum("frequency", self.frequency, np.size(self.frequency))
        if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
            raise BudgetError("the noise frequencies must rise from a positive first value")
        for name in ("pump_int", "pump_prop", "filter_vprop", "ring_bias"):
            _positive_spectrum(name, getattr(self, name), frequency.size)
        for name in ("ring_frequency", "ring_white", "ring_flicker", "ring_flicker_exponent", "buffer_edge", "ring_bias_gain"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not np.isfinite(value):
                raise BudgetError(f"{name} is not a number")
        if self.ring_frequency <= 0 or self.ring_white < 0 or self.ring_flicker < 0 or self.buffer_edge < 0:
            raise BudgetError("ring frequency, ring noise and buffer jitter must not be negative")
        if not 0.5 <= self.ring_flicker_exponent <= 1.5:
            raise BudgetError(f"flicker exponent {self.ring_flicker_exponent:g} is outside 0.5 to 1.5")

    def to_dict(self):
        return _plain(asdict(self))

    @classmethod
    def from_dict(cls, data):
        if not isinstance(data, dict):
            raise BudgetError("noise sources must be a mapping")
        names = {item.name for item in fields(cls)}
        missing = sorted(names - {"detail"} - set(data))
        if missing:
            raise BudgetError(f"noise sources lack {', '.join(missing)}")
        unknown = sorted(set(data) - names)
        if unknown:
            raise BudgetError(f"noise sources hold unknown fields {', '.join(unknown)}")
        values = {name: data[name] for name in names if name in data}
        for name in ("ring_frequency", "ring_white", "ring_flicker", "ring_flicker_exponent", "buffer_edge", "ring_bias_gain",
                     "vint", "vprop"):
            try:
                values[name] = float(values[name])
            except (TypeError, ValueError):
                raise BudgetError(f"{name} is not a number") from None
        return cls(**values)


def _plain(value):
    """Numpy values as plain JSON values."""
    if isinstance(value, dict):
        return {str(key): _plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple, np.ndarray)):
        return [_plain(item) for item in value]
    if isinstance(value, np.generic):
        return value.item()
    return value


def sources_of(sources):
    return sources if isinstance(sources, NoiseSources) else NoiseSources.from_dict(sources)


# ---------------------------------------------------------------- transfers


def forward_paths(parameters):
    """Open-loop transfers to the output edge time (s) from a current into vint, a current into vprop
    and a voltage on vprop.

    They are the parts of model.loop's loop gain after the detector: the integral and proportional
    pump currents Ii fref e and Ip fref e drive the same paths."""
    p = parameters
    f0 = p.n * p.f_ref
    return dict(pump_int=control.tf([p.kvi], [p.ci * f0, 0, 0]),
                pump_prop=control.tf([p.kvp * p.rp], [p.rp * p.cp * f0, f0, 0]),
                filter=control.tf([p.kvp], [f0, 0]))


def transfers(parameters, frequencies):
    """|transfer|^2 from each injection point to the output edge time, loop closed.

    The sampled loop gain L of model.loop closes the loop: the reference reaches the output through
    L / (1 + L), and everything that moves the ring through 1 / (1 + L)."""
    frequencies = np.asarray(frequencies, float)
    if frequencies.ndim != 1 or np.any(frequencies <= 0) or np.any(frequencies >= 0.5 * parameters.f_ref):
        raise BudgetError(f"frequencies must lie between 0 and half the reference, {0.5 * parameters.f_ref:g} Hz")
    loop = sampled_open_loop(parameters, frequencies)
    ring = 1 / (1 + loop)
    found = dict(reference=np.abs(loop * ring) ** 2, ring=np.abs(ring) ** 2)
    s = 2j * np.pi * frequencies
    for name, path in forward_paths(parameters).items():
        found[name] = np.abs(np.asarray(path(s)) * ring) ** 2
    return found


# ---------------------------------------------------------------- source spectra


def reference_psd(f_ref, dbc=REFERENCE_DBC):
    """Edge-time PSD of a reference with a white phase-noise floor of dbc (dBc/Hz), s^2/Hz."""
    return 2 * 10 ** (dbc / 10) / (2 * np.pi * f_ref) ** 2


def _on_grid(table_frequency, values, frequencies):
    """Log-log interpolation of a tabulated spectrum; the grid must lie inside the table."""
    table_frequency, values = np.asarray(table_frequency, float), np.asarray(values, float)
    if frequencies[0] < table_frequency[0] * (1 - 1e-9) or frequencies[-1] > table_frequency[-1] * (1 + 1e-9):
        raise BudgetError(f"the noise runs span {table_frequency[0]:g} to {table_frequency[-1]:g} Hz, short of the band")
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(frequencies), np.log(table_frequency), np.log(np.maximum(values, floor))))


def ring_rate_psd(sources, frequencies):
    """PSD of the free-running ring's edge-time rate (1/Hz): white, flicker and the bias filter's noise."""
    frequencies = np.asarray(frequencies, float)
    return dict(ring_white=np.full(frequencies.shape, sources.ring_white),
                ring_flicker=sources.ring_flicker * (FLICKER_AT / frequencies) ** sources.ring_flicker_exponent,
                ring_bias=sources.ring_bias_gain ** 2 * _on_grid(sources.frequency, sources.ring_bias, frequencies))


def jitter(sources, parameters, t_on, frequencies=None, reference_dbc=REFERENCE_DBC, band=BAND):
    """Output edge-time PSD of each source and its rms over the band, loop closed.

    The pumps deliver current only while the detector's pulses are on, t_on each reference cycle,
    so their current PSDs are multiplied by the duty t_on fref. That is right for their white noise
    and an upper bound for their flicker, whose charge per cycle goes as the duty squared."""
    sources = sources_of(sources)
    if not isinstance(parameters, LoopParameters):
        raise BudgetError("parameters must be model.loop.LoopParameters")
    if not (np.isfinite(t_on) and 0 < t_on < 1 / parameters.f_ref):
        raise BudgetError(f"t_on {t_on!r} is not inside a reference period")
    if frequencies is None:
        frequencies = np.logspace(np.log10(band[0]), np.log10(band[1]), GRID_POINTS)
    frequencies = np.asarray(frequencies, float)
    paths = transfers(parameters, frequencies)
    duty = t_on * parameters.f_ref
    omega = 2 * np.pi * frequencies
    f0 = parameters.n * parameters.f_ref

    psd = {"reference": reference_psd(parameters.f_ref, reference_dbc) * paths["reference"]}
    for name, spectrum in (("pump_int", sources.pump_int), ("pump_prop", sources.pump_prop)):
        psd[name] = _on_grid(sources.frequency, spectrum, frequencies) * duty * paths[name]
    psd["filter"] = _on_grid(sources.frequency, sources.filter_vprop, frequencies) * paths["filter"]
    for name, rate in ring_rate_psd(sources, frequencies).items():
        psd[name] = rate / omega ** 2 * paths["ring"]
    # one output edge a ring cycle, each with its own buffer noise
    psd["buffer"] = np.full(frequencies.shape, 2 * sources.buffer_edge ** 2 / f0)

    rms = {name: integrated(frequencies, spectrum) for name, spectrum in psd.items()}
    total = sum(psd.values())
    return dict(rms_s=integrated(frequencies, total), sources=rms, frequencies=frequencies, psd=psd, total_psd=total)


def integrated(frequencies, psd):
    """rms of a one-sided PSD over the frequencies given."""
    return float(np.sqrt(trapezoid(psd, frequencies)))


# ---------------------------------------------------------------- record


def worst_n(results):
    """The divide ratio whose total rms is largest, from {n: jitter result}."""
    if not results:
        raise BudgetError("no divide ratios to compare")
    return max(results, key=lambda n: results[n]["rms_s"])


def write_record(path, sources, runs, corner=None, notes=(), reference_dbc=REFERENCE_DBC):
    """JSON record of the sources and of jitter() at each divide ratio, runs being {n: (parameters, t_on)}."""
    sources = sources_of(sources)
    if not runs:
        raise BudgetError("no divide ratios to record")
    results = {int(n): jitter(sources, parameters, t_on, reference_dbc=reference_dbc) for n, (parameters, t_on) in runs.items()}
    worst = worst_n(results)
    record = dict(
        kind="phase-noise budget, an estimate from simulated sensitivities and device noise",
        corner=corner or sources.corner, notes=list(notes), band_hz=list(BAND),
        reference=dict(dbc_hz=reference_dbc, f_ref=next(iter(runs.values()))[0].f_ref,
                       assumption=f"white phase-noise floor of {reference_dbc:g} dBc/Hz, no close-in noise"),
        sources=sources.to_dict(),
        results={str(n): dict(parameters=asdict(runs[n][0]), t_on=runs[n][1], rms_s=result["rms_s"], sources=result["sources"],
                              frequencies=result["frequencies"], psd=result["psd"], total_psd=result["total_psd"])
                 for n, result in results.items()},
        worst=dict(n=worst, rms_s=results[worst]["rms_s"]))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(_plain(record), indent=1) + "\n")
    return record


def read_record(path):
    """A record written by write_record, checked for what the plot needs."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"no budget record {path}")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise BudgetError(f"{path} is not JSON: {error}") from None
    for key in ("corner", "results", "sources", "reference", "band_hz"):
        if key not in record:
            raise BudgetError(f"{path} has no {key}")
    if not record["results"]:
        raise BudgetError(f"{path} holds no divide ratio")
    sources_of(record["sources"])
    for n, result in record["results"].items():
        frequencies = np.asarray(result.get("frequencies", []), float)
        psd = result.get("psd", {})
        if frequencies.size < 2 or set(psd) != set(SOURCES):
            raise BudgetError(f"{path}: N = {n} lacks its frequencies or a source's PSD")
        for name in SOURCES:
            _positive_spectrum(f"N = {n} {name}", psd[name], frequencies.size)
    return record
