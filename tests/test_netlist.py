import re

import pytest

import medrin as m
from medrin.cells import netlist


@pytest.mark.parametrize("make, devices", [(m.hbt_pair, 2), (m.hbt_quad, 4)])
@pytest.mark.parametrize("nx", [2, 16])
def test_one_instance_per_unit(make, devices, nx):
    text = netlist.write(make(nx=nx))
    instances = [line for line in text.splitlines() if line.startswith("X")]
    assert len(instances) == devices * nx
    assert len({line.split()[0] for line in instances}) == len(instances)
    assert all(" npn13G2 Nx=1 " in line for line in instances)


def test_no_multiplier_anywhere():
    text = netlist.write(m.hbt_quad(nx=16))
    assert not re.search(r"\bm\s*=", text, re.I)


def test_quad_devices_are_cross_coupled():
    text = netlist.write(m.hbt_quad(nx=2))
    terminals = {line.split()[0][:3]: tuple(line.split()[1:5]) for line in text.splitlines() if line.startswith("X")}
    assert terminals == {"XQA": ("C1", "B1", "E1", "VSS"), "XQB": ("C2", "B2", "E1", "VSS"),
                         "XQC": ("C1", "B2", "E2", "VSS"), "XQD": ("C2", "B1", "E2", "VSS")}


def test_ports_in_subcircuit_order():
    text = netlist.write(m.hbt_pair(nx=2))
    assert ".subckt hbt_pair_nx2 CA BA EA CB BB EB VSS" in text
    assert text.rstrip().endswith(".ends hbt_pair_nx2")
