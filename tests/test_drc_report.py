# =============================================================================
# test_drc_report.py  Tests of the DRC report counts and the deck copy
# =============================================================================

import importlib.util
import os

import pytest

from wordline.drc_report import DrcReportError, failing, item_counts

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases", "drc_report")


def case(name):
    return os.path.join(CASES, name)


def full_drc():
    path = os.path.join(HERE, "..", "scripts", "full_drc.py")
    spec = importlib.util.spec_from_file_location("full_drc", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# Counts

def test_items_counted_per_rule():
    assert item_counts(case("report.lyrdb")) == {
        "poly.1a": 1, "hvdifftap.18": 0, "hvdifftap.20": 2}


def test_only_gated_rules_with_items_fail():
    counts = item_counts(case("report.lyrdb"))
    assert failing(counts, "hvdifftap") == {"hvdifftap.20": 2}
    assert failing(counts, "hvdifftap.18") == {}


def test_gated_rules_absent_from_report_fail():
    with pytest.raises(DrcReportError):
        failing(item_counts(case("report.lyrdb")), "m4")


# Unreadable reports

def test_missing_report_fails():
    with pytest.raises(DrcReportError):
        item_counts(case("absent.lyrdb"))


def test_garbled_report_fails():
    with pytest.raises(DrcReportError):
        item_counts(case("garbled.lyrdb"))


def test_item_of_unknown_rule_fails():
    with pytest.raises(DrcReportError):
        item_counts(case("unknown_rule.lyrdb"))


def test_other_database_fails():
    with pytest.raises(DrcReportError):
        item_counts(case("wrong_kind.lyrdb"))


# Deck copy

def test_deck_copy_turns_front_end_rules_on(tmp_path):
    deck = tmp_path / "kit" / "nokit.lydrc"
    deck.parent.mkdir()
    deck.write_text("FEOL    = false\nBEOL    = true\nthreads(4)\n")
    copy = full_drc().deck_copy(str(deck), str(tmp_path))
    assert open(copy).read() == "FEOL    = true\nBEOL    = true\nthreads(1)\n"


def test_deck_without_the_setting_fails(tmp_path):
    deck = tmp_path / "nokit.lydrc"
    deck.write_text("FEOL = true\nthreads(4)\n")
    with pytest.raises(SystemExit):
        full_drc().deck_copy(str(deck), str(tmp_path / "out"))


def test_missing_deck_fails(tmp_path):
    with pytest.raises(SystemExit):
        full_drc().deck_copy(str(tmp_path / "nokit.lydrc"), str(tmp_path))
