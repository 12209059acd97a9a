#!/usr/bin/env python3
# dualgain drawn core

import math
import pathlib
import re
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "layout"

# map layer names to GDS layer and datatype
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "capm": (89, 44), "boundary": (235, 4),
}
PIN_DATATYPE = 16
TEXT_DATATYPE = 5
GRID = 0.005

# keep the device rules in one place, in um
SD = 0.29             # source and drain length, as the schematic's ad and as
ENDCAP = 0.13         # poly past diffusion
CUT = 0.17            # licon and mcon
CUT_PITCH = 0.34
CUT_TO_GATE = 0.06
IMPLANT = 0.125       # implant around diffusion and tap
LVT_MARGIN = 0.18
PAD_OFFSET = {"n": 0.275, "p": 0.32}  # gate contact centre past the diffusion edge
PAD = 0.33            # poly around a gate licon
LI_PAD = 0.35
LI_MIN_LENGTH = 0.37  # keeps a one-contact strip above the li area rule
PLATE = 0.14          # met3 bottom plate around capm
LEDGE = 2.0           # dummy ledge out to the vss ring, past capm.11 from its neighbours

# cut and landing pads below and above it, for each metal of a stack
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
VIAS = {
    "met1": ("mcon", 0.17, 0.17, 0.32),
    "met2": ("via", 0.15, 0.32, 0.37),
    "met3": ("via2", 0.2, 0.37, 0.49),
    "met4": ("via3", 0.2, 0.49, 0.33),
    "met5": ("via4", 0.8, 1.2, 1.6),
}
# A met4 pad on via3 always joins a strap, which meets the area rule for it


def snap(value):
    return round(math.floor(value / GRID + 0.5 + 1e-9) * GRID, 4)


def rect(cell, layer, x0, y0, x1, y1):
    layer_number, datatype = LAYERS[layer]
    box = gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                          (snap(max(x0, x1)), snap(max(y0, y1))),
                          layer=layer_number, datatype=datatype)
    cell.add(box)
    return box


def square(cell, layer, x, y, size):
    x, y = snap(x), snap(y)
    return rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def band(cell, layer, start, end, half):
    """Straight wire from start to end, reaching half to either side of its axis."""
    (x0, y0), (x1, y1) = start, end
    if abs(y1 - y0) < abs(x1 - x0):
        return rect(cell, layer, x0, y0 - half, x1, y1 + half)
    return rect(cell, layer, x0 - half, y0, x1 + half, y1)


def label(cell, layer, text, x, y, pin=0.0):
    """Port label, on a pin square of side pin if one is given."""
    number = LAYERS[layer][0]
    if pin:
        cell.add(gdstk.rectangle((snap(x - pin / 2), snap(y - pin / 2)),
                                 (snap(x + pin / 2), snap(y + pin / 2)),
                                 layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=TEXT_DATATYPE))


def cut_centres(start, stop, cut, pitch, margin):
    count = max(1, math.floor((stop - start - 2 * margin - cut) / pitch + 1e-9) + 1)
    first = snap((start + stop) / 2 - (count - 1) * pitch / 2)
    return [first + k * pitch for k in range(count)]


def stack(cell, x, y, low, high):
    """Contact and via stack from layer low up to layer high, centred on (x, y)."""
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        name, size, below, above = VIAS[upper]
        square(cell, name, x, y, size)
        square(cell, lower, x, y, below)
        square(cell, upper, x, y, above)


def mim(cell, x0, y0, w, l, contacts=()):
    """cap_mim_m3_1 on its met3 bottom plate, with a via3 array and a met4 pad in each contact box.

    Keep the pads small: Magic counts met4 over capm as met4 to met3 overlap, which adds a
    false parasitic across the capacitor. Returns the met4 pads.
    """
    rect(cell, "capm", x0, y0, x0 + w, y0 + l)
    rect(cell, "met3", x0 - PLATE, y0 - PLATE, x0 + w + PLATE, y0 + l + PLATE)
    pads = []
    for left, bottom, right, top in contacts:
        xs = cut_centres(left, right, 0.2, 0.4, 0)
        ys = cut_centres(bottom, top, 0.2, 0.4, 0)
        for x in xs:
            for y in ys:
                square(cell, "via3", x, y, 0.2)
        pads.append((xs[0] - 0.2, ys[0] - 0.2, xs[-1] + 0.2, ys[-1] + 0.2))
        rect(cell, "met4", *pads[-1])
    return pads


def poly_contact(cell, x, y):
    # draw the licon with its npc, poly and li pads
    square(cell, "licon", x, y, CUT)
    square(cell, "npc", x, y, CUT + 0.2)
    square(cell, "poly", x, y, PAD)
    rect(cell, "li", x - LI_PAD / 2, y - CUT / 2, x + LI_PAD / 2, y + CUT / 2)


