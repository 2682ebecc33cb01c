# =============================================================================
# test_power.py  Pin power averages of the static and dynamic benches
# =============================================================================

import pytest

from wordline import power

HEADER = "time v(vdd) i(vs_vdd) v(vnn) i(vs_vnn)"
TERMS = ["v(vdd)*i(vs_vdd)", "v(vnn)*i(vs_vnn)"]


def write(tmp_path, rows, header=HEADER):
    path = tmp_path / "pins.dat"
    path.write_text(header + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows)
                    + "\n")
    return str(path)


def run(path, windows, capsys, unit="nW"):
    argv = [path, "--unit", unit, "--figure", "power"]
    for term in TERMS:
        argv += ["--term", term]
    for window in windows:
        argv += ["--window", window]
    status = power.main(argv)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def test_known_answer(tmp_path, capsys):
    # 1.8 V x 10 nA in, and 4.5 V of VNN with 2 nA flowing out: 18 + 9 nW
    rows = [(t, 1.8, 10e-9, -4.5, -2e-9) for t in (0, 1e-6, 2e-6)]
    status, figures = run(write(tmp_path, rows), ["idle:0.5u:1.5u"], capsys)
    assert status == 0
    assert figures["idle_nw"] == pytest.approx(27.0)
    assert figures["power_nw"] == pytest.approx(27.0)


def test_uneven_steps_are_weighted_by_time(tmp_path, capsys):
    # 100 nA for 0.1 us then 0 for 0.9 us averages 10 nA, not the 50 nA of
    # a plain mean over the samples
    rows = [(0.0, 1.0, 100e-9, 0, 0), (0.1e-6, 1.0, 100e-9, 0, 0),
            (0.1001e-6, 1.0, 0.0, 0, 0), (1.0e-6, 1.0, 0.0, 0, 0)]
    status, figures = run(write(tmp_path, rows), ["step:0:1u"], capsys)
    assert figures["step_nw"] == pytest.approx(10.0, rel=1e-3)


def test_current_out_of_a_positive_pin_is_negative_power(tmp_path, capsys):
    rows = [(t, 1.8, -10e-9, 0.0, 0.0) for t in (0, 1e-6)]
    status, figures = run(write(tmp_path, rows), ["back:0:1u"], capsys)
    assert figures["back_nw"] == pytest.approx(-18.0)


@pytest.mark.parametrize("windows", [["low:0:1u", "high:1u:2u"], ["high:1u:2u", "low:0:1u"]])
def test_worst_window_in_both_orders(tmp_path, capsys, windows):
    rows = [(0, 1.0, 5e-9, 0, 0), (1e-6, 1.0, 5e-9, 0, 0), (1.0001e-6, 1.0, 7e-9, 0, 0),
            (2e-6, 1.0, 7e-9, 0, 0)]
    status, figures = run(write(tmp_path, rows), windows, capsys)
    assert figures["power_nw"] == pytest.approx(7.0, rel=1e-3)
    assert figures["low_nw"] == pytest.approx(5.0, rel=1e-3)


def test_unit_scaling(tmp_path, capsys):
    rows = [(t, 4.5, 10e-6, 0, 0) for t in (0, 1e-6)]
    status, figures = run(write(tmp_path, rows), ["write:0:1u"], capsys, unit="uW")
    assert figures["write_uw"] == pytest.approx(45.0)


def test_window_outside_the_run_fails(tmp_path, capsys):
    rows = [(t, 1.8, 10e-9, 0, 0) for t in (0, 1e-6)]
    status, _ = run(write(tmp_path, rows), ["late:0.5u:2u"], capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    rows = [(t, 1.8, 10e-9, 0) for t in (0, 1e-6)]
    path = write(tmp_path, rows, header="time v(vdd) i(vs_vdd) v(vnn)")
    status, _ = run(path, ["idle:0:1u"], capsys)
    assert status == 1


def test_garbled_value_fails(tmp_path, capsys):
    rows = [(0, 1.8, "1e-9x", 0, 0), (1e-6, 1.8, 1e-9, 0, 0)]
    status, _ = run(write(tmp_path, rows), ["idle:0:1u"], capsys)
    assert status == 1


def test_bad_window_is_refused():
    with pytest.raises(power.PowerError):
        power.parse_window("idle:2u:1u")
    with pytest.raises(power.PowerError):
        power.parse_window("idle:1u")


# ---------------------------------------------------------------- settling and share

def run_with(path, capsys, windows, settles=(), shares=()):
    argv = [path, "--unit", "nW", "--figure", "bank"]
    for term in TERMS:
        argv += ["--term", term]
    for window in windows:
        argv += ["--window", window]
    for settle in settles:
        argv += ["--settle", settle]
    for share in shares:
        argv += ["--share", share]
    status = power.main(argv)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, {name: float(value) for name, value in figures.items()}


def decaying(tmp_path):
    # 1 V pin, 12 nA from 0 to 1 us, 10 nA from 1 to 2 us, then 20 nA from
    # 2 to 3 us and 16 nA from 3 to 4 us
    steps = [(0, 12e-9), (1e-6, 10e-9), (2e-6, 20e-9), (3e-6, 16e-9)]
    rows = []
    for start, current in steps:
        rows.append((start + 1e-12, 1.0, current, 0, 0))
        rows.append((start + 1e-6 - 1e-12, 1.0, current, 0, 0))
    return write(tmp_path, rows)


def test_drift_is_taken_against_the_worst(tmp_path, capsys):
    # changes of 2 and 4 nW against a worst of 16 nW: 25 %, not 12.5 or 20 %
    status, figures = run_with(decaying(tmp_path), capsys,
                               ["low:1.1u:1.9u", "high:3.1u:3.9u"],
                               ["low:0.1u:0.9u", "high:2.1u:2.9u"])
    assert status == 0
    assert figures["bank_nw"] == pytest.approx(16.0, rel=1e-3)
    assert figures["high_early_nw"] == pytest.approx(20.0, rel=1e-3)
    assert figures["bank_drift_pct"] == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_largest_drift_in_both_orders(tmp_path, capsys, order):
    settles = ["low:0.1u:0.9u", "high:2.1u:2.9u"]
    if order:
        settles.reverse()
    status, figures = run_with(decaying(tmp_path), capsys,
                               ["low:1.1u:1.9u", "high:3.1u:3.9u"], settles)
    assert figures["bank_drift_pct"] == pytest.approx(25.0, rel=1e-3)


def test_settle_window_needs_its_partner(tmp_path, capsys):
    status, _ = run_with(decaying(tmp_path), capsys, ["low:1.1u:1.9u"], ["high:2.1u:2.9u"])
    assert status == 1


def test_drift_of_a_run_with_no_power_fails(tmp_path, capsys):
    rows = [(t, 1.0, 0.0, 0, 0) for t in (0, 1e-6, 2e-6)]
    status, _ = run_with(write(tmp_path, rows), capsys, ["late:1.1u:1.9u"], ["late:0.1u:0.9u"])
    assert status == 1


def test_share_divides_the_worst(tmp_path, capsys):
    status, figures = run_with(decaying(tmp_path), capsys,
                               ["low:1.1u:1.9u", "high:3.1u:3.9u"], shares=["row:64"])
    assert status == 0
    assert figures["row_nw"] == pytest.approx(0.25, rel=1e-3)
    assert "bank_drift_pct" not in figures


def test_bad_share_is_refused():
    for text in ("row", "row:0", "row:sixty", ":64"):
        with pytest.raises(power.PowerError):
            power.parse_share(text)
