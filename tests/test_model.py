# =============================================================================
# test_model.py  Known answers of the delay, energy and read model
# =============================================================================

import math

import pytest

from model import bench, delay, energy, read
from model.row import standard_row
from wordline import decks

ROW = standard_row()


def within(value, expected, tolerance):
    return abs(value - expected) <= tolerance * abs(expected)


# ---------------------------------------------------------------- row

def test_row_is_two_picofarads_with_its_wire_elmore():
    assert within(ROW.capacitance, 2.0e-12, 0.005)
    assert within(ROW.wire_resistance, 2000.0, 1e-9)
    assert within(ROW.elmore, 2.48e-9, 0.01)


def test_scaled_row_keeps_its_wire():
    double = standard_row(2.0)
    assert within(double.capacitance, 4.0e-12, 0.005)
    assert within(double.elmore, 2 * ROW.elmore, 1e-9)


# ---------------------------------------------------------------- delay
# Far end at 90 % in ngspice runs of the row load behind a linear source:
# 1 kOhm 9.62 ns, 2.5 kOhm 16.46 ns, ideal step 5.17 ns.

@pytest.mark.parametrize("ohm, expected", [(1000.0, 9.62e-9), (2500.0, 16.46e-9), (0.0, 5.17e-9)])
def test_linear_source_into_the_row(ohm, expected):
    assert within(delay.far_end_delay(0.0, ohm, ROW), expected, 0.05)


@pytest.mark.parametrize("ohm, expected", [(1000.0, 9.62e-9), (2500.0, 16.46e-9)])
def test_factor_of_two_in_resistance_or_load_is_caught(ohm, expected):
    assert not within(delay.far_end_delay(0.0, 2 * ohm, ROW), expected, 0.05)
    assert not within(delay.far_end_delay(0.0, ohm, standard_row(2.0)), expected, 0.05)
    assert not within(delay.far_end_delay(0.0, ohm / 2, ROW), expected, 0.05)


def test_turn_on_adds_once():
    assert within(delay.far_end_delay(3e-9, 1000.0, ROW) - delay.far_end_delay(0.0, 1000.0, ROW),
                  3e-9, 1e-9)


# Far-end 10-90 % edge in the same ngspice runs: 1 kOhm 8.69 ns, 2.5 kOhm
# 15.15 ns, ideal step 4.57 ns.
@pytest.mark.parametrize("ohm, expected", [(1000.0, 8.69e-9), (2500.0, 15.15e-9), (0.0, 4.57e-9)])
def test_edge_of_a_linear_source(ohm, expected):
    assert within(delay.far_end_edge(0.0, ohm, ROW), expected, 0.05)


def test_lumped_fit_recovers_a_linear_pull():
    turn_on, resistance = 2e-9, 800.0
    small = turn_on + delay.LN10 * resistance * 1e-12
    large = turn_on + delay.LN10 * resistance * 3e-12
    fitted = delay.lumped_fit(small, large, 1e-12, 3e-12)
    assert within(fitted[0], turn_on, 1e-9)
    assert within(fitted[1], resistance, 1e-9)


def test_lumped_fit_fails_on_swapped_loads_or_a_falling_delay():
    with pytest.raises(delay.FitError):
        delay.lumped_fit(5e-9, 7e-9, 3e-12, 1e-12)
    with pytest.raises(delay.FitError):
        delay.lumped_fit(7e-9, 5e-9, 1e-12, 3e-12)
    with pytest.raises(delay.FitError):
        delay.edge_fit(7e-9, 5e-9, 1e-12, 3e-12)


def test_path_adds_the_leg_once_a_row():
    assert delay.path_resistance(400.0, 10.0, 64) == pytest.approx(1040.0)
    assert delay.path_resistance(400.0, 10.0, 1) == pytest.approx(410.0)


def test_error_is_relative_to_the_transistors():
    assert delay.error_pct(11.0, 10.0) == pytest.approx(10.0)
    assert delay.error_pct(9.0, 10.0) == pytest.approx(10.0)
    assert delay.error_pct(10.0, 11.0) == pytest.approx(100 / 11)
    with pytest.raises(delay.FitError):
        delay.error_pct(10.0, 0.0)


def test_worst_error_in_both_orders():
    first = {"write work": (10.0, 10.5), "erase return": (12.0, 10.0)}
    second = dict(reversed(list(first.items())))
    for pairs in (first, second):
        error, case = delay.worst_error(pairs)
        assert case == "erase return"
        assert error == pytest.approx(20.0)
    with pytest.raises(delay.FitError):
        delay.worst_error({})


