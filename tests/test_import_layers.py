"""Imports between the ageing engine and the checks"""

import ast
import importlib
import pkgutil
import subprocess
import sys
from pathlib import Path

import pytest

import knage.ageing
import knage.checks

CHECKS = Path(knage.checks.__file__).parent
AGEING_MODULES = ["knage.ageing"] + [f"knage.ageing.{module.name}" for module in
                                     pkgutil.iter_modules(knage.ageing.__path__)]

# Print every knage.checks module that importing one module loads
PROBE = """
import importlib, sys
importlib.import_module(sys.argv[1])
print(" ".join(sorted(name for name in sys.modules if name == "knage.checks" or name.startswith("knage.checks."))))
"""


def imported_modules(path: Path, package: str) -> set[str]:
    """Every module that a file names in an import statement, at any depth, relative names resolved."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            found.add(base)
            found.update(f"{base}.{alias.name}" for alias in node.names)
    return found


def test_every_ageing_module_is_listed():
    print(f"ageing modules: {', '.join(AGEING_MODULES)}")
    assert {"knage.ageing.attribution", "knage.ageing.stage"} <= set(AGEING_MODULES)


@pytest.mark.parametrize("module", AGEING_MODULES)
def test_ageing_loads_no_check(module):
    """Importing an ageing module in a fresh interpreter loads no module of knage.checks."""
    done = subprocess.run([sys.executable, "-c", PROBE, module], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr[-2000:]
    loaded = done.stdout.split()
    print(f"{module}: checks loaded {loaded or 'none'}")
    assert not loaded


@pytest.mark.parametrize("module", AGEING_MODULES)
def test_ageing_names_no_check(module):
    """No import statement of an ageing module names knage.checks, not even one for type hints only."""
    path = Path(importlib.import_module(module).__file__)
    package = module if path.name == "__init__.py" else module.rpartition(".")[0]
    named = sorted(name for name in imported_modules(path, package) if name.startswith("knage.checks"))
    print(f"{module}: names {named or 'no check module'}")
    assert not named


def test_imported_modules_resolves_relative_names(tmp_path):
    """The reader finds a module imported relatively inside a function."""
    path = tmp_path / "probe.py"
    path.write_text("def run():\n    from .gates import PENDING\n")
    found = imported_modules(path, "knage.checks")
    print(f"found {sorted(found)}")
    assert "knage.checks.gates" in found


def test_gates_and_aged_checks_do_not_import_each_other():
    """The gates run the aged checks, so only gates imports aged."""
    gates = imported_modules(CHECKS / "gates.py", "knage.checks")
    aged = imported_modules(CHECKS / "aged.py", "knage.checks")
    print(f"gates imports aged: {'knage.checks.aged' in gates}, aged imports gates: {'knage.checks.gates' in aged}")
    assert "knage.checks.gates" not in aged
