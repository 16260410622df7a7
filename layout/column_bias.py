# Draws column_bias of cells/column_bias.spice into build/layout/column_bias.gds (klayout -zz -r layout/column_bias.py).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (  # noqa: E402
    Drawing, LayoutError, micron, DEVICE_GAP, TAP_GAP, PAD, PAD_LONG, STUB, PITCH, GATE_DROP,
    FIRST_TRACK, TRACK_GAP, RISER_PITCH)

GDS = "build/layout/column_bias.gds"

# reference resistor: stripe width, stripe length (um) and bends
REFERENCE = (0.5, 20.0, 9)

# devices: name, type, w, l (um), drain, gate, source
DEVICES = [
    ("xinv_p", "pmos", 0.3, 0.13, "bias_off", "bias_on", "vdd"),
    ("xinv_n", "nmos", 0.15, 0.13, "bias_off", "bias_on", "vss"),
    ("xswitch", "pmos", 1.0, 0.13, "switched", "bias_off", "vdd"),
    ("xdiode/1", "nmos", 4.0, 8.0, "reference", "reference", "diode_foot"),
    ("xdiode/2", "nmos", 4.0, 8.0, "reference", "reference", "diode_foot"),
    ("xdiode_enable", "nmos", 2.0, 0.13, "diode_foot", "bias_on", "vss"),
    ("xsink/1", "nmos", 4.0, 8.0, "column", "reference", "sink_foot"),
    ("xsink/2", "nmos", 4.0, 8.0, "column", "reference", "sink_foot"),
    ("xsink_enable", "nmos", 2.0, 0.13, "sink_foot", "bias_on", "vss"),
    ("xpulldown", "nmos", 0.3, 0.13, "reference", "bias_off", "vss"),
    ("xkeeper", "nmos", 0.15, 0.13, "vdd", "bias_off", "column"),
    ("dummy_1", "nmos", 4.0, 8.0, "vss", "vss", "vss"),
    ("dummy_2", "nmos", 4.0, 8.0, "vss", "vss", "vss"),
    ("dummy_3", "nmos", 4.0, 8.0, "vss", "vss", "vss"),
    ("dummy_4", "nmos", 4.0, 8.0, "vss", "vss", "vss"),
]

# Rows, bottom to top; ~ draws a device mirrored. The mirror's halves form a common-centroid
# pair over two rows (diode, sink above sink, diode), the upper row being the lower one
# turned about the centre, with a dummy at each row end. The enables, the small devices,
# the PMOS pair in its well and the serpentine share the top row. Ties at the row ends are
# enough, because the middle of a mirror row is 18.8 um from them against 20 um (LU.b), so a
# longer mirror device needs a tie at the centre again.
ROWS = [
    ["ptap", "dummy_1", "xdiode/1", "xsink/1", "dummy_2", "ptap"],
    ["ptap", "dummy_3", "~xsink/2", "~xdiode/2", "dummy_4", "ptap"],
    ["ptap", "xdiode_enable", "~xsink_enable", "xpulldown", "xinv_n", "xkeeper", "ptap", "well",
     "ntap", "xinv_p", "xswitch", "well", "resistor"],
]

PORTS = ["vdd", "vss", "bias_on", "column"]

# drawing rules of this block, um
WELL_GAP = 1.5
# The dummy stripes stand as close to the serpentine as the SalBlock spacing rules
# allow. At the serpentine's own 0.18 um their heads would sit under its SalBlock.
STRIPE_SPACE = 0.4

TAPS = {"ptap": ("ptap1", {"w": "0.5u", "l": "0.5u"}, "vss"), "ntap": ("ntap1", {"w": "1u", "l": "1u"}, "vdd")}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nsd": (7, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0), "extblock": (111, 0),
}


