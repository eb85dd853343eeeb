import math

import gdstk
import pytest

from medrin.layout_checks import margins


@pytest.fixture(scope="module")
def deck():
    return margins.read_deck()


@pytest.fixture(autouse=True)
def needs_kit(kit_present):
    pass


@pytest.fixture(autouse=True)
def no_rings(monkeypatch):
    """The cells drawn here have made-up names and no rings."""
    monkeypatch.setattr(margins, "cell_rings", lambda name: ())


def draw(path, name, shapes):
    """A GDS file with one top cell of (layer, datatype, x1, y1, x2, y2) rectangles in um."""
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for layer, datatype, *corners in shapes:
        cell.add(gdstk.rectangle(corners[:2], corners[2:], layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def configure(tmp_path, cells, text=None):
    path = tmp_path / "signoff.toml"
    listed = ", ".join(f'"{cell}"' for cell in cells)
    path.write_text(text if text is not None else
                    f'[library]\ncells = [{listed}]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    return path


def rows(deck, path, name="cell"):
    found, faults = margins.measure_cell(name, path, deck)
    return {row.rule: row for row in found}, faults


# LU.B
def tie(deck):
    activ, psd = deck.layer("activ_drw"), deck.layer("psd_drw")
    return [(*activ, 0, 0, 1, 1), (*psd, -0.2, -0.2, 1.2, 1.2)]


def nplus(deck, x1, y1, x2, y2):
    return (*deck.layer("activ_drw"), x1, y1, x2, y2)


@pytest.mark.parametrize("end, passes", [(20.9, True), (21.1, False)])
def test_latchup_limit(tmp_path, deck, end, passes):
    path = draw(tmp_path / "cell.gds", "cell", tie(deck) + [nplus(deck, 10, 0, end, 1)])
    row = rows(deck, path)[0]["LU.b"]
    assert row.measured == pytest.approx(end - 1, abs=0.005)
    assert (row.margin >= 0) == passes


def test_latchup_matches_hand_figure(tmp_path, deck):
    path = draw(tmp_path / "cell.gds", "cell", tie(deck) + [nplus(deck, 5, 4, 8, 7)])
    row = rows(deck, path)[0]["LU.b"]
    assert row.measured == pytest.approx(math.hypot(8 - 1, 7 - 1), abs=0.02)
    assert row.place == pytest.approx((8, 7), abs=0.02)


def test_latchup_finds_the_worst_point_between_corners(tmp_path, deck):
    activ, psd = deck.layer("activ_drw"), deck.layer("psd_drw")
    far_tie = [(*activ, 21, 0, 22, 1), (*psd, 20.8, -0.2, 22.2, 1.2)]
    path = draw(tmp_path / "cell.gds", "cell", tie(deck) + far_tie + [nplus(deck, 2, 0, 20, 1)])
    row = rows(deck, path)[0]["LU.b"]
    assert row.measured == pytest.approx(10, abs=0.005)
    assert row.place[0] == pytest.approx(11, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_latchup_picks_the_farther_area(tmp_path, deck, order):
    areas = [nplus(deck, 4, 0, 6, 1), nplus(deck, 0, 10, 1, 13)][::order]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", tie(deck) + areas))[0]["LU.b"]
    assert row.measured == pytest.approx(12, abs=0.005)


def test_no_nplus_passes(tmp_path, deck):
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", tie(deck)))[0]["LU.b"]
    assert row.margin is None and "no N+" in row.note


def test_nplus_in_a_well_needs_no_tie(tmp_path, deck):
    shapes = [nplus(deck, 0, 0, 2, 2), (*deck.layer("nwell_drw"), -1, -1, 3, 3)]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", shapes))[0]["LU.b"]
    assert row.margin is None and "no N+" in row.note


def test_nplus_without_tie_fails(tmp_path, deck, capsys):
    draw(tmp_path / "cell.gds", "cell", [nplus(deck, 0, 0, 2, 2)])
    assert margins.main([str(configure(tmp_path, ["cell"]))]) == 1
    assert "cell LU.b: N+ Activ outside an n-well" in capsys.readouterr().err


# WIDE-METAL SPACING
RULES = {rule.name: rule for rule in margins.SPACING_RULES}


def pair(deck, rule, width, run, space):
    """A wide line, and a narrow line beside it over a parallel run, space away."""
    layer = deck.layer(RULES[rule].layer)
    return [(*layer, 0, 0, run + 4, width), (*layer, 2, width + space, run + 2, width + space + 0.2)]


def limits(deck, rule):
    key = RULES[rule].key
    return deck.value(key), deck.value(f"{key}_w"), deck.value(f"{key}_cr")


@pytest.mark.parametrize("rule", RULES)
@pytest.mark.parametrize("case", ["width", "run", "space"])
@pytest.mark.parametrize("side", [-1, 1])
def test_spacing_edges(tmp_path, deck, rule, case, side):
    required, width, run = limits(deck, rule)
    sizes = {"width": (width + side * 0.01, run + 1, required - 0.01),
             "run": (width + 0.1, run + side * 0.01, required - 0.01),
             "space": (width + 0.1, run + 1, required + side * 0.01)}[case]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", pair(deck, rule, *sizes)))[0][rule]
    if case != "space" and side < 0:
        assert row.margin is None
    else:
        assert row.margin == pytest.approx(sizes[2] - required, abs=1e-6)


def test_spacing_matches_hand_figure(tmp_path, deck):
    metal2 = deck.layer("metal2_drw")
    shapes = [(*metal2, 0, 0, 20, 1), (*metal2, 2, 1.7, 15, 1.9)]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", shapes))[0]["M2.e"]
    assert row.measured == pytest.approx(1.7 - 1, abs=0.02)
    assert row.margin == pytest.approx(0.7 - 0.24, abs=0.02)
    assert 2 <= row.place[0] <= 15 and row.place[1] == pytest.approx(1.35, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_picks_the_nearer_neighbour(tmp_path, deck, order):
    metal3 = deck.layer("metal3_drw")
    neighbours = [(*metal3, 1, 1.5, 9, 1.7), (*metal3, 1, -0.5, 9, -0.3)][::order]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", [(*metal3, 0, 0, 10, 1)] + neighbours))[0]["M3.e"]
    assert row.measured == pytest.approx(0.3, abs=1e-6)


def test_one_shape_is_not_its_own_neighbour(tmp_path, deck):
    metal1 = deck.layer("metal1_drw")
    notch = [(*metal1, 0, 0, 10, 1), (*metal1, 0, 1, 0.2, 1.3), (*metal1, 0, 1.3, 10, 1.5)]
    row = rows(deck, draw(tmp_path / "cell.gds", "cell", notch))[0]["M1.e"]
    assert row.margin is None


# FAULTS
def test_run_passes_and_skips_a_cell_without_layout(tmp_path, deck, capsys):
    draw(tmp_path / "cell.gds", "cell", tie(deck) + [nplus(deck, 2, 0, 3, 1)])
    text = (f'[library]\ncells = ["cell", "later"]\nlayout = "{tmp_path}/{{cell}}.gds"\n'
            '[[cell]]\nname = "later"\nlayout = ""\n')
    assert margins.main([str(configure(tmp_path, [], text))]) == 0
    assert "later" in capsys.readouterr().out.splitlines()[-1]


@pytest.mark.parametrize("fault", ["missing", "garbled", "wrong top cell", "not toml", "layer map"])
def test_what_cannot_be_measured_fails(tmp_path, deck, capsys, fault):
    draw(tmp_path / "cell.gds", "cell", tie(deck) + [nplus(deck, 2, 0, 3, 1)])
    configuration = configure(tmp_path, ["cell"])
    options = [str(configuration)]
    if fault == "missing":
        (tmp_path / "cell.gds").unlink()
    elif fault == "garbled":
        (tmp_path / "cell.gds").write_bytes(b"\x00\x06\x00\x02garbled" * 40)
    elif fault == "wrong top cell":
        draw(tmp_path / "cell.gds", "other", tie(deck))
    elif fault == "not toml":
        configuration.write_text("[library\ncells = cell\n")
    else:
        folder = tmp_path / "deck"
        folder.mkdir()
        layers = (deck.folder / margins.LAYER_MAP).read_text().splitlines()
        (folder / margins.LAYER_MAP).write_text("\n".join(line for line in layers if "psd_drw =" not in line))
        (folder / margins.RULE_VALUES).write_text((deck.folder / margins.RULE_VALUES).read_text())
        options += ["--deck", str(folder)]
    assert margins.main(options) == 1
    error = capsys.readouterr().err
    assert error.startswith("margins: ")
    if fault != "not toml":
        assert "cell" in error and "LU.b" in error
