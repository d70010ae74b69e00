"""Drawn OTA replica tests"""

import pytest

from licpoly import drawn

PORTS = "vgip vgin vgqp vgqn xip xin xqp xqn bi bq vcm mode modeb trim0 trim1 trim2 vdd vss"


def extracted(body):
    """Wrap lines in an extracted pole1 with the schematic's ports."""
    return f"* pole1, extracted\n.subckt pole1 {PORTS}\n{body}\n.ends\n"


# A few devices and wires of OTA I as the extraction names them
SAMPLE = extracted("""X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u
X1 cmi1 cmi1 xotai_cm1stack_a1 vdd sg13_lv_pmos w=0.5u l=1u
X2 cmi1 bi xotai_cm1tail_a vss sg13_lv_nmos w=1u l=4u
X3 xip cmi2 vss vss sg13_lv_nmos w=1u l=2u
X4 cmi2 cmi2 vss vss sg13_lv_nmos w=1u l=2u
X5 cmi2 xip cap_cmim l=7u w=7u
X6 xbankip_lead vgin vss sg13_lv_nmos w=1u l=0.5u
X7 xotaq_firstp cmq1 vdd vdd sg13_lv_pmos w=0.5u l=1u
Cw0 cmi1 xotai_firstp 1.5e-15
Cw1 xotai_cmsense1 xbankip_lead 2e-15
Cw2 xip vss 3e-14""")


def test_gate_side_moves_to_cmg():
    text, summary = drawn.cut(SAMPLE)
    lines = text.splitlines()
    assert lines[0] == ".subckt ota_drawn inp inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd vss"
    assert "x0 firstp cmg1 vdd vdd sg13_lv_pmos w=0.5u l=1u" in lines
    assert "x1 cmo1 cmo1 cm1stack_a1 vdd sg13_lv_pmos w=0.5u l=1u" in lines
    assert "x2 cmo1 ibias cm1tail_a vss sg13_lv_nmos w=1u l=4u" in lines
    assert "x3 outp cmg2 vss vss sg13_lv_nmos w=1u l=2u" in lines
    assert "x4 cmo2 cmo2 vss vss sg13_lv_nmos w=1u l=2u" in lines
    assert "x5 cmg2 outp cap_cmim l=7u w=7u" in lines
    assert summary.endswith("6 devices, 2 capacitors")


def test_other_blocks_stay_out():
    text, _ = drawn.cut(SAMPLE)
    assert "xbankip" not in text and "xotaq" not in text and "cmq1" not in text
    assert "Cw1 cmsense1 vss 2e-15" in text.splitlines()
    assert "Cw0 cmo1 firstp 1.5e-15" in text.splitlines()

    # Keep wiring between the section's ports out, the replica has its own
    assert "Cw2" not in text


def test_schematic_section_wraps_ota():
    schematic = (f".subckt pole1 {PORTS}\n"
                 "xotai vgip vgin xip xin cmi1 cmi1 cmi2 cmi2 bi vcm mode modeb vdd vss ota\n.ends\n")
    text, summary = drawn.cut(schematic)
    assert "schematic" in summary

    # Take OTA I's parameters from spice/pole1.sp
    _, lines = drawn.subckt_body((drawn.ROOT / "spice/pole1.sp").read_text(), "pole1")
    found = [line.split() for line in lines if line.split()[0] == "xotai"]
    parameters = [word for word in found[0] if "=" in word]
    wrapper = "xota_drawn inp inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd vss ota"
    assert text.splitlines()[1] == " ".join([wrapper] + parameters)


@pytest.mark.parametrize("netlist", [
    "",
    f".subckt other {PORTS}\n.ends\n",
    extracted("R0 a b 1k"),
    extracted("X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u"),
    extracted("X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u\nCw0 xotai_firstp\n"),
])
def test_unusable_netlist_fails(netlist):
    with pytest.raises(drawn.DrawnError):
        drawn.cut(netlist)


def test_device_reaching_another_block_fails():
    with pytest.raises(drawn.DrawnError, match="another block"):
        drawn.cut(extracted("X0 xotai_firstp xbankip_lead vdd vdd sg13_lv_pmos w=0.5u l=1u\nCw0 cmi1 vss 1e-15"))
