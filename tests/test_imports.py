# Imports of the measurement modules

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "pelvane"


def import_graph(folder, package="pelvane"):
    """Modules of a package that each module imports, at the top or inside a function."""
    graph = {}
    for path in sorted(Path(folder).glob("*.py")):
        found = set()
        for node in ast.walk(ast.parse(path.read_text())):
            if isinstance(node, ast.ImportFrom) and node.module == package:
                found |= {alias.name for alias in node.names}
            elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith(package + "."):
                found.add(node.module.split(".")[1])
            elif isinstance(node, ast.Import):
                found |= {alias.name.split(".")[1] for alias in node.names
                          if alias.name.startswith(package + ".")}
        graph[path.stem] = found - {path.stem}
    return graph


def circles(graph):
    """Modules that reach themselves through the imports."""
    looped = []
    for start in graph:
        seen, pending = set(), list(graph[start])
        while pending:
            name = pending.pop()
            if name not in seen:
                seen.add(name)
                pending += graph.get(name, [])
        if start in seen:
            looped.append(start)
    return sorted(looped)


def test_a_circle_inside_a_function_is_found(tmp_path):
    print("three modules in a circle, one link an import inside a function")
    (tmp_path / "top.py").write_text("from pelvane import middle\n")
    (tmp_path / "middle.py").write_text("from pelvane.bottom import F0\n")
    (tmp_path / "bottom.py").write_text("def late():\n    from pelvane import top\n")
    (tmp_path / "alone.py").write_text("import pelvane.bottom\n")
    graph = import_graph(tmp_path)
    assert graph["bottom"] == {"top"} and graph["alone"] == {"bottom"}
    assert circles(graph) == ["bottom", "middle", "top"]


def test_measurement_modules_import_downward():
    print("imports of every module of pelvane/")
    graph = import_graph(PACKAGE)
    assert "post" in graph and "measure" in graph["post"]
    assert circles(graph) == []
