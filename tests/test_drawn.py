"""Drawn OTA replica tests"""

import pytest

from licpoly import drawn

PORTS = "vgip vgin vgqp vgqn xip xin xqp xqn bi bq vcm mode modeb trim0 trim1 trim2 vdd vss"


def extracted(body, section=1):
    """Wrap lines in an extracted section with the schematic's ports."""
    return f"* pole{section}, extracted\n.subckt pole{section} {PORTS}\n{body}\n.ends\n"


# A few devices and wires of OTA I as the extraction names them
BODY = """X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u
X1 cmi1 cmi1 xotai_cm1stack_a1 vdd sg13_lv_pmos w=0.5u l=1u
X2 cmi1 bi xotai_cm1tail_a vss sg13_lv_nmos w=1u l=4u
X3 xip cmi2 vss vss sg13_lv_nmos w=1u l=2u
X4 cmi2 cmi2 vss vss sg13_lv_nmos w=1u l=2u
X5 cmi2 xip cap_cmim l=7u w=7u
X6 xbankip_lead vgin vss sg13_lv_nmos w=1u l=0.5u
X7 xotaq_firstp cmq1 vdd vdd sg13_lv_pmos w=0.5u l=1u
Cw0 cmi1 xotai_firstp 1.5e-15
Cw1 xotai_cmsense1 xbankip_lead 2e-15
Cw2 xip vss 3e-14"""
SAMPLE = extracted(BODY)


@pytest.mark.parametrize("section", drawn.SECTIONS)
def test_gate_side_moves_to_cmg(section):
    print(f"cutting OTA I out of an extracted pole{section}")
    text, summary = drawn.cut(extracted(BODY, section), section)
    lines = text.splitlines()
    assert lines[0] == f".subckt ota_drawn{section} inp inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd vss"
    assert lines[-1] == f".ends ota_drawn{section}"
    assert "x0 firstp cmg1 vdd vdd sg13_lv_pmos w=0.5u l=1u" in lines
    assert "x1 cmo1 cmo1 cm1stack_a1 vdd sg13_lv_pmos w=0.5u l=1u" in lines
    assert "x2 cmo1 ibias cm1tail_a vss sg13_lv_nmos w=1u l=4u" in lines
    assert "x3 outp cmg2 vss vss sg13_lv_nmos w=1u l=2u" in lines
    assert "x4 cmo2 cmo2 vss vss sg13_lv_nmos w=1u l=2u" in lines
    assert "x5 cmg2 outp cap_cmim l=7u w=7u" in lines
    assert summary == f"section {section} replica: OTA I of the extracted pole{section}, 6 devices, 2 capacitors"


def test_other_blocks_stay_out():
    text, _ = drawn.cut(SAMPLE, 1)
    assert "xbankip" not in text and "xotaq" not in text and "cmq1" not in text
    assert "Cw1 cmsense1 vss 2e-15" in text.splitlines()
    assert "Cw0 cmo1 firstp 1.5e-15" in text.splitlines()

    # Keep wiring between the section's ports out, the replica has its own
    assert "Cw2" not in text


def schematic_parameters(section):
    """Return OTA I's parameters as spice/poleN.sp gives them."""
    _, lines = drawn.subckt_body((drawn.ROOT / f"spice/pole{section}.sp").read_text(), f"pole{section}")
    found = [line.split() for line in lines if line.split()[0] == "xotai"]
    return [word for word in found[0] if "=" in word]


@pytest.mark.parametrize("section", drawn.SECTIONS)
def test_schematic_section_wraps_ota(section):
    print(f"wrapping the schematic OTA of pole{section}")
    schematic = (f".subckt pole{section} {PORTS}\n"
                 "xotai vgip vgin xip xin cmi1 cmi1 cmi2 cmi2 bi vcm mode modeb vdd vss ota\n.ends\n")
    text, summary = drawn.cut(schematic, section)
    assert "schematic" in summary

    # Take OTA I's parameters from the section's own schematic
    wrapper = f"xota_drawn{section} inp inn outp outn cmo1 cmg1 cmo2 cmg2 ibias vcm mode modeb vdd vss ota"
    assert text.splitlines()[1] == " ".join([wrapper] + schematic_parameters(section))


def test_sections_differ_in_parameters():
    print("checking that the sections' OTAs take parameters of their own")
    assert len({tuple(schematic_parameters(section)) for section in drawn.SECTIONS}) == 3


def test_each_replica_comes_from_its_own_section():
    print("cutting the three replicas out of three extracted sections")
    netlist = "".join(extracted(BODY.replace("w=0.5u", f"w={section}.5u"), section) for section in drawn.SECTIONS)
    text, summaries = drawn.cut_all(netlist)
    for section in drawn.SECTIONS:
        body = drawn.subckt_body(text, f"ota_drawn{section}")[1]
        assert f"x0 firstp cmg1 vdd vdd sg13_lv_pmos w={section}.5u l=1u" in body
        assert all(f"w={other}.5u" not in " ".join(body) for other in drawn.SECTIONS if other != section)
    assert summaries == [f"section {section} replica: OTA I of the extracted pole{section}, 6 devices, 2 capacitors"
                         for section in drawn.SECTIONS]


@pytest.mark.parametrize("missing", drawn.SECTIONS)
def test_missing_section_fails(missing):
    print(f"cutting replicas from a netlist without pole{missing}")
    netlist = "".join(extracted(BODY, section) for section in drawn.SECTIONS if section != missing)
    with pytest.raises(drawn.DrawnError, match=f"pole{missing}"):
        drawn.cut_all(netlist)


def test_unknown_section_fails():
    with pytest.raises(drawn.DrawnError, match="no section 4"):
        drawn.cut(SAMPLE, 4)


@pytest.mark.parametrize("netlist", [
    "",
    f".subckt other {PORTS}\n.ends\n",
    extracted("R0 a b 1k"),
    extracted("X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u"),
    extracted("X0 xotai_firstp cmi1 vdd vdd sg13_lv_pmos w=0.5u l=1u\nCw0 xotai_firstp\n"),
])
def test_unusable_netlist_fails(netlist):
    with pytest.raises(drawn.DrawnError):
        drawn.cut(netlist, 1)


def test_device_reaching_another_block_fails():
    with pytest.raises(drawn.DrawnError, match="another block"):
        drawn.cut(extracted("X0 xotai_firstp xbankip_lead vdd vdd sg13_lv_pmos w=0.5u l=1u\nCw0 cmi1 vss 1e-15"), 1)
