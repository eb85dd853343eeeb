import json
import re
from pathlib import Path

import pytest

from medrin.analysis import datasheet
from medrin.analysis.datasheet import DatasheetError

CASES = Path(__file__).with_name("cases") / "datasheet"
COLUMNS = "row,where,value,unit,netlist\n"
TEMPLATE = """# Synapse datasheet

{{run}}

{{figures}}

{{mismatch}}

{{rows}}

{{dc_plot}}

{{thd_plot}}

{{ac_plot}}
"""
RUN = ('command = "signoff run signoff/synapse.toml"\nsignoff = "1.6c"\nverdict = "OPEN"\ncommit = "0000000"\n'
       'uncommitted = false\nchanged_since_run = []\nnetlist = "schematic"\n')


@pytest.fixture(scope="module")
def limits():
    return datasheet.read_limits()


def write_values(folder, lines):
    path = folder / "values.csv"
    path.write_text(COLUMNS + "".join(f"{line}\n" for line in lines))
    return path


def row_figure(limits, path, name):
    found = datasheet.figures(limits, datasheet.read_values(path, limits))
    return next(figure for figure in found if figure.row.name == name)


def inputs(folder, lines, template=TEMPLATE):
    (folder / "synapse.in.md").write_text(template)
    (folder / "synapse_run.toml").write_text(RUN)
    return {"template": folder / "synapse.in.md", "values": write_values(folder, lines),
            "run": folder / "synapse_run.toml", "output": folder / "synapse.md"}


# COMMITTED DATASHEET
def test_committed_datasheet_is_what_its_generator_writes(tmp_path):
    output = tmp_path / "synapse.md"
    datasheet.write_datasheet(output=output)
    stale = "doc/synapse.md is stale: run python -m medrin.analysis.datasheet"
    assert output.read_text() == datasheet.OUTPUT.read_text(), stale


def test_datasheet_begins_with_its_one_comment_line():
    first, second = datasheet.OUTPUT.read_text().splitlines()[:2]
    assert first.startswith("<!-- ") and first.endswith(" -->") and "python -m medrin.analysis.datasheet" in first
    assert second == "# Synapse datasheet"


# WORST PER ROW
@pytest.mark.parametrize("row, unit, typ, slow, worst, where", [
    ("thd", "dB", -92.5, -87.5, -87.5, "slow_hot_low"),
    ("thd", "dB", -87.5, -92.5, -87.5, "typ"),
    ("dynamic_range", "dB", 71.5, 65.0, 65.0, "slow_hot_low"),
    ("dynamic_range", "dB", 65.0, 71.5, 65.0, "typ"),
])
def test_worst_is_greatest_for_a_max_row_and_least_for_a_min_row(tmp_path, limits, row, unit, typ, slow, worst,
                                                                    where):
    path = write_values(tmp_path, [f"{row},typ,{typ},{unit},schematic", f"{row},slow_hot_low,{slow},{unit},schematic"])
    figure = row_figure(limits, path, row)
    assert (figure.worst, figure.where) == (worst, where)


def test_offset_spread_and_thd_mismatch_samples_read_right(tmp_path, limits):
    path = write_values(tmp_path, [
        'offset,"typ, 3sigma of 40 samples",-1.5,% FS,schematic',
        'offset,"typ, 3sigma of 40 samples",1.8,% FS,schematic',
        'offset,"fast_hot_high, 3sigma of 40 samples",1.6,% FS,schematic',
        'offset,"fast_hot_high, 3sigma of 40 samples",-1.7,% FS,schematic',
        "thd_mismatch,typ sample 1,-92.0,dB,schematic",
        "thd_mismatch,typ sample 2,-85.5,dB,schematic",
        "thd_mismatch,typ sample 3,-90.0,dB,schematic",
    ])
    offset = row_figure(limits, path, "offset")
    assert [(spread.corner, spread.low, spread.high) for spread in offset.spreads] == [
        ("typ", -1.5, 1.8), ("fast_hot_high", -1.7, 1.6)]
    assert offset.cells["typ"] == "-1.500 to 1.800"
    assert offset.cells["slow_hot_high"] == "not measured"
    assert "fast_cold_low" not in offset.cells
    assert (offset.worst, offset.where) == (1.8, "typ, mean + 3 sigma")

    mismatch = row_figure(limits, path, "thd_mismatch")
    assert mismatch.samples == [datasheet.Samples("typ", 3, -85.5, 2, -90.0)]
    assert (mismatch.worst, mismatch.where) == (-85.5, "typ, sample 2")


