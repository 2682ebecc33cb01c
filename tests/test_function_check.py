# =============================================================================
# test_function_check.py  Word-line level judge of the function bench
# =============================================================================

import pytest

from wordline import function_check

HEADER = "time v(wl_far) v(ready) v(expect) v(check) v(hold)"


def table(tmp_path, rows, header=HEADER):
    path = tmp_path / "function.dat"
    path.write_text(header + "\n" + "\n".join(" ".join(str(v) for v in row) for row in rows)
                    + "\n")
    return str(path)


def run(path, checks, holds, capsys):
    status = function_check.main([path, "--vdd", "1.8", "--checks", str(checks),
                                  "--holds", str(holds)])
    return status, capsys.readouterr().out


# time, WL, ready, expect, check, hold
GOOD = [
    (0e-6, 0.00, 0.0, 0.0, 0, 1),
    (1e-6, 0.20, 0.0, 0.0, 0, 1),
    (2e-6, 4.48, 1.8, 4.5, 1, 0),
    (3e-6, 4.47, 1.8, 4.5, 1, 0),
    (4e-6, 0.00, 1.8, 0.0, 0, 0),
]


def test_known_answer_passes(tmp_path, capsys):
    status, out = run(table(tmp_path, GOOD), 1, 1, capsys)
    assert status == 0
    assert "errors = 0" in out


def test_level_off_by_a_fifth_of_a_volt_fails(tmp_path, capsys):
    rows = [list(row) for row in GOOD]
    rows[3][1] = 4.30
    status, out = run(table(tmp_path, rows), 1, 1, capsys)
    assert "errors = 1" in out


def test_wrong_sign_fails(tmp_path, capsys):
    rows = [list(row) for row in GOOD]
    rows[2][1] = rows[3][1] = -4.5
    status, out = run(table(tmp_path, rows), 1, 1, capsys)
    assert "errors = 1" in out


def test_hold_excursion_fails(tmp_path, capsys):
    rows = [list(row) for row in GOOD]
    rows[1][1] = 0.7
    status, out = run(table(tmp_path, rows), 1, 1, capsys)
    assert "errors = 1" in out


def test_ready_low_at_a_check_fails(tmp_path, capsys):
    rows = [list(row) for row in GOOD]
    rows[2][2] = 0.1
    status, out = run(table(tmp_path, rows), 1, 1, capsys)
    assert "errors = 1" in out


def test_window_count_must_match(tmp_path, capsys):
    status, _ = run(table(tmp_path, GOOD), 2, 1, capsys)
    assert status == 1


def test_missing_column_fails(tmp_path, capsys):
    path = table(tmp_path, [row[:5] for row in GOOD],
                 header="time v(wl_far) v(ready) v(expect) v(check)")
    status, _ = run(path, 1, 1, capsys)
    assert status == 1


def test_garbled_value_fails(tmp_path, capsys):
    rows = [list(row) for row in GOOD]
    rows[2][1] = "4.4x"
    status, _ = run(table(tmp_path, rows), 1, 1, capsys)
    assert status == 1


def test_missing_file_fails(tmp_path, capsys):
    status, _ = run(str(tmp_path / "absent.dat"), 1, 1, capsys)
    assert status == 1
