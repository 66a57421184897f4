import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "imports"

# pairloom's rooms, from the top down; a room imports only from itself and the rooms below it
ROOMS = ("cells", "checks", "primitives", "base")


def module_name(path: Path, root: Path, package: str) -> str:
    parts = [package, *path.relative_to(root).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(root: Path, package: str) -> dict[str, set[str]]:
    """Every module of the package under `root` and the package's modules it imports, lazy imports included.

    A module that doesn't parse raises SyntaxError, so that a garbled file fails the check.
    """
    paths = {module_name(path, root, package): path for path in sorted(root.rglob("*.py"))}
    graph = {}
    for name, path in paths.items():
        is_package = path.name == "__init__.py"
        tree = ast.parse(path.read_text(), filename=str(path))
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                targets |= {alias.name for alias in node.names}
                continue
            if not isinstance(node, ast.ImportFrom):
                continue
            if node.level:
                parts = name.split(".") if is_package else name.split(".")[:-1]
                if node.level - 1 >= len(parts):
                    raise ValueError(f"{path}:{node.lineno}: relative import above {package}")
                base = ".".join(parts[:len(parts) - node.level + 1])
                source = f"{base}.{node.module}" if node.module else base
            else:
                source = node.module
            for alias in node.names:
                submodule = f"{source}.{alias.name}"
                targets.add(submodule if submodule in paths else source)
        graph[name] = {target for target in targets if target in paths and target != name}
    return graph


def find_cycle(graph: dict[str, set[str]]) -> list[str] | None:
    """One import circle as the list of its modules, the first repeated at the end, or None."""
    state = {}
    trail = []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in sorted(graph.get(name, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        trail.pop()
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name)
            if found:
                return found
    return None


def upward_imports(graph: dict[str, set[str]], package: str, rooms: tuple[str, ...]) -> list[tuple[str, str]]:
    """Imports from a room into the top of the package or into a room above it."""
    def room(name):
        parts = name.split(".")
        return parts[1] if len(parts) > 2 and parts[1] in rooms else None

    found = []
    for name, targets in sorted(graph.items()):
        if room(name) is None:
            continue
        for target in sorted(targets):
            if room(target) is None or rooms.index(room(target)) < rooms.index(room(name)):
                found.append((name, target))
    return found


# pairloom

def test_pairloom_has_no_import_circle():
    graph = import_graph(ROOT / "pairloom", "pairloom")
    assert "pairloom.library" in graph and "pairloom.cells.bias_cell" in graph
    assert find_cycle(graph) is None, " -> ".join(find_cycle(graph))


def test_no_room_imports_the_library_or_the_command_line():
    graph = import_graph(ROOT / "pairloom", "pairloom")
    for name, targets in graph.items():
        if name.count(".") > 1:
            assert not targets & {"pairloom.library", "pairloom.cli"}, name


def test_rooms_import_only_downward():
    graph = import_graph(ROOT / "pairloom", "pairloom")
    rooms = {name.split(".")[1] for name in graph if name.count(".") > 1}
    assert rooms == set(ROOMS)
    assert upward_imports(graph, "pairloom", ROOMS) == []


# made-up packages

def test_a_circle_is_found_through_a_lazy_import():
    graph = import_graph(CASES / "circle", "circle")
    assert graph["circle.third"] == {"circle.first"}
    assert find_cycle(graph) == ["circle.first", "circle.second", "circle.third", "circle.first"]


def test_imports_into_the_top_and_up_are_found():
    graph = import_graph(CASES / "upward", "upward")
    assert find_cycle(graph) is None
    assert upward_imports(graph, "upward", ("high", "low")) == [("upward.low.part", "upward.high.cell"),
                                                                 ("upward.low.part", "upward.library")]


def test_a_garbled_module_fails():
    with pytest.raises(SyntaxError, match="broken.py"):
        import_graph(CASES / "garbled", "garbled")
