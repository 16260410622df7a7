# Draws the sample-and-hold of cells/sample_hold.spice into build/layout/sample_hold.gds (klayout -zz -r layout/sample_hold.py).
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (  # noqa: E402
    Drawing, LayoutError, micron, DEVICE_GAP, PAD, PAD_LONG, STUB, GATE_DROP, FIRST_TRACK)

# hold sizes (um), as in the schematic
HOLD = {"signal1": 12.5, "reset1": 12.5, "signal2": 12.5, "reset2": 12.5,
        "signal3": 12.5, "reset3": 12.5, "signal4": 12.5, "reset4": 12.5}
HOLD_LENGTH = 12.5

# Rows from the switch row up, each pixel's pair side by side. The pairs swap sides from
# row to row (S1 R1 / R2 S2 / S3 R3 / R4 S4), so the signal and the reset holds share one
# centroid in both directions and a linear gradient cancels over the array.
ROWS = [("signal1", "reset1"), ("reset2", "signal2"), ("signal3", "reset3"), ("reset4", "signal4")]

# switches, w and l (um)
SWITCH = (0.5, 0.5)

GDS = "build/layout/sample_hold.gds"

PORTS = ("vdd vss column sample_signal1 sample_signal2 sample_signal3 sample_signal4 "
         "sample_reset1 sample_reset2 sample_reset3 sample_reset4 read1 read2 read3 read4 "
         "clear vsig vrst_out").split()

# drawing rules of this block, um
SHIELD = 1.64                # TopMetal1 width and space (TM1.a, TM1.b)
PLATE_OVERHANG = 0.05        # the PCell's TopMetal1 beyond its MIM
PITCH = HOLD_LENGTH + 2 * PLATE_OVERHANG + 3 * SHIELD
LANDING = 0.4                # a lone Metal2 or Metal3 pad needs 0.144 um2 (Mn.d)
TRACK_PITCH = 0.52
OUTPUT_PITCH = 1.29
SWITCH_PITCH = 3.4
TAP_OFFSET = 7.2
SPINE_WIDTH = 1.0
STRAP_WIDTH = 1.64           # TM1.a
CLEAR_JOG = 0.4
TOP_VIA = 0.42               # TV1.a
TOP_VIA_METAL5 = 0.1         # TV1.c
TOP_VIA_TOPMETAL = 0.42      # TV1.d
PLATE_ENCLOSURE = 0.6        # MIM.c
PLATE_GAP = 0.6
ARRAY_RISE = 1.0
ROW_PITCH = (3 * SHIELD + TOP_VIA_TOPMETAL + TOP_VIA + TOP_VIA_METAL5 + PLATE_GAP + PLATE_ENCLOSURE
             + HOLD_LENGTH + PLATE_OVERHANG)

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}


