from pathlib import Path

import numpy as np
import pytest

from pllsim import cosim, loop, measure, spice
from pllsim.spice import SimulationError

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.7
# codes whose bit patterns change under any reversal of a field or of the vector
BAND, ICP, NDIV = 0b100110, 0b110, 0b01
M = 4 + NDIV
FIRST_REF = 1e-9


@pytest.fixture(scope="module")
def libraries(tmp_path_factory):
    """The bit-order counter and txpll_ctrl, each built once (about 20 CPU-seconds together)."""
    folder = tmp_path_factory.mktemp("cosim")
    counter, _ = cosim.build_library(folder / "counter", [CASES / "cosim_counter.v"])
    return folder, counter, cosim.build(folder, BAND, ICP, NDIV)


def run_deck(folder, name, body, saves, columns, stop):
    deck = f"d_cosim case\n.param vdd={VDD}\n{body}\n.tran 1p {stop:.4e} 0 50p\n.control\nrun\nwrdata {name}.txt {saves}\n.endc\n.end\n"
    spice.run(deck, folder, name)
    return spice.read_wrdata(Path(folder) / f"{name}.txt", columns, stop_time=stop)


def test_first_node_of_each_vector_is_its_most_significant_bit(libraries):
    folder, counter, _ = libraries
    clock = " ".join(f"{edge:.3e} {level}" for index in range(3)
                     for edge, level in ((1e-9 + 2e-9 * index, 0), (1.02e-9 + 2e-9 * index, VDD),
                                         (2e-9 + 2e-9 * index, VDD), (2.02e-9 + 2e-9 * index, 0)))
    body = (f"vclock clock 0 pwl(0 0 {clock})\nvenable enable 0 {VDD}\n"
            "ain [clock enable] [clock_d enable_d] bridge_in\n"
            "acount [clock_d enable_d] [q3_d q2_d q1_d q0_d] counter\n"
            "aout [q3_d q2_d q1_d q0_d] [q3 q2 q1 q0] bridge_out\n"
            ".model bridge_in adc_bridge in_low=0.35 in_high=0.35 rise_delay=1p fall_delay=1p\n"
            f'.model counter d_cosim simulation="{counter}" delay=1p\n'
            ".model bridge_out dac_bridge out_low=0 out_high=0.7 t_rise=20p t_fall=20p\n")
    names = ["q3", "q2", "q1", "q0"]
    time, waves = run_deck(folder, "counter", body, " ".join(f"v({name})" for name in names), names, 8e-9)
    # Three clocks with the enable high. Swapped inputs would count nothing and swapped outputs would
    # not step by one. The build takes the first evaluation as an edge, so the count may start at 1.
    counts = cosim.read_word(time, waves, names, [0.5e-9, 1.5e-9, 3.5e-9, 7.5e-9], VDD)
    assert counts.tolist() == (counts[0] + np.arange(4)).tolist()
    assert counts[0] in (0, 1)


def wrapper_run(folder, logic, name, ck4_per_cycle, cycles):
    """txpll_ctrl's instance on ideal clocks: ref from FIRST_REF, ck4 offset so that no edge meets a ref edge."""
    period = 4e-9
    body = (f"vref ref 0 pulse(0 {VDD} {FIRST_REF - 10e-12:.4e} 20p 20p {period / 2 - 20e-12:.4e} {period:.4e})\n"
            f"vck4 ck4 0 pulse(0 {VDD} 0.5n 20p 20p {period / ck4_per_cycle / 2 - 20e-12:.4e} {period / ck4_per_cycle:.4e})\n"
            + cosim.deck_lines(logic))
    columns = [f"{line}_b" for line in cosim.LINES] + cosim.COLUMNS
    saves = " ".join(f"v({column})" for column in columns)
    time, waves = run_deck(folder, name, body, saves, columns, FIRST_REF + cycles * period + 0.5e-9)
    return time, waves, FIRST_REF + period * np.arange(cycles + 1)


def test_every_line_holds_its_override_from_the_operating_point_on(libraries):
    folder, _, logic = libraries
    time, waves, _ = wrapper_run(folder, logic, "lines", M, 12)
    # band 100110, ndiv 01, icp 110, pumps on, preset off, preset tap 01, each inverted for its driver
    expected = dict(zip([f"{line}_b" for line in cosim.LINES], [0, 1, 1, 0, 0, 1, 1, 0, 0, 0, 1, 0, 1, 1, 0]))
    for when in (0.0, 0.2e-9, 10e-9, time[-1]):
        levels = {name: float(np.interp(when, time, waves[name])) for name in expected}
        assert {name: round(level / VDD) for name, level in levels.items()} == expected, when
        assert all(min(level, VDD - level) < 1e-3 for level in levels.values())
    assert max(np.ptp(waves[name]) for name in expected) < 1e-3


def test_count_reads_m_every_cycle_and_lock_follows_four_windows(libraries):
    folder, _, logic = libraries
    time, waves, ref_edges = wrapper_run(folder, logic, "count", M, 180)
    cycles, counts = cosim.logic_counts(time, waves, ref_edges, VDD)
    assert cycles[0] == cosim.FIRST_COUNTED and cycles[-1] == 180 - cosim.COUNT_LAG
    assert set(counts.tolist()) == {M}
    # the first window holds the reset's counts, four good ones follow
    lock_at = (time[np.argmax(waves[cosim.LOCK] > VDD / 2)] - FIRST_REF) / 4e-9
    assert 5 * 32 < lock_at < 6 * 32 - 20
    assert cosim.logic_lock(time, waves, VDD) == 1


