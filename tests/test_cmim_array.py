import subprocess

import klayout.db as db
import pytest

import medrin as m
from medrin import kit
from medrin.__main__ import from_name, main
from medrin.analysis import study
from medrin.cells import capacitor_array, capacitor_layout
from medrin.layout_checks import capacitor_matching
from medrin.layout_checks.matching import METHOD_GAP, net_of, spice_number
from medrin.layout_checks.network import ReportError, solve

# KIT VALUES
# techParams: cmim_caspec 1.5m F/m2 and cmim_cpspec 40p F/m, that is 1.5 fF/um2 and 0.04 fF/um
AREA_FF = 1.5
PERIMETER_FF = 0.04

DAMPING = dict(ratio=(2, 2), side=11.5)
NAME = "cmim_array_r2_2_s11p5"


@pytest.fixture(scope="module")
def damping(tmp_path_factory):
    """The damping pair built, with Magic's extraction of it beside it."""
    folder = tmp_path_factory.mktemp("cmim")
    cell = m.cmim_array(**DAMPING)
    gds, spice = m.build(cell, folder)
    configuration = folder / "lib.toml"
    configuration.write_text(f'kind = "analog"\nkit = "ihp-sg13g2"\n\n[library]\ncells = ["{NAME}"]\n'
                             f'layout = "{folder}/{{cell}}.gds"\nschematic = "{folder}/{{cell}}.spice"\n\n'
                             f'[[cell]]\nname = "{NAME}"\nports = "T1 B1 T2 B2 VSS"\nparasitics = "rc"\n')
    run = subprocess.run(["signoff", "extract", str(configuration), NAME], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    return cell, gds, spice, folder / "build" / "extracted"


# PARAMETERS
def test_damping_pair_builds(damping):
    cell, gds, spice, _ = damping
    assert cell.name == NAME
    assert cell.ports == ["T1", "B1", "T2", "B2", "VSS"]
    assert cell.pattern == "AB/BA"
    assert gds.exists() and spice.read_text().count(" cap_cmim w=11.5u l=11.5u") == 4


@pytest.mark.parametrize("ratio", [(), [], 0, "22", (0,), (2, 0), (2, -2), (2, 1.5), (True, 2), (2.0,), (1, 1)])
def test_bad_ratio_fails(ratio):
    with pytest.raises(ValueError, match="^ratio"):
        m.cmim_array(ratio, 11.5)


@pytest.mark.parametrize("side", [1.14, 0, -11.5, float("nan"), float("inf"), "11.5", True, 75.005, 11.502])
def test_bad_side_fails(side):
    with pytest.raises(ValueError, match="^side"):
        m.cmim_array((2, 2), side)


def test_side_messages_name_the_kit_limits():
    with pytest.raises(ValueError, match="under the kit's cap_cmim minimum"):
        m.cmim_array((2, 2), 1.14)
    with pytest.raises(ValueError, match="over the kit's cap_cmim maximum of 75 um"):
        m.cmim_array((2, 2), 75.005)
    with pytest.raises(ValueError, match="not on the 5 nm grid"):
        m.cmim_array((2, 2), 11.502)


@pytest.mark.parametrize("side", [1.145, 75])
def test_sides_at_the_kit_limits_pass(side):
    assert m.cmim_array((2, 2), side).side == side


@pytest.mark.parametrize("dummies", [-1, 1.0, True, "1"])
def test_bad_dummies_fail(dummies):
    with pytest.raises(ValueError, match="^dummies"):
        m.cmim_array((2, 2), 11.5, dummies=dummies)


@pytest.mark.parametrize("pattern, message", [("AB/AB", "not common-centroid"), ("AB/BC", "C names no branch"),
                                              ("AA/BA", "branch A has 3 units"), ("", "rows of branch letters"),
                                              ("AB/B", "same number of units"), ("ab/ba", "names no branch"),
                                              ("AABB", "not common-centroid")])
def test_bad_pattern_fails(pattern, message):
    with pytest.raises(ValueError, match=f"^pattern.*{message}"):
        m.cmim_array((2, 2), 11.5, pattern=pattern)


@pytest.mark.parametrize("name", [NAME, "cmim_array_r2_2_s11p5_d2", "cmim_array_r2_2_s11p5_d0_BA_AB",
                                  "cmim_array_r4_4_s20_BABA_ABAB", "cmim_array_r1_2_s7p25", "cmim_array_r3_s5"])
def test_names_round_trip(name):
    assert from_name(name).name == name


def test_name_with_the_default_dummies_spelled_out_fails():
    with pytest.raises(ValueError, match="would be built as"):
        from_name("cmim_array_r2_2_s11p5_d1")


def test_default_grids_are_centred():
    for ratio, pattern in (((2, 2), "AB/BA"), ((4, 4), "ABAB/BABA"), ((1, 2), "BAB"), ((2, 2, 4), "CABC/CBAC")):
        cell = m.cmim_array(ratio, 11.5)
        assert cell.pattern == pattern
        assert capacitor_array.centroid_offsets(cell.grid, len(ratio)) == [(0.0, 0.0)] * len(ratio)


# NETLIST
def test_netlist_joins_each_branch_in_parallel():
    lines = capacitor_array.netlist(m.cmim_array(**DAMPING)).splitlines()
    assert lines[0].startswith(f"* {NAME}: ")
    assert "written by medrin.cells.capacitor_array from the cell's parameters" in lines[0]
    assert lines[1:] == [f".subckt {NAME} T1 B1 T2 B2 VSS",
                         "XC1_1 T1 B1 cap_cmim w=11.5u l=11.5u",
                         "XC1_2 T1 B1 cap_cmim w=11.5u l=11.5u",
                         "XC2_1 T2 B2 cap_cmim w=11.5u l=11.5u",
                         "XC2_2 T2 B2 cap_cmim w=11.5u l=11.5u",
                         f".ends {NAME}"]


# LAYOUT
def full_stack(gds):
    """Every metal from Metal1 to TopMetal1 with its vias, joined into nets named by the port labels."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    metals = [kit.METAL1, kit.METAL2, kit.METAL3, kit.METAL4, kit.METAL5, kit.TOPMETAL1]
    vias = [kit.VIA1, kit.VIA2, kit.VIA3, kit.VIA4, kit.TOPVIA1]
    regions = [netlist.make_layer(layout.layer(*layer), f"{layer[0]}_{layer[1]}") for layer in metals + vias]
    for region in regions:
        netlist.connect(region)
    for n in range(len(vias)):
        netlist.connect(regions[n], regions[len(metals) + n])
        netlist.connect(regions[len(metals) + n], regions[n + 1])
    for label, metal in ((kit.METAL1_LABEL, 0), (kit.METAL5_LABEL, 4), (kit.TOPMETAL1_LABEL, 5)):
        netlist.connect(regions[metal], netlist.make_text_layer(layout.layer(*label), f"{label[0]}_{label[1]}"))
    netlist.extract_netlist()
    return layout, top, netlist, regions


def test_units_dummies_and_ring(damping):
    cell, gds, _, _ = damping
    layout, top, netlist, regions = full_stack(gds)

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.find_layer(*layer))).merged()

    mims = list(region(kit.MIM).each())
    assert len(mims) == 16

    # The real units' plates carry their ports, and each dummy has both plates on VSS.
    found = {}
    for polygon in mims:
        centre = polygon.bbox().center()
        nets = tuple(netlist.probe_net(regions[index], centre) for index in (5, 4))
        names = tuple(net.name for net in nets)
        found.setdefault(names, []).append(centre.to_dtype(layout.dbu))
    assert {names: len(places) for names, places in found.items()} == {
        ("T1", "B1"): 2, ("T2", "B2"): 2, ("VSS", "VSS"): 12}

    # A over B in the left core column and B over A in the right, so both centroids meet in the middle.
    a = sorted(found[("T1", "B1")], key=lambda point: point.x)
    b = sorted(found[("T2", "B2")], key=lambda point: point.x)
    assert a[0].y > a[1].y and b[0].y < b[1].y
    assert a[0] + (a[1] - a[0]) * 0.5 == b[0] + (b[1] - b[0]) * 0.5

    ring = region(kit.ACTIV)
    loop = next(ring.each())
    assert ring.count() == 1 and loop.holes() == 1
    hole = db.Region(db.Polygon(list(loop.each_point_hull()))) - ring
    assert (region(kit.MIM) - hole).is_empty()

    labels = {}
    for label_layer in (kit.TOPMETAL1_LABEL, kit.METAL5_LABEL, kit.METAL1_LABEL):
        for text in db.Texts(top.begin_shapes_rec(layout.find_layer(*label_layer))).each():
            labels[text.string] = label_layer
    assert labels == {"T1": kit.TOPMETAL1_LABEL, "T2": kit.TOPMETAL1_LABEL, "B1": kit.METAL5_LABEL,
                      "B2": kit.METAL5_LABEL, "VSS": kit.METAL1_LABEL}


@pytest.mark.parametrize("ratio, side, dummies, pattern", [((4, 4), 11.5, 1, None), ((1, 2), 11.5, 1, None),
                                                          ((2, 2), 11.5, 2, None), ((2, 2, 4), 6, 1, None),
                                                          ((3, 3, 3), 8, 1, "ABC/BCA/CAB"), ((2, 2), 11.5, 0, None)])
def test_every_unit_on_its_plates(tmp_path, ratio, side, dummies, pattern):
    cell = m.cmim_array(ratio, side, dummies, pattern)
    gds, _ = m.build(cell, tmp_path)
    layout, top, netlist, regions = full_stack(gds)
    counted = {}
    for polygon in db.Region(top.begin_shapes_rec(layout.find_layer(*kit.MIM))).merged().each():
        centre = polygon.bbox().center()
        names = tuple(netlist.probe_net(regions[index], centre).name for index in (5, 4))
        counted[names] = counted.get(names, 0) + 1
    expected = {cell.plates(branch): count for branch, count in enumerate(ratio)}
    places = (cell.rows + 2 * dummies) * (cell.columns + 2 * dummies)
    if dummies:
        expected[("VSS", "VSS")] = places - sum(ratio)
    assert counted == expected


def test_side_under_the_drawn_minimum_fails():
    with pytest.raises(ValueError, match="^side 4.995 um is under the 5 um"):
        capacitor_layout.draw(m.cmim_array((2, 2), 4.995))


# UNIT CAPACITANCE
def test_unit_capacitance_against_hand_figure_and_ngspice(kit_present):
    # Hand: 11.5 um * 11.5 um * 1.5 fF/um2 + 4 * 11.5 um * 0.04 fF/um = 198.375 fF + 1.84 fF = 200.215 fF
    hand = 11.5 * 11.5 * AREA_FF + 4 * 11.5 * PERIMETER_FF
    assert hand == pytest.approx(200.215)
    assert capacitor_array.unit_farads(11.5) * 1e15 == pytest.approx(hand, rel=1e-9)

    models = kit.root() / "libs.tech" / "ngspice" / "models"
    deck = "\n".join([
        "* one cap_cmim of 11.5 um at 27 C", f".lib {models}/cornerCAP.lib cap_typ", ".temp 27",
        "XC top 0 cap_cmim w=11.5u l=11.5u", "VT top 0 dc 0 ac 1",
        ".control", "ac lin 1 1meg 1meg", "let unit = abs(i(vt)) / (2 * pi * 1e6)", "print unit", ".endc", ".end", ""])
    figures = study.run(deck, "cmim_unit")

    # The model's 55 mohm series resistance moves the current at 1 MHz by far less than 1 ppm.
    assert figures["unit"] * 1e15 == pytest.approx(hand, rel=1e-4)


# MATCHING TABLE
def test_matching_table_of_the_damping_pair(damping):
    cell, gds, _, extracted = damping
    text, faults = capacitor_matching.capacitor_table([cell], str(gds.parent / "{cell}.gds"), extracted)
    assert faults == []
    rows = [line.strip("| ").split(" | ") for line in text.splitlines() if line.startswith(f"| {NAME} |")]
    assert [row[1:6] for row in rows] == [["A", "T1 B1", "2", "+0.000", "+0.000"],
                                          ["B", "T2 B2", "2", "+0.000", "+0.000"]]
    assert all(float(value) > 0 for row in rows for value in row[6:])
    assert "units AB/BA inside 1 ring of dummies, 200.2 fF a unit" in text


def magic_route(netlist, net):
    """Mean drop from the port to the unit terminals of one plate net over the net's current, every unit drawing
    1 A, from Magic's RC extraction."""
    lines = [line.split() for line in netlist.read_text().splitlines() if line[:1] in "XR"]
    port = ("port",)

    def node(name):
        return port if name == net else name

    wires = [(node(a), node(b), spice_number(ohm)) for kind, a, b, ohm in (line[:4] for line in lines)
             if kind[0] == "R" and net_of(a) == net_of(b) == net]
    terminals = [node(word) for line in lines if line[0][0] == "X" for word in line[1:3] if net_of(word) == net]
    voltages = solve(wires, {terminal: float(terminals.count(terminal)) for terminal in set(terminals)})
    return sum(float(voltages[terminal]) for terminal in terminals) / len(terminals) / len(terminals)


def test_plate_routes_agree_with_magic(damping):
    cell, gds, _, extracted = damping
    routes = capacitor_matching.branch_routes(cell, str(gds))
    netlist = extracted / f"{NAME}.spice"
    for branch, (_, _, top, bottom) in enumerate(routes):
        top_net, bottom_net = cell.plates(branch)
        assert top == pytest.approx(magic_route(netlist, top_net), rel=METHOD_GAP)
        assert bottom == pytest.approx(magic_route(netlist, bottom_net), rel=METHOD_GAP)


def figures(top=(10e-15, 10e-15), bottom=(12e-15, 12e-15), offsets=((0.0, 0.0), (0.0, 0.0))):
    return [capacitor_matching.Branch(2, offset, 1.6, 7.2, t, b) for offset, t, b in zip(offsets, top, bottom)]


@pytest.mark.parametrize("offset, faulty", [((1.1e-6, 0.0), True), ((0.0, -1.1e-6), True), ((0.9e-6, 0.0), False)])
def test_centroid_past_the_tolerance_is_a_fault(offset, faulty):
    cell = m.cmim_array(**DAMPING)
    faults = capacitor_matching.wiring_faults(cell, figures(offsets=(offset, (0.0, 0.0))))
    assert bool(faults) == faulty
    if faulty:
        assert faults[0].startswith(f"{NAME} T1 B1: the centroid of branch A")


@pytest.mark.parametrize("plate", ["top", "bottom"])
@pytest.mark.parametrize("larger", [0, 1])
def test_wiring_spread_past_the_limit_is_a_fault_naming_the_worst(plate, larger):
    cell = m.cmim_array(**DAMPING)
    branch = capacitor_array.branch_farads(cell, 0)
    values = [10e-15, 10e-15]
    values[larger] += 1.01 * capacitor_matching.WIRING_SPREAD * branch
    faults = capacitor_matching.wiring_faults(cell, figures(**{plate: tuple(values)}))
    index = 0 if plate == "top" else 1
    most, least = cell.plates(larger)[index], cell.plates(1 - larger)[index]
    assert len(faults) == 1 and f"the {plate} plate wiring of {most} is" in faults[0]
    assert f"and that of {least} " in faults[0]


def test_wiring_spread_inside_the_limit_passes():
    cell = m.cmim_array(**DAMPING)
    branch = capacitor_array.branch_farads(cell, 0)
    inside = 10e-15 + 0.99 * capacitor_matching.WIRING_SPREAD * branch
    assert capacitor_matching.wiring_faults(cell, figures(top=(10e-15, inside), bottom=(inside, 10e-15))) == []


def test_net_missing_from_the_extraction_is_a_fault(damping, tmp_path):
    cell, gds, _, extracted = damping
    lines = (extracted / f"{NAME}.spice").read_text().splitlines()
    kept = [line for line in lines if line.startswith(".") or "T2" not in [node.split("__")[0]
                                                                          for node in line.split()[1:3]]]
    assert len(kept) < len(lines)
    (tmp_path / f"{NAME}.spice").write_text("\n".join(kept) + "\n")
    _, faults = capacitor_matching.capacitor_table([cell], str(gds.parent / "{cell}.gds"), tmp_path)
    assert any(fault.startswith(f"{NAME} T2: no wiring capacitance on T2") for fault in faults)
    assert any(fault.startswith(f"{NAME} T2 B2: 0 cap_cmim between T2 and B2") for fault in faults)


def test_missing_extraction_fails(damping, tmp_path):
    cell, gds, _, _ = damping
    with pytest.raises(ReportError, match="cannot read the extracted netlist"):
        capacitor_matching.capacitor_table([cell], str(gds.parent / "{cell}.gds"), tmp_path)


@pytest.mark.parametrize("line", ["C0 T1 B1 two", "Q0 T1 B1 VSS npn", "X0 T1 B1 rppd w=1u l=1u", "C0 T1"])
def test_garbled_extraction_fails(tmp_path, line):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt cell T1 B1 VSS\nX1 T1 B1 cap_cmim l=11.5u w=11.5u\n{line}\n.ends cell\n")
    with pytest.raises(ReportError, match="cannot read"):
        capacitor_matching.magic_plates(netlist)


def test_extraction_without_units_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell T1 B1 VSS\nC0 T1 VSS 1f\n.ends cell\n")
    with pytest.raises(ReportError, match="no cap_cmim"):
        capacitor_matching.magic_plates(netlist)


def test_coupling_counts_on_both_nets():
    totals = capacitor_matching.net_wiring([("T1__a", "B1", 1e-15), ("T1", "VSS", 2e-15), ("B1__b", "B1__c", 4e-15)])
    assert totals == pytest.approx({"T1": 3e-15, "B1": 5e-15, "VSS": 2e-15})


def test_matching_command_prints_the_table(damping, capsys):
    cell, gds, _, extracted = damping
    configuration = gds.parent / "lib.toml"
    assert main(["matching", str(configuration), str(extracted), cell.name]) == 0
    assert f"| {NAME} | A | T1 B1 | 2 | +0.000 | +0.000 |" in capsys.readouterr().out
