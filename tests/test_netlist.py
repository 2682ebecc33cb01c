# =============================================================================
# test_netlist.py  SPICE hierarchy reader
# =============================================================================

import os

import pytest

from wordline import netlist

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_flatten_names_and_nets():
    subcircuits, top = netlist.read(os.path.join(CASES, "hierarchy.sp"))
    devices = {d.name: d for d in netlist.flatten(subcircuits, top)}

    assert sorted(devices) == ["xtop.x1.xn", "xtop.x1.xp", "xtop.x2.xn", "xtop.x2.xp"]
    first_n = devices["xtop.x1.xn"]
    assert (first_n.kind, first_n.drain, first_n.gate, first_n.source, first_n.body) == \
        ("n", "xtop.mid", "input", "0", "0")
    second_p = devices["xtop.x2.xp"]
    assert (second_p.kind, second_p.drain, second_p.gate, second_p.source, second_p.body) == \
        ("p", "output", "xtop.mid", "supply", "supply")


def test_port_count_mismatch_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt two a b\nxn a b b b sky130_fd_pr__nfet_01v8\n.ends\n"
                    "x1 n1 n2 n3 two\n.end\n")
    subcircuits, top = netlist.read(str(deck))
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subcircuits, top)


def test_unterminated_subcircuit_fails(tmp_path):
    deck = tmp_path / "open.sp"
    deck.write_text("* open\n.subckt two a b\nxn a b b b sky130_fd_pr__nfet_01v8\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(deck))


def test_missing_file_fails(tmp_path):
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(tmp_path / "absent.sp"))


def test_expand_inlines_includes_and_replaces_root():
    lines = netlist.expand(os.path.join(CASES, "include", "top.sp"), root="/project",
                           skip_prefixes=("/kit",))
    text = "\n".join(lines)
    assert 'sim_args=["/project/build/rtl/model.vvp"]' in text
    assert "$ROOT" not in text
    assert ".subckt stage a b" in text
    assert "/kit/cells.spice" not in text
    assert not any(line.lower().startswith(".include") for line in lines)


def test_expand_missing_include_fails(tmp_path):
    deck = tmp_path / "top.sp"
    deck.write_text("title\n.include absent.sp\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.expand(str(deck))


def test_well_diodes_found_by_model_at_any_depth():
    subcircuits, top = netlist.read(os.path.join(CASES, "junctions.sp"))
    diodes = {d.name: d for d in netlist.well_diodes(subcircuits, top)}

    assert sorted(diodes) == ["x1", "xstage.xdpw", "xwells.xdsub"]
    assert (diodes["xstage.xdpw"].kind, diodes["xstage.xdpw"].anode,
            diodes["xstage.xdpw"].cathode) == ("pw2dn", "pwell", "supply")
    assert (diodes["xwells.xdsub"].kind, diodes["xwells.xdsub"].anode,
            diodes["xwells.xdsub"].cathode) == ("ps2dn", "0", "supply")
    assert (diodes["x1"].anode, diodes["x1"].cathode) == ("pwell", "supply")


def test_flat_devices_beside_subcircuits():
    subcircuits, top = netlist.read(os.path.join(CASES, "junctions.sp"))
    devices = {d.name: d for d in netlist.flatten(subcircuits, top)}

    assert sorted(devices) == ["x0", "xstage.xn", "xstage.xp"]
    assert (devices["x0"].drain, devices["x0"].source, devices["x0"].body) == ("b", "0", "0")


def test_diode_with_wrong_node_count_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\nx1 a b c sky130_fd_pr__model__parasitic__diode_pw2dn area=1p\n.end\n")
    subcircuits, top = netlist.read(str(deck))
    with pytest.raises(netlist.NetlistError):
        netlist.well_diodes(subcircuits, top)


def test_passives_of_the_kit_and_plain_spice():
    subcircuits, top = netlist.read(os.path.join(CASES, "passives.sp"))
    kept, left_out = netlist.passives(subcircuits, top, ("row_load",))
    found = {p.name: (p.kind, p.plus, p.minus) for p in kept}

    assert found == {
        "xbias.xru": ("res_xhigh_po", "vpp", "vmid"),
        "xbias.xcu": ("cap_mim_m3_1", "vpp", "vmid"),
        "xbias.cdpw": ("capacitor", "vpp", "0"),
        "xbias.rtie": ("resistor", "vmid", "xbias.tap"),
    }
    assert left_out == {"top level": 2, "row_load": 2}


def test_passives_leave_nothing_out_without_bench_models():
    subcircuits, top = netlist.read(os.path.join(CASES, "passives.sp"))
    kept, left_out = netlist.passives(subcircuits, top)
    assert len(kept) == 6
    assert left_out == {"top level": 2}


def test_element_line_without_a_value_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt two a b\ncload a b\n.ends\n.end\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(str(deck))


def test_kit_capacitor_with_one_node_fails(tmp_path):
    deck = tmp_path / "bad.sp"
    deck.write_text("* bad\n.subckt one a\nxc a sky130_fd_pr__cap_mim_m3_1 w=30 l=30\n.ends\n"
                    "x1 n1 one\n.end\n")
    subcircuits, top = netlist.read(str(deck))
    with pytest.raises(netlist.NetlistError):
        netlist.passives(subcircuits, top)


def test_devices_of_one_block():
    subcircuits, top = netlist.read(os.path.join(CASES, "junctions.sp"))
    assert [d.name for d in netlist.flatten(subcircuits, top, "stage")] == \
        ["xstage.xn", "xstage.xp"]
    assert [d.name for d in netlist.well_diodes(subcircuits, top, "stage")] == ["xstage.xdpw"]


def test_passives_of_one_block_leave_the_bench_out():
    subcircuits, top = netlist.read(os.path.join(CASES, "passives.sp"))
    kept, left_out = netlist.passives(subcircuits, top, ("row_load",), "divider")
    assert sorted(p.name for p in kept) == ["xbias.cdpw", "xbias.rtie", "xbias.xcu", "xbias.xru"]
    assert left_out == {}


@pytest.mark.parametrize("block", ["absent", "wells"])
def test_block_missing_from_the_deck_fails(tmp_path, block):
    deck = tmp_path / "run.sp"
    deck.write_text("* run\n.subckt wells a\nxd a 0 sky130_fd_pr__model__parasitic__diode_ps2dn\n"
                    ".ends\nx0 b a 0 0 sky130_fd_pr__nfet_g5v0d10v5\n.end\n")
    subcircuits, top = netlist.read(str(deck))
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(subcircuits, top, block)

