"""Merging alike fingers of an extracted netlist"""

import re

import pytest

from filar import ngspice, ring

CASES = ngspice.ROOT / "tests" / "cases"


def instances(text):
    """Return each subcircuit's X lines by instance name."""
    found, scope = {}, None
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            scope = fields[1]
        elif fields and fields[0][0] in "xX":
            found[scope, fields[0]] = line
    return found


def test_alike_fingers_merge_and_near_ones_stay_apart():
    text, removed = ngspice.merge_alike((CASES / "merge_fingers.spice").read_text())
    lines = instances(text)
    print(f"{removed} instances merged")
    assert removed == 6

    # Merge three alike fingers into the first
    assert lines["pair", "X0"].endswith("pre_layout=0 m=3")
    assert ("pair", "X2") not in lines and ("pair", "X4") not in lines

    # Keep a finger with one other parameter, and one on another net
    assert "ad=0.255p" in lines["pair", "X3"] and " m=" not in lines["pair", "X3"]
    assert " m=" not in lines["pair", "X1"] and " m=" not in lines["pair", "X5"]

    # Add an m already there, across a continuation line
    assert lines["pair", "X6"].endswith("l=0.13u m=4")
    assert lines["pair", "X6"].count("m=") == 1
    assert ("pair", "X7") not in lines

    # Keep every MIM unit, whose subcircuit takes no m, and merge resistors
    assert ("pair", "X8") in lines and ("pair", "X9") in lines
    assert lines["pair", "X10"].endswith("m=2") and ("pair", "X11") not in lines

    # Merge only within one subcircuit
    assert lines["other", "X0"].endswith("m=3")
    assert "Cw0 out vss 1.5e-15" in text


def test_merged_netlist_is_a_netlist_of_the_same_subcircuits():
    original = (CASES / "merge_fingers.spice").read_text()
    text, _ = ngspice.merge_alike(original)
    assert ngspice.subckt_names(text) == ngspice.subckt_names(original) == {"pair", "other"}
    assert ngspice.merge_alike(text) == (text, 0)


def test_garbled_instance_fails():
    with pytest.raises(ValueError, match="garbled sg13_lv_nmos"):
        ngspice.merge_alike((CASES / "merge_garbled.spice").read_text())


def test_unreadable_m_fails():
    line = "X0 d g s b sg13_lv_nmos w=1u l=0.13u m=two\n"
    with pytest.raises(ValueError, match="m is no number"):
        ngspice.merge_alike(line + line)


def test_header_with_mismatch_keeps_every_instance(tmp_path):
    netlist = CASES / "merge_fingers.spice"
    plain = tmp_path / "plain.spice"
    plain.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt\n")
    sampled = tmp_path / "sampled.spice"
    sampled.write_text(".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch\n")

    print("a sampled header first, then a plain one")
    assert ring.merged_netlist(sampled, netlist, tmp_path) == netlist
    merged = ring.merged_netlist(plain, netlist, tmp_path)
    assert merged != netlist
    assert merged.read_text() == ngspice.merge_alike(netlist.read_text())[0]


def test_merged_fingers_draw_the_same_current(tmp_path):
    ngspice.kit_root()
    cells = tmp_path / "fingers.spice"
    original = (CASES / "merge_fingers.spice").read_text()
    merged = ngspice.merge_alike(original)[0].replace(".subckt other", ".subckt merged")
    merged = merged.replace(".ends other", ".ends merged")
    single = ".subckt single a vss\nX0 a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends single\n"
    cells.write_text(original + merged + single)
    run_dir = ngspice.prepare(tmp_path / "run", corner="tt", netlist=cells)

    # Bias each diode-connected group at 0.6 V
    deck = """* alike fingers merged and apart
.include header.spice
.include cells.spice
vapart apart 0 0.6
vmerged merged 0 0.6
vsingle single 0 0.6
xapart apart 0 other
xmerged merged 0 merged
xsingle single 0 single
.op
.control
set numdgt=12
run
print i(vapart) i(vmerged) i(vsingle)
.endc
.end
"""
    log = ngspice.run(deck, run_dir, name="fingers")
    currents = {name: float(value) for name, value in
                re.findall(r"^i\((\w+)\)\s*=\s*(\S+)", log, re.M)}
    print(f"currents {currents}")
    assert set(currents) == {"vapart", "vmerged", "vsingle"}
    assert currents["vsingle"] < -1e-6
    assert currents["vmerged"] == pytest.approx(currents["vapart"], rel=1e-6)
    assert currents["vmerged"] == pytest.approx(3 * currents["vsingle"], rel=1e-6)
