import re

import pytest

from medrin import __main__ as cli
from medrin.__main__ import from_name, main
from medrin.cells.configuration import cell_layouts


@pytest.fixture
def builds(monkeypatch):
    """Record each cell the cells command would build, and build none."""
    names = []

    def build(cell, folder):
        names.append(cell.name)
        return folder / f"{cell.name}.gds", folder / f"{cell.name}.spice"

    monkeypatch.setattr(cli, "build", build)
    return names


@pytest.mark.parametrize("name", ["hbt_pair_nx2", "hbt_quad_nx16", "hbt_quad_nx4_d2"])
def test_names_round_trip(name):
    assert from_name(name).name == name


@pytest.mark.parametrize("name", ["hbt_quad", "mos_mirror_nx2", "hbt_quad_nx2_d1", "hbt_quad_nx3"])
def test_bad_names_fail(name):
    with pytest.raises(ValueError):
        from_name(name)


def test_unlisted_cell_fails(tmp_path, capsys):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_pair_nx2"]\n')
    assert main(["symmetry", str(configuration), str(tmp_path), "hbt_quad_nx2"]) == 1
    assert "not listed" in capsys.readouterr().err


def test_listed_cells_are_built(tmp_path, capsys, builds):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_pair_nx2", "hbt_quad_nx16"]\n')
    assert main(["cells", str(configuration), str(tmp_path / "cells")]) == 0
    assert builds == ["hbt_pair_nx2", "hbt_quad_nx16"]


def test_every_name_is_checked_before_any_build(tmp_path, capsys, builds):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_pair_nx2", "hbt_quad_nx3", "mos_mirror_nx2"]\n')
    assert main(["cells", str(configuration), str(tmp_path / "cells")]) == 1
    error = capsys.readouterr().err
    assert f"{configuration}: [library] cells" in error
    assert "hbt_quad_nx3" in error and "mos_mirror_nx2" in error
    assert builds == []


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the [library] cells list"),
    ("[library\n", "not TOML"),
    ('include = "other.toml"\n', "no [library] table"),
    ("library = 3\n", "[library] is 3"),
    ('[library]\nlayout = "build/cells/{cell}.gds"\n', "[library] has no cells key"),
    ('[library]\ncells = "hbt_pair_nx2"\n', "[library] cells must be a list"),
    ('[library]\ncells = ["hbt_pair_nx2", 2]\n', "[library] cells must be a list"),
    ("[library]\ncells = []\n", "[library] cells is empty"),
])
def test_configuration_fault_names_file_and_key(tmp_path, capsys, builds, text, message):
    configuration = tmp_path / "lib.toml"
    if text is not None:
        configuration.write_text(text)
    assert main(["cells", str(configuration), str(tmp_path / "cells")]) == 1
    assert f"medrin: {configuration}: " in capsys.readouterr().err
    with pytest.raises(cli.ConfigurationError, match=re.escape(message)):
        cli.library_cells(configuration)
    assert builds == []


def test_configuration_that_is_not_utf8_names_the_file(tmp_path, capsys, builds):
    configuration = tmp_path / "lib.toml"
    configuration.write_bytes('[library]\ncells = ["hbt_pair_nx2"]\n# Schöne Zellen\n'.encode("latin-1"))
    assert main(["cells", str(configuration), str(tmp_path / "cells")]) == 1
    assert f"medrin: {configuration}: not TOML" in capsys.readouterr().err
    assert builds == []


def test_configuration_folder_fails(tmp_path, capsys):
    assert main(["cells", str(tmp_path), str(tmp_path / "cells")]) == 1
    assert f"medrin: {tmp_path}: cannot read" in capsys.readouterr().err


def test_folder_that_is_a_file_fails(tmp_path, capsys):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_pair_nx2"]\n')
    folder = tmp_path / "cells"
    folder.write_text("")
    assert main(["cells", str(configuration), str(folder)]) == 1
    assert f"{folder} is a file" in capsys.readouterr().err


@pytest.fixture
def quad_configuration(tmp_path):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_quad_nx2"]\nlayout = "cells/{cell}.gds"\n')
    return configuration


@pytest.mark.parametrize("faults, status", [([], 0), (["hbt_quad_nx2 device A: base coupling to the collectors"], 1)])
def test_symmetry_fails_on_coupling_fault(quad_configuration, tmp_path, capsys, monkeypatch, faults, status):
    seen = []

    def report(cells, extracted, layouts):
        seen.append(layouts)
        return "| table |\n", faults

    monkeypatch.setattr(cli, "report", report)
    assert main(["symmetry", str(quad_configuration), str(tmp_path), "hbt_quad_nx2"]) == status
    output = capsys.readouterr()
    assert output.out == "| table |\n"
    assert ("base coupling" in output.err) == bool(faults)
    assert seen == ["cells/{cell}.gds"]


def test_symmetry_needs_a_layout_path(tmp_path, capsys):
    configuration = tmp_path / "lib.toml"
    configuration.write_text('[library]\ncells = ["hbt_quad_nx2"]\nlayout = "cells/quad.gds"\n')
    assert main(["symmetry", str(configuration), str(tmp_path), "hbt_quad_nx2"]) == 1
    assert re.search(r"lib\.toml: \[library\] layout must be a path with \{cell\}", capsys.readouterr().err)


@pytest.mark.parametrize("table, layouts", [
    ('[[cell]]\nname = "b"\nlayout = ""\n', {"a": "cells/a.gds", "b": None}),
    ('[[cell]]\nname = "b"\nlayout = "other/b.gds"\n', {"a": "cells/a.gds", "b": "other/b.gds"}),
])
def test_cell_tables_override_the_layout(tmp_path, table, layouts):
    configuration = tmp_path / "lib.toml"
    configuration.write_text(f'[library]\ncells = ["a", "b"]\nlayout = "cells/{{cell}}.gds"\n{table}')
    found = cell_layouts(configuration)
    assert {name: path and str(path) for name, path in found.items()} == layouts


@pytest.mark.parametrize("table", ['[[cell]]\nname = "b"\nlayout = 3\n', "cell = 3\n"])
def test_bad_cell_tables_fail(tmp_path, table):
    configuration = tmp_path / "lib.toml"
    configuration.write_text(f'{table}[library]\ncells = ["a", "b"]\nlayout = "cells/{{cell}}.gds"\n')
    with pytest.raises(cli.ConfigurationError, match=r"\[\[cell\]\]"):
        cell_layouts(configuration)


def test_extracted_netlist_that_is_not_utf8_names_its_file(quad_configuration, tmp_path, capsys):
    netlist = tmp_path / "hbt_quad_nx2.spice"
    netlist.write_bytes(".subckt hbt_quad_nx2 C1 C2 B1 B2 E1 E2 VSS\n* Größe\n.ends\n".encode("latin-1"))
    assert main(["symmetry", str(quad_configuration), str(tmp_path), "hbt_quad_nx2"]) == 1
    assert f"medrin: the extracted netlist {netlist} is not UTF-8 text" in capsys.readouterr().err


def test_interrupt_outside_a_check_exits_130(monkeypatch, capsys):
    def interrupted():
        raise KeyboardInterrupt

    monkeypatch.setattr(cli, "main", interrupted)
    with pytest.raises(SystemExit) as stop:
        cli.entry()
    assert stop.value.code == 130
    assert capsys.readouterr().err == "medrin: stopped by SIGINT\n"
