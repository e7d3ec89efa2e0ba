# Imports among the package's modules

import ast

from askew.project import ROOT

TABLES = ("characterise", "refine", "liberty", "written")


def own_imports(text):
    """The package's modules that a module's text imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            if node.module:
                found.add(node.module.split(".")[0])
            else:
                found |= {alias.name for alias in node.names}
    return found


def circle(graph):
    """The first circle of imports in the graph, as the modules along it, or None."""
    for start in sorted(graph):
        trails = [[start]]
        seen = set()
        while trails:
            trail = trails.pop()
            for following in sorted(graph.get(trail[-1], ())):
                if following == start:
                    return trail + [start]
                if following not in seen:
                    seen.add(following)
                    trails.append(trail + [following])
    return None


def package_graph():
    return {path.stem: own_imports(path.read_text()) for path in sorted((ROOT / "askew").glob("*.py"))}


def test_a_planted_circle_is_found_through_a_function_level_import():
    first = "from .second import value\n"
    second = "def value():\n    from .third import other\n    return other\n"
    third = "from . import first\n"
    graph = {"first": own_imports(first), "second": own_imports(second), "third": own_imports(third)}
    print(graph)
    assert circle(graph) == ["first", "second", "third", "first"]
    graph["third"] = set()
    assert circle(graph) is None


def test_no_circle_of_imports_remains_in_the_package():
    graph = package_graph()
    for name in TABLES:
        print(f"{name} imports {', '.join(sorted(graph[name] & set(graph))) or 'none of the package'}")
    assert set(TABLES) <= set(graph)

    # The writer still takes the characterisation's arcs and the read-back inside its functions
    assert {"characterise", "written"} <= graph["liberty"]
    assert "lookup" in graph["written"] and "lookup" in graph["refine"]
    assert graph["lookup"] == set()
    found = circle(graph)
    assert found is None, f"circle of imports: {' -> '.join(found)}"


def test_receivers_of_lives_with_the_receiver_models():
    from askew import direct, receivers

    assert hasattr(receivers, "receivers_of") and not hasattr(direct, "receivers_of")
