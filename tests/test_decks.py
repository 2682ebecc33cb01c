# =============================================================================
# test_decks.py  Deck replay and ngspice runs
# =============================================================================

import os
import subprocess

import pytest

from wordline import decks, netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ---------------------------------------------------------------- deck text

def test_replay_deck_is_self_contained():
    cases = os.path.join(CASES, "include")
    lines = decks.replay_deck(os.path.join(cases, "top.sp"), "/h/header.spice",
                              "/h/cells.spice", "/project", "/kit")
    text = "\n".join(lines)
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert "/project/build/rtl/model.vvp" in text
    assert ".control" not in text
    assert ".end" not in [line.strip().lower() for line in lines]


def test_replay_deck_drops_its_own_copies_of_the_cells():
    cases = os.path.join(CASES, "include")
    kept = decks.replay_deck(os.path.join(cases, "top.sp"), "/h/header.spice",
                             "/h/cells.spice", "/project", "/kit")
    dropped = decks.replay_deck(os.path.join(cases, "top.sp"), "/h/header.spice",
                                "/h/cells.spice", "/project", "/kit", {"stage"})
    assert ".subckt stage a b" in kept
    assert not any(line.lower().startswith((".subckt stage", ".ends stage", "xn "))
                   for line in dropped)
    assert "x1 a b stage" in dropped
    assert "/project/build/rtl/model.vvp" in "\n".join(dropped)


def test_subcircuit_names():
    path = os.path.join(CASES, "hierarchy.sp")
    assert decks.subcircuit_names(path) == {"inner", "outer"}


def test_subcircuit_names_of_a_missing_file_fail(tmp_path):
    with pytest.raises(netlist.NetlistError):
        decks.subcircuit_names(str(tmp_path / "absent.spice"))


@pytest.mark.parametrize("log", [
    "$root/build/rtl/sequencer.vvp: Unable to open input file.",
    "Error: could not find a valid modelname",
    "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted due to error!",
])
def test_ngspice_failures_are_seen(log):
    assert decks.FAILURE.search("Circuit: replay\n" + log + "\nNo. of Data Rows : 10")


def test_clean_log_passes():
    assert not decks.FAILURE.search("Circuit: replay\nInitial Transient Solution\n"
                                    "No. of Data Rows : 10\n")


def test_params_set_and_unknown_fail():
    lines = [".param top_level = {vpp}", "vtop top 0 {top_level}"]
    assert decks.set_params(lines, {"top_level": "{vrd}"})[0] == ".param top_level = {vrd}"
    with pytest.raises(decks.DeckError):
        decks.set_params(lines, {"bot_level": "0"})


def test_drop_instances_takes_continuations():
    lines = ["xa 1 2 cell", "+ 3 4", "xb 1 2 cell", "r1 1 0 1k"]
    assert decks.drop_instances(lines, ["xa"]) == ["xb 1 2 cell", "r1 1 0 1k"]


def test_drop_instances_keeps_a_subcircuit_of_the_same_name():
    lines = [".subckt outer a", "xa a 0 cell", ".ends outer", "xa 1 2 cell", "x1 1 outer"]
    assert decks.drop_instances(lines, ["xa"]) == [".subckt outer a", "xa a 0 cell",
                                                   ".ends outer", "x1 1 outer"]


# ---------------------------------------------------------------- runs

def fake_ngspice(monkeypatch, log, status=0):
    def run(command, cwd, stdout, stderr):
        stdout.write(log)
        return subprocess.CompletedProcess(command, status)
    monkeypatch.setattr(decks.subprocess, "run", run)


def test_run_gives_the_printed_figures(monkeypatch, tmp_path):
    fake_ngspice(monkeypatch, "Circuit: block\ndelay_ns = 2.5\nstatic_nw = 0.37\n")
    runner = decks.Runner("h.spice", "c.spice", str(tmp_path), str(tmp_path), "/kit")
    assert runner.run(["* block", "r1 a 0 1k"], "block", ["delay_ns"]) == {
        "delay_ns": 2.5, "static_nw": 0.37}
    assert (tmp_path / "block.sp").read_text() == "* block\nr1 a 0 1k\n.end\n"


@pytest.mark.parametrize("log, status", [
    ("delay_ns = 2.5\nError: no such vector vx\n", 0),
    ("delay_ns = 2.5\n", 1),
    ("static_nw = 0.37\n", 0),
    ("delay_ns = 2.5.1\n", 0),
])
def test_failed_or_incomplete_run_fails(monkeypatch, tmp_path, log, status):
    fake_ngspice(monkeypatch, log, status)
    runner = decks.Runner("h.spice", "c.spice", str(tmp_path), str(tmp_path), "/kit")
    with pytest.raises(decks.DeckError):
        runner.run(["* block"], "block", ["delay_ns"])


def test_runner_outside_a_bench_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(decks.DeckError):
        decks.environment_runner()
