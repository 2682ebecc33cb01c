# =============================================================================
# test_stress.py  Device stress measurement
# =============================================================================

import os
import shutil

import numpy as np
import pytest

from wordline import rawfile, stress
from wordline.netlist import Device, Diode, Passive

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


# ---------------------------------------------------------------- junctions

def bias_waves(**nets):
    waves = {"time": TIME}
    for name, value in nets.items():
        waves[f"v({name})"] = value if isinstance(value, np.ndarray) else flat(value)
    return waves


def most_forward(items, waves, run="run", peaks=None):
    return stress.ranked(stress.junction_peaks(items, waves, run, peaks))[0]


def forward_of(device, waves):
    return most_forward(stress.junctions([device], []), waves)


def test_nmos_body_above_source_is_forward():
    # source at -4.5 V, body 0.4 V above it, drain reverse
    waves = bias_waves(d=0.0, g=0.0, s=-4.5, b=-4.1)
    worst = forward_of(Device("xn", "n", "m", "d", "g", "s", "b"), waves)
    assert worst.value == pytest.approx(0.4)
    assert worst.device == "xn source to p-body"


def test_pmos_drain_above_well_is_forward():
    waves = bias_waves(d=RAMP * 4.9 / 3.0, g=0.0, s=2.5, w=4.5)
    worst = forward_of(Device("xp", "p", "m", "d", "g", "s", "w"), waves)
    assert worst.value == pytest.approx(0.4)
    assert worst.device == "xp drain to n-well"
    assert worst.time == pytest.approx(1e-6)


def test_reversed_junctions_read_as_not_forward():
    # NMOS in a p-well at VNN with both diffusions above it, and a PMOS n-well
    # at 4.5 V above the substrate: the least reverse bias is 1 V.
    nmos = Device("xn", "n", "m", "d", "g", "s", "b")
    pmos = Device("xp", "p", "m", "d", "g", "d", "w")
    waves = bias_waves(d=0.0, g=0.0, s=-3.5, b=-4.5, w=4.5)
    worst = most_forward(stress.junctions([nmos, pmos], []), waves)
    assert worst.value == pytest.approx(-1.0)
    assert worst.value < 0


def test_pmos_well_below_substrate_is_forward():
    # VTOP well dipping to -0.43 V with the device's diffusions on it
    pmos = Device("xp", "p", "m", "w", "g", "w", "w")
    worst = forward_of(pmos, bias_waves(g=0.0, w=-RAMP * 0.43 / 3.0))
    assert worst.value == pytest.approx(0.43)
    assert worst.device == "n-well w of xp to substrate"


def test_well_diodes():
    pwell = Diode("xdpw", "pw2dn", "pw", "dnw")
    deep = Diode("xdsub", "ps2dn", "0", "dnw")
    waves = bias_waves(pw=0.47, dnw=0.0)
    worst = most_forward(stress.junctions([], [pwell, deep]), waves)
    assert worst.value == pytest.approx(0.47)
    assert worst.device == "xdpw p-well to deep n-well"

    waves = bias_waves(pw=-4.5, dnw=-0.3)
    worst = most_forward(stress.junctions([], [pwell, deep]), waves)
    assert worst.value == pytest.approx(0.3)
    assert worst.device == "n-well dnw of xdsub to substrate"


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_junction_in_both_orders(order):
    devices = {"a": Device("xa", "n", "m", "d", "g", "sa", "b"),
               "b": Device("xb", "n", "m", "d", "g", "sb", "b")}
    waves = bias_waves(d=1.0, g=0.0, b=0.0, sa=-0.2, sb=-RAMP * 0.35 / 3.0)
    items = stress.junctions([devices[key] for key in order], [])
    worst = most_forward(items, waves)
    assert worst.device == "xb source to p-body"
    assert worst.value == pytest.approx(0.35)


