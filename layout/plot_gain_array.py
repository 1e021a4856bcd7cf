"""Plot of the drawn gain array with I, Q and dummy units told apart (writes doc/gain_array.png)."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gain_array  # noqa: E402

COLOURS = {"I": "#1f77b4", "Q": "#d62728", "dummy": "#b0b0b0"}
LAYERS = {gain_array.MET3: ("#2ca02c", 0.35), gain_array.MET4: ("#9467bd", 0.5), gain_array.MET5: ("#ff7f0e", 0.45),
          gain_array.DIFF: ("#8c564b", 0.6), gain_array.TAP: ("#7f7f7f", 0.5)}
NAMES = ["met3 track", "met4 line", "met5 spine", "diffusion", "tap"]


def main():
    layout = gain_array.Layout()
    cell = layout.cell
    figure, axes = plt.subplots(figsize=(5.2, 7.5), dpi=100)

    for (layer, datatype), (colour, alpha) in LAYERS.items():
        for polygon in cell.get_polygons(layer=layer, datatype=datatype):
            (x1, y1), (x2, y2) = polygon.bounding_box()
            axes.add_patch(Rectangle((x1, y1), x2 - x1, y2 - y1, color=colour, alpha=alpha, linewidth=0))

    for x, y, kind in layout.array.units():
        axes.add_patch(Rectangle((x, y), gain_array.UNIT_W, gain_array.UNIT_H, color=COLOURS[kind], linewidth=0))

    # group names beside the transistor groups
    for name, (x1, y1, x2, y2) in layout.groups.items():
        axes.text(layout.axis, y2 + 1, name, ha="center", va="bottom", fontsize=7)

    x1, y1, x2, y2 = layout.box
    axes.set_xlim(x1 - 2, x2 + 2)
    axes.set_ylim(y1 - 2, y2 + 6)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    handles = [Rectangle((0, 0), 1, 1, color=colour) for colour in COLOURS.values()]
    handles += [Rectangle((0, 0), 1, 1, color=colour, alpha=alpha) for colour, alpha in LAYERS.values()]
    names = ["I unit", "Q unit", "dummy unit"] + NAMES
    axes.legend(handles, names, loc="upper center", bbox_to_anchor=(0.5, -0.08), ncol=4, fontsize=7, frameon=False)
    axes.set_title("gain_array: res_high_po units, transistor groups and source spines", fontsize=9)
    figure.tight_layout()
    out = Path(__file__).resolve().parent.parent / "doc" / "gain_array.png"
    figure.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
