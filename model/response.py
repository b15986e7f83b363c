"""Closed-loop transfer of the real-number loop from its response to a reference phase step."""
import numpy as np

HALF_POWER_DB = -10 * np.log10(2)


class ResponseError(ValueError):
    pass


def edges(text):
    """Reference and fb rising edges (s) from the `ref T` and `fb T` lines (ps) of a model run."""
    found = {"ref": [], "fb": []}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in found:
            try:
                found[words[0]].append(float(words[1]) * 1e-12)
            except ValueError:
                raise ResponseError(f"not an edge time: {line!r}") from None
    if len(found["ref"]) < 8 or len(found["fb"]) < 8:
        raise ResponseError(f"{len(found['ref'])} reference and {len(found['fb'])} fb edges, 8 of each needed")
    return np.array(found["ref"]), np.array(found["fb"])


def errors(ref_edges, fb_edges, period):
    """fb minus each reference edge, from the nearest fb edge, for the reference edges inside the fb edges' span."""
    ref_edges, fb_edges = np.asarray(ref_edges, float), np.asarray(fb_edges, float)
    if fb_edges.size < 2:
        raise ResponseError("fewer than two fb edges")
    ref_edges = ref_edges[(ref_edges > fb_edges[0] - 0.5 * period) & (ref_edges < fb_edges[-1] + 0.5 * period)]
    index = np.clip(np.searchsorted(fb_edges, ref_edges), 1, fb_edges.size - 1)
    nearest = np.where(np.abs(fb_edges[index] - ref_edges) < np.abs(fb_edges[index - 1] - ref_edges), index, index - 1)
    found = fb_edges[nearest] - ref_edges
    if np.any(np.abs(found) > 0.5 * period):
        raise ResponseError("an fb edge is more than half a period from its reference edge")
    return found


def step_response(step_errors, base_errors, step, before=4):
    """Output phase step response g_k = 1 - (e_k - e0_k) / step from the step edge on.

    The step run's reference edges come step earlier from edge `before` on, and the base run is the
    same run without it, so their error difference is the step's alone. Before the step the two runs
    must agree, which holds because the models are deterministic."""
    step_errors, base_errors = np.asarray(step_errors, float), np.asarray(base_errors, float)
    size = min(step_errors.size, base_errors.size)
    if size < before + 8 or step == 0:
        raise ResponseError(f"{size} cycles and a step of {step:g} s are not a step response")
    difference = step_errors[:size] - base_errors[:size]
    if np.max(np.abs(difference[:before])) > 1e-3 * abs(step):
        raise ResponseError("the runs differ before the step")
    if abs(difference[before] / step - 1) > 1e-3:
        raise ResponseError(f"the step edge moved the error by {difference[before]:g} s, not {step:g} s")
    return 1 - difference[before:] / step


def transfer(response, period, frequencies):
    """H(f) = sum of h_k exp(-j 2 pi f k T) with h the differences of the step response, ending at 1."""
    response = np.asarray(response, float)
    if abs(response[-1] - 1) > 0.02:
        raise ResponseError(f"the step response ends at {response[-1]:.4f}, not settled to 1")
    impulse = np.diff(np.concatenate([[0.0], response, [1.0]]))
    k = np.arange(impulse.size)
    return np.exp(-2j * np.pi * np.outer(np.asarray(frequencies, float), k) * period) @ impulse


def bandwidth_and_peaking(response, period, lowest=1e4, points=3000):
    """-3 dB bandwidth (Hz) and peaking (dB, at least 0) of the closed loop up to half the sample rate."""
    frequencies = np.logspace(np.log10(lowest), np.log10(0.5 / period) - 1e-6, points)
    gain = 20 * np.log10(np.abs(transfer(response, period, frequencies)))
    below = np.nonzero(gain < HALF_POWER_DB)[0]
    if below.size == 0:
        raise ResponseError("the closed loop does not fall by 3 dB below half the reference")
    index = below[0]
    if index == 0:
        raise ResponseError("the closed loop is 3 dB down at the lowest frequency")
    f_low, f_high = frequencies[index - 1], frequencies[index]
    g_low, g_high = gain[index - 1], gain[index]
    bandwidth = f_low * (f_high / f_low) ** ((HALF_POWER_DB - g_low) / (g_high - g_low))
    return float(bandwidth), max(0.0, float(gain.max()))
