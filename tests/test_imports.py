# ----------------------------------------------------------------------------
# test_imports.py   no import circle among the pocogap modules
# ----------------------------------------------------------------------------

import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "imports"


# ============================================================================
# Import graph
# ============================================================================

def _module_files(root, package):
    files = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        files[".".join(parts)] = path
    if not files:
        raise FileNotFoundError(f"no modules of {package} under {root}")
    return files


def _imported(node, module, is_package):
    # names that one import statement loads, absolute
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names]
    base = node.module or ""
    if node.level:
        anchor = module.split(".")
        if not is_package:
            anchor = anchor[:-1]
        anchor = anchor[:len(anchor) - node.level + 1]
        base = ".".join(anchor + ([base] if base else []))
    return [base] + [f"{base}.{alias.name}" for alias in node.names]


def import_graph(root, package="pocogap"):
    """Modules of the package, each with the package modules that it imports
    at the top or inside a function."""
    files = _module_files(pathlib.Path(root), package)
    graph = {}
    for module, path in files.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        targets = set()
        for node in ast.walk(tree):
            if not isinstance(node, (ast.Import, ast.ImportFrom)):
                continue
            names = _imported(node, module, path.name == "__init__.py")
            if names[0] != package and not names[0].startswith(f"{package}."):
                continue
            if isinstance(node, ast.Import) or names[0] not in files:
                named = names
            else:
                # from a package: a name is a submodule or an attribute of the package
                named = [name for name in names[1:] if name in files] or names[:1]
            for name in named:
                if name not in files:
                    raise LookupError(f"{module} imports {name}, which the package "
                                      f"does not hold")
                targets.add(name)
        graph[module] = targets
    return graph


def circles(graph):
    """Modules of every circle, one sorted list per strongly connected part."""
    index, low, stack, on_stack, parts = {}, {}, [], set(), []

    def visit(start):
        # Tarjan's algorithm, iterative to avoid Python's recursion limit
        work = [(start, iter(sorted(graph.get(start, ()))))]
        index[start] = low[start] = len(index)
        stack.append(start)
        on_stack.add(start)
        while work:
            node, children = work[-1]
            child = next(children, None)
            if child is not None:
                if child not in index:
                    index[child] = low[child] = len(index)
                    stack.append(child)
                    on_stack.add(child)
                    work.append((child, iter(sorted(graph.get(child, ())))))
                elif child in on_stack:
                    low[node] = min(low[node], index[child])
                continue
            work.pop()
            if work:
                parent = work[-1][0]
                low[parent] = min(low[parent], low[node])
            if low[node] == index[node]:
                part = set()
                while True:
                    member = stack.pop()
                    on_stack.discard(member)
                    part.add(member)
                    if member == node:
                        break
                if len(part) > 1 or node in graph.get(node, ()):
                    parts.append(part)

    for node in sorted(graph):
        if node not in index:
            visit(node)
    return sorted(sorted(part) for part in parts)


# ============================================================================
# The package
# ============================================================================

def test_pocogap_modules_import_no_circle():
    found = circles(import_graph(ROOT))
    assert not found, "import circles among " + "; ".join(", ".join(part) for part in found)


def test_the_description_stands_below_its_writers():
    graph = import_graph(ROOT)
    assert {"pocogap.floorplan", "pocogap.netlist"}.isdisjoint(graph["pocogap.design"])
    assert "pocogap.design" in graph["pocogap.floorplan"]
    assert "pocogap.design" in graph["pocogap.netlist"]


def test_every_module_of_the_package_is_read():
    graph = import_graph(ROOT)
    files = list((ROOT / "pocogap").rglob("*.py"))
    assert len(graph) == len(files)
    assert {"pocogap", "pocogap.layout", "pocogap.layout.draw",
            "pocogap.gdscheck.lub"} <= set(graph)
    assert graph["pocogap.layout.draw"] >= {"pocogap.design", "pocogap.layout.assembly"}
    assert graph["pocogap.cli"] >= {"pocogap.faultreport", "pocogap.gdscheck.gds"}


# ============================================================================
# Graph reader and circle finder
# ============================================================================

CIRCLE  = {"mid": {"low"}, "low": {"top"}, "top": {"mid"}, "user": {"low"}}
ACYCLIC = {"top": {"mid", "low"}, "mid": {"low"}, "low": set(), "user": {"top"}}


def _reversed(graph):
    return {node: graph[node] for node in reversed(list(graph))}


@pytest.mark.parametrize("graph", [CIRCLE, _reversed(CIRCLE)])
def test_made_up_circle_is_named(graph):
    assert circles(graph) == [["low", "mid", "top"]]


@pytest.mark.parametrize("graph", [ACYCLIC, _reversed(ACYCLIC)])
def test_made_up_acyclic_graph_has_no_circle(graph):
    assert circles(graph) == []


@pytest.mark.parametrize("graph", [{"b": {"b"}, "a": set()}, {"a": set(), "b": {"b"}}])
def test_module_importing_itself_is_a_circle(graph):
    assert circles(graph) == [["b"]]


@pytest.mark.parametrize("graph", [
    {"a": {"b"}, "b": {"a"}, "y": {"z"}, "z": {"y"}},
    {"z": {"y"}, "y": {"z"}, "b": {"a"}, "a": {"b"}},
])
def test_two_circles_are_both_named(graph):
    assert circles(graph) == [["a", "b"], ["y", "z"]]


def test_import_inside_a_function_closes_a_circle():
    graph = import_graph(CASES / "circle", "toy")
    assert graph == {"toy": set(), "toy.first": {"toy.second"},
                     "toy.second": {"toy.first", "toy.leaf"}, "toy.leaf": set()}
    assert circles(graph) == [["toy.first", "toy.second"]]


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        import_graph(CASES / "garbled", "toy")


def test_import_of_a_module_the_package_lacks_fails():
    with pytest.raises(LookupError, match="toy.lone imports toy.absent"):
        import_graph(CASES / "unknown", "toy")


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no modules of toy"):
        import_graph(tmp_path, "toy")
