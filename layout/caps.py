"""Capacitor arrays dg_trim_caps and dg_sh_caps"""

import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# (layer, datatype) of sky130
LAYERS = {
    "met2": (69, 20), "via2": (69, 44), "met2.label": (69, 5),
    "met3": (70, 20), "via3": (70, 44), "met3.label": (70, 5),
    "met4": (71, 20), "via4": (71, 44), "met4.label": (71, 5),
    "met5": (72, 20), "met5.label": (72, 5),
    "capm": (89, 44),
}

# cut size, cut spacing, enclosure by the metal below and the metal above
VIAS = {
    "via2": ("met2", "met3", 0.2, 0.2, 0.1, 0.1),
    "via3": ("met3", "met4", 0.2, 0.2, 0.1, 0.1),
    "via4": ("met4", "met5", 0.8, 0.8, 0.2, 0.4),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def rect(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYERS[layer]
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                          (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=number, datatype=datatype)
    cell.add(box)
    return box


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a box with as many cuts as fit, centred in it."""
    pitch = size + space
    nx = max(1, int((x1 - x0 - size) / pitch + 1e-9) + 1)
    ny = max(1, int((y1 - y0 - size) / pitch + 1e-9) + 1)
    left = snap((x0 + x1 - (nx - 1) * pitch - size) / 2)
    bottom = snap((y0 + y1 - (ny - 1) * pitch - size) / 2)
    for i in range(nx):
        for j in range(ny):
            x = left + i * pitch
            y = bottom + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return nx * ny


def via_stack(cell, x, y, bottom, top, width=0, height=0):
    """Cuts and landing pads from metal `bottom` up to metal `top`, centred on (x, y)."""
    order = ["met2", "met3", "met4", "met5"]
    for level in range(order.index(bottom), order.index(top)):
        name = {"met2": "via2", "met3": "via3", "met4": "via4"}[order[level]]
        below, above, size, space, enclose_below, enclose_above = VIAS[name]
        w = max(width, size)
        h = max(height, size)
        cuts(cell, name, x - w / 2, y - h / 2, x + w / 2, y + h / 2, size, space)
        rect(cell, below, x - w / 2 - enclose_below, y - h / 2 - enclose_below,
             x + w / 2 + enclose_below, y + h / 2 + enclose_below)
        rect(cell, above, x - w / 2 - enclose_above, y - h / 2 - enclose_above,
             x + w / 2 + enclose_above, y + h / 2 + enclose_above)


def mim(cell, x, y, w, l, contacts=(), plate=0.14):
    """cap_mim_m3_1 with its lower left corner at (x, y).

    The met3 bottom plate encloses capm by `plate`. Each box of `contacts` (absolute, at least
    0.3 inside capm) gets a via3 array and a met4 pad 0.1 larger, which is the top-plate
    connection. Keep the pads small: Magic counts met4 over capm as met4 to met3 overlap, which
    would add a false parasitic across the capacitor.
    """
    rect(cell, "capm", x, y, x + w, y + l)
    rect(cell, "met3", x - plate, y - plate, x + w + plate, y + l + plate)
    for x0, y0, x1, y1 in contacts:
        assert x0 >= x + 0.3 - 1e-6 and x1 <= x + w - 0.3 + 1e-6, "contact too near the capm edge"
        assert y0 >= y + 0.3 - 1e-6 and y1 <= y + l - 0.3 + 1e-6, "contact too near the capm edge"
        cuts(cell, "via3", x0, y0, x1, y1, 0.2, 0.2)
        rect(cell, "met4", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    return (x, y, x + w, y + l)


def label(cell, text, x, y, layer):
    number, datatype = LAYERS[layer + ".label"]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


def dummy(cell, x, y, w, l, side):
    """A MIM whose plates are shorted through a via3 on a ledge of its bottom plate."""
    ledge = 1.0
    if side == "left":
        mim(cell, x, y, w, l, [(x + 0.3, y + l / 2 - 0.1, x + 0.5, y + l / 2 + 0.1)])
        rect(cell, "met3", x - ledge, y - 0.14, x, y + l + 0.14)
        via_stack(cell, x - 0.6, y + l / 2, "met3", "met4")
        rect(cell, "met4", x - 0.8, y + l / 2 - 0.2, x + 0.6, y + l / 2 + 0.2)
    elif side == "right":
        mim(cell, x, y, w, l, [(x + w - 0.5, y + l / 2 - 0.1, x + w - 0.3, y + l / 2 + 0.1)])
        rect(cell, "met3", x + w, y - 0.14, x + w + ledge, y + l + 0.14)
        via_stack(cell, x + w + 0.6, y + l / 2, "met3", "met4")
        rect(cell, "met4", x + w - 0.6, y + l / 2 - 0.2, x + w + 0.8, y + l / 2 + 0.2)
    elif side == "top":
        mim(cell, x, y, w, l, [(x + w / 2 - 0.1, y + l - 0.5, x + w / 2 + 0.1, y + l - 0.3)])
        rect(cell, "met3", x - 0.14, y + l, x + w + 0.14, y + l + ledge)
        via_stack(cell, x + w / 2, y + l + 0.6, "met3", "met4")
        rect(cell, "met4", x + w / 2 - 0.2, y + l - 0.6, x + w / 2 + 0.2, y + l + 0.8)
    else:
        mim(cell, x, y, w, l, [(x + w / 2 - 0.1, y + 0.3, x + w / 2 + 0.1, y + 0.5)])
        rect(cell, "met3", x - 0.14, y - ledge, x + w + 0.14, y)
        via_stack(cell, x + w / 2, y - 0.6, "met3", "met4")
        rect(cell, "met4", x + w / 2 - 0.2, y - 0.8, x + w / 2 + 0.2, y + 0.6)


# ---- dg_sh_caps ---------------------------------------------------------------------

UNIT = 7.76
COLUMN_GAP = 2.5
PAIR_GAP = 1.0
TRACK_PITCH = 3.2
CHANNEL = 13.2

# Capacitor of each column, above and below the channel. The lower half mirrors the upper
# one, so the four units of every capacitor share the centre of the array.
UPPER = ["hr", "lr", "ls", "hs"]
LOWER = ["hs", "ls", "lr", "hr"]
TRACKS = ["hr", "lr", "ls", "hs"]


def sh_caps():
    cell = gdstk.Cell("dg_sh_caps")
    pitch = UNIT + COLUMN_GAP
    edge = CHANNEL / 2
    upper_top = edge + 2 * UNIT + PAIR_GAP
    track_y = {name: edge - 1.8 - k * TRACK_PITCH for k, name in enumerate(TRACKS)}

    # Draw the active units, two stacked units of one capacitor above and below the channel
    for column in range(4):
        x = column * pitch
        for sign, name in ((1, UPPER[column]), (-1, LOWER[column])):
            stub = x + 1.5 if sign > 0 else x + UNIT - 1.5
            y_track = track_y[name]

            def span(d0, d1):
                return sorted((sign * (edge + d0), sign * (edge + d1)))

            # Contact the near unit at both ends and the far unit at its inner end
            near_low = span(0, UNIT)[0]
            far_low = span(UNIT + PAIR_GAP, 2 * UNIT + PAIR_GAP)[0]
            pads = [span(0.3, 0.7), span(UNIT - 0.9, UNIT - 0.3)]
            mim(cell, x, near_low, UNIT, UNIT,
                [(stub - 0.5, low, stub + 0.5, high) for low, high in pads])
            low, high = span(UNIT + PAIR_GAP + 0.3, UNIT + PAIR_GAP + 0.9)
            mim(cell, x, far_low, UNIT, UNIT, [(stub - 0.5, low, stub + 0.5, high)])
            low, high = span(UNIT - 0.9, UNIT + PAIR_GAP + 0.9)
            rect(cell, "met4", stub - 0.6, low, stub + 0.6, high)
            low, high = span(0, 2 * UNIT + PAIR_GAP)
            rect(cell, "met3", x - 0.14, low - 0.14, x + UNIT + 0.14, high + 0.14)

            # Drop a tab and a met2 stub to the bottom track, and a met5 stub to the top track
            near = sign * edge
            rect(cell, "met3", stub - 0.5, near, stub + 0.5, near - sign * 1.0)
            via_stack(cell, stub, near - sign * 0.7, "met2", "met3")
            rect(cell, "met2", stub - 0.2, near - sign * 0.7, stub + 0.2, y_track)
            via_stack(cell, stub, y_track, "met2", "met3")
            # Keep via4 off the via3 cuts: Magic does not stack a via4 on a MIM contact
            pad = near + sign * 1.4
            rect(cell, "met4", stub - 0.6, near + sign * 0.2, stub + 0.6, pad + sign * 0.6)
            via_stack(cell, stub, pad, "met4", "met5")
            rect(cell, "met5", stub - 0.8, pad, stub + 0.8, y_track)
            via_stack(cell, stub, y_track, "met4", "met5")

    # Ring the array with shorted dummies
    left = -pitch
    right = 4 * pitch
    rows = [upper_top + COLUMN_GAP, edge + UNIT + PAIR_GAP, edge,
            -edge - UNIT, -edge - 2 * UNIT - PAIR_GAP, -upper_top - COLUMN_GAP - UNIT]
    for y in rows[1:5]:
        dummy(cell, left, y, UNIT, UNIT, "left")
        dummy(cell, right, y, UNIT, UNIT, "right")

    # Join the plates of each stacked pair of side dummies, as their gap is below the
    # spacing of unrelated bottom plates
    for low, high in ((rows[2], rows[1] + UNIT), (rows[4], rows[3] + UNIT)):
        for x in (left, right):
            rect(cell, "met3", x - 0.14, low, x + UNIT + 0.14, high)
    for column in range(-1, 5):
        dummy(cell, column * pitch, rows[0], UNIT, UNIT, "top")
        dummy(cell, column * pitch, rows[5], UNIT, UNIT, "bottom")

    # Run one met4 top-plate track over one met3 bottom-plate track for each capacitor, all
    # as long as the one between the outer stubs
    x0 = 1.5 - 0.6
    x1 = 3 * pitch + UNIT - 1.5 + 0.6
    for name, y in track_y.items():
        rect(cell, "met4", x0, y - 0.3, x1, y + 0.3)
        rect(cell, "met3", x0, y - 0.17, x1, y + 0.17)
        label(cell, f"{name}_top", x0 + 0.3, y + 0.15, "met4")
        label(cell, f"{name}_bot", x0 + 0.3, y - 0.15, "met3")
    return cell


# ---- dg_trim_caps -------------------------------------------------------------------

TRIM_GAP = 1.7
TRIM_STUB = 1.5
HDR_CLEARANCE = 1.5


def trim_sizes(path=ROOT / "cells" / "dg_trim_caps.sp"):
    """Instances of the schematic in order: (name, bottom net, w, l)."""
    devices = []
    for line in path.read_text().splitlines():
        match = re.match(r"(XC\w+)\s+hdr\s+(\w+)\s+sky130_fd_pr__cap_mim_m3_1\s+"
                         r"W=([\d.]+)\s+L=([\d.]+)", line)
        if match:
            name, net, w, l = match.groups()
            devices.append((name, net, float(w), float(l)))
    if not devices:
        sys.exit(f"no MIM found in {path}")
    return devices


def trim_caps():
    cell = gdstk.Cell("dg_trim_caps")
    devices = trim_sizes()
    tallest = max(l for _, _, _, l in devices)
    bus = tallest + HDR_CLEARANCE
    x = 0.0
    seen = set()

    # Place every plate on one baseline, so that the bottom stubs are equal
    for name, net, w, l in devices:
        middle = x + w / 2
        mim(cell, x, 0, w, l, [(middle - 0.1, l - 0.5, middle + 0.1, l - 0.3)])
        rect(cell, "met3", middle - 0.25, -0.14, middle + 0.25, -0.14 - TRIM_STUB)
        if net not in seen:
            label(cell, net, middle, -0.14 - TRIM_STUB + 0.25, "met3")
            seen.add(net)
        rect(cell, "met4", middle - 0.2, l - 0.6, middle + 0.2, bus)
        x += w + TRIM_GAP

    # Tie every top plate to the hdr bus
    rect(cell, "met4", -0.2, bus, x - TRIM_GAP + 0.2, bus + 0.8)
    label(cell, "hdr", 0.2, bus + 0.4, "met4")
    return cell


# ---- Pictures -----------------------------------------------------------------------

COLOURS = {
    (70, 20): ("#3060c0", 0.35), (89, 44): ("#c03030", 0.45), (71, 20): ("#30a050", 0.35),
    (72, 20): ("#a050c0", 0.30), (69, 20): ("#d0a020", 0.45),
    (69, 44): ("#000000", 0.8), (70, 44): ("#000000", 0.8), (71, 44): ("#000000", 0.8),
}


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    (xmin, ymin), (xmax, ymax) = cell.bounding_box()
    scale = 7.0 / max(xmax - xmin, ymax - ymin)
    figure, axes = plt.subplots(figsize=((xmax - xmin) * scale + 0.4, (ymax - ymin) * scale + 0.4))
    for key, (colour, alpha) in COLOURS.items():
        shapes = [p.points for p in cell.polygons if (p.layer, p.datatype) == key]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor=colour,
                                               alpha=alpha, linewidth=0.3))
    for text in cell.labels:
        axes.text(*text.origin, text.text, fontsize=5, ha="left", va="center")
    axes.set_xlim(xmin - 1, xmax + 1)
    axes.set_ylim(ymin - 1, ymax + 1)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name} (um)", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for build in (trim_caps, sh_caps):
        cell = build()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = OUT / f"{cell.name}.gds"
        library.write_gds(path)
        (xmin, ymin), (xmax, ymax) = cell.bounding_box()
        print(f"wrote {path.relative_to(ROOT)}: {len(cell.polygons)} shapes, "
              f"{xmax - xmin:.2f} x {ymax - ymin:.2f} um")
        if "--png" in sys.argv:
            picture = ROOT / "doc" / f"layout_{cell.name}.png"
            plot(cell, picture)
            print(f"wrote {picture.relative_to(ROOT)}: {picture.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
