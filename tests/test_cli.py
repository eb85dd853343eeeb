import pytest

from medrin.__main__ import from_name, main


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


def test_garbled_configuration_fails(tmp_path, capsys):
    configuration = tmp_path / "lib.toml"
    configuration.write_text("[library\n")
    assert main(["cells", str(configuration), str(tmp_path)]) == 1
