"""Tests of layout/fingers.py."""

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases", "fingers")
FINGERS = os.path.join(ROOT, "layout", "fingers.py")


def run(merged, schematic, tmp_path):
    out = tmp_path / "core.ext.spice"
    out.write_text("* a stale netlist from an earlier run\n")
    done = subprocess.run([sys.executable, FINGERS, os.path.join(CASES, merged), os.path.join(CASES, schematic),
                           str(out)], capture_output=True, text=True)
    return done, (out.read_text() if out.exists() else None)


def subckts(text):
    """name -> its lines between .subckt and .ends, the .subckt line first."""
    found, name = {}, None
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0] == ".subckt":
            name = tok[1]
            found[name] = [line]
        elif tok and tok[0] == ".ends":
            name = None
        elif name:
            found[name].append(line)
    return found


def line_of(lines, name):
    hits = [line.split() for line in lines if line.split()[0] == name]
    assert len(hits) == 1, (name, lines)
    return hits[0]


def test_names_follow_the_schematic(tmp_path):
    done, text = run("ok.merged.spice", "core.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    cells = subckts(text)
    assert set(cells) == {"tcore", "tcore_xgm", "tcore_xsw", "tcore_xload"}
    top = cells["tcore"]
    assert top[0].split()[2:] == ["VDD", "VSS", "RF", "VBG", "LOGP", "LOGN", "OUTP", "OUTN"]   # schematic's order
    # the schematic's instance names, the same nets as the schematic's instances
    assert line_of(top, "xgm") == ["xgm", "RF", "G", "TAIL", "VBG", "VSS", "tcore_xgm"]
    assert line_of(top, "xsw") == ["xsw", "OUTP", "OUTN", "LOGP", "LOGN", "TAIL", "VSS", "tcore_xsw"]
    # the loads' bodies sit on the substrate in the layout: VSS becomes a port of the wrapper
    assert line_of(top, "xload") == ["xload", "VDD", "OUTP", "OUTN", "VSS", "tcore_xload"]
    assert "* body of xload.xr_lp: VSS in the layout (the schematic ties it to its own end, VDD)" in text
    # fingers merged, junction areas dropped; the swapped switch written in the schematic's order
    assert line_of(cells["tcore_xgm"], "XM_GM") == ["XM_GM", "TAIL", "G", "VSS", "VSS", "sg13_lv_nmos",
                                                    "w=40u", "ng=10", "l=0.26u"]
    assert line_of(cells["tcore_xsw"], "XM_SWP")[:6] == ["XM_SWP", "OUTP", "LOGP", "TAIL", "VSS", "sg13_lv_nmos"]
    # two rppd segments (one written the other way round) are one load of their summed width
    assert line_of(cells["tcore_xload"], "XR_LP") == ["XR_LP", "VDD", "OUTP", "VSS", "rppd", "l=3.84u", "w=4u"]
    assert line_of(cells["tcore_xload"], "XR_LN")[1:3] == ["VDD", "OUTN"]
    assert line_of(cells["tcore_xload"], "XC_X")[1:4] == ["OUTP", "OUTN", "cap_cmim"]
    # the header counts the dummies; with every terminal on the ports they are left out of the simulation
    assert "dummies at the top level under Magic's names: 2 (X3 sg13_lv_nmos, X10 rppd)" in text
    assert ("dummies left out of the simulation, every terminal on the cell's ports: "
            "X3 sg13_lv_nmos VSS VSS VSS VSS, X10 rppd VDD VDD VSS") in text
    assert not [line for line in top if line.split()[0] in ("X3", "X10")]
    # the wiring stays at the top level; the floating piece's capacitor and the 0 fF one are left out
    assert [line.split()[0] for line in top if line.startswith("C")] == ["C0", "C1", "C3"]
    assert "left out: 2 capacitors of 0 fF or to pieces that no device or port touches, 0.15 fF in all" in text
    assert not any(line.split()[0] in ("X1", "X9") for c in cells.values() for line in c[1:])


def check_stops(done, text, *words):
    assert done.returncode == 1
    assert text is None, "a stopped run must leave no netlist"
    for word in words:
        assert word in done.stderr, done.stderr


def test_missing_device_stops(tmp_path):
    done, text = run("missing.merged.spice", "core.spice", tmp_path)
    check_stops(done, text, "schematic xload.xc_x", "no extracted device connects these nets")


def test_two_extracted_for_one_schematic_device_stops(tmp_path):
    done, text = run("ambiguous.merged.spice", "core.spice", tmp_path)
    check_stops(done, text, "schematic xsw.xm_swp", "not unique, 2 extracted devices match", "X1 ", "X12 ")


def test_one_extracted_for_two_schematic_devices_stops(tmp_path):
    done, text = run("ok.merged.spice", "twice.spice", tmp_path)
    check_stops(done, text, "extracted X11", "not unique, 2 schematic devices match", "xload.xc_x1", "xload.xc_x2")


def test_extra_device_that_is_no_dummy_stops(tmp_path):
    done, text = run("extra.merged.spice", "core.spice", tmp_path)
    check_stops(done, text, "extracted X10", "no schematic device connects these nets")


def test_a_device_of_the_wrong_size_stops(tmp_path):
    done, text = run("long_load.merged.spice", "core.spice", tmp_path)
    check_stops(done, text, "xload.xr_lp", "l = 3.84 um in the schematic, 38.4 um drawn")


def test_an_isolated_well_is_carried_onto_the_extracted_nets(tmp_path):
    done, text = run("follower.merged.spice", "follower.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    top = subckts(text)["tsf"]
    assert top[0].split()[2:] == ["IN", "OUT", "VBN", "VDD", "VSS"]
    assert line_of(top, "XD_ISO") == ["XD_ISO", "OUT", "VDD", "VSS", "isolbox", "l=10u", "w=10u"]
    assert line_of(top, "XM_SF")[1:5] == ["VDD", "a_n3_n5_", "OUT", "OUT"]
    assert "* carried from the schematic, as Magic extracts no device for an isolated p-well: xd_iso" in text


def test_pmos_bleeder_with_an_inner_net(tmp_path):
    done, text = run("pmos.merged.spice", "pmos.spice", tmp_path)
    assert done.returncode == 0, done.stderr
    cells = subckts(text)
    bleed = cells["tcore_xbl"]
    # the leaf's ports, then its inner gate net, which the wiring capacitor at the top level reaches
    assert bleed[0].split()[2:] == ["TAIL", "VBP", "VDD", "VSS", "vbpf"]
    assert line_of(cells["tcore"], "xbl") == ["xbl", "TAIL", "VBP", "VDD", "VSS", "m_bl_a_n40_200_", "tcore_xbl"]
    assert line_of(bleed, "XM_BL") == ["XM_BL", "TAIL", "vbpf", "VDD", "VDD", "sg13_lv_pmos", "w=12u", "ng=3", "l=0.5u"]
    assert line_of(bleed, "XR_F")[1:5] == ["VBP", "vbpf", "VSS", "rppd"]
    assert line_of(bleed, "XC_D")[1:4] == ["vbpf", "VDD", "cap_cmim"]
    assert line_of(cells["tcore"], "C5")[1:3] == ["m_bl_a_n40_200_", "VSS"]
    assert "dummies at the top level under Magic's names: 3" in text
    assert "X13 sg13_lv_pmos VDD VDD VDD VDD" in text.split(".subckt")[0]      # listed in the header, not simulated


@pytest.mark.parametrize("args", [[], ["only-one-argument"]])
def test_usage(args):
    done = subprocess.run([sys.executable, FINGERS] + args, capture_output=True, text=True)
    assert done.returncode == 1