def test_worst_junction_kept_over_runs():
    device = [Device("xn", "n", "m", "d", "g", "s", "b")]
    first = stress.junction_peaks(stress.junctions(device, []),
                                  bias_waves(d=1.0, g=0.0, s=0.0, b=0.25), "one")
    both = most_forward(stress.junctions(device, []),
                        bias_waves(d=1.0, g=0.0, s=0.0, b=0.1), "two", first)
    assert (both.run, both.value) == ("one", pytest.approx(0.25))


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_junction_peaks_ranked_in_both_orders(order):
    devices = {"a": Device("xa", "p", "m", "da", "g", "w", "w"),
               "b": Device("xb", "p", "m", "db", "g", "w", "w")}
    waves = bias_waves(g=0.0, w=4.5, da=4.6, db=RAMP * 4.9 / 3.0)
    peaks = stress.junction_peaks(stress.junctions([devices[k] for k in order], []),
                                  waves, "run")
    best = stress.ranked(peaks)
    assert [item.device for item in best[:2]] == ["xb drain to n-well", "xa drain to n-well"]
    assert [item.value for item in best[:2]] == [pytest.approx(0.4), pytest.approx(0.1)]


def test_junction_on_a_missing_net_fails():
    device = Device("xn", "n", "m", "d", "g", "nowhere", "b")
    with pytest.raises(stress.StressError):
        forward_of(device, bias_waves(d=0.0, g=0.0, b=0.0))


def test_no_junction_fails():
    with pytest.raises(stress.StressError):
        stress.junction_peaks([], bias_waves(d=0.0), "run")


def test_unknown_diode_kind_fails():
    with pytest.raises(stress.StressError):
        stress.junctions([], [Diode("xd", "nwell", "a", "c")])


def test_net_extremes():
    waves = bias_waves(viso=np.concatenate([RAMP[:6] * 1.73, -RAMP[:5] * 1.6]))
    peaks = stress.extremes(waves, "viso", "run")
    assert peaks["max"].value == pytest.approx(5.19 * 0.5)
    assert peaks["min"].value == pytest.approx(-1.2 * 1.6)
    assert peaks["max"].time < peaks["min"].time


# ---------------------------------------------------------------- passives

def test_passive_known_answer():
    # 2 V on one plate, the other ramping to -3 V: 5 V across, at the end
    cap = Passive("xc", "cap_mim_m3_1", "a", "b")
    peaks = stress.passive_peaks([cap], bias_waves(a=2.0, b=-RAMP), "run")
    assert peaks["xc"].value == pytest.approx(5.0)
    assert peaks["xc"].time == pytest.approx(1e-6)


def test_passive_below_its_other_terminal_reads_as_magnitude():
    straight = Passive("xr", "res_xhigh_po", "a", "b")
    swapped = Passive("xr", "res_xhigh_po", "b", "a")
    waves = bias_waves(a=0.0, b=RAMP * 1.5)
    assert stress.passive_peaks([straight], waves, "run")["xr"].value == pytest.approx(4.5)
    assert stress.passive_peaks([swapped], waves, "run")["xr"].value == pytest.approx(4.5)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_passive_in_both_orders(order):
    items = {"a": Passive("xm.xcu", "cap_mim_m3_1", "vpp", "vmid"),
             "b": Passive("xm.cw", "capacitor", "vpp", "vnn")}
    waves = bias_waves(vpp=4.5, vmid=0.1, vnn=-RAMP * 1.5)
    peaks = stress.passive_peaks([items[key] for key in order], waves, "run")
    best = stress.ranked(peaks)
    assert [item.device for item in best] == ["xm.cw", "xm.xcu"]
    assert [item.value for item in best] == [pytest.approx(9.0), pytest.approx(4.4)]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_of_each_passive_type_in_both_orders(order):
    items = {"a": Passive("xm.xc1", "cap_mim_m3_1", "vpp", "vmid"),
             "b": Passive("xm.xc2", "cap_mim_m3_1", "viso", "0")}
    waves = bias_waves(vpp=4.5, vmid=0.0, viso=RAMP * 4.8 / 3.0)
    chosen = [items[key] for key in order]
    peaks = stress.passive_peaks(chosen, waves, "run")
    worst = stress.by_kind(peaks, {item.name: item.kind for item in chosen})
    assert worst["cap_mim_m3_1"].device == "xm.xc2"
    assert worst["cap_mim_m3_1"].value == pytest.approx(4.8)


