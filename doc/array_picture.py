"""Generator of doc/shred_array.png from the drawn array, run by `make picture`."""

from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "shred_array.gds"

# layer, colour, opacity, drawn bottom first
SHOWN = [
    ((65, 44), "tab:olive", 0.8, "tap"),
    ((75, 20), "tab:pink", 0.15, "hvi"),
    ((65, 20), "tab:green", 0.6, "diffusion"),
    ((66, 20), "tab:red", 0.7, "poly"),
    ((68, 20), "tab:blue", 0.35, "met1"),
    ((69, 20), "tab:purple", 0.3, "met2"),
    ((70, 20), "tab:cyan", 0.3, "met3"),
    ((71, 20), "tab:orange", 0.3, "met4"),
]


def main():
    if not GDS.exists():
        raise SystemExit(f"{GDS} is missing, run make gds first")
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.top_cell()
    figure, axis = plt.subplots(figsize=(10, 2.6), dpi=120)
    for (number, datatype), colour, alpha, name in SHOWN:
        index = layout.find_layer(number, datatype)
        if index is None:
            raise SystemExit(f"layer {number}/{datatype} is not in {GDS}")
        region = db.Region(cell.begin_shapes_rec(index)).merged().decompose_trapezoids_to_region()
        outlines = [[(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.each_point_hull()]
                    for polygon in region.each()]
        axis.add_collection(PolyCollection(outlines, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    # outline of the tap ring, without the implant around it
    box = db.Region(cell.begin_shapes_rec(layout.find_layer(65, 44))).bbox().to_dtype(layout.dbu)
    axis.set_xlim(box.left - 1, box.right + 1)
    axis.set_ylim(box.bottom - 1, box.top + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("um")
    axis.set_title(f"shred_array, {box.width():.1f} x {box.height():.1f} um, segments 2 4 1 5 3 from the left", fontsize=9)
    axis.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), fontsize=7, frameon=False)
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "shred_array.png")


if __name__ == "__main__":
    main()
