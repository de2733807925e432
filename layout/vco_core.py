"""devtank VCO core layout"""

import pathlib
import sys

import gdstk

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import band_switch  # noqa: E402
import pair_tail  # noqa: E402
import varactor  # noqa: E402
from devices import LAYERS, label, rect, via  # noqa: E402

ROOT = HERE.parent
GDS = ROOT / "build" / "layout" / "vco_core.gds"
PICTURE = ROOT / "doc" / "layout.png"

# Tank rails on met4, over the whole core
TP_RAIL = (-14.0, -10.0)
TN_RAIL = (10.0, 14.0)
RAIL_TOP = 206.0

# Tracks between the pieces
BAND_TRACK = (44.5, 45.5)
GSW_TRACK = (46.4, 47.4)



def drop(cell, source, target, track):
    """A met4 drop from a met3 pad to a met3 track, and the track across to a met3 pad below it."""
    x0, y0, x1, y1 = source
    via(cell, x0, y0, x1, y1, "met3", "met4")
    rect(cell, "met4", x0, track[0], x1, y1)
    via(cell, x0, track[0], x1, track[1], "met3", "met4")
    left, bottom, right, _ = target
    rect(cell, "met3", left, track[0], x1, track[1])
    rect(cell, "met3", left, bottom, right, track[1])

def draw_core(cell):
    """Draw the three pieces, join them and label the core's ports."""
    pair = pair_tail.draw(cell)
    tuning = varactor.draw(cell)
    switch = band_switch.draw(cell)

    # Run the tank rails from the pair up past the last coupling plate
    rail_bottom = pair["tp"][1][1]
    for x0, x1 in (TP_RAIL, TN_RAIL):
        rect(cell, "met4", x0, rail_bottom, x1, RAIL_TOP)

    # Carry the coupling plates' tank strips in to the rails
    for name, (layer, (x0, y0, x1, y1)) in tuning.items():
        if name.split(".")[0] == "tp":
            rect(cell, "met4", x1, y0, TP_RAIL[0] + 0.5, y1)
        elif name.split(".")[0] == "tn":
            rect(cell, "met4", TN_RAIL[1] - 0.5, y0, x0, y1)

    # Tie the pair's and the varactors' substrate on a met2 bus below the core
    ties = [pair["vss"][1], tuning["vss"][1], tuning["vss.left"][1]]
    xs = [x for box in ties for x in (box[0], box[2])]
    bus = (pair["vss"][1][1] - 2.0, pair["vss"][1][1] - 0.5)
    rect(cell, "met2", min(xs), bus[0], max(xs), bus[1])
    for x0, _, x1, y1 in ties:
        rect(cell, "met2", x0, bus[0], x1, y1)

    # Drop the switch's substrate tie onto the right varactor ring's top side
    x0, y0, x1, _ = switch["vss"][1]
    via(cell, x0 + 0.1, 62.9, x1 - 0.1, 63.23, "met1", "met2")
    rect(cell, "met2", x0, 62.9, x1, y0 + 0.5)

    # Bring band from the switch's inverter down to the tail's low-band leg
    # The met4 drop crosses the varactor band, which holds no met4, and the met3 run
    # stays in the gap above the pair so it keeps clear of every MIM bottom plate.
    drop(cell, switch["band"][1], pair["band"][1], BAND_TRACK)

    # Bring gsw from the switch to the tail's low-band select on a parallel track
    # Like the band track, this one passes under the tp rail, so gsw adds about 1 fF to tp.
    drop(cell, switch["gsw"][1], pair["select"][1], GSW_TRACK)

    # Label the ports
    ports = {
        "tp": ("met4", (TP_RAIL[0], RAIL_TOP - 4, TP_RAIL[1], RAIL_TOP)),
        "tn": ("met4", (TN_RAIL[0], RAIL_TOP - 4, TN_RAIL[1], RAIL_TOP)),
        "vtune": tuning["vtune"], "vvar": tuning["vvar"], "vss": tuning["vss"],
        "band": switch["band"], "vmid": switch["vmid"], "vdd": switch["vdd"],
        "vbn": pair["vbn"], "vbc": pair["vbc"],
    }
    for name, (layer, box) in ports.items():
        label(cell, name, layer, *box)

    # Name the varactor gates for probes
    for name in ("gp", "gn"):
        layer, (x0, y0, x1, y1) = tuning[name]
        number, _ = LAYERS[layer]
        cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=number, texttype=5))
    return ports


def picture(cell, path):
    """Plot the core's metal, poly, diffusion and MIM layers to a small PNG."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    order = [("diff", "#2e7d32"), ("tap", "#8d6e63"), ("poly", "#d32f2f"), ("met1", "#1565c0"),
             ("met2", "#8e24aa"), ("met3", "#00897b"), ("capm", "#fbc02d"), ("met4", "#546e7a")]
    figure, axes = plt.subplots(figsize=(6.4, 6.0), dpi=100)
    for name, colour in order:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == LAYERS[name]]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=0.45, label=name))
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 2, x1 + 2)
    axes.set_ylim(y0 - 2, y1 + 2)
    axes.set_aspect("equal")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title("vco_core, drawn by layout/vco_core.py (make layout)")
    axes.legend(loc="upper center", ncol=4, fontsize=7, framealpha=0.9)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    library = gdstk.Library("devtank")
    cell = library.new_cell("vco_core")
    print("layout: drawing vco_core", flush=True)
    draw_core(cell)
    GDS.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(GDS)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"layout: wrote {GDS} ({x1 - x0:.1f} x {y1 - y0:.1f} um, {len(cell.polygons)} shapes)")
    picture(cell, PICTURE)
    print(f"layout: wrote {PICTURE}")


if __name__ == "__main__":
    main()