def test_worst_passive_kept_over_runs():
    cap = [Passive("xc", "capacitor", "a", "0")]
    first = stress.passive_peaks(cap, bias_waves(a=3.5), "one")
    both = stress.passive_peaks(cap, bias_waves(a=-2.0), "two", first)
    assert (both["xc"].run, both["xc"].value) == ("one", pytest.approx(3.5))
    both = stress.passive_peaks(cap, bias_waves(a=-4.0), "two", first)
    assert (both["xc"].run, both["xc"].value) == ("two", pytest.approx(4.0))


def test_passive_on_a_missing_net_fails():
    with pytest.raises(stress.StressError):
        stress.passive_peaks([Passive("xc", "capacitor", "a", "nowhere")], bias_waves(a=1.0),
                             "run")


def test_no_passive_fails():
    with pytest.raises(stress.StressError):
        stress.passive_peaks([], bias_waves(a=1.0), "run")


def test_passives_without_a_time_axis_fail():
    with pytest.raises(stress.StressError):
        stress.passive_peaks([Passive("xc", "capacitor", "a", "0")], {"v(a)": flat(1.0)}, "run")


@pytest.mark.parametrize("kind, expected", [
    ("cap_mim_m3_1", 5.0),
    ("res_xhigh_po", 5.0),
    ("res_xhigh_po_0p35", 5.0),
    ("res_high_po", None),
    ("capacitor", None),
])
def test_passive_ratings(kind, expected):
    assert stress.rating(stress.PASSIVE_RATINGS, kind) == expected


def test_passive_report_ranks_and_rates():
    items = [Passive("xm.xcu", "cap_mim_m3_1", "vpp", "vmid"),
             Passive("xm.cw", "capacitor", "vpp", "vnn")]
    waves = bias_waves(vpp=4.5, vmid=0.1, vnn=-RAMP * 1.5)
    peaks = stress.passive_peaks(items, waves, "run")
    lines = stress.passive_report(peaks, {item.name: item.kind for item in items})
    assert lines[0] == "passive: xm.cw capacitor 9.000 V at 1.000 us of run, no rating found"
    assert lines[1] == ("passive: xm.xcu cap_mim_m3_1 4.400 V at 0.000 us of run, "
                        "rating 5 V")
    assert "worst cap_mim_m3_1: xm.xcu 4.400 V, rating 5 V, margin 0.600 V" in lines
    assert "passive_max_v = 9.0000" in lines
    assert "capacitor_max_v = 9.0000" in lines
    assert "cap_mim_m3_1_max_v = 4.4000" in lines


# ---------------------------------------------------------------- device classes

@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a")])
def test_worst_of_each_class_in_both_orders(order):
    waves = waves_for({"ga": flat(3.0), "gb": RAMP * 5.2 / 3.0, "gc": flat(1.8)})
    devices = {"a": Device("xa", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "ga", "s", "0"),
               "b": Device("xb", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "gb", "s", "0"),
               "c": Device("xc", "n", "sky130_fd_pr__nfet_01v8", "s", "gc", "s", "0")}
    classes = stress.class_worst([devices[key] for key in order], waves, "run")
    assert sorted(classes) == ["nfet_01v8", "nfet_g5v0d10v5"]
    assert classes["nfet_g5v0d10v5"]["vgs"].device == "xb"
    assert classes["nfet_g5v0d10v5"]["vgs"].value == pytest.approx(5.2)
    assert classes["nfet_01v8"]["vgs"].value == pytest.approx(1.8)
    assert classes["nfet_01v8"]["vds"].value == pytest.approx(0.0)


def test_class_kept_over_runs():
    device = [Device("xa", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "ga", "s", "0")]
    first = stress.class_worst(device, waves_for({"ga": flat(3.0)}), "one")
    both = stress.class_worst(device, waves_for({"ga": flat(1.0)}), "two", first)
    assert both["nfet_g5v0d10v5"]["vgs"].run == "one"
    assert both["nfet_g5v0d10v5"]["vgs"].value == pytest.approx(3.0)