def mos(cell, x0, y0, w, l, kind, lvt=False, gate="top", pad_dx=0.0, implant=True):
    """One finger with its diffusion lower left at (x0, y0), current along x."""
    x1 = x0 + 2 * SD + l
    rect(cell, "diff", x0, y0, x1, y0 + w)
    if implant:
        rect(cell, "nsdm" if kind == "n" else "psdm",
             x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y0 + w + IMPLANT)

    # draw the gate
    gate_left = x0 + SD
    gate_right = gate_left + l
    centre = (gate_left + gate_right) / 2
    rect(cell, "poly", gate_left, y0 - ENDCAP, gate_right, y0 + w + ENDCAP)
    if lvt:
        rect(cell, "lvtn", gate_left - LVT_MARGIN, y0 - LVT_MARGIN,
             gate_right + LVT_MARGIN, y0 + w + LVT_MARGIN)

    # contact source and drain
    rows = cut_centres(y0, y0 + w, CUT, CUT_PITCH, 0.04)
    columns = {"s": gate_left - CUT_TO_GATE - CUT / 2, "d": gate_right + CUT_TO_GATE + CUT / 2}
    li_low = rows[0] - CUT / 2 - 0.08
    li_high = rows[-1] + CUT / 2 + 0.08
    if li_high - li_low < LI_MIN_LENGTH:
        middle = (li_low + li_high) / 2
        li_low, li_high = middle - LI_MIN_LENGTH / 2, middle + LI_MIN_LENGTH / 2
    for x in columns.values():
        for y in rows:
            square(cell, "licon", x, y, CUT)
        rect(cell, "li", x - CUT / 2, li_low, x + CUT / 2, li_high)

    # contact the gate above or below the diffusion
    pad = None
    if gate in ("top", "bottom"):
        sign = 1 if gate == "top" else -1
        edge = y0 + w if gate == "top" else y0
        px = centre + pad_dx
        py = edge + sign * PAD_OFFSET[kind]
        poly_contact(cell, px, py)
        near = edge + sign * (PAD_OFFSET[kind] - PAD / 2)
        rect(cell, "poly", min(gate_left, px - PAD / 2), near,
             max(gate_right, px + PAD / 2), py + sign * PAD / 2)
        rect(cell, "poly", gate_left, edge, gate_right, near)
        pad = (px, py)

    return {
        "gate_left": gate_left, "gate_right": gate_right, "s": columns["s"], "d": columns["d"],
        "y": y0 + w / 2, "li": (li_low, li_high), "bottom": y0, "top": y0 + w,
        "left": x0, "right": x1, "pad": pad,
    }


def tap(cell, x0, y0, x1, y1, kind):
    """Tap strip with licons, li and met1 along its long side."""
    rect(cell, "tap", x0, y0, x1, y1)
    rect(cell, "psdm" if kind == "p" else "nsdm",
         x0 - IMPLANT, y0 - IMPLANT, x1 + IMPLANT, y1 + IMPLANT)
    if (x1 - x0) >= (y1 - y0):
        points = [(x, (y0 + y1) / 2) for x in cut_centres(x0, x1, CUT, 0.36, 0.12)]
        rect(cell, "met1", x0, y0 - 0.045, x1, y1 + 0.045)
    else:
        points = [((x0 + x1) / 2, y) for y in cut_centres(y0, y1, CUT, 0.36, 0.12)]
        rect(cell, "met1", x0 - 0.045, y0, x1 + 0.045, y1)
    for x, y in points:
        square(cell, "licon", x, y, CUT)
        square(cell, "mcon", x, y, CUT)
    rect(cell, "li", x0, y0, x1, y1)


