# Drawn cells of the coarse-band LNA

import math
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS_DIR = os.path.join(ROOT, "build", "gds")
PNG_DIR = os.path.join(ROOT, "layout")
LAYER_PROPERTIES = os.path.join(KIT, "tech", "sg13g2.lyp")

# GDS layer numbers
LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14,
    "Via1": 19, "Via2": 29, "Metal3": 30, "MIM": 36, "Via3": 49, "Metal4": 50,
    "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126,
}
PIN, TEXT = 2, 25
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]

# via size, space, space in arrays over 3 by 3, enclosure on every side
VIA_RULES = {
    "Via1": (0.19, 0.22, 0.29, 0.05),
    "Via2": (0.19, 0.22, 0.29, 0.05),
    "Via3": (0.19, 0.22, 0.29, 0.05),
    "Via4": (0.19, 0.22, 0.29, 0.05),
    "TopVia1": (0.42, 0.42, 0.42, 0.42),
    "Cont": (0.16, 0.18, 0.18, 0.07),
}
VIA_BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


# Drawing helpers

def layer(cell, name, purpose=0):
    return cell.layout().layer(LAYERS[name], purpose)


def rect(cell, name, x1, y1, x2, y2):
    box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    cell.shapes(layer(cell, name)).insert(box)
    return box


def fill_vias(cell, via, box):
    size, space, array_space, margin = VIA_RULES[via]
    inner = box.enlarged(-margin, -margin)

    def count(length, gap):
        return max(0, int(math.floor((length + gap) / (size + gap) + 1e-6)))

    columns, rows = count(inner.width(), space), count(inner.height(), space)
    if columns > 3 and rows > 3:
        columns, rows = count(inner.width(), array_space), count(inner.height(), array_space)
        space = array_space
    if columns == 0 or rows == 0:
        raise ValueError(f"no {via} fits in {box}")
    pitch = size + space
    x0 = inner.center().x - (columns * pitch - space) / 2
    y0 = inner.center().y - (rows * pitch - space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, via, snap(x), snap(y), snap(x) + size, snap(y) + size)


def snap(value, grid=0.005):
    return round(value / grid) * grid


def stack(cell, box, bottom, top):
    """Metal on every level from bottom to top over box, with vias filling it."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        rect(cell, METALS[index], box.left, box.bottom, box.right, box.top)
    for index in range(first, last):
        fill_vias(cell, VIA_BETWEEN[index], box)


def net_label(cell, metal, text, box):
    cell.shapes(layer(cell, metal, TEXT)).insert(db.DText(text, db.DTrans(box.center().to_v())))


def port(cell, metal, text, box):
    cell.shapes(layer(cell, metal, PIN)).insert(box)
    net_label(cell, metal, text, box)


def device(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def place(top, cell, x, y, rotation=0):
    return top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, False, x, y)))


def shapes_of(instance, name, purpose=0):
    """Boxes of a placed device on one layer, in the parent's coordinates, lowest first."""
    cell = instance.cell
    found = []
    for shape in cell.shapes(layer(cell, name, purpose)).each():
        if shape.is_box() or shape.is_polygon():
            found.append(shape.dbbox().transformed(instance.dcplx_trans))
    return sorted(found, key=lambda box: (box.bottom, box.left))


def tie_ring(top, instance, sides):
    """Contacts and Metal1 on the sides of a device's pSD ring; returns the ring's outer and inner boxes."""
    outer = max(shapes_of(instance, "Activ"), key=lambda box: box.area())
    width = 0.5
    inner = outer.enlarged(-width, -width)
    strips = {
        "bottom": db.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
        "top": db.DBox(outer.left, inner.top, outer.right, outer.top),
        "left": db.DBox(outer.left, inner.bottom + 0.2, inner.left, inner.top - 0.2),
        "right": db.DBox(inner.right, inner.bottom + 0.2, outer.right, inner.top - 0.2),
    }
    for side in sides:
        strip = strips[side]
        fill_vias(top, "Cont", strip)
        if side in ("left", "right"):
            strip = db.DBox(strip.left, inner.bottom, strip.right, inner.top)
        rect(top, "Metal1", strip.left, strip.bottom, strip.right, strip.top)
    return outer, inner


# Cascode pair