def test_class_report_margins():
    waves = waves_for({"ga": RAMP * 5.2 / 3.0, "gb": flat(1.8)})
    devices = [Device("xa", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "ga", "s", "0"),
               Device("xb", "p", "sky130_fd_pr__pfet_01v8_hvt", "s", "gb", "s", "s"),
               Device("xq", "n", "sky130_fd_pr__nfet_03v3_nvt", "s", "gb", "s", "0")]
    lines = stress.class_report(stress.class_worst(devices, waves, "run"))
    assert ("class nfet_g5v0d10v5 gate-source: xa 5.200 V at 1.000 us of run, "
            "rating 5.5 V, margin 0.300 V") in lines
    assert ("class nfet_g5v0d10v5 drain-source: xa 4.500 V at 0.000 us of run, "
            "rating 10.5 V, margin 6.000 V") in lines
    assert ("class pfet_01v8_hvt gate-source: xb 1.800 V at 0.000 us of run, "
            "rating 1.95 V, margin 0.150 V") in lines
    assert ("class nfet_03v3_nvt gate-source: xq 1.800 V at 0.000 us of run, "
            "no rating found") in lines
    assert "nfet_g5v0d10v5_vgs_max_v = 5.2000" in lines
    assert "nfet_g5v0d10v5_vds_max_v = 4.5000" in lines


def test_no_device_class_fails():
    with pytest.raises(stress.StressError):
        stress.class_worst([], waves_for({}), "run")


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


# ---------------------------------------------------------------- command

def fake_replays(monkeypatch, tmp_path, runs):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    replies = iter(runs)
    monkeypatch.setattr(stress, "run_replay", lambda *args: next(replies))


