"""Detector-and-pump measurements: pulse skew at the pump switches and net charge as a phase offset."""
import numpy as np

from pllsim.measure import edges
from pllsim.pump import net_charge


class FrontendMeasureError(ValueError):
    pass


# the detector's reset state: both latches clear, reset released, outputs idle
# RESET_STATE names nets of the flip-flop cell, held in both halves (xup, xdn)
RESET_STATE = {"q": 0, "qb": 1, "a": 1, "ab": 0, "sb": 1, "s": 0, "x": 1, "y": 0}
RESET_LINES = {"reset_nand": 1, "rst": 0, "rstb": 1}
IDLE_OUTPUTS = {"up": 0, "upb": 1, "dn": 0, "dnb": 1}


def reset_state(path=""):
    """.ic of the detector in reset, each node at vdd or 0; path is the instance that holds xpfd."""
    prefix = f"{path}." if path else ""
    nodes = {f"{prefix}xpfd.{side}_{name}": level for side in ("up", "dn") for name, level in RESET_STATE.items()}
    nodes.update({f"{prefix}xpfd.{name}": level for name, level in RESET_LINES.items()})
    nodes.update({f"{prefix}{name}": level for name, level in IDLE_OUTPUTS.items()})
    return " ".join(f"v({node})={{{level}*vdd}}" for node, level in nodes.items())


def pulse_edges(time, up_low, dn_high, level, start):
    """50 % crossings of the first UP and DN pulses after start: UP lead, UP trail, DN lead, DN trail.

    UP is active low (it falls to lead) and DN active high, as at the pumps' switch gates."""
    up_lead = edges(time, up_low, level, "fall", start, least=1)[0]
    up_trail = edges(time, up_low, level, "rise", up_lead, least=1)[0]
    dn_lead = edges(time, dn_high, level, "rise", start, least=1)[0]
    dn_trail = edges(time, dn_high, level, "fall", dn_lead, least=1)[0]
    return up_lead, up_trail, dn_lead, dn_trail


def skews(up_lead, up_trail, dn_lead, dn_trail):
    """Leading and trailing skew (DN less UP) and width difference (UP less DN), in seconds."""
    if not (up_trail > up_lead and dn_trail > dn_lead):
        raise FrontendMeasureError("a pulse ends before it starts")
    return dn_lead - up_lead, dn_trail - up_trail, (up_trail - up_lead) - (dn_trail - dn_lead)


def phase_offset(charge_aligned, charge_early, lead):
    """Net charge with aligned inputs as a phase offset, from the charge gained with ref lead early.

    Positive means UP delivers more; the loop then settles with fb that much early."""
    values = np.array([charge_aligned, charge_early, lead], float)
    if not np.all(np.isfinite(values)) or lead <= 0:
        raise FrontendMeasureError("phase offset needs finite charges and a positive lead")
    gain = (charge_early - charge_aligned) / lead
    if gain <= 0:
        raise FrontendMeasureError("the charge does not rise with the reference lead")
    return charge_aligned / gain


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise FrontendMeasureError("no figures to judge")
    return float(values[np.argmax(np.abs(values))])


def cycle_charges(time, current, ref_edges, period):
    """Net charge over each whole reference cycle between the given edges, each cycle from a quarter
    period before its edge to a quarter period before the next."""
    ref_edges = np.asarray(ref_edges, float)
    if ref_edges.ndim != 1 or ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise FrontendMeasureError("whole cycles need two or more rising reference edges")
    starts = ref_edges - period / 4
    return np.array([net_charge(time, current, start, stop) for start, stop in zip(starts[:-1], starts[1:])])


def settled_charge(charges, tolerance):
    """Mean charge per cycle of cycles that agree within tolerance, or the front end has not settled."""
    charges = np.asarray(charges, float)
    if charges.ndim != 1 or charges.size < 2 or not np.all(np.isfinite(charges)):
        raise FrontendMeasureError("a settled charge needs two or more finite cycles")
    if np.ptp(charges) > tolerance:
        raise FrontendMeasureError(f"cycle charges spread {np.ptp(charges):.3g} C, more than {tolerance:.3g} C: not settled")
    return float(charges.mean())


def zero_crossing(errors, charges):
    """fb - ref where the net charge per cycle, a line through the measured points, is zero.

    The charge must rise with the error, since a later fb leaves UP on for longer."""
    errors, charges = np.asarray(errors, float), np.asarray(charges, float)
    if errors.ndim != 1 or errors.shape != charges.shape or errors.size < 2:
        raise FrontendMeasureError("a zero crossing needs two or more points")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))) or np.ptp(errors) <= 0:
        raise FrontendMeasureError("a zero crossing needs finite points at different errors")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise FrontendMeasureError("the charge does not rise with fb - ref")
    return float(-intercept / slope)
