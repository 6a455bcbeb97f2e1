"""Generator of doc/layout.png from the drawn blocks, run by `make picture`."""

from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ["shred_array", "shred_input", "shred_bias", "shred_fvf", "shred_detect", "shred_driver"]

# layer, colour, opacity, drawn bottom first
SHOWN = [
    ((64, 20), "tab:gray", 0.15, "nwell"),
    ((65, 44), "tab:olive", 0.8, "tap"),
    ((75, 20), "tab:pink", 0.15, "hvi"),
    ((65, 20), "tab:green", 0.6, "diffusion"),
    ((66, 20), "tab:red", 0.7, "poly"),
    ((68, 20), "tab:blue", 0.35, "met1"),
    ((69, 20), "tab:purple", 0.3, "met2"),
    ((70, 20), "tab:cyan", 0.3, "met3"),
    ((89, 44), "black", 0.2, "capm"),
    ((71, 20), "tab:orange", 0.3, "met4"),
]


def draw(axis, name):
    path = ROOT / "build" / "gds" / f"{name}.gds"
    if not path.exists():
        raise SystemExit(f"{path} is missing, run make gds first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.top_cell()
    for (number, datatype), colour, alpha, label in SHOWN:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = db.Region(cell.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        outlines = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axis.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=alpha, label=label))
    box = cell.dbbox()
    axis.set_xlim(box.left - 1, box.right + 1)
    axis.set_ylim(box.bottom - 1, box.top + 1)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=6)
    axis.set_title(f"{name}, {box.width():.1f} x {box.height():.1f} um", fontsize=8)


def main():
    figure, axes = plt.subplots(3, 2, figsize=(10, 9), dpi=110)
    for axis, name in zip(axes.flat, BLOCKS):
        draw(axis, name)
    handles = {}
    for axis in axes.flat:
        for handle, label in zip(*axis.get_legend_handles_labels()):
            handles.setdefault(label, handle)
    figure.legend(handles.values(), handles.keys(), loc="lower center", ncol=len(handles), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(ROOT / "doc" / "layout.png")


if __name__ == "__main__":
    main()
