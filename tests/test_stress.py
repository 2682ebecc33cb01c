# =============================================================================
# test_stress.py  Device stress measurement
# =============================================================================

import numpy as np
import pytest

from wordline import rawfile, stress
from wordline.netlist import Device

TIME = np.linspace(0.0, 1e-6, 11)
RAMP = np.linspace(0.0, 3.0, 11)


def flat(value):
    return np.full_like(TIME, value)


def test_known_answer_nmos():
    figures = stress.device_stress("n", flat(4.5), RAMP, flat(0.0), flat(0.0))
    assert figures["vgs"] == (pytest.approx(3.0), 10)
    assert figures["vds"][0] == pytest.approx(4.5)
    assert figures["vgd"] == (pytest.approx(4.5), 0)
    assert figures["vbs"][0] == pytest.approx(0.0)


def test_swapped_nmos_terminals_give_the_same_figures():
    straight = stress.device_stress("n", flat(4.5), flat(3.0), flat(0.0), flat(0.0))
    swapped = stress.device_stress("n", flat(0.0), flat(3.0), flat(4.5), flat(0.0))
    assert straight == swapped
    assert swapped["vgs"][0] == pytest.approx(3.0)


def test_pmos_source_is_the_higher_terminal():
    straight = stress.device_stress("p", flat(0.0), flat(0.0), flat(4.5), flat(4.5))
    swapped = stress.device_stress("p", flat(4.5), flat(0.0), flat(0.0), flat(4.5))
    assert straight == swapped
    assert straight["vgs"][0] == pytest.approx(4.5)
    assert straight["vbs"][0] == pytest.approx(0.0)


def test_negative_domain_sign():
    # NMOS at VNN with its gate at HVGND: 4.5 V, not 0 and not 9
    figures = stress.device_stress("n", flat(0.0), flat(0.0), flat(-4.5), flat(-4.5))
    assert figures["vgs"][0] == pytest.approx(4.5)
    assert figures["vgd"][0] == pytest.approx(0.0)


def test_body_source_of_a_pmos_in_a_higher_well():
    figures = stress.device_stress("p", flat(0.0), flat(2.5), flat(2.5), flat(4.5))
    assert figures["vbs"][0] == pytest.approx(2.0)


def waves_for(gates):
    waves = {"time": TIME, "v(d)": flat(4.5), "v(s)": flat(0.0)}
    for name, value in gates.items():
        waves[f"v({name})"] = value
    return waves


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_device_in_both_orders(order):
    waves = waves_for({"ga": flat(3.0), "gb": RAMP * 5.2 / 3.0})
    devices = {"a": Device("xa", "n", "m", "d", "ga", "s", "0"),
               "b": Device("xb", "n", "m", "d", "gb", "s", "0")}
    worst = stress.worst_of([devices[key] for key in order], waves, "run")
    assert worst["vgs"].device == "xb"
    assert worst["vgs"].value == pytest.approx(5.2)
    assert worst["vgs"].time == pytest.approx(1e-6)


def test_missing_net_fails():
    waves = waves_for({})
    with pytest.raises(stress.StressError):
        stress.worst_of([Device("xa", "n", "m", "d", "nowhere", "s", "0")], waves, "run")


def test_no_device_fails():
    with pytest.raises(stress.StressError):
        stress.worst_of([], waves_for({}), "run")


def test_unknown_kind_fails():
    with pytest.raises(stress.StressError):
        stress.device_stress("q", flat(0.0), flat(0.0), flat(0.0), flat(0.0))


def write_raw(path, names, table, points=None, binary=True):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}",
              "Variables:"]
    header += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    blob = ("\n".join(header) + "\n").encode()
    if binary:
        blob += b"Binary:\n" + np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(blob)


def test_raw_round_trip(tmp_path):
    table = np.column_stack([TIME, RAMP])
    write_raw(tmp_path / "a.raw", ["time", "v(g)"], table)
    waves = rawfile.read(str(tmp_path / "a.raw"))
    assert np.allclose(waves["v(g)"], RAMP)


def test_truncated_raw_fails(tmp_path):
    table = np.column_stack([TIME, RAMP])
    write_raw(tmp_path / "a.raw", ["time", "v(g)"], table, points=20)
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "a.raw"))


def test_raw_without_data_fails(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(g)"], [], binary=False)
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "a.raw"))


def test_raw_with_nan_fails(tmp_path):
    table = np.column_stack([TIME, RAMP])
    table[3, 1] = np.nan
    write_raw(tmp_path / "a.raw", ["time", "v(g)"], table)
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "a.raw"))


def test_replay_deck_is_self_contained(tmp_path):
    import os
    cases = os.path.join(os.path.dirname(__file__), "cases", "include")
    lines = stress.replay_deck(os.path.join(cases, "top.sp"), "/h/header.spice",
                               "/h/cells.spice", "/project", "/kit")
    text = "\n".join(lines)
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "/project/build/rtl/model.vvp" in text
    assert ".control" not in text
    assert ".end" not in [line.strip().lower() for line in lines]


@pytest.mark.parametrize("log", [
    "$root/build/rtl/sequencer.vvp: Unable to open input file.",
    "Error: could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted due to error!",
])
def test_ngspice_failures_are_seen(log):
    assert stress.FAILURE.search("Circuit: replay\n" + log + "\nNo. of Data Rows : 10")


def test_clean_log_passes():
    assert not stress.FAILURE.search("Circuit: replay\nInitial Transient Solution\n"
                                     "No. of Data Rows : 10\n")