def cascode(layout):
    top = layout.create_cell("cascode")

    # place Q1 and Q2 side by side, emitters in line and pSD abutted
    q1 = place(top, device(layout, "npn13G2", Nx=10), 0, 0)
    q2_cell = device(layout, "npn13G2", Nx=4)
    q2_x = q1.dbbox().right - q2_cell.dbbox().left
    q2 = place(top, q2_cell, q2_x, 0)

    q1_base, q1_col = shapes_of(q1, "Metal1", PIN)
    q1_emit = shapes_of(q1, "Metal2")[0]
    q2_base, q2_col = shapes_of(q2, "Metal1", PIN)
    q2_emit = shapes_of(q2, "Metal2")[0]

    # contact both substrate rings and join them between the devices
    # Q2's lower side stays open for the base feed, which crosses it on Metal1.
    q1_ring, q1_inside = tie_ring(top, q1, ["bottom", "top", "left", "right"])
    q2_ring, q2_inside = tie_ring(top, q2, ["top", "left", "right"])
    rect(top, "Metal1", q1_inside.right, q1_inside.bottom, q2_inside.left, q1_inside.top)

    # Each terminal is strapped along its whole row of fingers with its port in the middle, so the fingers see
    # alike feeds. Straps keep 0.4 um from the emitter bus, not the 0.24 um minimum, to cut sidewall capacitance.
    clearance = 0.4
    strap_top = q1_inside.top - 0.2

    # double Q1's emitter bus on Metal3 and Metal4
    emit = q1_emit
    stack(top, emit, "Metal2", "Metal4")
    port(top, "Metal4", "emit", emit)

    # widen Q1's base strip downward and strap it on Metal2
    base = db.DBox(q1_base.left, q1_inside.bottom + 0.35, q1_base.right, q1_base.top)
    rect(top, "Metal1", base.left, base.bottom, base.right, base.top)
    base_strap = db.DBox(base.left, base.bottom, base.right, q1_emit.bottom - clearance)
    stack(top, base_strap, "Metal1", "Metal2")
    port(top, "Metal2", "base", base_strap)

    # join Q1's collector to Q2's emitter on Metal1 to Metal3
    mid = db.DBox(q1_col.left, q1_col.bottom, q1_col.right, strap_top)
    rect(top, "Metal1", mid.left, mid.bottom, mid.right, q1_col.top + 1.2)
    mid_strap = db.DBox(mid.left, q1_emit.top + clearance, mid.right, mid.top)
    stack(top, db.DBox(mid.left, mid_strap.bottom, mid.right, q1_col.top + 1.2), "Metal1", "Metal2")
    stack(top, mid_strap, "Metal2", "Metal3")
    bridge = db.DBox(emit.right + clearance, q2_emit.bottom, q2_emit.left, mid.top)
    rect(top, "Metal3", mid.left, mid_strap.bottom, bridge.right, bridge.top)
    rect(top, "Metal3", bridge.left, bridge.bottom, bridge.right, bridge.top)
    stack(top, q2_emit, "Metal2", "Metal3")
    net_label(top, "Metal3", "mid", bridge)

    # bring Q2's collector out upward on Metal1 to Metal3
    col = db.DBox(q2_col.left, q2_col.bottom, q2_col.right, strap_top)
    rect(top, "Metal1", col.left, col.bottom, col.right, q2_col.top + 1.2)
    col_strap = db.DBox(col.left, q2_emit.top + clearance, col.right, col.top)
    stack(top, db.DBox(col.left, col_strap.bottom, col.right, q2_col.top + 1.2), "Metal1", "Metal2")
    stack(top, db.DBox(bridge.right + clearance, col_strap.bottom, col.right, col.top), "Metal2", "Metal3")
    port(top, "Metal3", "col", db.DBox(bridge.right + clearance, col_strap.bottom, col.right, col.top))

    # place the base resistor under Q2, its top contact on Q2's base strip
    resistor_cell = device(layout, "rppd", w="10u", l="0.5u", b="0")
    resistor_box = resistor_cell.dbbox()
    resistor_x = q2_emit.center().x - (resistor_box.left + resistor_box.right) / 2
    resistor_y = q2.dbbox().bottom - resistor_box.top - 0.4
    resistor = place(top, resistor_cell, resistor_x, resistor_y)
    resistor_low, resistor_high = shapes_of(resistor, "Metal1", PIN)
    rect(top, "Metal1", q2_base.left, resistor_high.bottom, q2_base.right, q2_base.top)

    # stack the cas_base landing under the resistor from Metal1 to Metal5
    landing = db.DBox(resistor_low.left, resistor_low.top - 2.0, resistor_low.right, resistor_low.top)
    stack(top, landing, "Metal1", "Metal5")

    # place the decoupling MIM below and run its top plate up to the landing on TopMetal1
    mim_cell = device(layout, "cmim", w="24u", l="24u")
    mim_box = mim_cell.dbbox()
    mim_x = landing.center().x - (mim_box.left + mim_box.right) / 2
    mim_y = landing.bottom - 0.8 - mim_box.top
    mim = place(top, mim_cell, mim_x, mim_y)
    plate = shapes_of(mim, "TopMetal1")[0]
    bottom_plate = shapes_of(mim, "Metal5")[0]
    riser = db.DBox(landing.left, plate.center().y, landing.right, landing.top)
    rect(top, "TopMetal1", riser.left, riser.bottom, riser.right, riser.top)
    fill_vias(top, "TopVia1", landing)
    port(top, "TopMetal1", "cas_base", db.DBox(landing.left, landing.bottom, landing.right, landing.top))

    # drop a ground strap from Q1's ring to the MIM's bottom plate
    strap = db.DBox(bottom_plate.left + 0.5, bottom_plate.top - 1.0, bottom_plate.left + 4.5, q1_inside.bottom)
    stack(top, strap, "Metal1", "Metal5")
    port(top, "Metal1", "gnd", db.DBox(strap.left, q1_ring.bottom, strap.right, q1_inside.bottom))

    return top


