"""Imports inside the package"""

import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "aver"


def imports(folder):
    """{module: {module it imports from the same package}} of each module in a folder."""
    modules = {path.stem for path in folder.glob("*.py")}
    found = {}
    for path in sorted(folder.glob("*.py")):
        own = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.level == 1:
                if node.module:
                    own.add(node.module.split(".")[0])
                else:
                    own.update(alias.name for alias in node.names if alias.name in modules)
        found[path.stem] = own - {path.stem}
    return found


def cycle(graph):
    """One import cycle of a graph as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return trail[trail.index(other):] + [other]
            if other not in state:
                found = visit(other, trail + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_the_cycle_finder_finds_a_made_up_cycle_from_either_end():
    for graph in ({"a": {"b"}, "b": {"c"}, "c": {"a"}}, {"c": {"a"}, "a": {"b"}, "b": {"c"}}):
        found = cycle(graph)
        print(f"cycle {' -> '.join(found)}")
        assert found[0] == found[-1] and set(found) == {"a", "b", "c"}
    print("a chain has none")
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None


def test_no_module_of_the_package_imports_itself_in_a_circle():
    graph = imports(PACKAGE)
    print(f"{len(graph)} modules, {sum(len(own) for own in graph.values())} imports inside the package")
    assert "study" in graph["refine"] and "project" in graph["unseen"]
    found = cycle(graph)
    assert found is None, f"import cycle {' -> '.join(found)}"
