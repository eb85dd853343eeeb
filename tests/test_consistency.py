import pytest

import medrin as m
from medrin.cells import configuration, multiplier, views
from medrin.analysis.consistency import ConsistencyError, differences, flatten
from medrin.cells.names import from_name

from conftest import ROOT

# PRIMITIVES AND GLUE AS THE SYNAPSE LAYOUT PLACES THEM
PRIMITIVES = (
    ("XBIAS", "hv_pmos_mirror_r2_6_2_1_f2", "IBIAS VB1 REF NB VDD"),
    ("XQUAD", "hbt_quad_nx88", "C1 WP XP C2 WN XN VSS"),
    ("XWPAIR", "hbt_pair_nx8", "VB1 VB1 WP VB1 VB1 WN VSS"),
    ("XRREF", "rppd_array_r2_w0p5_l46p25", "REF RD VSS"),
    ("XTAILS", "hv_nmos_mirror_r5_1_1_f4_w2", "NB TP TN VSS"),
    ("XRZ", "rppd_array_r2_2_w0p5_l37p5", "ZP VSS ZN VSS VSS"),
    ("XCC", "cmim_array_r2_2_s11p5", "GP ZP GN ZN VSS"),
)
UNIT = "npn13G2 Nx=1 le=0.9u we=0.07u"
SHUNT = (("QS1_", "VB1 VB1 S1"), ("QS2_", "S1 S1 S2"), ("QS3_", "S2 S2 VSS"))
GLUE = [
    "XQR1 RD RD VSS VSS " + UNIT,
    "XQR2 RD RD VSS VSS " + UNIT,
    "XMIP DP REF TP VSS sg13_hv_nmos w=8u l=1u",
    "XMFP GP C1 TP VSS sg13_hv_nmos w=8u l=1u",
    "XMLP DP DP VDD VDD sg13_hv_pmos w=2u l=1u",
    "XMOP GP DP VDD VDD sg13_hv_pmos w=2u l=1u",
    "XMIN DN REF TN VSS sg13_hv_nmos w=8u l=1u",
    "XMFN GN C2 TN VSS sg13_hv_nmos w=8u l=1u",
    "XMLN DN DN VDD VDD sg13_hv_pmos w=2u l=1u",
    "XMON GN DN VDD VDD sg13_hv_pmos w=2u l=1u",
    "XMCP IOUTP GP C1 VSS sg13_hv_nmos w=20u l=0.45u ng=4",
    "XMCN IOUTN GN C2 VSS sg13_hv_nmos w=20u l=0.45u ng=4",
] + [f"X{prefix}{n} {nets} VSS {UNIT}" for prefix, nets in SHUNT for n in range(1, 9)]


@pytest.fixture(scope="module")
def drawn():
    """The synapse as the listed cells and the glue devices, the cells' subcircuits as signoff signs them off."""
    listed = configuration.library_cells(ROOT / "signoff" / "synapse.toml")
    assert all(name in listed for _, name, _ in PRIMITIVES)
    lines = [views.schematic(from_name(name)) for _, name, _ in PRIMITIVES]
    lines += [f".subckt synapse {' '.join(multiplier.PORTS)}"]
    lines += [f"{instance} {nets} {name}" for instance, name, nets in PRIMITIVES] + GLUE
    lines += [".ends synapse", ""]
    return flatten("\n".join(lines), "synapse")


@pytest.fixture(scope="module")
def text():
    return multiplier.netlist(m.synapse())


def edited(text, old, new):
    assert text.count(old) >= 1
    return text.replace(old, new, 1)


# THE SYNAPSE AS DRAWN
def test_synapse_is_its_primitives_and_glue(text, drawn):
    assert differences(flatten(text, "synapse"), drawn) == []
    assert len(drawn) == 432


# PLANTED COPIES
def test_changed_finger_width_names_the_device(text, drawn):
    copy = edited(text,
                  "XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4",
                  "XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=4u l=2u ng=4")
    assert differences(flatten(copy, "synapse"), drawn) == [
        "xtails.xm2_1: finger width um 1, length um 2, fingers 4, not finger width um 0.5, length um 2, fingers 4"]


def test_changed_finger_count_names_the_device(text, drawn):
    copy = edited(text, "XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4",
                  "XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=1u l=2u ng=2")
    assert differences(flatten(copy, "synapse"), drawn) == [
        "xtails.xm2_1: finger width um 0.5, length um 2, fingers 2, not finger width um 0.5, length um 2, fingers 4"]


def test_device_on_a_wrong_net_names_the_device(text, drawn):
    copy = edited(text, "XMIP DP REF TP", "XMIP DN REF TP")
    assert differences(flatten(copy, "synapse"), drawn) == ["xmip: nets dn ref tp vss, not dp ref tp vss"]


def test_single_finger_mirror_of_the_old_netlist_fails(text, drawn):
    copy = edited(text, "XTAILS NB TP TN VSS hv_nmos_mirror_r5_1_1_f4_w2",
                  "XMNB NB NB VSS VSS sg13_hv_nmos w=10u l=2u\nXMTP TP NB VSS VSS sg13_hv_nmos w=2u l=2u\n"
                  "XMTN TN NB VSS VSS sg13_hv_nmos w=2u l=2u")
    faults = differences(flatten(copy, "synapse"), drawn)
    assert "xtails.xm1_1: missing, expected a sg13_hv_nmos" in faults
    assert "xmnb: a sg13_hv_nmos that nothing lists" in faults


# INPUTS THAT CANNOT BE READ
@pytest.mark.parametrize("netlist, message", [
    (".subckt top a\nXM1 a a 0 0 sg13_hv_nmos w=1u\n.ends top\n", "needs w and l"),
    (".subckt top a\nXM1 a a 0 0 sg13_hv_nmos w=1u l=1u ng=1.5\n.ends top\n", "not a whole finger count"),
    (".subckt top a\nXM1 a a 0 0 sg13_hv_nmos w=wide l=1u\n.ends top\n", "w = 'wide' is not a number"),
    (".subckt top a\nR1 a 0\n.ends top\n", "unparsed element line"),
    (".subckt top a\nR1 a 0 ten\n.ends top\n", "'ten' is not a value"),
    (".subckt top a\nXA a inner\n.ends top\n.subckt inner b\nXB b inner\n.ends inner\n", "instantiates itself"),
    (".subckt top a\nXA a 0 inner\n.ends top\n.subckt inner b\nR1 b 0 1k\n.ends inner\n", "connects 2 pins"),
    (".subckt top a\n", "ends inside a .subckt"),
    (".subckt other a\nR1 a 0 1k\n.ends other\n", "no subcircuit top"),
    (".subckt top a\n.ends top\n", "holds no device"),
])
def test_netlist_that_cannot_be_read_fails(netlist, message):
    with pytest.raises(ConsistencyError, match=message):
        flatten(netlist, "top")


def test_device_written_twice_fails():
    with pytest.raises(ConsistencyError, match="line 3: r1 is written twice"):
        flatten(".subckt top a\nR1 a 0 1k\nR1 a 0 2k\n.ends top\n", "top")


def test_model_change_is_named():
    mine = flatten(".subckt top a\nXM1 a a 0 0 sg13_hv_pmos w=1u l=1u\n.ends top\n", "top")
    theirs = flatten(".subckt top a\nXM1 a a 0 0 sg13_hv_nmos w=1u l=1u\n.ends top\n", "top")
    assert differences(mine, theirs) == ["xm1: model sg13_hv_pmos, not sg13_hv_nmos"]
