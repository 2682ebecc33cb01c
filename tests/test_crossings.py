# =============================================================================
# test_crossings.py  Figure reading and judging of the crossing table
# =============================================================================

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def write_log(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    return path


# ---------------------------------------------------------------- reading

def test_figures_are_read_with_their_exponents(tmp_path):
    log = write_log(tmp_path, "Circuit: bench\ndelay_ns = 2.5\nipp = 6.9e-11\nno figure here\n")
    assert crossings.read_figures(log) == {"delay_ns": 2.5, "ipp": 6.9e-11}


def test_a_failed_measure_voids_the_run(tmp_path):
    log = write_log(tmp_path, "delay_ns = 2.5\nmeas tran tfall failed!\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(log)


def test_a_figure_printed_twice_with_two_values_fails(tmp_path):
    log = write_log(tmp_path, "delay_ns = 2.5\ndelay_ns = 5.0\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(log)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.read_figures(tmp_path / "absent.log")


def test_a_post_step_adds_its_figures(tmp_path):
    (tmp_path / "run.log").write_text("delay_ns = 2.5\n")
    (tmp_path / "post.log").write_text("stress: 40 devices\nvgs_max_v = 4.59\n")
    assert crossings.read_run(tmp_path, False) == {"delay_ns": 2.5}
    assert crossings.read_run(tmp_path, True) == {"delay_ns": 2.5, "vgs_max_v": 4.59}


def test_a_missing_or_disagreeing_post_step_fails(tmp_path):
    (tmp_path / "run.log").write_text("delay_ns = 2.5\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path, True)
    (tmp_path / "post.log").write_text("delay_ns = 3.5\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(tmp_path, True)


def test_a_garbled_stamp_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text("2026-12-23 05:00 UTC\nnot a commit\n3\n")
    with pytest.raises(crossings.CrossingError):
        crossings.read_stamp(path)


# ---------------------------------------------------------------- judging

@pytest.mark.parametrize("value, verdict", [(7.9, "met"), (8.1, "missed"), (16.0, "missed")])
def test_a_maximum(value, verdict):
    assert crossings.judge(value, None, 8.0) == verdict


def test_a_minimum_and_a_maximum():
    assert crossings.judge(-0.1, 0.0, 1.0) == "missed"
    assert crossings.judge(0.5, 0.0, 1.0) == "met"


def test_a_lone_maximum_met_only_by_a_negative_value_is_a_miss():
    assert crossings.judge(-3.0, None, 0.5) == "missed"


def test_no_figure():
    assert crossings.judge(None, None, 8.0) == "no figure"
