import re

import numpy as np
import pytest

from pllsim.mismatch import nominal_start, with_mismatch

NETLIST = """.subckt one a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=4 l=20n
N2 y a vss vss nmos_lvt nfin=1 l=20n
.ends
.subckt two a y vdd vss
N3 y a vss vss nmos_lvt nfin=2 l=20n
.ends
"""


def offsets(text):
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", text)]


def test_same_seed_same_draw_and_other_seed_other_draw():
    assert with_mismatch(NETLIST, 7) == with_mismatch(NETLIST, 7)
    assert offsets(with_mismatch(NETLIST, 7)) != offsets(with_mismatch(NETLIST, 8))


def test_only_named_cells_get_offsets():
    text = with_mismatch(NETLIST, 1, cells={"two"})
    assert len(offsets(text)) == 1
    assert "N3" in [line.split()[0] for line in text.splitlines() if "delvtrand" in line]


def test_sigma_falls_with_the_root_of_the_fin_count():
    wide, narrow = [], []
    for seed in range(400):
        draw = offsets(with_mismatch(NETLIST, seed, cells={"one"}))
        wide.append(draw[0])
        narrow.append(draw[1])
    assert np.std(narrow) == pytest.approx(0.010, rel=0.12)
    assert np.std(wide) == pytest.approx(0.005, rel=0.12)


@pytest.mark.parametrize("seed", [None, -1])
def test_a_run_needs_a_seed(seed):
    with pytest.raises(ValueError):
        with_mismatch(NETLIST, seed)


def test_no_devices_or_a_second_offset_fails():
    with pytest.raises(ValueError):
        with_mismatch(NETLIST, 1, cells={"nokit_cell"})
    with pytest.raises(ValueError):
        with_mismatch(with_mismatch(NETLIST, 1), 2)


RAW = """Title: * bench
Plotname: Transient Analysis
No. Variables: 5
No. Points: 2
Variables:
	0	time	time
	1	v(vint)	voltage
	2	v(xint.xup)	voltage
	3	v(xpfd.up_q)	voltage
	4	i(vint)	current
Values:
 0	0.000000000000000e+00
	3.250000000000000e-01
	3.705553707900000e-01
	1.000000000000000e-06
	-9.970000000000000e-11

 1	2.000000000000000e-12
	3.250000000000000e-01
	3.800000000000000e-01
	2.000000000000000e-06
	-9.970000000000000e-11
"""


def test_nominal_start_takes_the_first_point_and_skips():
    line = nominal_start(RAW, skip=["xpfd.up_q"])
    assert line == ".nodeset v(vint)=3.2500000000e-01 v(xint.xup)=3.7055537079e-01\n"
    assert "v(xpfd.up_q)=1.0000000000e-06" in nominal_start(RAW)


def test_nominal_start_without_an_operating_point_fails():
    with pytest.raises(ValueError):
        nominal_start("")
    with pytest.raises(ValueError):
        nominal_start(RAW.split("Values:")[0] + "Values:\n 0\t0.0\n")