def test_command_prints_every_figure(monkeypatch, tmp_path, capsys):
    nmos = Device("xn", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "g", "s", "b")
    well = Diode("xdpw", "pw2dn", "b", "dnw")
    cap = Passive("xm.xc", "cap_mim_m3_1", "d", "s")
    wire = Passive("xm.cw", "capacitor", "d", "dnw")
    first = ("one", [nmos], [well], [cap, wire], {"top level": 2},
             bias_waves(d=4.5, g=3.0, s=0.0, b=0.0, dnw=4.5, viso=RAMP * 5.19 / 3.0))
    second = ("two", [nmos], [well], [cap, wire], {"top level": 2},
              bias_waves(d=4.5, g=1.0, s=-0.25, b=0.0, dnw=0.0, viso=-RAMP * 4.8 / 3.0))
    fake_replays(monkeypatch, tmp_path, [first, second])
    assert stress.main(["--peak", "VISO", "one.sp", "two.sp"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["vgs_max_v"]) == pytest.approx(3.0)
    assert float(figures["junction_forward_v"]) == pytest.approx(0.25)
    assert float(figures["viso_max_v"]) == pytest.approx(5.19)
    assert float(figures["viso_min_v"]) == pytest.approx(-4.8)
    assert "junction: xn source to p-body 0.250 V forward at 0.000 us of two" in out

    assert float(figures["passive_max_v"]) == pytest.approx(4.75)
    assert float(figures["cap_mim_m3_1_max_v"]) == pytest.approx(4.75)
    assert float(figures["capacitor_max_v"]) == pytest.approx(4.5)
    assert float(figures["nfet_g5v0d10v5_vgs_max_v"]) == pytest.approx(3.0)
    assert float(figures["nfet_g5v0d10v5_vds_max_v"]) == pytest.approx(4.75)
    assert "one: 2 capacitors and resistors of the macro, left out 2 at the top level" in out
    assert "worst cap_mim_m3_1: xm.xc 4.750 V, rating 5 V, margin 0.250 V" in out
    assert "worst capacitor: xm.cw 4.500 V, no rating found" in out


def test_command_keeps_the_existing_lines_first(monkeypatch, tmp_path, capsys):
    nmos = Device("xn", "n", "sky130_fd_pr__nfet_g5v0d10v5", "d", "g", "s", "b")
    run = ("one", [nmos], [], [Passive("xm.cw", "capacitor", "d", "s")], {},
           bias_waves(d=4.5, g=3.0, s=0.0, b=0.0))
    fake_replays(monkeypatch, tmp_path, [run])
    assert stress.main(["one.sp"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "one: 1 devices, 0 well diodes, 2 junctions over 1.0 us"
    assert lines[1] == "one: 1 capacitors and resistors of the macro, left out none of the bench"
    assert lines[2] == "worst gate-source: xn 3.000 V at 0.000 us of one"
    junction = next(n for n, line in enumerate(lines) if line.startswith("junction_forward_v"))
    assert junction < lines.index("passive_max_v = 4.5000")


def test_command_fails_on_a_missing_probe(monkeypatch, tmp_path, capsys):
    nmos = Device("xn", "n", "m", "d", "g", "s", "b")
    run = ("one", [nmos], [], [Passive("xm.cw", "capacitor", "d", "s")], {},
           bias_waves(d=4.5, g=3.0, s=0.0, b=0.0))
    fake_replays(monkeypatch, tmp_path, [run])
    assert stress.main(["--peak", "viso", "one.sp"]) == 1
    assert "junction_forward_v" not in capsys.readouterr().out


def test_command_fails_on_a_passive_off_the_output(monkeypatch, tmp_path, capsys):
    nmos = Device("xn", "n", "m", "d", "g", "s", "b")
    run = ("one", [nmos], [], [Passive("xm.cw", "capacitor", "d", "nowhere")], {},
           bias_waves(d=4.5, g=3.0, s=0.0, b=0.0))
    fake_replays(monkeypatch, tmp_path, [run])
    assert stress.main(["one.sp"]) == 1
    assert "passive_max_v" not in capsys.readouterr().out


def test_command_fails_without_passives(monkeypatch, tmp_path, capsys):
    nmos = Device("xn", "n", "m", "d", "g", "s", "b")
    run = ("one", [nmos], [], [], {"top level": 3}, bias_waves(d=4.5, g=3.0, s=0.0, b=0.0))
    fake_replays(monkeypatch, tmp_path, [run])
    assert stress.main(["one.sp"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


# ---------------------------------------------------------------- block post step

BLOCK = os.path.join(os.path.dirname(__file__), "cases", "block.sp")


def block_folder(monkeypatch, tmp_path, first, second):
    """A block run: gates a and c of the two copies, with the bench device
    at a higher stress than either."""
    shutil.copy(BLOCK, tmp_path / "run.sp")
    names = ["time", "v(a)", "v(b)", "v(c)", "v(d)", "v(g)", "v(vpp)"]
    table = np.column_stack([TIME, first, flat(4.5), second, flat(4.5), flat(5.4), flat(4.5)])
    write_raw(tmp_path / "block.raw", names, table)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_block_figures_from_every_copy_and_not_the_bench(monkeypatch, tmp_path, capsys, order):
    gates = (RAMP, RAMP * 5.2 / 3.0)
    block_folder(monkeypatch, tmp_path, gates[order[0]], gates[order[1]])
    assert stress.main(["--block", "stage"]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert float(figures["vgs_max_v"]) == pytest.approx(5.2)
    assert float(figures["vds_max_v"]) == pytest.approx(4.5)
    worst = "xsecond.xn" if order == (0, 1) else "xfirst.xn"
    assert f"worst gate-source: {worst} 5.200 V at 1.000 us of stage" in out
    assert "stage: 2 devices, 0 well diodes" in out
    assert "stage: 2 capacitors and resistors of stage, left out none of the bench" in out
    assert not (tmp_path / "block.raw").exists()


def test_block_run_without_waveforms_fails(monkeypatch, tmp_path, capsys):
    block_folder(monkeypatch, tmp_path, RAMP, RAMP)
    os.remove(tmp_path / "block.raw")
    assert stress.main(["--block", "stage"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_block_missing_from_the_run_fails(monkeypatch, tmp_path, capsys):
    block_folder(monkeypatch, tmp_path, RAMP, RAMP)
    assert stress.main(["--block", "shifter_pos"]) == 1
    assert "vgs_max_v" not in capsys.readouterr().out


def test_block_outside_a_bench_run_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert stress.main(["--block", "stage"]) == 2


def test_block_and_decks_together_are_refused():
    with pytest.raises(SystemExit):
        stress.main(["--block", "stage", "bench/function.sp"])

