import pytest

from dash_thermo.comparator_structure import StructureError, check, main, read_subckt

FIRST_STAGE = """\
XMRSTN fn clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMRSTP fp clk VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMCTN fn fp VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMCTP fp fn VDD VDD sg13_lv_pmos w=6u l=0.3u ng=2 m=1
XMINP fn vin sn VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
XMINN fp tap_in sp VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 m=1
XMEQ sp clk sn VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMSWN sn sw tail VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XMSWP sp sw tail VSS sg13_lv_nmos w=8u l=0.3u ng=2 m=1
XMTAIL tail clk VSS VSS sg13_lv_nmos w=0.85u l=1u ng=1 m=1
XRISO tap_in tap VSS rppd w=0.5e-6 l=2.6e-6 m=1 b=0
"""

OUTPUT_RESETS = """\
XMROP outp clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMRON outn clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
"""

# pMOS-steered second stage: latch pMOS at VDD, steering below, latch nMOS at VSS
NO_SECOND_TAIL = """\
XMSTN outp fn xn VDD sg13_lv_pmos w=12u l=0.2u ng=2 m=1
XMSTP outn fp xp VDD sg13_lv_pmos w=12u l=0.2u ng=2 m=1
XMLPP xn outn VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMLPN xp outp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XMLNP outp outn VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
XMLNN outn outp VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 m=1
"""

# the same with the latch nMOS on a common node fed by an nMOS on clk
NMOS_SECOND_TAIL = NO_SECOND_TAIL.replace("outn VSS VSS", "outn tl VSS").replace(
    "outp VSS VSS", "outp tl VSS") + "XMLT tl clk VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1\n"

# the textbook second stage: pMOS tail on clkb, nMOS intermediate devices on fn and fp
PMOS_SECOND_TAIL = """\
XMLT xt clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMLPP outp outn xt VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMLPN outn outp xt VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMLNP outp outn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMLNN outn outp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRP outp fn VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMRN outn fp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
"""


def netlist(body):
    return (".subckt comparator vin tap clk clkb outp outn VDD VSS\n" + body + ".ends\n"
            ".subckt other a b VDD VSS\nXM1 a clk VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n")


def test_second_stage_without_a_clocked_tail_fails():
    lines, missing = check(read_subckt(netlist(FIRST_STAGE + NO_SECOND_TAIL + OUTPUT_RESETS),
                                       "comparator"))
    assert missing == ["second"]
    assert any(line.startswith("first stage tail: XMTAIL") for line in lines)


@pytest.mark.parametrize("second", [NMOS_SECOND_TAIL, PMOS_SECOND_TAIL])
def test_a_clocked_tail_under_either_half_of_the_latch_passes(second):
    lines, missing = check(read_subckt(netlist(FIRST_STAGE + second + OUTPUT_RESETS),
                                       "comparator"))
    assert missing == []
    assert any(line.startswith("second stage tail: XMLT") for line in lines)


def test_first_stage_without_its_tail_fails():
    body = FIRST_STAGE.replace("XMTAIL tail clk", "XMTAIL tail VDD") + NMOS_SECOND_TAIL
    _, missing = check(read_subckt(netlist(body), "comparator"))
    assert missing == ["first"]


def test_a_clocked_device_feeding_one_output_is_no_tail():
    body = FIRST_STAGE + NO_SECOND_TAIL.replace("XMLNN outn outp VSS", "XMLNN outn outp tl") \
        + "XMLT tl clk VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
    _, missing = check(read_subckt(netlist(body), "comparator"))
    assert missing == ["second"]


def test_continuation_lines_are_joined():
    body = FIRST_STAGE + NMOS_SECOND_TAIL.replace(" w=1u l=0.13u ng=1 m=1\n", "\n+ w=1u l=0.13u\n")
    _, missing = check(read_subckt(netlist(body), "comparator"))
    assert missing == []


def test_a_missing_subcircuit_or_node_is_an_error():
    with pytest.raises(StructureError):
        read_subckt(netlist(FIRST_STAGE), "comparator_x")
    with pytest.raises(StructureError):
        check(read_subckt(netlist(FIRST_STAGE), "comparator"))


def test_an_unknown_device_is_an_error():
    with pytest.raises(StructureError):
        read_subckt(netlist(FIRST_STAGE + "XQ1 a b c npn13g2\n"), "comparator")


def test_main_fails_on_a_missing_file_and_on_a_missing_tail(tmp_path, capsys):
    assert main([str(tmp_path / "none.spice")]) == 1
    path = tmp_path / "comparator.spice"
    path.write_text(netlist(FIRST_STAGE + NO_SECOND_TAIL + OUTPUT_RESETS))
    assert main([str(path)]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == "double-tail: no"
    path.write_text(netlist(FIRST_STAGE + NMOS_SECOND_TAIL + OUTPUT_RESETS))
    assert main([str(path)]) == 0