# Ring switch

def multi_finger_nmos(top, layout, x, y, width, length, fingers, bar):
    """NMOS with its gates joined by a poly bar above, drains out on top and sources below.

    Odd diffusion strips are drains and cross the poly bar on Metal1, even strips are sources.
    Returns the active area, the drain bar, the source bar and the gate contact pad.
    """
    transistor = place(top, device(layout, "nmos", w=width, l=length, ng=fingers), x, y)
    active = db.DBox()
    for piece in shapes_of(transistor, "Activ"):
        active += piece
    strips = sorted(shapes_of(transistor, "Metal1"), key=lambda box: box.left)
    gates = sorted(shapes_of(transistor, "GatPoly"), key=lambda box: box.left)

    # join the gate ends with a poly bar, contacted at its left end
    poly_top = gates[0].top + 0.30
    rect(top, "GatPoly", gates[0].left - 1.05, gates[0].top, gates[-1].right, poly_top)
    contact = rect(top, "Cont", gates[0].left - 0.98, gates[0].top + 0.07, gates[0].left - 0.82, gates[0].top + 0.23)
    gate_pad = rect(top, "Metal1", contact.left - 0.05, contact.bottom - 0.05, contact.right + 0.05, contact.top + 0.05)

    # run each diffusion strip out to its bar
    drain_bar = db.DBox(strips[1].left, poly_top + 0.3, strips[-2].right, poly_top + 0.3 + bar)
    source_bar = db.DBox(strips[0].left, active.bottom - 0.3 - bar, strips[-1].right, active.bottom - 0.3)
    for index, strip in enumerate(strips):
        if index % 2:
            rect(top, "Metal1", strip.left, strip.top, strip.right, drain_bar.bottom)
        else:
            rect(top, "Metal1", strip.left, source_bar.top, strip.right, strip.bottom)
    return active, drain_bar, source_bar, gate_pad


def mim_on_drains(top, layout, size, drain_bar, overlap):
    """A square MIM 1 um above a drain bar, its bottom plate joined to the bar; returns its top plate."""
    mim_cell = device(layout, "cmim", w=size, l=size)
    mim_box = mim_cell.dbbox()
    mim = place(top, mim_cell, drain_bar.center().x - (mim_box.left + mim_box.right) / 2,
                drain_bar.top + 1.0 - mim_box.bottom)
    bottom_plate = shapes_of(mim, "Metal5")[0]
    stack(top, drain_bar, "Metal1", "Metal5")
    rect(top, "Metal5", drain_bar.left, drain_bar.bottom, drain_bar.right, bottom_plate.bottom + overlap)
    return shapes_of(mim, "TopMetal1")[0]