def draw():
    if os.path.exists(GDS):
        os.remove(GDS)
    if sorted(hold for row in ROWS for hold in row) != sorted(HOLD):
        raise LayoutError("the array rows must name every hold once")
    drawing = Drawing("sample_hold", LAYERS, PAD, captured=("activ", "gatpoly", "metal1", "metal5", "topmetal1"))
    switch, switch_shapes = drawing.pcell("nmos", {"w": micron(SWITCH[0]), "l": micron(SWITCH[1]), "ng": "1"})
    active = switch_shapes["activ"][0]
    stripes = sorted(switch_shapes["metal1"], key=lambda box: box.left)
    poly = switch_shapes["gatpoly"][0]
    tap, tap_shapes = drawing.pcell("ptap1", {"w": "0.5u", "l": "0.5u"})
    tap_active = tap_shapes["activ"][0]
    tap_metal = tap_shapes["metal1"][0]

    # Each column of holds has its four switch pairs below it, one for each row, so that
    # every hold's riser runs straight down under its own column.
    columns = [0.0, PITCH]
    middle = PITCH / 2
    switch_x = {}
    for side, column in enumerate(columns):
        for row, pair in enumerate(ROWS):
            switch_x[pair[side]] = column + (row - (len(ROWS) - 1) / 2) * SWITCH_PITCH
    pad_y = max(stripes[0].bottom + PAD_LONG / 2, stripes[0].top - PAD_LONG / 2)
    terminal_y = (stripes[0].bottom + stripes[0].top) / 2

    # Every track runs below the switch row. The outputs run between two vss shields, 1 um
    # from each other and from the shields, so both see the same neighbours. Each read line
    # joins one switch under either column, so the four get a level each.
    reads = [f"read{pixel}" for pixel in range(1, len(ROWS) + 1)]
    levels = ["gates", *reads, "column", "vss", "vsig", "vrst_out", "vss_outer", "vdd"]
    track_y = {}
    y = -GATE_DROP - FIRST_TRACK
    for level in levels:
        if level in ("column", "vss", "vsig", "vrst_out", "vss_outer"):
            y -= OUTPUT_PITCH - TRACK_PITCH
        track_y[level] = y
        y -= TRACK_PITCH

    # vss shields around every hold, on TopMetal1
    shields_x = [columns[0] - PITCH / 2, middle, columns[-1] + PITCH / 2]
    first_row = active.top + ARRAY_RISE + TOP_VIA_METAL5 + SHIELD / 2
    shields_y = [first_row + row * ROW_PITCH for row in range(len(ROWS) + 1)]
    left_end = columns[0] - TAP_OFFSET - 0.5
    right_end = columns[-1] + TAP_OFFSET + 0.5
    spines = [shields_x[0], shields_x[-1]]

    def stub(x, from_y, to_y):
        drawing.via("via1", x, from_y)
        drawing.pad("metal2", x, from_y)
        drawing.box("metal2", x - STUB / 2, min(from_y, to_y), x + STUB / 2, max(from_y, to_y))
        drawing.pad("metal2", x, to_y)
        drawing.via("via2", x, to_y)

    # The gate contact sits at the poly's inner end, so that the outer terminal's stub
    # passes it at Metal2 space.
    def gate(x_offset, inner, to_y):
        x = x_offset + (poly.right - 0.15 if inner == "right" else poly.left + 0.15 if inner == "left" else poly.center().x)
        y = -GATE_DROP
        drawing.box("gatpoly", x_offset + poly.left, y - 0.15, x_offset + poly.right, poly.bottom + 0.01)
        drawing.pad("gatpoly", x, y, 0.3, 0.3)
        drawing.pad("cont", x, y, 0.16, 0.16)
        drawing.pad("metal1", x, y, PAD, PAD_LONG)
        stub(x, y, to_y)
        return x

    # A vsig stub goes on past its track to the vrst_out track's level, without a via, so
    # that both outputs cross the same tracks. vrst_out's stubs cross vsig on their way
    # down, and without this tail vrst_out carried 0.4 fF more, which left the output
    # difference 0.1% of the cleared level.
    def tail(x):
        drawing.box("metal2", x - STUB / 2, track_y["vrst_out"], x + STUB / 2, track_y["vsig"])
        drawing.pad("metal2", x, track_y["vrst_out"])

    def substrate_tie(x):
        tap_offset = x - tap_active.center().x
        drawing.place(tap, tap_offset, 0)
        tap_x = tap_offset + tap_metal.center().x
        drawing.pad("metal1", tap_x, tap_metal.center().y, PAD, PAD_LONG)
        stub(tap_x, tap_metal.center().y, track_y["vss"])

    tracks = []
    gate_x = {}

    # switch pairs: sample switch from the column, read switch to the output
    for hold, centre in switch_x.items():
        pixel = hold[-1]
        kind = hold[:-1]
        output = "vsig" if kind == "signal" else "vrst_out"
        sample_offset = centre - DEVICE_GAP / 2 - active.right
        read_offset = centre + DEVICE_GAP / 2 - active.left
        drawing.place(switch, sample_offset, 0)
        drawing.place(switch, read_offset, 0)

        # hold node: the two inner stripes joined on Metal1, then a stacked via up to Metal4
        inner_left = sample_offset + stripes[-1].center().x
        inner_right = read_offset + stripes[0].center().x
        drawing.box("metal1", inner_left - PAD / 2, stripes[0].bottom, inner_right + PAD / 2, stripes[0].top)
        drawing.via("via1", centre, terminal_y)
        drawing.pad("metal2", centre, terminal_y, LANDING, LANDING)
        drawing.via("via2", centre, terminal_y)
        drawing.pad("metal3", centre, terminal_y, LANDING, LANDING)
        drawing.via("via3", centre, terminal_y)
        drawing.label(hold, centre, terminal_y, "metal3_text")

        # outer stripes down to the column and the output track
        column_x = sample_offset + stripes[0].center().x
        output_x = read_offset + stripes[-1].center().x
        drawing.pad("metal1", column_x, pad_y, PAD, PAD_LONG)
        drawing.pad("metal1", output_x, pad_y, PAD, PAD_LONG)
        stub(column_x, pad_y, track_y["column"])
        stub(output_x, pad_y, track_y[output])
        if output == "vsig":
            tail(output_x)

        gate_x[f"sample_{kind}{pixel}"] = [gate(sample_offset, "right", track_y["gates"])]
        gate_x.setdefault(f"read{pixel}", []).append(gate(read_offset, "left", track_y[f"read{pixel}"]))

    # substrate ties at both ends of each group of pairs
    for x in (columns[0] - TAP_OFFSET, middle - PITCH / 2 + TAP_OFFSET,
              middle + PITCH / 2 - TAP_OFFSET, columns[-1] + TAP_OFFSET):
        substrate_tie(x)

    # Output clear between the two groups. Its terminals jog outwards on Metal1 to clear
    # its centred gate contact.
    clear_offset = middle - active.center().x
    drawing.place(switch, clear_offset, 0)
    for net, stripe, side in (("vsig", stripes[0], -1), ("vrst_out", stripes[-1], 1)):
        x = clear_offset + stripe.center().x
        jog = x + side * CLEAR_JOG
        drawing.box("metal1", min(x, jog) - PAD / 2, pad_y - PAD_LONG / 2, max(x, jog) + PAD / 2, pad_y + PAD_LONG / 2)
        stub(jog, pad_y, track_y[net])
        if net == "vsig":
            tail(jog)
    gate_x["clear"] = [gate(clear_offset, "centre", track_y["gates"])]

    # Metal3 tracks; vsig and vrst_out run the same length
    for net in ("column", "vsig", "vrst_out"):
        tracks.append((net, left_end, right_end, track_y[net]))
    for level in ("vss", "vss_outer"):
        tracks.append(("vss", spines[0], spines[1], track_y[level]))
    for net, xs in gate_x.items():
        level = net if net.startswith("read") else "gates"
        left, right = min(xs), max(xs)
        if right - left < 0.6:
            left, right = (left + right) / 2 - 0.3, (left + right) / 2 + 0.3
        tracks.append((net, left, right, track_y[level]))
    # vdd has no device in this block; its pin sits at the lower left for the column
    tracks.append(("vdd", left_end, left_end + 2.0, track_y["vdd"]))
    for net, left, right, y in tracks:
        drawing.box("metal3", left - PAD / 2, y - PAD / 2, right + PAD / 2, y + PAD / 2)

    # Holds in a grid of vss shields. Each top plate drops through a strap and TopVia1 to
    # a Metal5 island cut out of the common bottom plate, straight above its switch pair,
    # and a Metal4 riser under the bottom plate takes it down to the pair.
    island = TOP_VIA / 2 + TOP_VIA_METAL5
    plate_left = shields_x[0] - SHIELD / 2 - TOP_VIA_METAL5
    plate_right = shields_x[-1] + SHIELD / 2 + TOP_VIA_METAL5
    plate_bottom = shields_y[0] - SHIELD / 2 - TOP_VIA_METAL5
    plate_top = shields_y[-1] + SHIELD / 2 + TOP_VIA_METAL5
    bottom_plate = pya.Region(pya.DBox(plate_left, plate_bottom, plate_right, plate_top).to_itype(drawing.layout.dbu))

    # Every riser runs up to the top row's island, past its own where it is shorter. The
    # wiring adds to the hold that the read shares with the output load, so risers of
    # their own row's length gave each row its own readout gain (7.7 to 16.6 fF).
    def island_at(row):
        return shields_y[row] + SHIELD / 2 + SHIELD + TOP_VIA_TOPMETAL + TOP_VIA / 2
    riser_top = island_at(len(ROWS) - 1) + PAD / 2

    for row, pair in enumerate(ROWS):
        island_y = island_at(row)
        mim_bottom = island_y + island + PLATE_GAP + PLATE_ENCLOSURE
        for column, hold in zip(columns, pair):
            width = HOLD[hold]
            x = switch_x[hold]
            cap, cap_shapes = drawing.pcell("cmim", {"w": micron(width), "l": micron(HOLD_LENGTH)})
            # A narrower hold moves towards its island, so that the strap still lands on it.
            mim_left = min(max(x - width / 2, column - HOLD_LENGTH / 2), column + HOLD_LENGTH / 2 - width)
            drawing.place(cap, mim_left, mim_bottom)
            plate = cap_shapes["topmetal1"][0]
            strap = max(STRAP_WIDTH, 2 * (TOP_VIA / 2 + TOP_VIA_TOPMETAL))
            drawing.box("topmetal1", x - strap / 2, island_y - TOP_VIA / 2 - TOP_VIA_TOPMETAL,
                        x + strap / 2, mim_bottom + plate.bottom + 0.5)
            drawing.via("topvia1", x, island_y, TOP_VIA)
            drawing.pad("metal5", x, island_y, 2 * island, 2 * island)
            drawing.via("via4", x, island_y)
            drawing.box("metal4", x - PAD / 2, terminal_y - PAD / 2, x + PAD / 2, riser_top)
            cut = island + PLATE_GAP
            bottom_plate -= pya.Region(pya.DBox(x - cut, island_y - cut, x + cut, island_y + cut).to_itype(drawing.layout.dbu))
    drawing.top.shapes(drawing.layers["metal5"]).insert(bottom_plate)

    # Shields between the holds' top plates cut their coupling, about 1 fF between
    # neighbours 1.7 um apart, which would carry one hold's sample into the next.
    for x in shields_x:
        drawing.box("topmetal1", x - SHIELD / 2, shields_y[0] - SHIELD / 2, x + SHIELD / 2, shields_y[-1] + SHIELD / 2)
        y = shields_y[0]
        while y <= shields_y[-1]:
            drawing.via("topvia1", x, y, TOP_VIA)
            y += 4 * TOP_VIA
    for y in shields_y:
        drawing.box("topmetal1", shields_x[0] - SHIELD / 2, y - SHIELD / 2, shields_x[-1] + SHIELD / 2, y + SHIELD / 2)
        for left, right in zip(shields_x, shields_x[1:]):
            x = left + 4 * TOP_VIA
            while x < right - 2 * TOP_VIA:
                drawing.via("topvia1", x, y, TOP_VIA)
                x += 4 * TOP_VIA

    # Metal4 vss strips between the risers keep them from coupling under the array
    risers = sorted(switch_x.values())
    strips = [(left + right) / 2 for left, right in zip(risers, risers[1:])]
    for x in strips:
        drawing.box("metal4", x - PAD / 2, terminal_y - PAD / 2, x + PAD / 2, plate_top - TOP_VIA_METAL5)
        y = plate_bottom + 0.5
        while y < plate_top - 0.4:
            drawing.via("via4", x, y)
            y += 2.0

    # vss spines at both ends join the two shields, the taps' track and the bottom plate
    for x in spines:
        drawing.box("metal4", x - SPINE_WIDTH / 2, track_y["vss_outer"] - PAD / 2, x + SPINE_WIDTH / 2, plate_top - TOP_VIA_METAL5)
        for level in ("vss", "vss_outer"):
            drawing.via("via3", x, track_y[level])
        y = plate_bottom + 0.5
        while y < plate_top - 0.6:
            drawing.via("via4", x, y)
            y += 0.6

    # port labels on the first track of each net
    for net in PORTS:
        found = [track for track in tracks if track[0] == net]
        if not found:
            raise LayoutError(f"net {net} has no track to label")
        _, left, right, y = found[0]
        drawing.box("metal3_pin", left - PAD / 2, y - PAD / 2, right + PAD / 2, y + PAD / 2)
        drawing.label(net, (left + right) / 2, y, "metal3_pin")

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    bbox = drawing.top.dbbox()
    print(f"sample_hold: {len(HOLD)} holds, {2 * len(HOLD) + 1} switches, {bbox.width():.2f} x {bbox.height():.2f} um")


draw()