def test_a_ring_off_target_counts_its_own_rate_and_never_locks(libraries):
    folder, _, logic = libraries
    time, waves, ref_edges = wrapper_run(folder, logic, "off_target", M + 1, 180)
    assert set(cosim.logic_counts(time, waves, ref_edges, VDD)[1].tolist()) == {M + 1}
    assert np.max(waves[cosim.LOCK]) < 0.1 * VDD


def test_counts_are_read_two_edges_after_their_cycle_ends():
    edges = FIRST_REF + 4e-9 * np.arange(10)
    cycles, when = cosim.counted_cycles(edges, edges[-1] + 1e-9)
    assert cycles.tolist() == [2, 3, 4, 5, 6]
    assert when == pytest.approx(edges[5:] + cosim.COUNT_SAMPLE)
    # data that ends before the last read leaves that cycle out
    assert cosim.counted_cycles(edges, edges[-1] + 0.1e-9)[0].tolist() == [2, 3, 4, 5]


def test_a_word_is_read_most_significant_first():
    time = np.array([0.0, 1.0])
    waves = {"a": np.full(2, VDD), "b": np.zeros(2), "c": np.full(2, VDD)}
    assert cosim.read_word(time, waves, ["a", "b", "c"], [0.5], VDD).tolist() == [5]
    assert cosim.read_word(time, waves, ["c", "b", "b"], [0.5], VDD).tolist() == [4]


def test_a_bit_between_the_rails_or_a_missing_node_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(measure.MeasureError):
        cosim.read_word(time, {"a": np.full(2, 0.5 * VDD)}, ["a"], [0.5], VDD)
    with pytest.raises(measure.MeasureError):
        cosim.read_word(time, {"a": np.zeros(2)}, ["a", "b"], [0.5], VDD)


def test_no_counted_cycle_fails():
    time = np.linspace(0, 10e-9, 11)
    waves = {name: np.zeros(11) for name in cosim.COLUMNS}
    with pytest.raises(measure.MeasureError):
        cosim.logic_counts(time, waves, FIRST_REF + 4e-9 * np.arange(3), VDD)


def test_reset_levels_and_the_lines_inverted_in_the_deck():
    levels = cosim.reset_levels(BAND, ICP, NDIV)
    assert list(levels) == list(cosim.LINES)
    assert [levels[line] for line in cosim.LINES] == [1, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1]
    lines = cosim.deck_lines(cosim.Logic(Path("/build/txpll_cosim"), BAND, ICP, NDIV, 0.0))
    inverted = {line.split()[0].removeprefix("acosim_") for line in lines.splitlines() if line.endswith(" cosim_not")}
    assert inverted == {line for line, level in levels.items() if level == 0}
    assert 'simulation="/build/txpll_cosim"' in lines
    for code in ((64, 3, 2), (32, 8, 2), (32, 3, 4), (-1, 3, 2)):
        with pytest.raises(ValueError):
            cosim.reset_levels(*code)


def test_a_broken_top_or_a_top_that_is_not_verilog_fails(tmp_path):
    with pytest.raises(SimulationError):
        cosim.build_library(tmp_path, [CASES / "cosim_broken.v"])
    with pytest.raises(ValueError):
        cosim.build_library(tmp_path, [CASES / "cosim_counter.v", spice.ROOT / "rtl" / "txpll_ctrl.sv"])


def fit(band=BAND):
    return loop.RingFit(band=band, vint0=0.33, vprop0=0.35, f0=6e9, kvi=3.4e9, kvi2=0.0, kvp=0.8e9, delay=50e-12)


def test_transistor_deck_takes_its_lines_from_the_logic():
    logic = cosim.Logic(Path("/build/txpll_cosim"), BAND, loop.ICP_DEFAULT, NDIV, 0.0)
    edges = [1.2e-9, 5.2e-9]
    deck = loop.transistor_deck(fit(), 4 * M, 0.33, 0.35, edges, 1, 10e-9, "case", logic=logic)
    assert "d_cosim" in deck and "vband5_b" not in deck and "ven_b" not in deck
    assert all(f"xdrive_{line} 0 drive {line}_b {line} {loop.DRIVER_CELL}" in deck for line in cosim.LINES)
    assert cosim.SAVES in deck
    fixed = loop.transistor_deck(fit(), 4 * M, 0.33, 0.35, edges, 1, 10e-9, "case")
    assert "d_cosim" not in fixed and "vband5_b" in fixed
    with pytest.raises(ValueError):
        loop.transistor_deck(fit(), 4 * M, 0.33, 0.35, edges, 0, 10e-9, "case", logic=logic)
    with pytest.raises(ValueError):
        loop.transistor_deck(fit(BAND + 1), 4 * M, 0.33, 0.35, edges, 1, 10e-9, "case", logic=logic)
    with pytest.raises(ValueError):
        loop.transistor_deck(fit(), 4 * M, 0.33, 0.35, [0.2e-9, 4.2e-9], 1, 10e-9, "case", logic=logic)
