"""The package's own imports form no cycle (law and mtbf once imported each other), and no
module of the package imports cli."""
import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "settle_time"


def own_imports(text: str, modules: set) -> set:
    deps = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                deps.add(node.module.split(".")[0])
            else:
                deps.update(a.name for a in node.names)
    return deps & modules


def find_cycle(graph: dict) -> list | None:
    done, path = set(), []

    def visit(name):
        if name in path:
            return path[path.index(name):] + [name]
        if name in done:
            return None
        path.append(name)
        for dep in sorted(graph[name]):
            found = visit(dep)
            if found:
                return found
        path.pop()
        done.add(name)
        return None

    for name in sorted(graph):
        found = visit(name)
        if found:
            return found
    return None


def package_graph() -> dict:
    files = {p.stem: p for p in PACKAGE.glob("*.py")}
    if len(files) < 10:
        raise FileNotFoundError(f"the package's modules are missing under {PACKAGE}")
    return {m: own_imports(p.read_text(), set(files)) for m, p in files.items()}


def test_package_imports_have_no_cycle():
    assert find_cycle(package_graph()) is None


def test_a_cycle_is_found():
    graph = {"law": {"logdomain", "mtbf"}, "mtbf": {"law"}, "logdomain": set()}
    assert find_cycle(graph) == ["law", "mtbf", "law"]


def test_relative_imports_are_read_in_both_forms():
    text = "from . import law, units as u\nfrom .cells import Cell\nimport math\n"
    assert own_imports(text, {"law", "units", "cells", "mtbf"}) == {"law", "units", "cells"}


def test_unparsable_module_fails():
    with pytest.raises(SyntaxError):
        own_imports("from . import (", {"law"})


def test_no_module_imports_the_command_line():
    """cli parses, calls flow and prints; nothing of the package imports it back."""
    graph = package_graph()
    assert "flow" in graph["cli"]
    assert sorted(m for m, deps in graph.items() if "cli" in deps) == []
