# ------------------------------------------------------------------------------
# test_headroom.py  device listing and reading of the headroom bench
# ------------------------------------------------------------------------------

import pathlib

import pytest

from rxamp import headroom

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def listed():
    return headroom.devices(headroom.subcircuits((CASES / "headroom_netlist.sp").read_text()))


def test_every_mos_below_the_top_is_listed():
    assert sorted(listed()) == [("xdut.xcore.x131", "sg13_lv_nmos"),
                                ("xdut.xcore.xleaf.xm1", "sg13_lv_nmos"),
                                ("xdut.xcore.xload", "sg13_lv_pmos"),
                                ("xdut.xcore.xmd1p_1", "sg13_lv_nmos"),
                                ("xdut.xcore.xr1p_1", "sg13_lv_nmos"),
                                ("xdut.xcore.xtail", "sg13_lv_nmos"),
                                ("xdut.xother.xoutside", "sg13_lv_nmos")]


def triode_paths():
    return headroom.triodes(headroom.subcircuits((CASES / "headroom_netlist.sp").read_text()))


def excused(case="headroom_netlist.sp"):
    return headroom.by_nets(headroom.subcircuits((CASES / case).read_text()))


def test_mr_and_the_lower_md_unit_are_excused_by_their_nets():
    assert triode_paths() == {"xdut.xcore.xr1p_1", "xdut.xcore.x131"}
    assert headroom.by_design("xdut.xcore.x131", excused()) == headroom.TRIODE_REASON
    assert headroom.by_design("xdut.xcore.xr1p_1", excused()) == headroom.TRIODE_REASON


def test_md_diode_tail_and_a_device_outside_the_core_are_judged():
    for path in ("xdut.xcore.xmd1p_1", "xdut.xcore.xtail", "xdut.xother.xoutside"):
        assert headroom.by_design(path, excused()) is None


def test_a_name_alone_excuses_no_md_or_mr():
    assert headroom.by_design("xdut.xcore.xr1p_1") is None
    assert headroom.by_design("xdut.xcore.xmd1p_2") is None


def chain_paths():
    return headroom.chains(headroom.subcircuits((CASES / "headroom_chains.sp").read_text()))


def test_lower_units_of_chains_are_excused_in_every_block():
    # diode and PMOS chains in the bias block, and a copy chain in the core with
    # its lower unit's drain and source swapped
    assert chain_paths() == {"xdut.xbias.xdn_2", "xdut.xbias.xp_2", "xdut.xcore.x78"}
    assert excused("headroom_chains.sp") == {path: headroom.CHAIN_REASON for path in chain_paths()}


def test_upper_units_cascodes_and_shared_nodes_are_judged():
    for path in ("xdut.xbias.xdn_1", "xdut.xcore.x77", "xdut.xbias.xp_1", "xdut.xbias.xcas", "xdut.xbias.xsink",
                 "xdut.xbias.xtap_1", "xdut.xbias.xtap_2", "xdut.xbias.xpar_1", "xdut.xbias.xpar_2"):
        assert headroom.by_design(path, excused("headroom_chains.sp")) is None


def test_a_name_alone_excuses_no_chain_unit():
    assert headroom.by_design("xdut.xbias.xdn_2") is None


def test_product_netlist_has_the_two_chains_of_the_untrimmed_current():
    text = "".join((CASES.parent.parent / "circuits" / f"{cell}.sp").read_text()
                   for cell in ("bias", "input_coupling", "gain_core", "output_buffer", "rxamp"))
    assert headroom.chains(headroom.subcircuits(text)) == {"xdut.xbias.xdbn_2", "xdut.xbias.xdbn_4",
                                                          "xdut.xcore.xfixn_2", "xdut.xcore.xfixn_4"}


def test_mos_with_too_few_terminals_fails():
    text = ".subckt gain_core a b\nxm a vrg1p sg13_lv_nmos w=1u\n.ends\n.subckt rxamp a b\nxcore a b gain_core\n.ends\n"
    with pytest.raises(headroom.HeadroomError):
        headroom.triodes(headroom.subcircuits(text))


def test_buffer_sinks_are_judged_and_its_settle_switches_are_not():
    assert headroom.by_design("xdut.xbuffer.xsinkp") is None
    assert headroom.by_design("xdut.xbuffer.xsnp")
    assert headroom.by_design("xdut.xbuffer.xspn")


def test_settle_switches_are_excused_and_the_level_drivers_sinks_are_judged():
    for path in ("xdut.xinput.xsnp", "xdut.xinput.xspn", "xdut.xcore.xsn2p", "xdut.xcore.xsp2n"):
        assert headroom.by_design(path) == "settle switch, off after the window"
    for path in ("xdut.xbias.xcmdrv.xsnk", "xdut.xbias.xcbdrv.xsnk", "xdut.xbias.xsense", "xdut.xcore.xsrc1p"):
        assert headroom.by_design(path) is None


def test_margin_uses_magnitudes_for_pmos():
    text = "\n".join([
        "@n.xdut.xcore.xload.nsg13_lv_pmos[vds] = -0.500",
        "@n.xdut.xcore.xload.nsg13_lv_pmos[vdss] = -0.200",
        "@n.xdut.xcore.xload.nsg13_lv_pmos[ids] = -1e-05",
        "@n.xdut.xcore.xtail.nsg13_lv_nmos[vds] = 0.120",
        "@n.xdut.xcore.xtail.nsg13_lv_nmos[vdss] = 0.150",
        "@n.xdut.xcore.xtail.nsg13_lv_nmos[ids] = 2e-05",
    ])
    table = headroom.parse(text, [("xdut.xcore.xload", "sg13_lv_pmos"), ("xdut.xcore.xtail", "sg13_lv_nmos")])
    margins = {path: margin for path, margin, *_ in table}
    assert margins["xdut.xcore.xload"] == pytest.approx(0.300)
    assert margins["xdut.xcore.xtail"] == pytest.approx(-0.030)


def test_missing_device_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.parse("@n.xdut.xcore.xtail.nsg13_lv_nmos[vds] = 0.1", [("xdut.xcore.xtail", "sg13_lv_nmos")])


def test_garbled_value_fails():
    text = "@n.xdut.xcore.xtail.nsg13_lv_nmos[vds] = nonsense"
    with pytest.raises(headroom.HeadroomError):
        headroom.parse(text, [("xdut.xcore.xtail", "sg13_lv_nmos")])


def test_missing_top_fails():
    with pytest.raises(headroom.HeadroomError):
        headroom.devices(headroom.subcircuits(".subckt other a\n.ends\n"))


# ------------------------------------------------------------------------------
# Codes
# ------------------------------------------------------------------------------

def test_deck_sets_the_trim_pins_of_its_code():
    text = headroom.deck("header.spice", "cells.spice", [("xdut.xcore.xtail", "sg13_lv_nmos")], 10)
    assert "vtrim3 trim3 0 {vdd * 1}" in text and "vtrim2 trim2 0 {vdd * 0}" in text
    assert "vtrim1 trim1 0 {vdd * 1}" in text and "vtrim0 trim0 0 {vdd * 0}" in text


def test_deck_refuses_a_code_out_of_range():
    with pytest.raises(headroom.HeadroomError):
        headroom.deck("header.spice", "cells.spice", [], 16)


def test_top_code_is_judged_only_at_the_slow_corner():
    assert headroom.codes_to_judge("ss_1v08_m20c", 10) == [10, 15]
    assert headroom.codes_to_judge("ss_1v08_m20c", 15) == [15]
    assert headroom.codes_to_judge("tt_1v20_27c", 10) == [10]