# Sizes as in ip/ring_switch.spice
RING = {"mim": "30u", "switch": ("140u", 56), "gate": ("rhigh", "0.5u", "1.45u"),
        "rtop": ("rhigh", "0.5u", "4.02u"), "rbot": ("rhigh", "0.5u", "2.37u")}


def ring_switch(layout):
    top = layout.create_cell("ring_switch")

    # draw the shorting switch
    # Bars of 1.5 um on Metal1 to Metal4 carry the ring current, about 20 mA peak at -20 dBm.
    width, fingers = RING["switch"]
    active, drain_bar, source_bar, gate_pad = multi_finger_nmos(top, layout, 0, 0, width, "0.13u", fingers, 1.5)
    stack(top, source_bar, "Metal1", "Metal4")
    port(top, "Metal4", "ring_a", source_bar)

    # place the series MIM above, its bottom plate on the drain bar
    plate = mim_on_drains(top, layout, RING["mim"], drain_bar, 1.0)
    port(top, "TopMetal1", "ring_b", plate)

    # lay the gate feed resistor along the poly bar, to the left
    feed_cell = resistor(layout, RING["gate"])
    feed_box = feed_cell.dbbox().transformed(db.DTrans(1, False, 0, 0))
    feed = place(top, feed_cell, gate_pad.left - 1.2 - feed_box.right, gate_pad.center().y - 0.25, rotation=1)
    feed_far, feed_near = sorted(shapes_of(feed, "Metal1", PIN), key=lambda box: box.left)
    rect(top, "Metal1", feed_near.left, gate_pad.bottom, gate_pad.right, gate_pad.top)
    port(top, "Metal1", "gate", feed_far)

    # tie the substrate under the source bar
    tie_cell = device(layout, "ptap1", w=f"{snap(active.width() + 0.4)}u", l="1u")
    tie = place(top, tie_cell, active.left, source_bar.bottom - 0.8 - tie_cell.dbbox().top)
    tie_metal = shapes_of(tie, "Metal1", PIN)[0]
    port(top, "Metal1", "gnd", tie_metal)

    # bias the drain from vdd_lo through the divider at the right, rbot's far end on the tie
    for index, name in enumerate(("rbot", "rtop")):
        cell = resistor(layout, RING[name])
        low_pin, high_pin = cell_pins(cell)
        column = active.right + 1.4 + index * 1.8
        body = place(top, cell, column - low_pin.left, drain_bar.top - high_pin.top)
        low_end, high_end = sorted(shapes_of(body, "Metal1", PIN), key=lambda box: box.bottom)
        rect(top, "Metal1", drain_bar.right - 0.5, drain_bar.bottom, high_end.right, drain_bar.top)
        rect(top, "Metal1", high_end.left, drain_bar.bottom, high_end.right, high_end.top)
        if name == "rbot":
            rect(top, "Metal1", low_end.left, tie_metal.bottom, low_end.right, low_end.top)
            rect(top, "Metal1", tie_metal.right - 0.5, tie_metal.bottom, low_end.right, tie_metal.top)
        else:
            pad = db.DBox(low_end.left, low_end.bottom - 0.5, low_end.right, low_end.top)
            rect(top, "Metal1", pad.left, pad.bottom, pad.right, pad.top)
            port(top, "Metal1", "vdd_lo", pad)

    return top


# Capacitor bank

# Sizes as in ip/cap_bank.spice: the unit's switches, MIM and feeds, and each bit's own resistors
UNIT = {"upper": ("14u", 4), "lower": ("112u", 16), "mim": "3.5u",
        "mid": ("rhigh", "0.5u", "1.45u"), "drain": ("rhigh", "0.5u", "2.99u")}
BITS = [
    {"units": 1, "rtop": ("rhigh", "0.5u", "8.14u"), "rbot": ("rhigh", "0.5u", "4.84u"),
     "rgtop": ("rhigh", "0.5u", "3.6u"), "rgbot": ("rppd", "0.5u", "5.63u")},
    {"units": 2, "rtop": ("rhigh", "0.5u", "4.02u"), "rbot": ("rhigh", "0.5u", "2.37u"),
     "rgtop": ("rhigh", "0.5u", "1.75u"), "rgbot": ("rppd", "0.5u", "2.68u")},
    {"units": 4, "rtop": ("rhigh", "0.5u", "1.96u"), "rbot": ("rhigh", "0.5u", "1.14u"),
     "rgtop": ("rhigh", "1u", "1.9u"), "rgbot": ("rppd", "0.5u", "1.2u")},
]

