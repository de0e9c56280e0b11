"""Import order tests."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "topkern"


class PackageError(Exception):
    """A package that cannot be read."""


def module_names(root):
    """Dotted name of every module under a package folder."""
    root = Path(root)
    if not (root / "__init__.py").is_file():
        raise PackageError(f"{root} is not a package: it has no __init__.py")
    names = {}
    for path in sorted(root.rglob("*.py")):
        parts = path.relative_to(root.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def import_graph(root):
    """The package's modules and the package modules each one imports, at any depth of the file."""
    modules = module_names(root)
    package = Path(root).name
    graph = {}
    for name, path in modules.items():
        try:
            tree = ast.parse(path.read_text(), filename=str(path))
        except SyntaxError as error:
            raise PackageError(f"{path} cannot be parsed: {error}") from None
        targets = set()
        for node in ast.walk(tree):
            if isinstance(node, ast.ImportFrom) and node.level:
                raise PackageError(f"{path}:{node.lineno}: relative import, which this check does not resolve")
            if isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] == package:
                for alias in node.names:
                    inner = f"{node.module}.{alias.name}"
                    targets.add(inner if inner in modules else node.module)
            elif isinstance(node, ast.Import):
                targets.update(alias.name for alias in node.names if alias.name.split(".")[0] == package)
        for target in targets:
            if target not in modules:
                raise PackageError(f"{path} imports {target}, which is not in the package")
        targets.discard(name)
        # Leave the package's own __init__ out, because every submodule import passes through it
        targets.discard(package)
        graph[name] = sorted(targets)
    return graph


def find_circle(graph):
    """One import circle as a list of modules from a module back to itself, or None."""
    state = {}
    trail = []

    def visit(name):
        state[name] = "open"
        trail.append(name)
        for target in graph[name]:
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


def write_package(folder, files):
    folder.mkdir()
    (folder / "__init__.py").write_text("")
    for name, text in files.items():
        (folder / name).write_text(text)
    return folder


# The package itself

def test_package_has_no_import_circle():
    print(f"reading the imports of {PACKAGE}")
    graph = import_graph(PACKAGE)
    assert len(graph) > 20
    assert find_circle(graph) is None, " -> ".join(find_circle(graph))


def test_package_graph_sees_imports_inside_functions():
    graph = import_graph(PACKAGE)
    assert "topkern.kernel_bench" in graph["topkern.post"]
    assert "topkern.views.area" in graph["topkern.sizing"]


# The check on small packages

def test_circle_found_in_small_package(tmp_path):
    root = write_package(tmp_path / "pkg", {
        "low.py": "import math\n",
        "middle.py": "from pkg import low\n",
        "high.py": "def late():\n    from pkg.middle import low\n",
        "back.py": "from pkg import high\n",
    })
    (root / "low.py").write_text("def late():\n    from pkg import back\n")
    circle = find_circle(import_graph(root))
    assert circle is not None
    assert circle[0] == circle[-1]
    assert set(circle) == {"pkg.low", "pkg.back", "pkg.high", "pkg.middle"}


def test_one_way_small_package_passes(tmp_path):
    root = write_package(tmp_path / "pkg", {
        "low.py": "X = 1\n",
        "middle.py": "from pkg.low import X\n",
        "high.py": "from pkg import middle, low\nimport pkg.low\n",
    })
    graph = import_graph(root)
    assert graph["pkg.high"] == ["pkg.low", "pkg.middle"]
    assert find_circle(graph) is None


def test_two_module_circle_in_both_orders(tmp_path):
    for first, second in (("alpha", "beta"), ("beta", "alpha")):
        root = write_package(tmp_path / f"pkg_{first}", {
            f"{first}.py": f"from pkg_{first} import {second}\n",
            f"{second}.py": f"def late():\n    from pkg_{first}.{first} import name\n",
        })
        circle = find_circle(import_graph(root))
        assert circle is not None and len(circle) == 3


def test_garbled_module_fails(tmp_path):
    root = write_package(tmp_path / "pkg", {"bad.py": "def broken(:\n"})
    with pytest.raises(PackageError, match="bad.py cannot be parsed"):
        import_graph(root)


def test_missing_package_fails(tmp_path):
    with pytest.raises(PackageError, match="no __init__.py"):
        import_graph(tmp_path / "absent")


def test_import_of_missing_module_fails(tmp_path):
    root = write_package(tmp_path / "pkg", {"a.py": "from pkg.gone import thing\n"})
    with pytest.raises(PackageError, match="pkg.gone"):
        import_graph(root)
