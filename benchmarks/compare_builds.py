"""Compares two build folders: every layer's XOR and the labels of each GDS, and each netlist but for xschem's sch_path."""

import sys
from pathlib import Path

import klayout.db as db


def flat(path):
    """(top cell name, {(layer, datatype): merged Region}, sorted labels) of a GDS, flattened.

    A Region taken from a layout refers to it, so the layout is returned too and must be kept.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layers, labels = {}, []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        layers[key] = db.Region(top.begin_shapes_rec(index)).merged()
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                labels.append((key, text.string, text.x, text.y))
            shapes.next()
    return layout, top.name, layers, sorted(labels)


def compare_gds(before, after):
    """The differences of two layouts as lines of text; none when they are the same."""
    kept_before, name_before, layers_before, labels_before = flat(before)
    kept_after, name_after, layers_after, labels_after = flat(after)
    problems = []
    if name_before != name_after:
        problems.append(f"top cell {name_before} against {name_after}")
    for key in sorted(set(layers_before) | set(layers_after)):
        xor = layers_before.get(key, db.Region()) ^ layers_after.get(key, db.Region())
        if not xor.is_empty():
            problems.append(f"layer {key[0]}/{key[1]}: XOR of {xor.count()} polygons, area {xor.area() * 1e-6:.6f} um2")
    if labels_before != labels_after:
        changed = sorted(set(labels_before) ^ set(labels_after))
        problems.append(f"labels differ: {len(labels_before)} against {len(labels_after)}, for example {changed[:2]}")
    return problems


def netlist_lines(path):
    return [line for line in Path(path).read_text().splitlines() if not line.startswith("** sch_path:")]


def compare(before, after):
    """(line per file, number of files that differ) for every GDS and netlist under before."""
    before, after = Path(before), Path(after)
    lines, failed = [], 0
    for path in sorted(before.rglob("*.gds")):
        relative = path.relative_to(before)
        if "devices" in relative.parts:
            continue
        other = after / relative
        problems = compare_gds(path, other) if other.is_file() else ["missing after"]
        lines.append(f"{relative}: {'; '.join(problems) if problems else 'XOR empty on every layer, labels equal'}")
        failed += bool(problems)
    for path in sorted(before.rglob("*.spice")):
        relative = path.relative_to(before)
        other = after / relative
        same = other.is_file() and netlist_lines(path) == netlist_lines(other)
        lines.append(f"{relative}: {'identical but for sch_path' if same else 'differs'}")
        failed += not same
    if not lines:
        lines.append(f"no GDS or netlist under {before}")
        failed += 1
    return lines, failed


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: compare_builds.py BEFORE AFTER")
    found, differing = compare(sys.argv[1], sys.argv[2])
    print("\n".join(found))
    print(f"{differing} differences")
    sys.exit(1 if differing else 0)
