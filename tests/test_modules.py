import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "quire"


def module_names():
    names = {}
    for path in PACKAGE.rglob("*.py"):
        parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        names[".".join(parts)] = path
    return names


def imports(path, known):
    """The package's modules that a file imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names if alias.name in known)
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            for alias in node.names:
                target = f"{node.module}.{alias.name}"
                found.add(target if target in known else node.module)
    return found & set(known)


def test_no_module_imports_one_that_imports_it_back():
    known = module_names()
    graph = {name: imports(path, known) - {name} for name, path in known.items()}
    cycles = []

    def visit(name, trail):
        if name in trail:
            cycles.append(trail[trail.index(name):] + [name])
            return
        for target in sorted(graph[name]):
            visit(target, trail + [name])

    for name in sorted(graph):
        visit(name, [])
    assert not cycles, " ; ".join(" -> ".join(cycle) for cycle in cycles[:5])


def test_every_block_has_a_module_and_a_registry_line():
    from quire import blocks

    modules = sorted(path.stem for path in (PACKAGE / "blocks").glob("*.py") if path.stem != "__init__")
    assert sorted(blocks.BLOCKS) == modules
    for name, module in blocks.BLOCKS.items():
        assert module.__name__ == f"quire.blocks.{name}"
        assert callable(module.draw) and module.SCHEMATIC.ports
