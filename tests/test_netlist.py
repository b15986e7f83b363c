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


# the netlist step's flattening
import sys

sys.path.insert(0, str(ROOT / "scripts"))
import compare_leaf  # noqa: E402
import netlist  # noqa: E402

XSCHEM_OUTPUT = (ROOT / "tests" / "cases" / "flatten_xschem.spice").read_text()


def flat_lines(text):
    return [line for line in text.splitlines() if line and not line.startswith(("*", "."))]


def test_cells_are_flattened_with_their_paths_and_parameters():
    text = netlist.convert(XSCHEM_OUTPUT, "leaf", "cwire_leaf")
    devices = {line.split()[0]: line for line in flat_lines(text) if not line.startswith("Cwire")}
    assert devices["Nfirst_upper"].startswith("Nfirst_upper mid in first_middle vss nmos_lvt nfin=3 l=20n asej={3*")
    assert devices["Nfirst_lower"].startswith("Nfirst_lower first_middle in vss vss nmos_lvt nfin=4 ")
    assert devices["Nsecond_upper"].startswith("Nsecond_upper out mid second_middle vss nmos_lvt nfin=8 ")
    assert devices["Nsecond_lower"].split()[6] == "nfin=9"
    assert devices["Cfirst_plate"] == "Cfirst_plate first_middle vss {14f*cscale}"
    assert devices["Rload"] == "Rload out vss {10k*rscale}"
    assert devices["Nkeep"].startswith("Nkeep out in vdd vdd pmos_lvt nfin=1 ")


def test_every_flattened_net_gets_one_wire_load():
    text = netlist.convert(XSCHEM_OUTPUT, "leaf", "cwire_leaf")
    loaded = [line.split()[1] for line in flat_lines(text) if line.startswith("Cwire")]
    # mid is shared by both instances and still loaded once; vss is the load's own return
    assert sorted(loaded) == sorted(["in", "out", "vdd", "mid", "first_middle", "second_middle"])
    assert "* flattened: 8 elements, 6 nets with a wire load" in text


def test_an_unlabelled_net_fails():
    with pytest.raises(netlist.NetlistError, match="unnamed net"):
        netlist.convert(XSCHEM_OUTPUT.replace("xsecond out mid", "xsecond out net3"), "leaf", "cwire_leaf")


@pytest.mark.parametrize("broken, message", [
    ("xsecond out mid vss cellpair fins='2*4'", "pins for the 4 ports"),
    ("xsecond out mid vss vss cellmissing fins=8", "no subcircuit cellmissing"),
    ("xsecond out mid vss vss cellpair units=8", "no parameter"),
    ("xsecond out mid vss vss cellpair fins='2*width'", "unknown parameter width"),
])
def test_a_broken_instance_fails(broken, message):
    text = XSCHEM_OUTPUT.replace("xsecond out mid vss vss cellpair fins='2*4'", broken)
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.convert(text, "leaf", "cwire_leaf")


def test_two_elements_with_one_flattened_name_fail():
    text = XSCHEM_OUTPUT.replace("Nkeep out", "Nfirst_upper out")
    with pytest.raises(netlist.NetlistError, match="two elements named"):
        netlist.convert(text, "leaf", "cwire_leaf")


def test_a_missing_leaf_fails():
    with pytest.raises(netlist.NetlistError, match="no subcircuit named"):
        netlist.convert(XSCHEM_OUTPUT, "other", "cwire_other")


def test_expressions_take_suffixes_and_parameters():
    assert netlist.evaluate("2*units", {"units": "3"}) == pytest.approx(6)
    assert netlist.evaluate("14f*units", {"units": "4"}) == pytest.approx(56e-15)
    assert netlist.resolve("'38*units'", {"units": "2"}) == "76"
    assert netlist.resolve("fins", {"fins": "12"}) == "12"
    assert netlist.resolve("'14f*units'", {"units": "4"}) == "5.6e-14"
    assert netlist.resolve("'0*units'", {"units": "4"}) == "0"
    assert netlist.resolve("0.4p", {}) == "0.4p"
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate("units**2", {"units": "2"})


