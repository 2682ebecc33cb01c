# =============================================================================
# test_figures.py  Printed figures and the datasheet plots
# =============================================================================

import importlib.util
import os
import re

import numpy as np
import pytest

from wordline.figures import FigureError, parse_figures, read_figures

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")


def script(name):
    spec = importlib.util.spec_from_file_location(name, os.path.join(SCRIPTS, f"{name}.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write(path, text):
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------- figures

def test_figures_read_beside_other_lines(tmp_path):
    log = write(tmp_path / "run.log", "worst gate-source: xa 5.078 V at 1.0 us of one\n"
                                      "vgs_max_v = 5.0780\nidle_nw = 7.58042\n")
    assert read_figures(log) == {"vgs_max_v": pytest.approx(5.078),
                                 "idle_nw": pytest.approx(7.58042)}


def test_garbled_figure_fails(tmp_path):
    log = write(tmp_path / "run.log", "idle_nw = 7.5.8\n")
    with pytest.raises(FigureError):
        read_figures(log)


def test_missing_figure_fails(tmp_path):
    log = write(tmp_path / "run.log", "idle_nw = 7.58\n")
    with pytest.raises(FigureError):
        read_figures(log, ("idle_nw", "write_on_nw"))


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    log = write(tmp_path / "run.log", "idle_nw = 7.58\nidle_nw = 8.1\n")
    with pytest.raises(FigureError):
        read_figures(log)


def test_missing_log_fails(tmp_path):
    with pytest.raises(FigureError):
        read_figures(str(tmp_path / "absent.log"))


def test_run_text_missing_or_garbled_fails():
    text = "delay_x_ns = 12.5\nother = 3\n"
    assert parse_figures(text, "run.log", ["delay_x_ns"])["delay_x_ns"] == 12.5
    with pytest.raises(FigureError):
        parse_figures(text, "run.log", ["delay_y_ns"])
    with pytest.raises(FigureError):
        parse_figures("delay_x_ns = \n", "run.log", ["delay_x_ns"])
    with pytest.raises(FigureError):
        parse_figures("delay_x_ns = nan\n", "run.log", ["delay_x_ns"])


def test_measure_line_gives_its_value_alone():
    text = ("vpp_write_peak_ma   =  1.701e+02 at=  5.001e-06\n"
            "tfall               =  1.195281e-09 targ=  5.001918e-06 trig=  5.000723e-06\n")
    assert parse_figures(text, "run.log", ["vpp_write_peak_ma"]) == {
        "vpp_write_peak_ma": pytest.approx(170.1), "tfall": pytest.approx(1.195281e-9)}


def test_failed_measure_fails():
    with pytest.raises(FigureError):
        parse_figures("delay_ns            =   failed\n", "run.log")


def test_failure_pattern_voids_the_log():
    failure = re.compile(r"\bfailed\b")
    text = "delay_ns = 2.5\nmeas tran tfall failed!\n"
    assert parse_figures(text, "run.log") == {"delay_ns": 2.5}
    with pytest.raises(FigureError):
        parse_figures(text, "run.log", failure=failure)


# ---------------------------------------------------------------- static power

STATIC = "".join(f"{name}_nw = {value}\n" for name, value in (
    ("idle", 7.5), ("write_off", 6.4), ("write_on", 9.0), ("read_off", 4.2),
    ("read_on", 4.4), ("erase_off", 11.9), ("erase_on", 9.0)))


def test_static_states_in_order(tmp_path):
    plot = script("plot_static")
    assert plot.state_powers(write(tmp_path / "post.log", STATIC)) == \
        [7.5, 6.4, 9.0, 4.2, 4.4, 11.9, 9.0]


def test_static_plot_without_a_state_fails(tmp_path, capsys):
    plot = script("plot_static")
    cool = write(tmp_path / "cool.log", STATIC)
    hot = write(tmp_path / "hot.log", STATIC.replace("erase_on_nw", "erase_nw"))
    assert plot.main([cool, hot, str(tmp_path / "out.png"), "--run", "r"]) == 1
    assert not (tmp_path / "out.png").exists()


def test_static_plot_is_small(tmp_path):
    plot = script("plot_static")
    cool = write(tmp_path / "cool.log", STATIC)
    image = tmp_path / "out.png"
    assert plot.main([cool, cool, str(image), "--run", "r"]) == 0
    assert 0 < image.stat().st_size < 100_000


# ---------------------------------------------------------------- edges

TIME = np.linspace(0.0, 10e-9, 11)


def test_crossing_known_answer():
    plot = script("plot_edges")
    ramp = np.linspace(0.0, 1.8, 11)
    # 0.9 V halfway between the 5th and 6th points at 0.18 V a step
    assert plot.crossing(TIME, ramp, 0.9, 0.0, True) == pytest.approx(5e-9)
    assert plot.crossing(TIME, ramp, 0.45, 0.0, True) == pytest.approx(2.5e-9)


def test_crossing_takes_the_edge_asked_for():
    plot = script("plot_edges")
    pulse = np.array([0, 0, 1.8, 1.8, 1.8, 0, 0, 0, 1.8, 1.8, 1.8])
    assert plot.crossing(TIME, pulse, 0.9, 0.0, True) == pytest.approx(1.5e-9)
    assert plot.crossing(TIME, pulse, 0.9, 0.0, False) == pytest.approx(4.5e-9)
    assert plot.crossing(TIME, pulse, 0.9, 5e-9, True) == pytest.approx(7.5e-9)


def test_no_crossing_fails():
    plot = script("plot_edges")
    with pytest.raises(plot.EdgeError):
        plot.crossing(TIME, np.zeros(11), 0.9, 0.0, True)


def test_edges_plot_of_a_table_without_the_strobe_fails(tmp_path):
    plot = script("plot_edges")
    table = write(tmp_path / "edges.dat", "time v(wl_far)\n0 0\n1e-9 0\n")
    assert plot.main([table, str(tmp_path / "out.png"), "--run", "r"]) == 1


# ---------------------------------------------------------------- stress

STRESS = """vgs_max_v = 5.0780
nfet_01v8_vgs_max_v = 1.8000
nfet_01v8_vds_max_v = 1.8100
pfet_g5v0d10v5_vgs_max_v = 4.7000
pfet_g5v0d10v5_vds_max_v = 9.0000
nfet_g5v0d10v5_vgs_max_v = 5.0780
nfet_g5v0d10v5_vds_max_v = 8.0650
"""


def test_stress_classes_high_voltage_first(tmp_path):
    plot = script("plot_stress")
    classes = plot.class_figures(write(tmp_path / "stress.log", STRESS))
    assert classes == [("nfet_g5v0d10v5", 5.078, 8.065), ("pfet_g5v0d10v5", 4.7, 9.0),
                       ("nfet_01v8", 1.8, 1.81)]


def test_stress_class_without_drain_source_fails(tmp_path):
    plot = script("plot_stress")
    log = write(tmp_path / "stress.log", STRESS.replace("nfet_01v8_vds_max_v", "nfet_01v8_x"))
    with pytest.raises(FigureError):
        plot.class_figures(log)


def test_stress_log_without_classes_fails(tmp_path):
    plot = script("plot_stress")
    log = write(tmp_path / "stress.log", "vgs_max_v = 5.0780\nvds_max_v = 8.0650\n")
    assert plot.main([log, str(tmp_path / "out.png"), "--run", "r"]) == 1
