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
    active = max(shapes_of(transistor, "Activ"), key=lambda box: box.area())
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


def ring_switch(layout):
    top = layout.create_cell("ring_switch")

    # draw the shorting switch, 30 fingers of 2 um
    # Bars of 1.5 um on Metal1 to Metal4 carry the ring current, about 20 mA peak at -20 dBm.
    active, drain_bar, source_bar, gate_pad = multi_finger_nmos(top, layout, 0, 0, "60u", "0.13u", 30, 1.5)

    # place the damping resistor at the right, between the bars
    damper_cell = device(layout, "rppd", w="2u", l="0.5u", b="0")
    damper = place(top, damper_cell, active.right + 1.0, active.center().y - 0.25)
    damper_low, damper_high = shapes_of(damper, "Metal1", PIN)
    drain_bar = drain_bar + db.DBox(damper_high.left, drain_bar.bottom, damper_high.right, drain_bar.top)
    source_bar = source_bar + db.DBox(damper_low.left, source_bar.bottom, damper_low.right, source_bar.top)
    rect(top, "Metal1", damper_high.left, damper_high.bottom, damper_high.right, drain_bar.bottom)
    rect(top, "Metal1", damper_low.left, source_bar.top, damper_low.right, damper_low.top)
    stack(top, drain_bar, "Metal1", "Metal4")
    stack(top, source_bar, "Metal1", "Metal4")
    port(top, "Metal4", "ring_b", drain_bar)
    port(top, "Metal4", "ring_a", source_bar)

    # lay the gate feed resistor along the poly bar, to the left
    feed_cell = device(layout, "rppd", w="0.5u", l="9u", b="0")
    feed_box = feed_cell.dbbox().transformed(db.DTrans(1, False, 0, 0))
    feed = place(top, feed_cell, gate_pad.left - 1.2 - feed_box.right, gate_pad.center().y - 0.25, rotation=1)
    feed_far, feed_near = sorted(shapes_of(feed, "Metal1", PIN), key=lambda box: box.left)
    rect(top, "Metal1", feed_near.left, gate_pad.bottom, gate_pad.right, gate_pad.top)
    port(top, "Metal1", "gate", feed_far)

    # tie the substrate under the source bar
    tie_cell = device(layout, "ptap1", w=f"{round(active.width(), 2)}u", l="1u")
    tie = place(top, tie_cell, active.left, source_bar.bottom - 0.8 - tie_cell.dbbox().top)
    port(top, "Metal1", "gnd", shapes_of(tie, "Metal1", PIN)[0])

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


CELLS = {"cascode": cascode, "ring_switch": ring_switch}

if __name__ == "__main__":
    chosen = sys.argv[1:] or list(CELLS)
    for cell_name in chosen:
        write(CELLS[cell_name])
