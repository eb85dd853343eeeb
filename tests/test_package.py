import ast
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

from conftest import ROOT

# Folders by layer. A module imports from its own folder or from a lower layer, never across or up.
LAYERS = {"kit": 0, "cells": 1, "analysis": 2, "layout_checks": 2}


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imports(root):
    """Each module of the package under root, with the package modules it imports anywhere in its body."""
    modules = {module_name(path, root): path for path in root.rglob("*.py")}
    graph = {}
    for name, path in modules.items():
        package = name if path.name == "__init__.py" else name.rpartition(".")[0]
        found = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level:
                base = package.split(".")[:len(package.split(".")) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
                found |= {f"{target}.{alias.name}" if f"{target}.{alias.name}" in modules else target
                          for alias in node.names}
            elif isinstance(node, ast.Import):
                found |= {alias.name for alias in node.names}
        graph[name] = sorted(found & modules.keys() - {name})
    return graph


def circles(graph):
    """Every module that some import path leads back to."""
    found = []
    for start in sorted(graph):
        seen, stack = set(), list(graph[start])
        while stack:
            module = stack.pop()
            if module == start:
                found.append(start)
                break
            if module not in seen:
                seen.add(module)
                stack.extend(graph.get(module, ()))
    return found


def upward(graph):
    """Imports from a folder of a higher or the same layer other than the module's own."""
    def folder(name):
        parts = name.split(".")
        return parts[1] if len(parts) > 2 or (len(parts) == 2 and parts[1] in LAYERS) else None

    wrong = []
    for name, targets in graph.items():
        own = folder(name)
        if own is None:
            continue
        for target in targets:
            other = folder(target)
            if other is None or (other != own and LAYERS[other] >= LAYERS[own]):
                wrong.append(f"{name} imports {target}")
    return wrong


def test_package_has_no_import_circle():
    assert circles(imports(ROOT / "medrin")) == []


def test_imports_run_downward():
    assert upward(imports(ROOT / "medrin")) == []


def planted(tmp_path, files):
    root = tmp_path / "medrin"
    for name, text in files.items():
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(text)
    return imports(root)


def test_circle_is_found_from_either_end(tmp_path):
    graph = planted(tmp_path, {"__init__.py": "", "analysis/__init__.py": "",
                               "analysis/sizing.py": "def f():\n    from . import study\n",
                               "analysis/study.py": "from . import sizing\n", "analysis/measure.py": ""})
    assert circles(graph) == ["medrin.analysis.sizing", "medrin.analysis.study"]


@pytest.mark.parametrize("source, target", [("cells/layout.py", "..analysis import study"),
                                            ("analysis/study.py", "..layout_checks import symmetry"),
                                            ("kit/pcell.py", "..cells import layout")])
def test_import_across_or_up_is_found(tmp_path, source, target):
    files = {"__init__.py": "", "kit/__init__.py": "", "kit/pcell.py": "", "cells/__init__.py": "",
             "cells/layout.py": "", "analysis/__init__.py": "", "analysis/study.py": "",
             "layout_checks/__init__.py": "", "layout_checks/symmetry.py": ""}
    files[source] = f"from {target}\n"
    assert len(upward(planted(tmp_path, files))) == 1


def test_garbled_module_fails(tmp_path):
    with pytest.raises(SyntaxError):
        planted(tmp_path, {"__init__.py": "", "cells/layout.py": "def (\n"})


def test_wheel_carries_the_data_without_a_setuptools_warning(tmp_path):
    # A copy, so that the build's egg-info and build folders stay out of the worktree.
    shutil.copytree(ROOT / "medrin", tmp_path / "project" / "medrin", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", tmp_path / "project")
    run = subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps", "-v", "-w", str(tmp_path / "wheel"),
                          str(tmp_path / "project")], capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stderr[-2000:]
    output = run.stdout + run.stderr
    assert "absent from the `packages` configuration" not in output
    assert "SetuptoolsDeprecationWarning" not in output
    wheel, = (tmp_path / "wheel").glob("medrin-*.whl")
    names = set(zipfile.ZipFile(wheel).namelist())
    assert {"medrin/cells/synapse_sizing.toml", "medrin/analysis/mos_fit.toml",
            "medrin/kit/pcell_script.py"} <= names
