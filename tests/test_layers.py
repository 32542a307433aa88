"""Import direction of the package's layers."""

import ast
from pathlib import Path

import pytest

from tests.conftest import CASES, ROOT

PACKAGE = ROOT / "relay"
# Drawing layers, and the layers above them that they may never import
LOWER = ["template.py", "views.py", "layout.py", "cells"]
HIGHER = ("relay.build", "relay.cli", "relay.tile", "relay.characterise", "relay.benches")


def imported(source: str) -> set[str]:
    """Every module that a source imports, at its top or inside a function."""
    names = set()
    for node in ast.walk(ast.parse(source)):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise ValueError(f"relative import from {node.module or '.'}; the package imports by full name")
            names |= {node.module} | {f"{node.module}.{alias.name}" for alias in node.names}
    return names


def upward(source: str) -> list[str]:
    return sorted(name for name in imported(source)
                  if any(name == layer or name.startswith(f"{layer}.") for layer in HIGHER))


def lower_modules() -> list[Path]:
    found = []
    for name in LOWER:
        path = PACKAGE / name
        found += sorted(path.glob("*.py")) if path.is_dir() else [path]
    return found


@pytest.mark.parametrize("path", lower_modules(), ids=lambda path: str(path.relative_to(PACKAGE)))
def test_lower_layer_imports_no_higher_one(path):
    found = upward(path.read_text())
    print(f"{path.relative_to(ROOT)}: {', '.join(sorted(imported(path.read_text()))) or 'no imports'}")
    assert not found, f"{path.relative_to(ROOT)} imports {', '.join(found)} from a higher layer"


def test_every_lower_layer_is_there():
    missing = [name for name in LOWER if not (PACKAGE / name).exists()]
    assert not missing, f"no {', '.join(missing)} under relay/"
    assert len(lower_modules()) > len(LOWER)


FROM_FUNCTION = ["relay.characterise.driven", "relay.characterise.driven.pass_inputs"]


@pytest.mark.parametrize("case, expected", [("layers_upward_in_function.txt", FROM_FUNCTION),
                                            ("layers_upward_from_package.txt", ["relay.build"])])
def test_upward_import_is_found(case, expected):
    found = upward((CASES / case).read_text())
    print(f"{case}: {found}")
    assert found == expected


def test_same_layer_and_lookalike_names_pass():
    assert upward("from relay import template\nimport relay.views\nimport relay.tiles_of_another_kind\n") == []


def test_garbled_source_fails():
    with pytest.raises(SyntaxError):
        upward((CASES / "layers_garbled.txt").read_text())


def test_relative_import_fails():
    with pytest.raises(ValueError, match="relative import"):
        upward("from ..characterise import driven\n")