# the netgen comparison of two leaf netlists
REFERENCE_LEAF = (ROOT / "tests" / "cases" / "compare_leaf.spice").read_text()


def compare_texts(tmp_path, drawn_text):
    (tmp_path / "reference.spice").write_text(REFERENCE_LEAF)
    (tmp_path / "drawn.spice").write_text(drawn_text)
    return compare_leaf.compare(tmp_path / "reference.spice", tmp_path / "drawn.spice", "inverter",
                                tmp_path / "work")


def test_netgen_reading_drops_junctions_and_scales():
    text = compare_leaf.for_netgen(REFERENCE_LEAF)
    assert "Mpull_up out in vdd vdd pmos_lvt nfin=3 l=20n\n" in text
    assert "Rload out vss 10k\n" in text and "Cwire0 in vss 0.15f\n" in text


def test_renamed_leaf_matches(tmp_path):
    (tmp_path / "work").mkdir()
    renamed = REFERENCE_LEAF.replace("Npull_up", "Nupper_device").replace(" mid ", " middle ")
    result = compare_texts(tmp_path, renamed)
    assert result["matched"] and result["reference"] == result["drawn"]


@pytest.mark.parametrize("change", [
    ("Npull_up out in vdd vdd pmos_lvt nfin=3", "Npull_up out in vdd vdd pmos_lvt nfin=4"),
    ("Rload out vss {10k*rscale}", "Rload out vss {20k*rscale}"),
    ("Npull_down mid in vss", "Npull_down mid out vss"),
    ("Cwire1 out vss {cwire_inverter}\n", ""),
])
def test_a_changed_leaf_does_not_match(tmp_path, change):
    (tmp_path / "work").mkdir()
    assert change[0] in REFERENCE_LEAF
    assert not compare_texts(tmp_path, REFERENCE_LEAF.replace(*change))["matched"]


def test_a_garbled_netlist_fails(tmp_path):
    (tmp_path / "work").mkdir()
    with pytest.raises(compare_leaf.CompareError):
        compare_texts(tmp_path, REFERENCE_LEAF.replace("Rload out vss {10k*rscale}", "Rload out vss 10k extra"))
    with pytest.raises(compare_leaf.CompareError):
        compare_texts(tmp_path, "* nothing here\n")


def loads_and_nets(text):
    """Nets of the wire loads and nets of every other element of a built leaf."""
    loads, nets = [], set()
    for line in flat_lines(text):
        words = line.split()
        if words[0].startswith("Cwire"):
            assert words[2] == "vss" and words[3].startswith("{cwire_"), line
            loads.append(words[1])
        else:
            nets.update(netlist.device_nets(words))
    return loads, nets


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_net_of_a_built_leaf_has_one_wire_load(leaf):
    loads, nets = loads_and_nets((ROOT / "build" / "netlist" / f"{leaf}.spice").read_text())
    assert len(loads) == len(set(loads)), f"{leaf}: a net loaded twice"
    assert set(loads) == nets - {"vss"}


def test_a_net_without_its_load_is_found():
    text = netlist.convert(XSCHEM_OUTPUT, "leaf", "cwire_leaf")
    loads, nets = loads_and_nets(text.replace("Cwire3 mid vss {cwire_leaf}\n", ""))
    assert nets - {"vss"} - set(loads) == {"mid"}


WHOLE_WORD = re.compile(r"^[a-z][a-z0-9_]*$", re.I)


def badly_named(text):
    """Elements whose name after the first letter, or nets whose name, is not a word."""
    bad = []
    for line in flat_lines(text):
        words = line.split()
        if words[0].startswith("Cwire"):
            continue
        pins = netlist.device_nets(words)
        bad += [name for name in [words[0][1:]] + pins if not WHOLE_WORD.match(name)]
    return bad


def test_names_that_are_not_words_are_found():
    assert badly_named("R0 a b {1k*rscale}\nNpull_up out 1in vdd vdd pmos_lvt nfin=1 l=20n\n") == ["0", "1in"]


@pytest.mark.parametrize("leaf", LEAVES)
def test_built_leaves_use_whole_word_names(leaf):
    assert badly_named((ROOT / "build" / "netlist" / f"{leaf}.spice").read_text()) == []