# Metal2 lines along the bank, lower and upper edge in um
LINES = {
    "vdd_lo": (-4.2, -3.6), "code": (-3.0, -2.4), "bank_gnd": (-1.5, -0.5),
    "bias": (0.9, 1.3), "gate_bot": (8.0, 8.46), "gate_top": (13.18, 13.64),
}
COL_LINE = (22.5, 24.5)
UNIT_WIDTH = 15.4
HEAD_PITCH = 2.6
HEAD_WIDTH = 11.0
GAP = 0.8

# each bit resistor's lower and upper net
HEAD_NETS = {"rtop": ("vdd_lo", "bias"), "rbot": ("bank_gnd", "bias"),
             "rgtop": ("code", "gate_top"), "rgbot": ("code", "gate_bot")}


def resistor(layout, spec):
    model, width, length = spec
    return device(layout, model, w=width, l=length, b="0")


def cell_pins(cell):
    """A resistor cell's two Metal1 pins in its own coordinates, lower first."""
    boxes = [shape.dbbox() for shape in cell.shapes(layer(cell, "Metal1", PIN)).each()]
    return sorted(boxes, key=lambda box: box.bottom)


def bank_unit(top, layout, x):
    """One branch: the stacked switches, the MIM above them and the two bias feeds at the right."""
    lower_width, lower_fingers = UNIT["lower"]
    upper_width, upper_fingers = UNIT["upper"]

    # place the lower switch with its sources on a ground tap
    lower_active, mid_bar, sources, lower_pad = multi_finger_nmos(
        top, layout, x + 1.6, 0.9, lower_width, "0.13u", lower_fingers, 0.6)
    tap_cell = device(layout, "ptap1", w=f"{snap(lower_active.width() + 1.0)}u", l="1u")
    tap = place(top, tap_cell, lower_active.left - 0.5, LINES["bank_gnd"][0])
    tap_metal = shapes_of(tap, "Metal1", PIN)[0]
    rect(top, "Metal1", sources.left, tap_metal.top - 0.1, sources.right, sources.bottom + 0.1)
    stack(top, tap_metal, "Metal1", "Metal2")

    # place the upper switch with its sources on the lower one's drains
    upper_active, drain_bar, upper_sources, upper_pad = multi_finger_nmos(
        top, layout, x + 1.6, mid_bar.top + 0.3 + 0.3, upper_width, "0.13u", upper_fingers, 0.6)
    rect(top, "Metal1", upper_sources.left, mid_bar.bottom, upper_sources.right, upper_sources.top)
    for bar in (sources, mid_bar, drain_bar):
        rect(top, "Metal1", bar.left, bar.bottom, bar.right, bar.top)

    # take each gate pad to its line
    for pad, line in ((lower_pad, "gate_bot"), (upper_pad, "gate_top")):
        low, high = LINES[line]
        stack(top, db.DBox(pad.left - 0.3, low, pad.right, high), "Metal1", "Metal2")

    # feed mid and drain from the bias line through the resistors at the right
    for index, (name, target) in enumerate((("mid", mid_bar), ("drain", drain_bar))):
        feed_cell = resistor(layout, UNIT[name])
        low_pin, high_pin = cell_pins(feed_cell)
        column = lower_active.right + 1.4 + index * 1.8
        feed = place(top, feed_cell, column - low_pin.left, target.center().y - high_pin.center().y)
        low_end, high_end = sorted(shapes_of(feed, "Metal1", PIN), key=lambda box: box.bottom)
        rect(top, "Metal1", target.left, target.bottom, high_end.right, target.top)
        low, high = LINES["bias"]
        rect(top, "Metal1", low_end.left, low, low_end.right, low_end.top)
        stack(top, db.DBox(low_end.left - 0.05, low, low_end.right + 0.05, high), "Metal1", "Metal2")

    # the MIM above the upper switch, its bottom plate on the drains, its top plate up to col
    plate = mim_on_drains(top, layout, UNIT["mim"], drain_bar, 0.5)
    rect(top, "TopMetal1", plate.left, plate.bottom, plate.right, COL_LINE[1])


