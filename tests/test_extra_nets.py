# =============================================================================
# test_extra_nets.py  Tests of the extracted-net count
# =============================================================================

import os

import pytest

from wordline import extra_nets

CASES = os.path.join(os.path.dirname(__file__), "cases", "extra_nets")
SCHEMATIC = os.path.join(CASES, "cell.sp")


def count(name):
    return len(extra_nets.extra_nets(SCHEMATIC, os.path.join(CASES, name), "cell"))


def test_schematic_nets_flattened_as_extracted():
    nets = extra_nets.schematic_nets(SCHEMATIC, "cell")
    assert nets == {"a", "b", "n", "vdd", "hvgnd", "x1_mid", "x2_mid"}


def test_tied_cell_has_no_extra_net():
    assert count("tied.spice") == 0


def test_floating_well_is_one_extra_net():
    assert extra_nets.extra_nets(SCHEMATIC, os.path.join(CASES, "untied.spice"), "cell") \
        == ["well_3_0_dw"]


def test_two_floating_wells_count_twice():
    assert count("two_wells.spice") == 2


def test_unread_element_fails():
    with pytest.raises(extra_nets.ExtraNetsError):
        count("garbled.spice")


def test_missing_cell_fails():
    with pytest.raises(extra_nets.ExtraNetsError):
        count("wrong_cell.spice")


def test_missing_netlist_fails():
    with pytest.raises(extra_nets.ExtraNetsError):
        count("no_such_file.spice")


def test_command_prints_count(capsys):
    assert extra_nets.main([SCHEMATIC, "cell", "--extracted",
                            os.path.join(CASES, "untied.spice")]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "count = 1"


def test_command_fails_without_netlist(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert extra_nets.main([SCHEMATIC, "cell"]) == 2