def draw():
    if os.path.exists(GDS):
        os.remove(GDS)
    devices = {device[0]: device[1:] for device in DEVICES}
    placed = [slot.lstrip("~") for row in ROWS for slot in row if slot.lstrip("~") in devices]
    if sorted(placed) != sorted(devices):
        raise LayoutError("every device must sit in the rows exactly once")
    drawing = Drawing("column_bias", LAYERS, PAD)

    # Each row is drawn in a cell of its own, active bottoms at y = 0, and moved up into
    # place once the tracks between the rows are known. A terminal is (net, x, y, channel),
    # the channel being the row's one below (gates, dummy stripes) or above.
    terminals = []
    gates = []
    row_cells = []
    row_tops = []
    for row, slots in enumerate(ROWS):
        drawing.cell = drawing.layout.create_cell(f"column_bias_row{row}")
        row_cells.append(drawing.cell)
        well_span = []
        pmos_span = []
        in_well = False
        x = 0.0
        row_top = 0.0
        for slot in slots:
            if slot == "well":
                in_well = not in_well
                x += WELL_GAP - TAP_GAP
                continue
            if slot in TAPS:
                tap, params, supply = TAPS[slot]
                cell, shapes = drawing.pcell(tap, params)
                active, metal = shapes["activ"][0], shapes["metal1"][0]
                offset = x - active.left
                drawing.place(cell, offset)
                terminals.append((supply, offset + metal.center().x, metal.center().y, (row, "above")))
                if in_well:
                    well_span.append((offset + active.left, offset + active.right))
                x = offset + active.right + TAP_GAP
                continue
            if slot == "resistor":
                x = draw_reference(drawing, x + TAP_GAP, row, terminals)
                continue
            name = slot.lstrip("~")
            kind, width, length, drain, gate, source = devices[name]
            cell, shapes = drawing.pcell(kind, {"w": micron(width), "l": micron(length), "ng": "1"})
            active = shapes["activ"][0]
            stripes = sorted(shapes["metal1"], key=lambda box: box.left)
            poly = shapes["gatpoly"][0]
            offset = x - active.left
            drawing.place(cell, offset)
            left, right = (drain, source) if slot.startswith("~") else (source, drain)
            for net, stripe in ((left, stripes[0]), (right, stripes[-1])):
                pad_y = max(stripe.bottom + PAD_LONG / 2, stripe.top - PAD_LONG / 2)
                terminals.append((net, offset + stripe.center().x, pad_y, (row, "above")))
            terminals.append((gate, offset + poly.center().x, -GATE_DROP, (row, "below")))
            gates.append((row, offset + poly.left, offset + poly.right, poly.bottom, offset + poly.center().x))
            if kind == "pmos":
                pmos_span.append((offset + active.left, offset + active.right))
                well_span.append(pmos_span[-1])
            row_top = max(row_top, active.top)
            x = offset + active.right + DEVICE_GAP
        row_tops.append(row_top)

        # well and implant of the PMOS pair
        if pmos_span:
            drawing.box("nwell", well_span[0][0] - 0.4, -0.5, well_span[-1][1] + 0.4, 1.45)
            drawing.box("psd", pmos_span[0][0] - 0.18, -0.75, pmos_span[-1][1] + 0.18, 1.23)

    # gate contacts below the rows
    pad_y = -GATE_DROP
    for row, left, right, bottom, gate_x in gates:
        drawing.cell = row_cells[row]
        drawing.box("gatpoly", left, pad_y - 0.15, right, bottom + 0.01)
        drawing.pad("gatpoly", gate_x, pad_y, 0.3, 0.3)
        drawing.pad("cont", gate_x, pad_y, 0.16, 0.16)
        drawing.pad("metal1", gate_x, pad_y, PAD, PAD_LONG)
    drawing.cell = drawing.top

    # One Metal4 riser for each net on more than one channel, near the middle of its
    # terminals and clear of the other risers.
    nets = {}
    for net, x_terminal, _, channel in terminals:
        nets.setdefault(net, {}).setdefault(channel, []).append(x_terminal)
    risers = {}
    for net in sorted(nets, key=lambda net: -len(sum(nets[net].values(), []))):
        if len(nets[net]) < 2:
            continue
        xs = sorted(sum(nets[net].values(), []))
        target = xs[len(xs) // 2]
        for step in range(400):
            riser_x = round(target + (step + 1) // 2 * (1 if step % 2 else -1) * RISER_PITCH / 2, 3)
            if riser_x > 0.5 and all(abs(riser_x - other) >= RISER_PITCH for other in risers.values()):
                risers[net] = riser_x
                break
        else:
            raise LayoutError(f"no free riser place for {net}")

    # tracks of each channel packed into levels
    levels = {(row, side): [] for row in range(len(ROWS)) for side in ("below", "above")}
    for channel in levels:
        extents = []
        for net in nets:
            xs = nets[net].get(channel, [])
            if not xs:
                continue
            xs = xs + ([risers[net]] if net in risers else [])
            left, right = min(xs), max(xs)
            extents.append((left, max(right, left + 0.6), net))
        for extent in sorted(extents):
            for level in levels[channel]:
                if all(extent[0] - other[1] >= TRACK_GAP or other[0] - extent[1] >= TRACK_GAP for other in level):
                    level.append(extent)
                    break
            else:
                levels[channel].append([extent])

    # rows stacked one track pitch apart, the levels below a row counted downwards
    bases = []
    tracks = []
    ceiling = None
    for row, row_top in enumerate(row_tops):
        below, above = levels[(row, "below")], levels[(row, "above")]
        depth = GATE_DROP + FIRST_TRACK + (len(below) - 1) * PITCH
        base = 0.0 if ceiling is None else round(ceiling + PITCH + depth, 3)
        bases.append(base)
        for side, first_y, direction in (("below", base - GATE_DROP - FIRST_TRACK, -1),
                                         ("above", base + row_top + FIRST_TRACK, 1)):
            for number, level in enumerate(levels[(row, side)]):
                tracks += [(net, left, right, round(first_y + direction * number * PITCH, 3), (row, side))
                           for left, right, net in level]
        ceiling = base + row_top + FIRST_TRACK + (len(above) - 1) * PITCH
        drawing.top.insert(pya.DCellInstArray(row_cells[row].cell_index(), pya.DTrans(0, base)))
    track_at = {(net, channel): track_y for net, _, _, track_y, channel in tracks}

    # terminals: pad, via and stub to the net's track
    via2_at = {}
    for net, x_terminal, local_y, channel in terminals:
        pad_y = bases[channel[0]] + local_y
        track_y = track_at[(net, channel)]
        drawing.pad("metal1", x_terminal, pad_y, PAD, PAD_LONG)
        drawing.via("via1", x_terminal, pad_y)
        drawing.pad("metal2", x_terminal, pad_y)
        drawing.box("metal2", x_terminal - STUB / 2, min(pad_y, track_y), x_terminal + STUB / 2, max(pad_y, track_y))
        drawing.pad("metal2", x_terminal, track_y)
        # a second via closer than the via space shares the first one's
        nearby = [other for other in via2_at.get(track_y, []) if abs(other - x_terminal) < 0.5]
        if nearby:
            drawing.box("metal2", min(x_terminal, nearby[0]) - PAD / 2, track_y - PAD / 2,
                        max(x_terminal, nearby[0]) + PAD / 2, track_y + PAD / 2)
        else:
            drawing.via("via2", x_terminal, track_y)
            via2_at.setdefault(track_y, []).append(x_terminal)

    # tracks and risers
    for net, left, right, track_y, _ in tracks:
        drawing.box("metal3", left - PAD / 2, track_y - PAD / 2, right + PAD / 2, track_y + PAD / 2)
        if net in risers:
            drawing.via("via3", risers[net], track_y)
    for net, riser_x in risers.items():
        ends = [track_y for other, _, _, track_y, _ in tracks if other == net]
        drawing.box("metal4", riser_x - PAD / 2, min(ends) - PAD / 2, riser_x + PAD / 2, max(ends) + PAD / 2)

    # port labels on each port's first track
    for net in PORTS:
        _, left, right, track_y, _ = next(track for track in tracks if track[0] == net)
        drawing.box("metal3_pin", left - PAD / 2, track_y - PAD / 2, right + PAD / 2, track_y + PAD / 2)
        text = pya.DText(net, pya.DTrans(pya.DVector((left + right) / 2, track_y)))
        drawing.top.shapes(drawing.layers["metal3_pin"]).insert(text)

    # row cells flattened one level, so the PCells stay instances of the top cell
    drawing.top.flatten(1, True)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    bbox = drawing.top.dbbox()
    print(f"column_bias: {len(devices)} devices, {bbox.width():.2f} x {bbox.height():.2f} um")


def draw_reference(drawing, x, row, terminals):
    """The serpentine between two dummy stripes, all contacts at the bottom but the dummies' tops."""
    width, length, bends = REFERENCE
    serpentine, shapes = drawing.pcell("rhigh", {"w": micron(width), "l": micron(length), "b": str(bends)})
    dummy, dummy_shapes = drawing.pcell("rhigh", {"w": micron(width), "l": micron(length), "b": "0"})
    heads = sorted(shapes["metal1"], key=lambda box: box.left)
    body_right = max(box.right for box in shapes["gatpoly"])

    left_dummy = x
    offset = left_dummy + width + STRIPE_SPACE
    right_dummy = offset + body_right + STRIPE_SPACE
    drawing.place(serpentine, offset)
    drawing.place(dummy, left_dummy)
    drawing.place(dummy, right_dummy)
    terminals.append(("switched", offset + heads[0].center().x, heads[0].center().y, (row, "above")))
    terminals.append(("reference", offset + heads[-1].center().x, heads[-1].center().y, (row, "above")))

    # each dummy's two ends tied on Metal2 and taken to vss
    dummy_heads = sorted(dummy_shapes["metal1"], key=lambda box: box.bottom)
    for dummy_x in (left_dummy, right_dummy):
        bottom, top = (dummy_x + dummy_heads[0].center().x, dummy_heads[0].center().y), dummy_heads[-1].center()
        drawing.pad("metal1", dummy_x + top.x, top.y, PAD, PAD_LONG)
        drawing.via("via1", dummy_x + top.x, top.y)
        drawing.box("metal2", bottom[0] - STUB / 2, bottom[1], bottom[0] + STUB / 2, top.y + PAD / 2)
        terminals.append(("vss", *bottom, (row, "below")))

    # one implant and block outline over the three, so that their heads leave no notches
    outline = pya.DBox()
    for cell, at in ((serpentine, offset), (dummy, left_dummy), (dummy, right_dummy)):
        outline += cell.dbbox_per_layer(drawing.layers["extblock"]).moved(pya.DVector(at, 0))
    for layer in ("psd", "nsd", "extblock"):
        drawing.box(layer, outline.left, outline.bottom, outline.right, outline.top)
    return right_dummy + width + TAP_GAP


draw()