def pixel():
    # take device sizes from cells/dg_pixel.sp
    w_rst_n, l_rst_n = 0.42, 0.15      # XMRN
    w_rst_p, l_rst_p = 0.42, 4.0       # XMRP
    w_hdr_n1, l_hdr_n1 = 0.42, 0.15    # XMHN1
    w_hdr_p1, l_hdr_p1 = 0.42, 4.0     # XMHP1
    w_hdr_n2, l_hdr_n2 = 0.42, 1.0     # XMHN2
    w_hdr_p2, l_hdr_p2 = 0.84, 0.15    # XMHP2
    w_reset, l_reset = 0.42, 0.5       # XMRST
    w_gate_n, l_gate_n = 0.42, 0.5     # XMTN
    w_gate_p, l_gate_p = 0.42, 0.5     # XMTP
    w_follower, l_follower = 2.0, 0.5  # XMSF
    w_kick, l_kick = 0.42, 0.15        # XMK
    c_sn = 1.0                         # XCSN, W = L
    c_hdr = 3.85                       # XCHDR, W = L

    cell = gdstk.Cell("dg_pixel")

    # set the rows and tracks of the drivers
    y_rail_vss = 0.2
    y_nfet = 1.3
    y_pfet = 3.2
    y_rail_vdd = 4.5
    rail = 0.29
    x_left = 0.3
    track_gate_n = y_nfet + max(w_rst_n, w_hdr_n1, w_hdr_n2) + PAD_OFFSET["n"]
    track_gate_p = y_pfet - PAD_OFFSET["p"]
    track_mid = snap((track_gate_n + track_gate_p) / 2)
    track_rstb = y_rail_vdd + rail / 2

    # place the rst driver
    gate_a = x_left + 0.21 + SD + l_rst_p / 2
    mrp = mos(cell, gate_a - l_rst_p / 2 - SD, y_pfet, w_rst_p, l_rst_p, "p", gate=None, implant=False)
    mrn = mos(cell, gate_a - l_rst_n / 2 - SD, y_nfet, w_rst_n, l_rst_n, "n", gate=None, implant=False)

    # place the hdr_on driver
    gate_b = mrp["right"] + 0.72 + SD + l_hdr_p1 / 2
    mhp1 = mos(cell, gate_b - l_hdr_p1 / 2 - SD, y_pfet, w_hdr_p1, l_hdr_p1, "p", gate=None, implant=False)
    mhn1 = mos(cell, gate_b - l_hdr_n1 / 2 - SD, y_nfet, w_hdr_n1, l_hdr_n1, "n", gate=None, implant=False)

    # place the hdrb driver
    gate_c = mhp1["right"] + 0.845 + SD + max(l_hdr_p2, l_hdr_n2) / 2
    mhp2 = mos(cell, gate_c - l_hdr_p2 / 2 - SD, y_pfet, w_hdr_p2, l_hdr_p2, "p", gate=None, implant=False)
    mhn2 = mos(cell, gate_c - l_hdr_n2 / 2 - SD, y_nfet, w_hdr_n2, l_hdr_n2, "n", gate=None, implant=False)

    # cover each driver row with its implant
    rect(cell, "psdm", mrp["left"] - IMPLANT, y_pfet - IMPLANT,
         max(mhp1["right"], mhp2["right"]) + IMPLANT,
         max(d["top"] for d in (mrp, mhp1, mhp2)) + IMPLANT)
    rect(cell, "nsdm", mrn["left"] - IMPLANT, y_nfet - IMPLANT,
         mhn2["right"] + IMPLANT, max(d["top"] for d in (mrn, mhn1, mhn2)) + IMPLANT)

    # join the inverter gates in poly across the gap
    def bridge(n_device, p_device, contact_x, contact_y, wide_below):
        low = min(n_device["gate_left"], p_device["gate_left"], contact_x - PAD / 2)
        high = max(n_device["gate_right"], p_device["gate_right"], contact_x + PAD / 2)
        if wide_below:
            rect(cell, "poly", low, n_device["top"], high, contact_y + PAD / 2)
            rect(cell, "poly", p_device["gate_left"], contact_y, p_device["gate_right"], p_device["bottom"])
        else:
            rect(cell, "poly", n_device["gate_left"], n_device["top"], n_device["gate_right"], contact_y)
            rect(cell, "poly", low, contact_y - PAD / 2, high, p_device["bottom"])
        poly_contact(cell, contact_x, contact_y)

    input_rst = (mrp["gate_left"] + 0.5, track_gate_p)
    input_hdr_on = (mhp1["gate_left"] + 0.5, track_gate_p)
    input_hdrb = (mhn2["gate_left"] + 0.2, track_mid)
    bridge(mrn, mrp, *input_rst, wide_below=False)
    bridge(mhn1, mhp1, *input_hdr_on, wide_below=False)
    bridge(mhn2, mhp2, *input_hdrb, wide_below=True)

    def li_line(x, y_from, y_to):
        band(cell, "li", (x, min(y_from, y_to)), (x, max(y_from, y_to)), CUT / 2)

    def li_run(y, x_from, x_to):
        band(cell, "li", (min(x_from, x_to), y), (max(x_from, x_to), y), CUT / 2)

    # join the inverter outputs in li
    def join(n_device, p_device, y, right=None):
        li_line(n_device["d"], n_device["li"][1], y - CUT / 2)
        li_line(p_device["d"], p_device["li"][0], y + CUT / 2)
        li_run(y, min(n_device["d"], p_device["d"]) - CUT / 2,
               max(n_device["d"], p_device["d"]) + CUT / 2 if right is None else right)

    hdrt_x = mhn2["right"] + 0.2
    join(mrn, mrp, track_mid)
    join(mhn1, mhp1, track_mid, right=input_hdrb[0])
    join(mhn2, mhp2, track_gate_n, right=hdrt_x + CUT / 2)

    # Stack the SN devices in one deep n-well. The follower sits in a p-well on col above,
    # the HDR nfet and the kick-down nfet in a p-well on vss below, and the two pfets on one
    # SN diffusion in the n-well between, so SN is a single short li line.
    x_sn = mhn2["right"] + 0.34 + 3.6
    pad_p = PAD_OFFSET["p"]
    pad_n = PAD_OFFSET["n"]
    endcap_gap = ENDCAP + 0.21 + PAD / 2
    top_follower = min(y_rail_vdd - 0.18 - 0.34, y_rail_vdd - 2 * IMPLANT - 0.38)
    y_sn = snap(top_follower - w_follower - pad_n - endcap_gap - w_gate_p)

    # place the pfets on the shared SN diffusion, gate contacts 0.3 um off the SN line
    pad_tp = min(x_sn - CUT / 2 - 0.3 - LI_PAD / 2, x_sn - CUT / 2 - CUT_TO_GATE - l_gate_p / 2)
    mtp = mos(cell, x_sn - CUT / 2 - CUT_TO_GATE - l_gate_p - SD, y_sn, w_gate_p, l_gate_p, "p",
              gate="bottom", pad_dx=pad_tp - (x_sn - CUT / 2 - CUT_TO_GATE - l_gate_p / 2))
    pad_rst = max(x_sn + CUT / 2 + 0.3 + LI_PAD / 2, x_sn + CUT / 2 + CUT_TO_GATE + l_reset / 2)
    mrst = mos(cell, x_sn + CUT / 2 + CUT_TO_GATE - SD, y_sn, w_reset, l_reset, "p",
               gate="bottom", pad_dx=pad_rst - (x_sn + CUT / 2 + CUT_TO_GATE + l_reset / 2))

    # place the HDR nfet below, its gate clear of the pfet gate contacts
    y_tn = snap(y_sn - pad_p - PAD / 2 - 0.21 - ENDCAP - w_gate_n)
    mtn = mos(cell, x_sn - CUT / 2 - CUT_TO_GATE - l_gate_n - SD, y_tn, w_gate_n, l_gate_n, "n",
              gate="bottom", implant=False)

    # place the kick-down nfet beside it, gate contact clear of the reset pfet's npc
    y_kick = snap(mrst["pad"][1] - (CUT + 0.2) - 0.27 - pad_n - w_kick)
    x_kick = mtn["right"] + 0.27
    pad_kick = max(x_sn + CUT / 2 + 0.19 + PAD / 2, x_kick + SD + l_kick / 2 - 0.35)
    mk = mos(cell, x_kick, y_kick, w_kick, l_kick, "n", gate="top",
             pad_dx=pad_kick - (x_kick + SD + l_kick / 2), implant=False)
    rect(cell, "nsdm", mtn["left"] - IMPLANT, min(y_tn, y_kick) - IMPLANT, mk["right"] + IMPLANT,
         max(mtn["top"], mk["top"]) + IMPLANT)

    # place the follower above, its gate contact on the SN line
    y_sf = snap(y_sn + w_gate_p + endcap_gap + pad_n)
    msf = mos(cell, x_sn - l_follower / 2 - SD, y_sf, w_follower, l_follower, "n", lvt=True,
              gate="bottom")

    # tie the col well, the vss well and the n-well between them
    col_tap = (msf["right"] + 0.27, y_sf, msf["right"] + 0.56, y_sf + w_follower)
    vss_tap = (mtn["left"] - 0.56, y_tn, mtn["left"] - 0.27, y_tn + w_gate_n)
    vdd_tap = (mrst["right"] + 0.415, y_sn, mrst["right"] + 0.705, y_sn + w_reset)
    tap(cell, *col_tap, "p")
    tap(cell, *vss_tap, "p")
    tap(cell, *vdd_tap, "n")

    # draw the deep n-well, its ring and the two p-wells
    strip_low = y_sn - max(0.18, 0.84 - 0.18 - max(w_gate_p, w_reset))
    strip_high = y_sn + max(w_gate_p, w_reset) + 0.18
    hole_col = (msf["left"] - 0.34, strip_high, col_tap[2] + 0.2, y_sf + w_follower + 0.34)
    hole_vss = (vss_tap[0] - 0.2, min(mtn["pad"][1] - PAD / 2 - 0.2, y_kick - 0.34, y_tn - 0.34),
                mk["right"] + 0.34, strip_low)
    holes = [hole_col, hole_vss]
    deep = (min(h[0] for h in holes) - 1.03, min(h[1] for h in holes) - 1.03,
            max(h[2] for h in holes) + 1.03, max(h[3] for h in holes) + 1.03)
    outer = (deep[0] - 0.4, deep[1] - 0.4, deep[2] + 0.4, deep[3] + 0.4)
    rect(cell, "dnwell", *deep)
    well = gdstk.boolean(gdstk.rectangle(outer[:2], outer[2:]),
                         [gdstk.rectangle(h[:2], h[2:]) for h in holes], "not",
                         layer=LAYERS["nwell"][0], datatype=LAYERS["nwell"][1])
    for polygon in well:
        cell.add(polygon)
    well_top = y_rail_vdd + rail + 0.21
    rect(cell, "nwell", x_left - 0.1, y_pfet - 0.3, outer[0] + 0.5, well_top)

    # lay the supply rails
    vss_end = outer[0] - 0.3
    tap(cell, x_left, y_rail_vss, vss_end, y_rail_vss + rail, "p")
    tap(cell, x_left + 0.08, y_rail_vdd, outer[2] - 0.3, y_rail_vdd + rail, "n")

    # tie the driver sources to the rails
    for device in (mrn, mhn1, mhn2):
        li_line(device["s"], device["li"][1], y_rail_vss)
    for device in (mrp, mhp1, mhp2):
        li_line(device["s"], device["li"][0], y_rail_vdd + rail)

    # run SN from the HDR nfet to the follower gate, with a branch to the kick-down gate
    li_line(x_sn, mtn["li"][0], msf["pad"][1] + CUT / 2)
    li_run(mk["pad"][1], x_sn, mk["pad"][0])

    # join the hdr sides of the HDR gate in met1
    for device in (mtp, mtn):
        square(cell, "mcon", device["s"], device["y"], CUT)
    rect(cell, "met1", mtp["s"] - 0.115, mtn["y"] - 0.145, mtp["s"] + 0.115, mtp["y"] + 0.145)
    rect(cell, "met1", mtn["s"] - 0.115, mtn["y"] - 0.145, mtp["s"] + 0.115, mtn["y"] + 0.145)

    # tie the follower drain to the vdd rail and its source to its body tap
    li_line(msf["s"], msf["li"][0], y_rail_vdd + rail)
    rect(cell, "li", msf["d"] - CUT / 2, y_sf + w_follower - 0.3, col_tap[2], y_sf + w_follower)

    # tie the reset pfet source to the well tap and on to the vdd rail
    rect(cell, "li", mrst["d"] - CUT / 2, mrst["li"][0], vdd_tap[0], mrst["li"][1])
    vdd_x = (vdd_tap[0] + vdd_tap[2]) / 2
    rect(cell, "met1", vdd_x - 0.19, vdd_tap[1], vdd_x + 0.19, y_rail_vdd + rail)

    # run the vss well tap out to the vss rail
    vss_x = (vss_tap[0] + vss_tap[2]) / 2
    vss_y = (vss_tap[1] + vss_tap[3]) / 2
    jog_x = vss_end - 0.3
    rect(cell, "met1", jog_x - 0.115, vss_y - 0.115, vss_x, vss_y + 0.115)
    rect(cell, "met1", jog_x - 0.115, vss_y - 0.115, jog_x + 0.115, y_rail_vss + rail / 2)

    # route rstb over the vdd rail to the reset pfet
    rstb_x = (mrn["d"] + mrp["d"]) / 2
    rstb_drop = vdd_tap[2] + 0.45
    stack(cell, rstb_x, track_mid, "li", "met2")
    li_run(mrst["pad"][1], mrst["pad"][0], rstb_drop)
    stack(cell, rstb_drop, mrst["pad"][1], "li", "met2")
    rect(cell, "met2", rstb_x - 0.07, track_mid, rstb_x + 0.07, track_rstb)
    rect(cell, "met2", rstb_x - 0.07, track_rstb - 0.07, rstb_drop + 0.07, track_rstb + 0.07)
    rect(cell, "met2", rstb_drop - 0.07, mrst["pad"][1], rstb_drop + 0.07, track_rstb)

    # route hdrb to the pfet of the HDR gate
    hdrb_x = mhp1["d"] + 0.45
    hdrb_drop = mtp["s"] - 0.66
    stack(cell, hdrb_x, track_mid, "li", "met2")
    li_run(mtp["pad"][1], mtp["pad"][0], hdrb_drop)
    stack(cell, hdrb_drop, mtp["pad"][1], "li", "met2")
    rect(cell, "met2", hdrb_x, track_mid - 0.07, hdrb_drop + 0.07, track_mid + 0.07)
    rect(cell, "met2", hdrb_drop - 0.07, mtp["pad"][1], hdrb_drop + 0.07, track_mid)

    # route hdrt under the rows to the HDR and kick-down nfets
    hdrt_drop = mtn["pad"][0] - 1.7
    stack(cell, hdrt_x, track_gate_n, "li", "met2")
    li_run(mtn["pad"][1], mk["d"] + CUT / 2, hdrt_drop)
    for side in ("s", "d"):
        li_line(mk[side], mk["li"][0], mtn["pad"][1])
    stack(cell, hdrt_drop, mtn["pad"][1], "li", "met2")
    rect(cell, "met2", hdrt_x - 0.07, mtn["pad"][1], hdrt_x + 0.07, track_gate_n)
    rect(cell, "met2", hdrt_x - 0.07, mtn["pad"][1] - 0.07, hdrt_drop, mtn["pad"][1] + 0.07)

    # take hdr and SN up to met4
    hdr_stack = (mtp["s"], snap(y_sn - 0.1))
    stack(cell, hdr_stack[0], hdr_stack[1], "met1", "met4")
    sn_stack = msf["pad"]
    stack(cell, sn_stack[0], sn_stack[1], "li", "met4")

    # place the SN capacitor beside the follower, one via3 at its near edge
    clearance = VIAS["met3"][3] / 2 + 1.35
    sn_cap_x0 = sn_stack[0] + clearance
    via_x = sn_cap_x0 + 0.24
    mim(cell, sn_cap_x0, sn_stack[1] - c_sn / 2, c_sn, c_sn)
    stack(cell, via_x, sn_stack[1], "met3", "met4")
    rect(cell, "met4", sn_stack[0], sn_stack[1] - 0.15, via_x, sn_stack[1] + 0.15)

    # run its plate under the vss well to the well tap
    plate_low = sn_stack[1] - c_sn / 2 - 0.14
    route_x = sn_cap_x0 + c_sn - 0.36
    route_y = hole_vss[1] - 0.3
    rect(cell, "met3", route_x - 0.25, route_y - 0.25, route_x + 0.25, plate_low)
    rect(cell, "met3", vss_x - 0.25, route_y - 0.25, route_x + 0.25, route_y + 0.25)
    rect(cell, "met3", vss_x - 0.25, route_y, vss_x + 0.25, vss_y)
    stack(cell, vss_x, vss_y, "met1", "met3")

    # place the HDR capacitor over the drivers, its plate on the vss rail
    hdr_cap_x0 = min(hdr_stack[0], vss_x) - clearance - c_hdr
    hdr_cap_y0 = well_top - 0.14 - c_hdr
    hdr_top = mim(cell, hdr_cap_x0, hdr_cap_y0, c_hdr, c_hdr, [(hdr_cap_x0 + 0.2, hdr_cap_y0 + 0.2,
                  hdr_cap_x0 + c_hdr - 0.2, hdr_cap_y0 + c_hdr - 0.2)])[0]
    plate_bottom = y_rail_vss - 0.6
    rect(cell, "met3", hdr_cap_x0 - 0.14, plate_bottom, hdr_cap_x0 + c_hdr + 0.14, hdr_cap_y0)
    for x in cut_centres(hdr_cap_x0, min(hdr_cap_x0 + c_hdr, jog_x - 0.5), 0.37, 0.9, 0.2):
        stack(cell, x, y_rail_vss + rail / 2, "met1", "met2")
        stack(cell, x, plate_bottom + 0.245, "met2", "met3")
        rect(cell, "met2", x - 0.185, plate_bottom + 0.245, x + 0.185, y_rail_vss + rail / 2)
    rect(cell, "met4", hdr_top[2] - 0.4, hdr_stack[1] - 0.15, hdr_top[2], hdr_top[1] + 0.2)
    rect(cell, "met4", hdr_top[2] - 0.4, hdr_stack[1] - 0.15, hdr_stack[0], hdr_stack[1] + 0.15)

    # label the ports
    for name, (x, y) in (("rst", input_rst), ("hdr_on", input_hdr_on)):
        stack(cell, x, y, "li", "met1")
        label(cell, "met1", name, x, y, pin=0.2)
    label(cell, "met1", "hdr", mtp["s"], (mtp["y"] + mtn["y"]) / 2 - 0.3, pin=0.2)
    label(cell, "met1", "sn", sn_stack[0], sn_stack[1], pin=0.2)
    label(cell, "met1", "col", (col_tap[0] + col_tap[2]) / 2, (col_tap[1] + col_tap[3]) / 2, pin=0.2)
    label(cell, "met1", "vss", x_left + 0.3, y_rail_vss + rail / 2, pin=0.2)
    label(cell, "met1", "vdd", x_left + 0.4, y_rail_vdd + rail / 2, pin=0.2)

    # mark the outline
    box = cell.bounding_box()
    rect(cell, "boundary", box[0][0], box[0][1], box[1][0], box[1][1])
    return cell