# ---------------------------------------------------------------- energy

def test_row_energy_is_c_v_squared():
    charge = energy.charge_at(2e-12, 1e-12, 3e-12, 4.5e-12, 13.5e-12)
    assert within(charge, 9e-12, 1e-9)
    assert within(energy.strobe_energy({"rail": 4.5}, {"rail": charge}), 40.5e-12, 1e-9)


def test_negative_rail_energy_is_positive():
    assert energy.strobe_energy({"rail": -4.5}, {"rail": -9e-12}) == pytest.approx(40.5e-12)


def test_energy_fails_on_unmatched_supplies_or_swapped_loads():
    with pytest.raises(ValueError):
        energy.strobe_energy({"rail": 4.5, "vdd": 1.8}, {"rail": 9e-12})
    with pytest.raises(ValueError):
        energy.charge_at(2e-12, 3e-12, 1e-12, 1e-12, 2e-12)


def test_change_energy_is_the_row_share():
    assert energy.change_energy(6.4e-9, 64) == pytest.approx(1e-10)


# ---------------------------------------------------------------- read level and noise

def test_ktc_of_two_picofarads():
    assert within(read.ktc_noise(2e-12, 27.0), 45.5e-6, 0.01)
    assert not within(read.ktc_noise(1e-12, 27.0), 45.5e-6, 0.1)


def test_settling_after_five_time_constants():
    tau = 1000.0 * ROW.capacitance + ROW.elmore
    error = read.settling_error(2.5, 5 * tau, 0.0, 1000.0, ROW)
    assert within(error, 2.5 * math.exp(-5), 1e-9)
    assert read.settling_error(2.5, 0.0, 1e-9, 1000.0, ROW) == pytest.approx(2.5)


def test_leakage_error_follows_the_path():
    assert read.leakage_error(-1e-6, 500.0, 1500.0) == pytest.approx(-3e-6)
    with pytest.raises(ValueError):
        read.leakage_error(-1e-6, 0.0, 1500.0)


# ---------------------------------------------------------------- bench input

def test_noise_listing_missing_or_garbled_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.noise_sources(str(tmp_path / "none.txt"))
    empty = tmp_path / "empty.txt"
    empty.write_text("inoise_total = 1e-9\n")
    with pytest.raises(bench.BenchError):
        bench.noise_sources(str(empty))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_total_r.xload.rwire1 = abc\n")
    with pytest.raises(bench.BenchError):
        bench.noise_sources(str(garbled))


def test_noise_check_needs_every_class():
    sources = {"m.xrow.x11.msky130_fd_pr__pfet_g5v0d10v5": 6e-11,
               "m.xswitch.xtop_vrd_a.msky130_fd_pr__pfet_g5v0d10v5": 5e-12,
               "r.xbias.xrl1.rend1": 1e-26, "r.xload.rwire5": 4.8e-9,
               "m.xrow.x60.msky130_fd_pr__nfet_g5v0d10v5": -2e-13}
    totals = bench.noise_check(sources)
    assert totals["negative"] == pytest.approx(-2e-13)
    for name in ("r.xbias.xrl1.rend1", "m.xswitch.xtop_vrd_a.msky130_fd_pr__pfet_g5v0d10v5"):
        with pytest.raises(bench.BenchError):
            bench.noise_check({key: value for key, value in sources.items() if key != name})


# ---------------------------------------------------------------- prediction

def synthetic_parameters():
    modes = {}
    for mode in bench.MODES:
        edge = {"turn_on_s": 2e-9, "pull_ohm": 300.0, "edge_s": 1e-9, "edge_ohm": 200.0}
        modes[mode] = {"work": dict(edge), "back": dict(edge, turn_on_s=4e-9),
                       "level_error_v": -1e-8,
                       "charges_c": {supply: (1e-12, 3e-12) for supply in bench.SUPPLIES}}
    return {"modes": modes, "legs_ohm": {"write": 10.0, "read": 12.0, "erase": 8.0},
            "bank_change_j": {change: 64e-12 for change in bench.CHANGES}}


CORNER = {"name": "tt", "vdd": 1.8, "temp": 27.0, "vpp": 4.5, "vrd": 2.5, "vnn": -4.5}


def test_bank_share_slows_the_work_edge_only():
    predicted = bench.predict(synthetic_parameters(), CORNER, ROW, 64)
    assert predicted["read_work_path_ohm"] == pytest.approx(300.0 + 64 * 12.0)
    assert predicted["read_back_path_ohm"] == pytest.approx(300.0)
    alone = bench.predict(synthetic_parameters(), CORNER, ROW, 1)
    assert predicted["read_work_delay_s"] - alone["read_work_delay_s"] == pytest.approx(
        delay.LN10 * 63 * 12.0 * ROW.capacitance)
    assert predicted["read_back_delay_s"] == pytest.approx(alone["read_back_delay_s"])


