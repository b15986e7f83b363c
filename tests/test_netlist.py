import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["pfd", "pump_bias", "cp_int", "cp_prop", "lpf", "ring", "div_tspc", "div_count", "outbuf"]
LENGTH = re.compile(r"\bl=(\S+)", re.I)


def lengths(text):
    """Gate length of every device line (N...) of a netlist; a device without one fails."""
    found = []
    for line in text.splitlines():
        if not line[:1].upper() == "N":
            continue
        match = LENGTH.search(line)
        if not match:
            raise ValueError(f"device without a gate length: {line}")
        found.append((line.split()[0], match.group(1)))
    return found


def undrawable(text):
    """Devices whose gate length is not the kit's one drawable length, 20 nm."""
    return [(name, length) for name, length in lengths(text) if length.lower() != "20n"]


def test_lengths_are_read_from_every_device():
    text = "* leaf\nNa d g s b nmos_lvt nfin=2 l=20n\nNb d g s b pmos_lvt l=40n nfin=3\nR1 a b {1k*rscale}\n"
    assert lengths(text) == [("Na", "20n"), ("Nb", "40n")]
    with pytest.raises(ValueError):
        lengths("Nc d g s b nmos_lvt nfin=2\n")


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_built_device_has_the_one_drawable_gate_length(leaf):
    # ASAP7 draws exactly one gate length (design rule manual, GATE.W.1)
    path = ROOT / "build" / "netlist" / f"{leaf}.spice"
    text = path.read_text()
    assert lengths(text), f"no devices in {path}"
    other = undrawable(text)
    assert not other, f"{leaf}: {len(other)} devices not at 20 nm, first {other[:3]}"


def test_a_long_channel_device_is_found():
    text = (ROOT / "tests" / "cases" / "long_channel.spice").read_text()
    assert undrawable(text) == [("Nout", "40n")]