def dummy(cell, x, y, size, dx, dy):
    """Square MIM whose plates are shorted through a via3 on a ledge of its bottom plate.

    The ledge points along (dx, dy), away from the array.
    """
    edge_x = x + size / 2 * (1 + dx)
    edge_y = y + size / 2 * (1 + dy)

    def point(distance):
        return (edge_x + dx * distance, edge_y + dy * distance)

    contact_x, contact_y = point(-0.4)
    mim(cell, x, y, size, size, [(contact_x - 0.1, contact_y - 0.1, contact_x + 0.1, contact_y + 0.1)])
    band(cell, "met3", point(0), point(LEDGE), size / 2 + PLATE)
    stack(cell, *point(0.6), "met3", "met4")
    band(cell, "met4", point(-0.6), point(0.8), 0.2)


def sh_caps():
    # Capacitor of each column, above and below the channel. The lower half mirrors the upper
    # one, so the four units of every capacitor share the centre of the array.
    unit = 7.76
    column_gap = 2.5
    pair_gap = 1.0
    track_pitch = 3.2
    channel = 13.2
    # Keep the HG signal plate away from the LG signal plate. The LG read depends on the
    # charge that ls_bot holds from the end of its sample, while hs_top still holds the HG
    # signal, and the HG precharge moves hs_top back before the LG read. Every 0.1 fF between
    # them moves the LG gain by about 0.4 % for packets below the HG clip. No column holds
    # both plates of a read pair, and the hs and ls tracks sit apart.
    upper = ["hs", "lr", "hr", "ls"]
    lower = ["ls", "hr", "lr", "hs"]
    tracks = ["ls", "hr", "hs", "lr"]

    cell = gdstk.Cell("dg_sh_caps")
    pitch = unit + column_gap
    edge = channel / 2
    upper_top = edge + 2 * unit + pair_gap
    track_y = {name: edge - 1.8 - k * track_pitch for k, name in enumerate(tracks)}

    # draw two stacked units of one capacitor above and below the channel in each column
    for column in range(4):
        x = column * pitch
        for sign, name in ((1, upper[column]), (-1, lower[column])):
            stub = x + 1.5 if sign > 0 else x + unit - 1.5
            y_track = track_y[name]

            def span(d0, d1):
                return sorted((sign * (edge + d0), sign * (edge + d1)))

            # contact the near unit at both ends and the far unit at its inner end
            near_low = span(0, unit)[0]
            far_low = span(unit + pair_gap, 2 * unit + pair_gap)[0]
            pads = [span(0.3, 0.7), span(unit - 0.9, unit - 0.3)]
            mim(cell, x, near_low, unit, unit, [(stub - 0.5, low, stub + 0.5, high) for low, high in pads])
            low, high = span(unit + pair_gap + 0.3, unit + pair_gap + 0.9)
            mim(cell, x, far_low, unit, unit, [(stub - 0.5, low, stub + 0.5, high)])
            low, high = span(unit - 0.9, unit + pair_gap + 0.9)
            rect(cell, "met4", stub - 0.6, low, stub + 0.6, high)
            low, high = span(0, 2 * unit + pair_gap)
            rect(cell, "met3", x - PLATE, low - PLATE, x + unit + PLATE, high + PLATE)

            # drop a tab and a met2 stub to the bottom track, and a met5 stub to the top track
            near = sign * edge
            rect(cell, "met3", stub - 0.5, near, stub + 0.5, near - sign * 1.0)
            stack(cell, stub, near - sign * 0.7, "met2", "met3")
            rect(cell, "met2", stub - 0.2, near - sign * 0.5, stub + 0.2, y_track - sign * 0.2)
            # land the stub on its met3 track
            square(cell, "via2", stub, y_track, 0.2)
            square(cell, "met3", stub, y_track, 0.4)
            # Keep via4 off the via3 cuts: Magic does not stack a via4 on a MIM contact
            pad = near + sign * 1.4
            rect(cell, "met4", stub - 0.6, near + sign * 0.2, stub + 0.6, pad + sign * 0.6)
            stack(cell, stub, pad, "met4", "met5")
            rect(cell, "met5", stub - 0.8, pad, stub + 0.8, y_track)
            stack(cell, stub, y_track, "met4", "met5")

    # ring the array with shorted dummies
    left = -pitch
    right = 4 * pitch
    rows = [upper_top + column_gap, edge + unit + pair_gap, edge,
            -edge - unit, -edge - 2 * unit - pair_gap, -upper_top - column_gap - unit]
    for y in rows[1:5]:
        dummy(cell, left, y, unit, -1, 0)
        dummy(cell, right, y, unit, 1, 0)
    for column in range(-1, 5):
        dummy(cell, column * pitch, rows[0], unit, 0, 1)
        dummy(cell, column * pitch, rows[5], unit, 0, -1)

    # Join the plates of each stacked pair of side dummies, as their gap is below the
    # spacing of unrelated bottom plates
    for low, high in ((rows[2], rows[1] + unit), (rows[4], rows[3] + unit)):
        for x in (left, right):
            rect(cell, "met3", x - PLATE, low, x + unit + PLATE, high)

    # run one met4 top-plate track over one met3 bottom-plate track for each capacitor, all
    # as long as the one between the outer stubs
    x0 = 1.5 - 0.6
    x1 = 3 * pitch + unit - 1.5 + 0.6
    for name, y in track_y.items():
        rect(cell, "met4", x0, y - 0.3, x1, y + 0.3)
        rect(cell, "met3", x0, y - 0.17, x1, y + 0.17)
        label(cell, "met4", f"{name}_top", x0 + 0.3, y + 0.15)
        label(cell, "met3", f"{name}_bot", x0 + 0.3, y - 0.15)

    # Shield neighbouring tracks from each other with vss lines on both metals, because their
    # coupling carries one capacitor's sampled swing into another one's held difference.
    x_shield = x0 - 1.5
    names = list(track_y)
    shields = [(track_y[a] + track_y[b]) / 2 for a, b in zip(names, names[1:])]
    for y in shields:
        rect(cell, "met3", x_shield, y - 0.15, x1, y + 0.15)
        rect(cell, "met4", x_shield, y - 0.15, x1, y + 0.15)
        stack(cell, x_shield, y, "met1", "met4")
    # Tie the dummies to vss through a met3 ring on their ledges, so no plate floats. The ring
    # keeps 1.34 um from every capm that it does not belong to.
    ring = (left - LEDGE, rows[5] - LEDGE, right + unit + LEDGE, rows[0] + unit + LEDGE)
    rect(cell, "met3", ring[0] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[1] + 0.2)
    rect(cell, "met3", ring[0] - 0.2, ring[3] - 0.2, ring[2] + 0.2, ring[3] + 0.2)
    rect(cell, "met3", ring[0] - 0.2, ring[1] - 0.2, ring[0] + 0.2, ring[3] + 0.2)
    rect(cell, "met3", ring[2] - 0.2, ring[1] - 0.2, ring[2] + 0.2, ring[3] + 0.2)

    # drop the ring and the shields to the tap
    stack(cell, ring[0], ring[1], "met1", "met3")
    tap_top = substrate(cell)
    rect(cell, "met1", ring[0] - 0.15, tap_top - 0.1, ring[0] + 0.6, ring[1])
    rect(cell, "met1", x_shield - 0.15, tap_top - 0.1, x_shield + 0.15, max(shields))
    return cell