def test_row_with_no_value_is_not_measured(tmp_path, limits):
    figure = row_figure(limits, write_values(tmp_path, ["thd,typ,-90,dB,schematic"]), "area")
    assert figure.worst is None
    assert "| area (stretch) | at most 10000 | um2 |" in datasheet.figures_table(limits, [figure])


# REFUSED INPUTS
@pytest.mark.parametrize("lines, message", [
    (None, "cannot read the signoff values"),
    (["thd,typ,0.5e-O3,dB,schematic"], "line 2: the value '0.5e-O3' is not a number"),
    (["gain,typ,1.0,,schematic"], "'gain' is not a row of the locked specification"),
    (["thd,nominal,-90,dB,schematic"], "corner 'nominal' is not one of the locked corners"),
])
def test_bad_values_fail_and_write_nothing(tmp_path, lines, message):
    paths = inputs(tmp_path, lines or [])
    if lines is None:
        paths["values"].unlink()
    before = sorted(tmp_path.iterdir())
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.write_datasheet(**paths)
    assert sorted(tmp_path.iterdir()) == before


@pytest.mark.parametrize("template, message", [
    (TEMPLATE.replace("{{rows}}", "{{bandwidth_plot}}"), "unknown placeholder {{bandwidth_plot}}"),
    (TEMPLATE.replace("{{figures}}", ""), "{{figures}} appears 0 times"),
    (TEMPLATE + "{{ run\n", "an unfilled placeholder"),
])
def test_unfilled_placeholder_fails_and_writes_nothing(tmp_path, template, message):
    paths = inputs(tmp_path, ["thd,typ,-90,dB,schematic"], template)
    with pytest.raises(DatasheetError, match=re.escape(message)):
        datasheet.write_datasheet(**paths)
    assert not paths["output"].exists()


def test_report_of_another_block_is_refused(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "other", "version": "1.6c", "verdict": "PASS"}))
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(DatasheetError, match="is for 'other', not the synapse"):
        datasheet.from_signoff(tmp_path, doc=doc)
    assert not list(doc.iterdir())


def test_run_without_raw_files_writes_nothing(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"name": "synapse", "version": "1.6c", "verdict": "OPEN"}))
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_bytes((CASES / "values.csv").read_bytes())
    doc = tmp_path / "doc"
    doc.mkdir()
    with pytest.raises(DatasheetError, match="has no spec/dc/typ/dc_grid.raw"):
        datasheet.from_signoff(tmp_path, doc=doc)
    assert not list(doc.iterdir())


# AGREEMENT WITH SIGNOFF
def signoff_rows():
    lines = (CASES / "table.md").read_text().splitlines()[2:]
    return [[cell.strip() for cell in line.strip().strip("|").split("|")] for line in lines]


def corner_of(where):
    return re.match(r"[a-z0-9_]+", where)[0]


def test_worst_values_match_the_signoff_table(limits):
    found = datasheet.figures(limits, datasheet.read_values(CASES / "values.csv", limits))
    table = signoff_rows()
    assert len(table) == len(found)
    for figure, (about, _, worst, unit, where, *_) in zip(found, table):
        assert about == (figure.row.about or figure.row.name)
        assert unit == figure.row.unit
        if not worst:
            assert figure.worst is None, figure.row.name
            continue
        assert figure.worst == pytest.approx(float(worst), rel=1e-4), figure.row.name
        assert corner_of(figure.where) == corner_of(where), figure.row.name


# PLOTS
@pytest.mark.parametrize("plot, missing", [
    (lambda folder: datasheet.dc_plot(folder), "spec/dc/typ/dc_grid.raw"),
    (lambda folder: datasheet.thd_plot(folder), "spec/thd/typ/thd.raw"),
    (lambda folder: datasheet.ac_plot(folder, ["typ", "slow_hot_low"]), "spec/ac/typ/ac_x.raw"),
])
def test_plots_refuse_a_missing_raw_file(tmp_path, plot, missing):
    with pytest.raises(DatasheetError, match=f"has no {re.escape(missing)}"):
        plot(tmp_path)
