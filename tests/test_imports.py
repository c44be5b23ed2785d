import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("model", "benches", "tb")
PLOTTING = "benches.plots"


def modules(root, packages=PACKAGES):
    """{module: path} of every Python file in the packages."""
    found = {}
    for package in packages:
        folder = Path(root) / package
        if not folder.is_dir():
            raise FileNotFoundError(f"no package folder {folder}")
        for path in sorted(folder.rglob("*.py")):
            parts = path.relative_to(root).with_suffix("").parts
            if parts[-1] == "__init__":
                parts = parts[:-1]
            found[".".join(parts)] = path
    return found


def imports(root, packages=PACKAGES):
    """{module: names it imports}, from every import statement of the file, those inside functions too."""
    known = modules(root, packages)
    graph = {}
    for module, path in known.items():
        package = module if path.name == "__init__.py" else module.rpartition(".")[0]
        names = set()
        for node in ast.walk(ast.parse(path.read_text(), filename=str(path))):
            if isinstance(node, ast.Import):
                names.update(alias.name for alias in node.names)
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    parts = package.split(".")
                    base = ".".join(parts[:len(parts) - node.level + 1] + ([node.module] if node.module else []))
                names.add(base)
                names.update(f"{base}.{alias.name}" for alias in node.names if f"{base}.{alias.name}" in known)
        graph[module] = names
    return graph


def project(graph):
    return {module: {name for name in names if name in graph} for module, names in graph.items()}


def find_cycle(graph):
    """One import cycle among the graph's own modules as [a, b, ..., a], or None."""
    graph = project(graph)
    state = {}

    def visit(module, trail):
        state[module] = "open"
        trail.append(module)
        for target in sorted(graph[module]):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail)
                if found:
                    return found
        trail.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [])
            if found:
                return found
    return None


def within(name, top):
    return name == top or name.startswith(top + ".")


def model_strays(graph):
    """(module, name) of every import of the benches, the testbench or matplotlib from the model."""
    return sorted((module, name) for module, names in graph.items() if within(module, "model")
                  for name in names if any(within(name, top) for top in ("benches", "tb", "matplotlib")))


def plotting_strays(graph):
    return sorted((module, name) for module, names in graph.items() if module != PLOTTING
                  for name in names if within(name, "matplotlib"))


# the project
@pytest.fixture(scope="module")
def graph():
    found = imports(ROOT)
    assert {"benches.lane", "benches.clocking", PLOTTING, "model.stateye", "tb.runner"} <= set(found)
    return found


def test_project_imports_run_one_way(graph):
    cycle = find_cycle(graph)
    assert cycle is None, f"import cycle {' -> '.join(cycle)}"


def test_model_imports_no_bench_testbench_or_plotting(graph):
    assert model_strays(graph) == []


def test_matplotlib_is_imported_by_the_plots_alone(graph):
    assert plotting_strays(graph) == []
    assert any(within(name, "matplotlib") for name in graph[PLOTTING])


# the checks themselves
def tree(root, files):
    for name, text in files.items():
        path = Path(root) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return root


LOOP = {"model/__init__.py": "", "model/a.py": "def f():\n    from benches import b\n",
        "benches/__init__.py": "", "benches/b.py": "from .c import x\n",
        "benches/c.py": "import model.a\nimport matplotlib.pyplot as plt\n",
        "benches/plots.py": "import matplotlib\n", "tb/__init__.py": "", "tb/d.py": "from ..model import a\n"}


def test_checks_find_a_nested_cycle_and_stray_imports(tmp_path):
    graph = imports(tree(tmp_path, LOOP))
    assert graph["tb.d"] >= {"model", "model.a"}
    cycle = find_cycle(graph)
    assert cycle[0] == cycle[-1] and set(cycle) == {"model.a", "benches.b", "benches.c"}
    assert model_strays(graph) == [("model.a", "benches"), ("model.a", "benches.b")]
    assert plotting_strays(graph) == [("benches.c", "matplotlib.pyplot")]


def test_checks_pass_a_tree_that_runs_one_way(tmp_path):
    graph = imports(tree(tmp_path, LOOP | {"model/a.py": "import numpy\n", "benches/c.py": "from model import a\n"}))
    assert find_cycle(graph) is None
    assert model_strays(graph) == [] and plotting_strays(graph) == []


def test_checks_fail_on_a_garbled_file_or_a_missing_package(tmp_path):
    with pytest.raises(SyntaxError):
        imports(tree(tmp_path / "garbled", LOOP | {"benches/b.py": "from .c import\n"}))
    with pytest.raises(FileNotFoundError):
        imports(tree(tmp_path / "short", {"model/a.py": "", "benches/b.py": ""}))