def substrate(cell):
    """Tie the substrate under a passive cell to its vss port with a tap strip along its foot."""
    (x0, y0), (x1, _) = cell.bounding_box()
    top = y0 - 0.6
    tap(cell, x0 + 0.3, top - 0.34, x1 - 0.3, top, "p")
    label(cell, "met1", "vss", x0 + 0.6, top - 0.17)
    return top


def trim_caps():
    gap = 1.7
    stub = 1.5
    clearance = 1.5
    cell = gdstk.Cell("dg_trim_caps")

    # take the instances in order from the schematic
    devices = re.findall(r"^XC\w+\s+hdr\s+(\w+)\s+sky130_fd_pr__cap_mim_m3_1\s+W=([\d.]+)\s+L=([\d.]+)",
                         (ROOT / "cells" / "dg_trim_caps.sp").read_text(), re.MULTILINE)
    if not devices:
        sys.exit("no MIM found in cells/dg_trim_caps.sp")
    devices = [(net, float(w), float(l)) for net, w, l in devices]
    bus = max(l for _, _, l in devices) + clearance

    # place every plate on one baseline, so that the bottom stubs are equal
    x = 0.0
    seen = set()
    for net, w, l in devices:
        middle = x + w / 2
        mim(cell, x, 0, w, l, [(middle - 0.1, l - 0.5, middle + 0.1, l - 0.3)])
        rect(cell, "met3", middle - 0.25, -PLATE, middle + 0.25, -PLATE - stub)
        if net not in seen:
            label(cell, "met3", net, middle, -PLATE - stub + 0.25)
            seen.add(net)
        rect(cell, "met4", middle - 0.2, l - 0.6, middle + 0.2, bus)
        x += w + gap

    # tie every top plate to the hdr bus
    rect(cell, "met4", -0.2, bus, x - gap + 0.2, bus + 0.8)
    label(cell, "met4", "hdr", 0.2, bus + 0.4)
    substrate(cell)
    return cell


