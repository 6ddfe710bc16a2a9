# The bench modules import one another as a tree: decks <- lane_clock <- fit_* <- link_model <- lane,
# and slicer_aperture and deser on decks alone

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
MODULES = sorted(path.stem for path in BENCHES.glob("*.py"))
FITS = [name for name in MODULES if name.startswith("fit_")]

# bench modules that importing each one must not load, directly or through another
NOT_LOADED = {
    "decks": set(MODULES) - {"decks"},
    **{fit: {"lane", "link_model", "slicer_aperture"} for fit in FITS},
    "link_model": {"lane", "slicer_aperture"},
    "slicer_aperture": {"lane", "link_model"},
    "deser": {"lane", "link_model", "slicer_aperture"},
    "lane_clock": {"lane", "link_model", "slicer_aperture"} | set(FITS),
}


def loaded_by(name):
    """Bench modules in sys.modules after importing one in a fresh interpreter."""
    code = (f"import sys; sys.path[:0] = [{str(BENCHES)!r}, {str(ROOT)!r}]; import {name}; "
            f"print(' '.join(sorted(m for m in sys.modules if m in {MODULES!r})))")
    result = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


def imports_of(name):
    """Bench modules that a module imports anywhere in its text, inside functions too."""
    tree = ast.parse((BENCHES / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            found.add(node.module.split(".")[0])
    return found & set(MODULES) - {name}


def test_the_tree_is_as_stated():
    assert "decks" in MODULES and len(FITS) >= 5
    assert NOT_LOADED["decks"] >= {"lane", "link_model", "slicer_aperture"} | set(FITS)


@pytest.mark.parametrize("name", sorted(NOT_LOADED))
def test_importing_a_bench_module_loads_none_above_it(name):
    loaded = loaded_by(name)
    assert name in loaded
    assert not loaded & NOT_LOADED[name], f"{name} loads {sorted(loaded & NOT_LOADED[name])}"


@pytest.mark.parametrize("name", ["lane", "clock_idle"])
def test_the_lane_loads_the_model_and_its_fits(name):
    assert loaded_by(name) >= {"decks", "link_model", "lane"} | set(FITS)


def test_no_bench_module_imports_another_in_a_circle():
    graph = {name: imports_of(name) for name in MODULES}
    state = {}

    def visit(name, path):
        if state.get(name) == "done":
            return
        assert state.get(name) != "open", "import circle: " + " -> ".join(path + [name])
        state[name] = "open"
        for imported in sorted(graph[name]):
            visit(imported, path + [name])
        state[name] = "done"

    for name in MODULES:
        visit(name, [])


def test_decks_imports_no_bench_module():
    assert imports_of("decks") == set()
    assert imports_of("slicer_aperture") <= {"decks"} | set(FITS)
    for fit in FITS:
        assert imports_of(fit) <= {"decks", "lane_clock"} | set(FITS)
    assert imports_of("lane_clock") <= {"decks"}
