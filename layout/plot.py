#!/usr/bin/env python3
import argparse
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# shelves from the bottom
SHELVES = [["hipsar_comparator", "hipsar_ff_sense", "hipsar_ff_level", "hipsar_bias"],
           ["hipsar_trim_dac"],
           ["hipsar_wavegen"]]
GAP = 10.0          # um between cells
LABEL_LAYER = (63, 0)


def read_marks(path):
    marks = []
    for line in Path(path).read_text().splitlines():
        words = line.rsplit(maxsplit=4)
        marks.append((words[0], *map(float, words[1:])))
    return marks


# One layout with every drawn cell, so that the plot shows the core at one scale
def assemble(build, shelves):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("hipsar_core_cells")
    origins = {}
    y = 0.0
    for shelf in shelves:
        x = 0.0
        tallest = 0.0
        for name in shelf:
            path = build / f"{name}.gds"
            if not path.is_file():
                raise SystemExit(f"plot: no such file: {path}")
            layout = db.Layout()
            layout.read(str(path))
            source = layout.cell(name)
            if source is None:
                raise SystemExit(f"plot: {path} has no cell {name}")
            target = core.create_cell(name)
            target.copy_tree(source)
            box = target.dbbox()
            origin = db.DVector(x - box.left, y - box.bottom)
            top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(origin)))
            origins[name] = origin
            x += box.width() + GAP
            tallest = max(tallest, box.height())
        y += tallest + 2 * GAP
    return core, top, origins


def plot(build, marks_dir, output, width):
    core, top, origins = assemble(build, SHELVES)
    view = lay.LayoutView()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    # the standalone view loads layouts from files only
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "core.gds")
        core.write(path)
        view.load_layout(path, True)
    view.max_hier()
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(lyp):
        raise SystemExit(f"plot: no layer table {lyp}")
    view.load_layer_props(lyp, True)

    # input pair and latch outlined on the comparator
    marks = read_marks(marks_dir / "hipsar_comparator.marks")
    if {name for name, *_ in marks} != {"input pair", "npn latch"}:
        raise SystemExit("plot: the comparator's marks lack the input pair or the latch")
    origin = origins["hipsar_comparator"]
    for name, x1, y1, x2, y2 in marks:
        note = lay.Annotation()
        note.p1 = db.DPoint(x1, y1) + origin
        note.p2 = db.DPoint(x2, y2) + origin
        note.outline = lay.Annotation.OutlineBox
        note.style = lay.Annotation.StyleLine
        note.fmt = name
        note.fmt_x = ""
        note.fmt_y = ""
        note.color = 0xFF3030
        view.insert_annotation(note)

    for name, origin in origins.items():
        note = lay.Annotation()
        box = core.cell(name).dbbox().moved(origin)
        note.p1 = db.DPoint(box.left, box.bottom - 3.0)
        note.p2 = db.DPoint(box.left, box.bottom - 3.0)
        note.style = lay.Annotation.StyleLine
        note.fmt = name.replace("hipsar_", "")
        note.color = 0xFFFFFF
        view.insert_annotation(note)

    box = top.dbbox().enlarged(5.0, 8.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(str(output), width, height, 0, 0, 0, box, False)
    return output


def main():
    parser = argparse.ArgumentParser(description="Plot the drawn core cells with the input pair and latch marked")
    parser.add_argument("--build", type=Path, default=Path("build/layout"))
    parser.add_argument("--marks", type=Path, default=Path("build/layout/magic"))
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("output", type=Path, nargs="?", default=Path("doc/core_layout.png"))
    args = parser.parse_args()
    plot(args.build, args.marks, args.output, args.width)
    print(f"{args.output}: {args.output.stat().st_size // 1024} kB")


if __name__ == "__main__":
    sys.exit(main())