def plot(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    style = [
        ("dnwell", "#c9b8e8", 0.5), ("nwell", "#f2e6a0", 0.5), ("diff", "#3fa34d", 0.8),
        ("tap", "#2d6a4f", 0.8), ("poly", "#d62828", 0.7), ("li", "#5c7cfa", 0.45),
        ("met1", "#1864ab", 0.35), ("met2", "#e67700", 0.35), ("met3", "#868e96", 0.25),
        ("capm", "#c03030", 0.35), ("met4", "#ae3ec9", 0.25), ("met5", "#30a050", 0.25),
        ("via2", "#000000", 0.6), ("via3", "#000000", 0.6), ("via4", "#000000", 0.6),
    ]
    (x0, y0), (x1, y1) = cell.bounding_box()
    scale = 8.0 / max(x1 - x0, y1 - y0)
    figure, axes = plt.subplots(figsize=((x1 - x0) * scale + 0.6, (y1 - y0) * scale + 0.6), dpi=100)
    for name, colour, alpha in style:
        layer, datatype = LAYERS[name]
        shapes = [polygon.points for polygon in cell.get_polygons(layer=layer, datatype=datatype)]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolor=colour, edgecolor="none", alpha=alpha))
    for text in cell.labels:
        axes.annotate(text.text, text.origin, fontsize=6, ha="center", va="center",
                      bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    axes.set_xlim(x0 - 0.5, x1 + 0.5)
    axes.set_ylim(y0 - 0.5, y1 + 0.5)
    axes.set_aspect("equal")
    axes.set_title(f"{cell.name} (um)", fontsize=8)
    axes.tick_params(labelsize=6)
    figure.tight_layout()
    figure.savefig(path, metadata={"Description": "Generated by layout/core.py --png"})
    plt.close(figure)


def main():
    OUT.mkdir(parents=True, exist_ok=True)
    for draw in (pixel, trim_caps, sh_caps):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        library.add(cell)
        path = OUT / f"{cell.name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = cell.bounding_box()
        print(f"wrote {path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um, "
              f"{len(cell.polygons)} shapes, {len(cell.labels)} labels")
        if "--png" in sys.argv[1:]:
            picture = ROOT / "doc" / f"layout_{cell.name}.png"
            plot(cell, picture)
            print(f"wrote {picture.relative_to(ROOT)}: {picture.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
