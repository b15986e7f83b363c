"""Parameter files of the real-number models: reading, writing and the ring's band-table fit."""
from pathlib import Path

import numpy as np

VMID = 0.325

NAMES = {
    "f_ref": "reference frequency, Hz",
    "vdd": "supply, V",
    "ring_p0": "ring period at band 0 and vint 0.325 V, s",
    "ring_p1": "ring period added per band code, s",
    "ring_p2": "ring period added per band code squared, s",
    "ring_a1": "relative frequency slope with vint, 1/V",
    "ring_a2": "relative frequency curvature with vint, 1/V^2",
    "kvp_ratio": "Kvp / Kvi at vint 0.325 V",
    "ring_startup_s": "time constant of the ring's bias after power-up, s",
    "ii_up": "integral pump up current at vint 0.325 V, A",
    "ii_dn": "integral pump down current at vint 0.325 V, A",
    "ii_slope": "slope of up minus down current with vint, A/V",
    "iu": "proportional pump unit current, Ip = ip_offset + (7 + icp) iu, A",
    "ip_offset": "proportional pump current beyond the units, A",
    "ip_mismatch": "proportional pump up minus down over their mean",
    "ci": "integral capacitor, F",
    "rp": "proportional resistor, Ohm",
    "cp": "ripple capacitor, F",
    "vprop_ref": "proportional reference, V",
    "t_on": "detector up and down on-time with aligned edges, s",
    "div_delay": "ring edge to fb edge, s",
    "preset_tau": "preset settling time constant, s",
    "preset_low": "preset tap for code 00, V",
    "preset_mid": "preset tap for code 01, V",
    "preset_high": "preset tap for code 10, V",
}

# parameters that a file may leave out, with the value that the models then take
OPTIONAL = {
    "ring_a3": ("relative frequency cubic term with vint, 1/V^3", 0.0),
}


class ParameterError(ValueError):
    pass


def read_params(path, required=NAMES):
    """name: value from a file of `name value` lines; # starts a comment line."""
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"no parameter file {path}")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise ParameterError(f"{path}:{number}: expected a name and one value: {line!r}")
        try:
            value = float(words[1])
        except ValueError:
            raise ParameterError(f"{path}:{number}: {words[1]!r} is not a number") from None
        if not np.isfinite(value):
            raise ParameterError(f"{path}:{number}: {words[0]} is not finite")
        if words[0] in values:
            raise ParameterError(f"{path}:{number}: {words[0]} given twice")
        values[words[0]] = value
    missing = [name for name in required if name not in values]
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    return values


def write_params(path, values, comments=()):
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"missing {', '.join(missing)}")
    lines = [f"# {comment}" for comment in comments]
    width = max(len(name) for name in values)
    for name, value in values.items():
        if not np.isfinite(value):
            raise ParameterError(f"{name} is not finite")
        lines.append(f"{name:<{width}} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def fit_band_table(table):
    """Ring constants p0, p1, p2, a1, a2 from (band, vint, frequency) points, and the worst relative miss.

    The model's f = (1 + a1 d + a2 d^2) / (p0 + p1 band + p2 band^2) with d = vint - 0.325 V is linear in
    the constants once both sides are multiplied by the period term."""
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] < 5:
        raise ParameterError("the band table needs five or more (band, vint, frequency) rows")
    band, vint, frequency = table.T
    if np.any(frequency <= 0) or np.unique(band).size < 3 or np.unique(vint).size < 3:
        raise ParameterError("the band table needs positive frequencies, three bands and three vint values")
    offset = vint - VMID
    rows = np.column_stack([frequency, frequency * band, frequency * band ** 2, -offset, -offset ** 2])
    # columns scaled to one, since band^2 f and d^2 differ by 16 decades
    scale = np.max(np.abs(rows), axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.ones_like(frequency), rcond=None)
    p0, p1, p2, a1, a2 = solution / scale
    values = dict(ring_p0=p0, ring_p1=p1, ring_p2=p2, ring_a1=a1, ring_a2=a2)
    return values, float(np.max(np.abs(ring_frequency(values, band, vint) / frequency - 1)))


def ring_frequency(values, band, vint):
    offset = np.asarray(vint, float) - VMID
    cubic = values.get("ring_a3", OPTIONAL["ring_a3"][1])
    return (1 + values["ring_a1"] * offset + values["ring_a2"] * offset ** 2 + cubic * offset ** 3) / period_term(values, band)


def period_term(values, band):
    band = np.asarray(band, float)
    return values["ring_p0"] + values["ring_p1"] * band + values.get("ring_p2", 0.0) * band ** 2


def vint_for(values, band, target):
    """The vint nearest 0.325 V at which the band runs at target, from the fitted table."""
    if values.get("ring_a3", 0.0):
        raise ParameterError("vint_for solves the quadratic ring only, and ring_a3 is set")
    a2, a1 = values["ring_a2"], values["ring_a1"]
    rhs = target * period_term(values, band) - 1
    roots = np.roots([a2, a1, -rhs]) if abs(a2) > 1e-12 else np.array([rhs / a1])
    real = [root.real + VMID for root in np.atleast_1d(roots) if abs(root.imag) < 1e-12]
    if not real:
        raise ParameterError(f"band {band} never reaches {target:g} Hz in the fitted table")
    return min(real, key=lambda v: abs(v - VMID))


def kvi_at(values, band, vint):
    offset = vint - VMID
    cubic = values.get("ring_a3", OPTIONAL["ring_a3"][1])
    return (values["ring_a1"] + 2 * values["ring_a2"] * offset + 3 * cubic * offset ** 2) / period_term(values, band)


def kvp_at(values, band):
    """Kvp of the model's ring, which follows the band and not vint."""
    return values["kvp_ratio"] * values["ring_a1"] / period_term(values, band)