def bit_head(top, layout, x, bit):
    """A bit's divider and gate feeds, each resistor joined to its lines by Metal3 tracks."""
    blocked = [LINES[name] for name in LINES]
    for index, name in enumerate(("rtop", "rbot", "rgtop", "rgbot")):
        cell = resistor(layout, bit[name])
        low_pin, high_pin = cell_pins(cell)
        column = x + 1.2 + index * HEAD_PITCH

        # rest the resistor where neither end's stub meets a line
        def clear(offset):
            for pin in (low_pin, high_pin):
                bottom, upper = pin.bottom + offset - 0.15, pin.top + offset + 0.15
                if any(bottom < line_top + 0.25 and upper > line_bottom - 0.25 for line_bottom, line_top in blocked):
                    return False
            return True

        offset = next((snap(1.3 + step * 0.05) - low_pin.bottom for step in range(400)
                       if clear(snap(1.3 + step * 0.05) - low_pin.bottom)), None)
        if offset is None:
            raise RuntimeError(f"no room for {name} of length {bit[name][2]}")
        body = place(top, cell, column - low_pin.left, offset)
        ends = sorted(shapes_of(body, "Metal1", PIN), key=lambda box: box.bottom)

        # stub each end sideways on Metal2 to its own Metal3 track, and run the track to the net's line
        for end, net, side in ((ends[0], HEAD_NETS[name][0], -1), (ends[1], HEAD_NETS[name][1], 1)):
            pad = db.DBox(end.left - 0.05, end.bottom - 0.15, end.right + 0.05, end.top + 0.15)
            stack(top, pad, "Metal1", "Metal2")
            track_x = end.center().x + side * 0.9
            track = db.DBox(track_x - 0.2, 0, track_x + 0.2, 0)
            rect(top, "Metal2", min(pad.left, track.left), pad.bottom, max(pad.right, track.right), pad.top)
            low, high = LINES[net]
            stack(top, db.DBox(track.left, pad.bottom, track.right, pad.top), "Metal2", "Metal3")
            rect(top, "Metal3", track.left, min(pad.bottom, low), track.right, max(pad.top, high))
            stack(top, db.DBox(track.left, low, track.right, high), "Metal2", "Metal3")


def cap_bank(layout):
    top = layout.create_cell("cap_bank")
    x = 0.0
    for number, bit in enumerate(BITS):
        start = x
        bit_head(top, layout, x, bit)
        x += HEAD_WIDTH
        for unit in range(bit["units"]):
            bank_unit(top, layout, x)
            x += UNIT_WIDTH

        # the bit's own lines end short of the next bit
        for net in ("bias", "gate_bot", "gate_top"):
            low, high = LINES[net]
            rect(top, "Metal2", start, low, x - GAP, high)
        low, high = LINES["code"]
        port(top, "Metal2", f"code{number}", rect(top, "Metal2", start, low, start + HEAD_WIDTH - GAP, high))

    # lines along the whole bank
    for net in ("vdd_lo", "bank_gnd"):
        low, high = LINES[net]
        port(top, "Metal2", net, rect(top, "Metal2", 0, low, x - GAP, high))
    port(top, "TopMetal1", "col", rect(top, "TopMetal1", 0, COL_LINE[0], x - GAP, COL_LINE[1]))
    return top


# Output

def snapshot(layout, cell, path):
    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = cell.dbbox()
    width = 480
    height = max(160, min(480, round(width * box.height() / box.width())))
    view.save_image(path, width, height)


def write(cell_function):
    layout = db.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell = cell_function(layout)
    name = cell.name
    os.makedirs(GDS_DIR, exist_ok=True)
    gds = os.path.join(GDS_DIR, f"{name}.gds")
    png = os.path.join(PNG_DIR, f"{name}.png")
    options = db.SaveLayoutOptions()
    options.add_cell(cell.cell_index())
    layout.write(gds, options)
    snapshot(layout, cell, png)
    print(f"layout: {name} written to {os.path.relpath(gds, ROOT)} ({os.path.getsize(png) // 1024} kB picture)")


CELLS = {"cascode": cascode, "ring_switch": ring_switch, "cap_bank": cap_bank}

if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CELLS)
    for cell_name in chosen:
        write(CELLS[cell_name])
