import functools

import pytest

import medrin as m
from medrin.analysis import corners, spread, study

MIRRORS = """.subckt mirror_a D1 D2 D3 VSS
XM1_1 D1 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4
XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4
XM3_1 D3 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4
.ends mirror_a
.subckt mirror_b D1 D2 VSS
XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=2u l=2u ng=4
.ends mirror_b
"""


@pytest.fixture(scope="module")
def cell():
    return m.synapse()


# BRANCH SCALING
def test_only_the_named_branches_of_the_named_mirror_widen():
    lines = spread.scaled_branches(MIRRORS, "mirror_a", (2, 3), 1.15).splitlines()
    assert lines[1].endswith("w=2u l=2u ng=4")
    assert lines[2] == "XM2_1 D2 D1 VSS VSS sg13_hv_nmos w=2.3u l=2u ng=4"
    assert lines[3] == "XM3_1 D3 D1 VSS VSS sg13_hv_nmos w=2.3u l=2u ng=4"
    assert lines[6].endswith("w=2u l=2u ng=4")


@pytest.mark.parametrize("name, branches, message", [
    ("mirror_c", (2,), "mirror_c has no unit of branch 2"),
    ("mirror_b", (4,), "mirror_b has no unit of branch 4"),
])
def test_missing_branch_fails(name, branches, message):
    with pytest.raises(study.StudyError, match=message):
        spread.scaled_branches(MIRRORS, name, branches, 1.1)


def test_unit_without_a_width_fails():
    with pytest.raises(study.StudyError, match="XM2_1 gives no width in um"):
        spread.scaled_branches(MIRRORS.replace("w=2u l=2u ng=4\n.ends mirror_b", "l=2u ng=4\n.ends mirror_b"),
                               "mirror_b", (2,), 1.1)


def test_case_of_a_part_the_synapse_lacks_fails(cell, monkeypatch):
    monkeypatch.setitem(spread.SPREAD_CASES, "booster tails", ("XNONE", (2, 3)))
    with pytest.raises(study.StudyError, match="the synapse has no XNONE for the booster tails"):
        spread.spread_edit(cell, "booster tails", 1.1)


# MARGIN LOST
@pytest.mark.parametrize("nominal, moved, lost", [
    ((30.0, 20.0, 1), 25.0, 0.5),
    ((30.0, 20.0, 1), 32.0, 0.0),
    ((0.4, 1.0, -1), 0.6, 1 / 3),
    ((0.4, 1.0, -1), 0.3, 0.0),
    ((0.259, 0.2, 1), 0.199, 60 / 59),
])
def test_margin_lost_in_both_senses(nominal, moved, lost):
    assert spread.margin_lost(nominal, (moved, nominal[1], nominal[2])) == pytest.approx(lost)


@pytest.mark.parametrize("nominal", [(20.0, 20.0, 1), (19.9, 20.0, 1), (1.0, 1.0, -1), (float("nan"), 1.0, -1)])
def test_figure_without_margin_fails(nominal):
    with pytest.raises(study.StudyError, match="has no margin to its limit"):
        spread.margin_lost(nominal, nominal)


# WORST END
def point(margin, vbc=0.2):
    names = ("MPV1", "MPR1", "MPN1", "MTP", "MTN", "MOP", "MON", "MCP", "MCN")
    return {"margins": {name: margin for name in names},
            "quad": {"A": {"vbc": vbc, "vce": 0.43}}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_table_takes_the_end_that_loses_most(cell, monkeypatch, order):
    # The nominal at 30 MHz, then each case's low and high end in the order given: one loses 5 MHz, the other 1.
    ends = [(25.0, 0.40), (29.0, 0.30)]
    results = [point(0.5), (30.0, 0.37)]
    for _ in spread.SPREAD_CASES:
        for index in order:
            results += [point(0.5), ends[index]]
    monkeypatch.setattr(study, "parallel", lambda jobs, workers: results)
    spreads = {case: 0.1 for case in spread.SPREAD_CASES}
    rows = spread.spread_table(cell, 1, spreads, names=["typ"]).splitlines()
    bandwidth = [row for row in rows if row.startswith("| booster tails | 10.00% | bandwidth")]
    end = "low" if order == (0, 1) else "high"
    assert bandwidth == [f"| booster tails | 10.00% | bandwidth, MHz | 30.000 | 25.000 | 20 | 50.0% | typ, {end} |"]
    peaking = [row for row in rows if row.startswith("| booster tails | 10.00% | peaking")]
    assert peaking == [f"| booster tails | 10.00% | peaking, dB | 0.370 | 0.400 | 1 | 4.8% | typ, {end} |"]
    assert rows[-1] == "The other 40 figures of the cases lose less than 1% of their margin."


# SECOND METHOD
def tail_sources(text, current):
    """Both booster tails carry current more through an ideal source beside the tail device."""
    extra = f"IEXTRAP TP VSS {current:g}\nIEXTRAN TN VSS {current:g}\n"
    return text.replace(".ends synapse\n", extra + ".ends synapse\n")


@pytest.mark.parametrize("factor", [0.85, 1.15])
def test_wider_tails_match_an_ideal_tail_current(cell, factor, kit_present):
    # The spread widens the tail units, which moves their current by about the factor. An ideal source beside each
    # tail moves it by exactly that, and the x bandwidth at slow_hot_low must agree, on the same side of nominal.
    corner = corners.locked()["slow_hot_low"]
    nominal, _ = study.bandwidth(cell, corner)
    widened, _ = study.bandwidth(cell, corner, edit=spread.spread_edit(cell, "booster tails", factor))
    current = (factor - 1) * cell["booster"]["i_tail"]
    sourced, _ = study.bandwidth(cell, corner, edit=functools.partial(tail_sources, current=current))
    assert widened == pytest.approx(sourced, rel=0.005)
    assert (widened - nominal) * (factor - 1) > 0


# SPREADS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spread_of_a_case_is_its_widest_branch(cell, monkeypatch, order):
    # Each mirror's samples are its output ratios; the two booster tails get unequal spreads in the order given.
    tails = [[1.0, 1.0], [1.1, 0.98], [0.9, 1.02]]
    tails = [[sample[index] for index in order] for sample in tails]
    bias = [[1.0, 1.0, 1.0], [1.01, 1.02, 1.03], [0.99, 0.98, 0.97]]
    seeds = len(tails)
    monkeypatch.setattr(spread.mirror_ratios, "SEEDS", range(1, seeds + 1))
    monkeypatch.setattr(study, "operating_point", lambda cell, corner: {"voltage": {}})
    monkeypatch.setattr(study, "parallel", lambda jobs, workers: bias + tails)
    monkeypatch.setattr(spread.mirror_ratios, "ratios", lambda mirror, currents, figures: figures)
    found = spread.three_sigma(cell, 1)
    assert found["booster tails"] == pytest.approx(3 * 0.1)
    assert found["VB1 source"] == pytest.approx(3 * 0.01)
    assert found["collector reference"] == pytest.approx(3 * 0.02)
    assert found["booster bias"] == pytest.approx(3 * 0.03)