def test_turn_on_follows_its_own_edge():
    predicted = bench.predict(synthetic_parameters(), CORNER, ROW, 1)
    assert predicted["write_back_delay_s"] - predicted["write_work_delay_s"] == pytest.approx(
        2e-9 - delay.LN10 * 10.0 * ROW.capacitance)


def test_change_energy_per_row():
    predicted = bench.predict(synthetic_parameters(), CORNER, ROW, 64)
    assert predicted["write_erase_change_j"] == pytest.approx(1e-12)


# ---------------------------------------------------------------- datasheet sweeps

from model import sweeps

EDGES_CASE = [".subckt idle_rows a b rows=63 scale=1", "xbank a b bank rows={rows-1}",
              ".ends idle_rows", "xrow  WL WL_FAR 0 row_load scale={row_scale}",
              "xbank xwl.xrow.qp xwl.xrow.qn VTOP VBOT VISO VPP 0 bank rows={bank_rows}",
              ".param row_scale = 1", ".param bank_rows = 63", ".control", "run", ".endc"]


def idle_line(lines):
    found = [line for line in lines if line.startswith("xidle ")]
    assert len(found) <= 1
    return found[0] if found else None


def test_variant_scales_every_row_and_splits_the_bank():
    eight = sweeps.variant(EDGES_CASE, 8, 0.5)
    assert ".param row_scale = 0.5" in eight
    assert ".param bank_rows = 7" in eight
    assert idle_line(eight).endswith("idle_rows rows=56 scale=0.5")
    assert eight.index(idle_line(eight)) < eight.index(".control")


def test_variant_ends_of_the_bank():
    alone = sweeps.variant(EDGES_CASE, 1, 1.0)
    assert not any(line.startswith("xbank xwl") for line in alone)
    assert "xbank a b bank rows={rows-1}" in alone
    assert idle_line(alone).endswith("idle_rows rows=63 scale=1.0")
    every = sweeps.variant(EDGES_CASE, 64, 1.0)
    assert idle_line(every) is None
    assert ".param bank_rows = 63" in every


def test_variant_needs_the_edges_case():
    with pytest.raises(decks.DeckError):
        sweeps.variant(["r1 a 0 1k"], 8, 1.0)


# ---------------------------------------------------------------- sequence

from model import sequence


def sequence_parameters():
    parameters = synthetic_parameters()
    parameters["change_time_s"] = {change: 1e-6 for change in bench.CHANGES}
    return parameters


def test_sequence_has_a_thousand_operations_and_repeats():
    ops = sequence.operations()
    assert len(ops) == 1000
    assert [op.rows for op in ops[:40]] == [op.rows for op in sequence.operations()[:40]]
    assert all(0 <= op.rows <= 64 for op in ops)


def test_sequence_counts_its_changes_and_time():
    ops = [sequence.Operation("read", 10), sequence.Operation("erase", 1, 3),
           sequence.Operation("write", 1, 3), sequence.Operation("read", 20)]
    totals, changes, errors = sequence.record(sequence_parameters(), CORNER, ops)
    assert changes == {"idle_read": 1, "read_erase": 1, "erase_write": 1, "write_read": 1,
                       "read_idle": 1}
    assert totals["time_change_s"] == pytest.approx(5e-6)
    single = bench.predict(sequence_parameters(), CORNER, ROW, 1)
    assert totals["energy_change_j"] == pytest.approx(5 * 64 * single["idle_read_change_j"])
    assert [rows for rows, _ in errors] == [10, 20]
    ten = bench.predict(sequence_parameters(), CORNER, ROW, 10)
    twenty = bench.predict(sequence_parameters(), CORNER, ROW, 20)
    assert totals["energy_row_j"] == pytest.approx(
        10 * ten["read_strobe_row_j"] + 20 * twenty["read_strobe_row_j"]
        + single["erase_strobe_row_j"] + single["write_strobe_row_j"])


def test_sequence_without_a_change_figure_fails():
    parameters = sequence_parameters()
    del parameters["change_time_s"]["read_erase"]
    ops = [sequence.Operation("read", 10), sequence.Operation("erase", 1, 3)]
    with pytest.raises(sequence.SequenceError):
        sequence.record(parameters, CORNER, ops)
