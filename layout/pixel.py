# Draws the pixel of cells/pixel.spice into build/layout/pixel.gds (klayout -zz -r layout/pixel.py).
import fnmatch
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import (  # noqa: E402
    Drawing, LayoutError, micron, DEVICE_GAP, TAP_GAP, PAD, PAD_LONG, STUB, PITCH, GATE_DROP,
    FIRST_TRACK, TRACK_GAP, RISER_PITCH)

# input pair, w and l (um) of each of the two devices
PAIR = (1.2, 0.6)

# devices of the pixel: name, type, w, l (um), drain, gate, source
PIXEL = [
    ("xreset_own", "pmos", 0.15, 2.0, "sense", "reset_enable_n", "mid"),
    ("xreset_hold", "pmos", 0.15, 0.13, "mid", "reset_hold_n", "vrst"),
    ("xfollower", "nmos", 0.3, 0.3, "vdd", "sense", "follower_source"),
    ("xselect", "nmos", 6.0, 1.0, "follower_source", "select", "column"),
    ("xinput_sense", "nmos", *PAIR, "drain_sense", "sense", "tail"),
    ("xinput_vth", "nmos", *PAIR, "drain_vth", "vth", "tail"),
    ("xcascode_sense", "nmos", 1.0, 0.13, "regen_sense", "vdd", "drain_sense"),
    ("xcascode_vth", "nmos", 1.0, 0.13, "regen_vth", "vdd", "drain_vth"),
    ("xtail_hold", "pmos", 0.15, 0.13, "tail", "awake", "vdd"),
    ("xtail_cut_dec", "nmos", 0.3, 0.13, "tail", "dec", "cut_mid"),
    ("xtail_cut_dec_n", "nmos", 0.3, 0.13, "cut_mid", "dec_n", "cut_low"),
    ("xtail", "nmos", 0.15, 0.13, "cut_low", "strobe", "sleep_top"),
    ("xsleep_top", "nmos", 0.5, 0.13, "sleep_top", "awake", "sleep_bottom"),
    ("xsleep_bottom", "nmos", 0.5, 0.13, "sleep_bottom", "awake", "vss"),
    ("xregen_n_sense", "nmos", 0.6, 0.6, "dec", "dec_n", "regen_sense"),
    ("xregen_n_vth", "nmos", 0.6, 0.6, "dec_n", "dec", "regen_vth"),
    ("xregen_p_sense", "pmos", 0.6, 0.6, "dec", "dec_n", "vdd"),
    ("xregen_p_vth", "pmos", 0.6, 0.6, "dec_n", "dec", "vdd"),
    ("xprecharge_dec", "pmos", 0.3, 0.13, "dec", "strobe", "vdd"),
    ("xprecharge_dec_n", "pmos", 0.3, 0.13, "dec_n", "strobe", "vdd"),
    ("xprecharge_sense", "pmos", 0.3, 0.13, "regen_sense", "strobe", "vdd"),
    ("xprecharge_vth", "pmos", 0.3, 0.13, "regen_vth", "strobe", "vdd"),
    ("xprecharge_drain_sense", "pmos", 0.15, 0.13, "drain_sense", "strobe", "vdd"),
    ("xprecharge_drain_vth", "pmos", 0.15, 0.13, "drain_vth", "strobe", "vdd"),
    ("xabove_p1", "pmos", 0.15, 0.5, "above_p1", "dec", "vdd"),
    ("xabove_p2", "pmos", 0.15, 0.5, "above_p2", "dec", "above_p1"),
    ("xabove_p3", "pmos", 0.15, 0.5, "above", "dec", "above_p2"),
    ("xabove_n", "nmos", 0.15, 0.13, "above", "dec", "vss"),
    ("xbelow_p1", "pmos", 0.15, 0.5, "below_p1", "dec_n", "vdd"),
    ("xbelow_p2", "pmos", 0.15, 0.5, "below_p2", "dec_n", "below_p1"),
    ("xbelow_p3", "pmos", 0.15, 0.5, "below", "dec_n", "below_p2"),
    ("xbelow_n", "nmos", 0.15, 0.13, "below", "dec_n", "vss"),
    ("xawake_p1", "pmos", 0.15, 0.5, "awake_p1", "sleep", "vdd"),
    ("xawake_p2", "pmos", 0.15, 0.5, "awake_p2", "sleep", "awake_p1"),
    ("xawake_p3", "pmos", 0.15, 0.5, "awake", "sleep", "awake_p2"),
    ("xawake_n3", "nmos", 0.15, 0.13, "awake", "sleep", "awake_n2"),
    ("xawake_n2", "nmos", 0.15, 0.13, "awake_n2", "sleep", "awake_n1"),
    ("xawake_n1", "nmos", 0.15, 0.13, "awake_n1", "sleep", "vss"),
    ("xflag_set_1", "nmos", 0.3, 0.13, "flag_n", "row_reset", "flag_set_a"),
    ("xflag_set_2", "nmos", 0.3, 0.13, "flag_set_a", "row_reset", "flag_set_b"),
    ("xflag_set_3", "nmos", 0.3, 0.13, "flag_set_b", "row_reset", "vss"),
    ("xflag_clear_0", "nmos", 0.3, 0.13, "flag", "above", "flag_clear_a"),
    ("xflag_clear_1", "nmos", 0.3, 0.13, "flag_clear_a", "update", "flag_clear_b"),
    ("xflag_clear_2", "nmos", 0.3, 0.13, "flag_clear_b", "update", "flag_clear_c"),
    ("xflag_clear_3", "nmos", 0.3, 0.13, "flag_clear_c", "update", "vss"),
    ("xbelow_load", "nmos", 0.3, 0.13, "vss", "below", "vss"),
    ("xenable_row_1", "nmos", 0.3, 0.13, "reset_enable_n", "row_reset", "enable_row_a"),
    ("xenable_row_2", "nmos", 0.3, 0.13, "enable_row_a", "row_reset", "enable_row_b"),
    ("xenable_row_3", "nmos", 0.3, 0.13, "enable_row_b", "row_reset", "vss"),
    ("xenable_flag", "nmos", 0.3, 0.13, "reset_enable_n", "flag", "enable_cond_a"),
    ("xenable_cond_1", "nmos", 0.3, 0.13, "enable_cond_a", "cond_reset", "enable_cond_b"),
    ("xenable_cond_2", "nmos", 0.3, 0.13, "enable_cond_b", "cond_reset", "enable_cond_c"),
    ("xenable_cond_3", "nmos", 0.3, 0.13, "enable_cond_c", "cond_reset", "vss"),
    ("xenable_row_p1", "pmos", 0.15, 0.5, "enable_up_a", "row_reset", "vdd"),
    ("xenable_row_p2", "pmos", 0.15, 0.5, "enable_up_b", "row_reset", "enable_up_a"),
    ("xenable_row_p3", "pmos", 0.15, 0.5, "enable_up_c", "row_reset", "enable_up_b"),
    ("xenable_flag_p", "pmos", 0.15, 0.5, "reset_enable_n", "flag", "enable_up_c"),
    ("xenable_cond_p1", "pmos", 0.15, 0.5, "enable_up_d", "cond_reset", "enable_up_c"),
    ("xenable_cond_p2", "pmos", 0.15, 0.5, "enable_up_e", "cond_reset", "enable_up_d"),
    ("xenable_cond_p3", "pmos", 0.15, 0.5, "reset_enable_n", "cond_reset", "enable_up_e"),
    ("xhold_early_p1", "pmos", 0.15, 0.5, "hold_early_p1", "reset_enable_n", "vdd"),
    ("xhold_early_p2", "pmos", 0.15, 0.5, "hold_early_p2", "reset_enable_n", "hold_early_p1"),
    ("xhold_early_p3", "pmos", 0.15, 0.5, "reset_enable", "reset_enable_n", "hold_early_p2"),
    ("xhold_early_n3", "nmos", 0.15, 0.13, "reset_enable", "reset_enable_n", "hold_early_n2"),
    ("xhold_early_n2", "nmos", 0.15, 0.13, "hold_early_n2", "reset_enable_n", "hold_early_n1"),
    ("xhold_early_n1", "nmos", 0.15, 0.13, "hold_early_n1", "reset_enable_n", "vss"),
    ("xhold_late_p1", "pmos", 0.15, 0.5, "hold_late_p1", "reset_enable", "vdd"),
    ("xhold_late_p2", "pmos", 0.15, 0.5, "hold_late_p2", "reset_enable", "hold_late_p1"),
    ("xhold_late_p3", "pmos", 0.15, 0.5, "reset_hold_n", "reset_enable", "hold_late_p2"),
    ("xhold_late_n3", "nmos", 0.15, 0.13, "reset_hold_n", "reset_enable", "hold_late_n2"),
    ("xhold_late_n2", "nmos", 0.15, 0.13, "hold_late_n2", "reset_enable", "hold_late_n1"),
    ("xhold_late_n1", "nmos", 0.15, 0.13, "hold_late_n1", "reset_enable", "vss"),
]

LATCH = [
    ("xq_p1", "pmos", 0.15, 0.5, "q_p1", "q_n", "vdd"),
    ("xq_p2", "pmos", 0.15, 0.5, "q_p2", "q_n", "q_p1"),
    ("xq_p3", "pmos", 0.15, 0.5, "q", "q_n", "q_p2"),
    ("xq_n3", "nmos", 0.15, 0.13, "q", "q_n", "q_n2"),
    ("xq_n2", "nmos", 0.15, 0.13, "q_n2", "q_n", "q_n1"),
    ("xq_n1", "nmos", 0.15, 0.13, "q_n1", "q_n", "vss"),
    ("xqn_p1", "pmos", 0.15, 0.5, "qn_p1", "q", "vdd"),
    ("xqn_p2", "pmos", 0.15, 0.5, "qn_p2", "q", "qn_p1"),
    ("xqn_p3", "pmos", 0.15, 0.5, "q_n", "q", "qn_p2"),
    ("xqn_n3", "nmos", 0.15, 0.13, "q_n", "q", "qn_n2"),
    ("xqn_n2", "nmos", 0.15, 0.13, "qn_n2", "q", "qn_n1"),
    ("xqn_n1", "nmos", 0.15, 0.13, "qn_n1", "q", "vss"),
]

EXPONENT_BIT = [
    ("xset_0", "nmos", 0.3, 0.13, "q_n", "flag", "set_a"),
    ("xset_1", "nmos", 0.3, 0.13, "set_a", "write", "set_b"),
    ("xset_2", "nmos", 0.3, 0.13, "set_b", "write", "set_c"),
    ("xset_3", "nmos", 0.3, 0.13, "set_c", "write", "vss"),
    ("xclear_0", "nmos", 0.3, 0.13, "q", "flag_n", "clear_a"),
    ("xclear_1", "nmos", 0.3, 0.13, "clear_a", "write", "clear_b"),
    ("xclear_2", "nmos", 0.3, 0.13, "clear_b", "write", "clear_c"),
    ("xclear_3", "nmos", 0.3, 0.13, "clear_c", "write", "vss"),
]

# the input pair is drawn in two halves, common-centroid
FINGERS = {"xinput_sense": 2, "xinput_vth": 2}

GDS = "build/layout/pixel.gds"

PORTS = ("vdd vss vrst vth sense column row_reset cond_reset sleep strobe update "
         "write1 write2 write3 write4 write5 select e1 e2 e3 e4 e5").split()
PROBED = ["flag", "above", "below"]

# Sense runs on one short track between the reset row and the pair's gates, with an empty
# level on either side, and only the supplies' risers may cross near it. A step on flag,
# flag_n or e1 to e5 couples into sense for good, and about 0.05 fF of such coupling already
# breaks the 3% reconstruction limit.
ISOLATED = "sense"
QUIET = ("vss", "vdd")
# Nets with permanent steps keep their risers farther from sense and never run a track
# beside it.
STEPPING = ["flag", "flag_n"] + [f"e{bit}" for bit in range(1, 6)] + [f"xbit{bit}_q_n" for bit in range(1, 6)]
STEPPING_KEEP_OUT = 5.0

# rows, bottom to top; patterns pick devices in table order, ~ draws a device mirrored.
# The comparator's rows are centred on one axis, the midpoint of the two devices named.
ROWS = [
    ("bits", "nmos", None, ["xbit1/xset_*", "xbit1/xclear_*", "xbit2/xset_*", "tap", "xbit2/xclear_*",
                            "xbit3/xset_*", "xbit3/xclear_*", "xbit5/xclear_*"]),
    ("latches_n", "nmos", None, ["xflag/xq_n*", "xflag/xqn_n*", "xbit1/xlatch/xq*_n*", "tap",
                                 "xbit2/xlatch/xq*_n*", "xbit3/xlatch/xq*_n*"]),
    ("logic_n", "nmos", None, ["xflag_set_*", "xflag_clear_*", "xenable_*", "tap",
                               "xhold_*_n*", "xawake_n*", "xtail", "xsleep_*"]),
    ("latches_p", "pmos", None, ["xbit1/xlatch/xq*_p*", "xbit2/xlatch/xq*_p*", "tap",
                                 "xbit3/xlatch/xq*_p*", "xawake_p*"]),
    ("logic_p", "pmos", None, ["xflag/xq_p*", "xflag/xqn_p*", "xenable_*_p*", "tap", "xhold_*_p*",
                               "xtail_hold"]),
    ("reset", "pmos", None, ["xreset_hold", "xreset_own", "gap", "xbit5/xlatch/xq_p*", "~xbit5/xlatch/xqn_p3",
                              "~xbit5/xlatch/xqn_p2", "~xbit5/xlatch/xqn_p1"]),
    ("pair", "nmos", ("xinput_sense/1", "xinput_sense/2"),
     ["xfollower", "dummy_left", "xinput_vth/1", "~xinput_sense/1", "xinput_sense/2", "~xinput_vth/2",
      "dummy_right", "xselect", "tap", "xbit5/xlatch/xq*_n*", "xbit5/xset_*"]),
    ("cascode", "nmos", ("xcascode_sense", "xcascode_vth"),
     ["xabove_n", "xtail_cut_dec", "xregen_n_sense", "xcascode_sense", "~xcascode_vth", "~xregen_n_vth",
      "~xtail_cut_dec_n", "~xbelow_n", "xbelow_load", "tap", "xbit4/xset_*", "xbit4/xclear_*",
      "xbit4/xlatch/xq*_n*"]),
    ("regen", "pmos", ("xregen_p_sense", "xregen_p_vth"),
     ["xabove_p3", "xabove_p2", "xabove_p1", "xprecharge_drain_sense", "xprecharge_sense",
      "xprecharge_dec", "xregen_p_sense", "~xregen_p_vth", "~xprecharge_dec_n", "~xprecharge_vth",
      "~xprecharge_drain_vth", "~xbelow_p1", "~xbelow_p2", "~xbelow_p3", "tap", "xbit4/xlatch/xq*_p*"]),
]
AXIS = 14.0
# Bit 4 and most of bit 5 sit right of the comparator. A gap in the reset row starts bit
# 5's PMOS here, well clear of the sense track.
GAP_END = 24.0

# the comparator's two sides, whose tracks and risers are drawn mirrored about the axis
MIRRORED_NETS = [("drain_sense", "drain_vth"), ("regen_sense", "regen_vth"), ("dec", "dec_n")]
# nets shared by both sides, with a riser on either side of the axis
SYMMETRIC = ["vdd", "vss", "tail", "strobe"]

# drawing rules of this block, um
# the two sides' risers stand far enough apart for their tracks to share one level
MIRROR_GAP = 2.0
KEEP_OUT = 2.5

# ntap1 1 um wide for NBL.a, ptap1 large enough for the Activ and pSD areas
TAPS = {"pmos": ("ntap1", {"w": "1u", "l": "1u"}), "nmos": ("ptap1", {"w": "0.5u", "l": "0.5u"})}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "psd": (14, 0),
    "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0), "metal3_pin": (30, 2),
    "metal3_text": (30, 25), "nwell": (31, 0), "via3": (49, 0), "metal4": (50, 0),
}


def expand(table, prefix, nets):
    devices = []
    for name, kind, width, length, drain, gate, source in table:
        terminals = [nets.get(net, prefix + "_" + net) for net in (drain, gate, source)]
        devices.append((prefix + "/" + name, kind, width, length, *terminals))
    return devices


def netlist():
    devices = []
    for name, kind, width, length, drain, gate, source in PIXEL:
        fingers = FINGERS.get(name, 1)
        if fingers == 1:
            devices.append((name, kind, width, length, drain, gate, source))
            continue
        for finger in range(1, fingers + 1):
            devices.append((f"{name}/{finger}", kind, width / fingers, length, drain, gate, source))
        dummy = (kind, width / fingers, length, "vss", "vss", "vss")
    devices += [("dummy_left", *dummy), ("dummy_right", *dummy)]

    supplies = {"vdd": "vdd", "vss": "vss"}
    devices += expand(LATCH, "xflag", {"q": "flag", "q_n": "flag_n", **supplies})
    for bit in (1, 2, 3, 4, 5):
        nets = {"q": f"e{bit}", "flag": "flag", "flag_n": "flag_n", "write": f"write{bit}", **supplies}
        devices += expand(EXPONENT_BIT, f"xbit{bit}", nets)
        latch_nets = {"q": f"e{bit}", "q_n": f"xbit{bit}_q_n", **supplies}
        devices += expand(LATCH, f"xbit{bit}/xlatch", latch_nets)
    return {device[0]: device[1:] for device in devices}


def row_order(devices, kind, patterns):
    order = []
    for pattern in patterns:
        if pattern in ("tap", "gap"):
            order.append((pattern, False))
            continue
        mirrored = pattern.startswith("~")
        matches = [name for name, device in devices.items()
                   if device[0] == kind and fnmatch.fnmatchcase(name, pattern.lstrip("~"))]
        if not matches:
            raise LayoutError(f"row pattern {pattern} matches no device")
        order += [(name, mirrored) for name in matches if (name, False) not in order and (name, True) not in order]
    return order


def draw():
    if os.path.exists(GDS):
        os.remove(GDS)
    devices = netlist()
    drawing = Drawing("pixel", LAYERS, PAD)
    rows = []
    for row_name, kind, axis, patterns in ROWS:
        order = row_order(devices, kind, patterns)
        rows.append((row_name, kind, axis, order))
    placed = [name for _, _, _, order in rows for name, _ in order if name not in ("tap", "gap")]
    if len(placed) != len(set(placed)):
        raise LayoutError("a device sits in two rows")
    missing = sorted(set(devices) - set(placed))
    if missing:
        raise LayoutError("devices in no row: " + " ".join(missing))

    # devices, taps and their terminals, each row with its active bottom at 0
    row_items = []
    for row_name, kind, axis, order in rows:
        terminals = []
        instances = []
        segments = []
        centres = {}
        x = 0.0
        height = 0.0
        tap, tap_params = TAPS[kind]
        supply = "vdd" if kind == "pmos" else "vss"
        for slot in [("tap", False)] + order + [("tap", False)]:
            name, mirrored = slot
            if name == "gap":
                x = max(x, GAP_END)
                segments.append(None)
                continue
            if name == "tap":
                if segments:
                    x += TAP_GAP - DEVICE_GAP
                cell, shapes = drawing.pcell(tap, tap_params)
                active = shapes["activ"][0]
                metal = shapes["metal1"][0]
                offset = x - active.left
                instances.append((cell, offset))
                terminals.append((supply, offset + metal.center().x, metal.center().y, "sd"))
                x = offset + active.right + TAP_GAP
                height = max(height, metal.top)
                segments.append(None)
                continue
            _, width, length, drain, gate, source = devices[name]
            # The kit's PCell draws no contacts in a finger under 0.3 um that is no multiple
            # of 10 nm, and KLayout goes on without a word.
            if width < 0.3 and round(width * 100, 6) % 1:
                raise LayoutError(f"{name}: w = {width} um is under 0.3 um and no multiple of 10 nm")
            cell, shapes = drawing.pcell(kind, {"w": micron(width), "l": micron(length), "ng": "1"})
            active = shapes["activ"][0]
            stripes = sorted(shapes["metal1"], key=lambda box: box.left)
            poly = shapes["gatpoly"][0]
            offset = x - active.left
            instances.append((cell, offset))
            left, right = (drain, source) if mirrored else (source, drain)
            for net, stripe in ((left, stripes[0]), (right, stripes[-1])):
                pad_y = max(stripe.bottom + PAD_LONG / 2, stripe.top - PAD_LONG / 2)
                terminals.append((net, offset + stripe.center().x, pad_y, "sd"))
            terminals.append((gate, offset + poly.center().x, -GATE_DROP, "gate", poly, offset))
            centres[name] = offset + active.center().x
            if segments[-1] is None:
                segments[-1] = [offset + active.left, offset + active.right]
            segments[-1][1] = offset + active.right
            height = max(height, active.top)
            x = offset + active.right + DEVICE_GAP
        segments = [segment for segment in segments if segment]
        shift = AXIS - (centres[axis[0]] + centres[axis[1]]) / 2 if axis else 0.0
        if shift < 0:
            raise LayoutError(f"row {row_name} does not fit left of the axis")
        instances = [(cell, offset + shift) for cell, offset in instances]
        terminals = [(terminal[0], terminal[1] + shift, *terminal[2:5], terminal[5] + shift)
                     if terminal[3] == "gate" else (terminal[0], terminal[1] + shift, *terminal[2:])
                     for terminal in terminals]
        segments = [[left + shift, right + shift] for left, right in segments]
        row_items.append((row_name, kind, instances, terminals, height, (shift, x + shift), segments))

    # half channels: the gate side below each row and the drain-source side above it
    halves = []
    for index, (_, _, _, terminals, _, _, _) in enumerate(row_items):
        for side in ("gate", "sd"):
            nets = {}
            for terminal in terminals:
                if terminal[3] == side:
                    nets.setdefault(terminal[0], []).append(terminal[1])
            halves.append({"row": index, "side": side, "nets": nets})

    # the isolated net takes one track between the two halves that it touches
    touching = [number for number, half in enumerate(halves) if ISOLATED in half["nets"]]
    if len(touching) != 2 or touching[1] != touching[0] + 1 or halves[touching[0]]["side"] != "sd":
        raise LayoutError(f"{ISOLATED} must join a row's drain-source side to the next row's gates")
    lower, upper = touching
    isolated_x = halves[lower]["nets"].pop(ISOLATED) + halves[upper]["nets"].pop(ISOLATED)
    isolated_span = (min(isolated_x), max(isolated_x))

    # One Metal4 riser for every net with tracks in more than one half. A stepping net
    # that crosses sense gets a second riser, so that its tracks below sense need not
    # reach the crossing one.
    entries = {}
    for number, half in enumerate(halves):
        for net, xs in half["nets"].items():
            entries.setdefault(net, []).append((number, xs))
    spans = {}
    requests = []
    for net, found in entries.items():
        numbers = [number for number, _ in found]
        first, last = min(numbers), max(numbers)
        spans[net] = (first, last)
        below = [number for number in numbers if number <= lower]
        if net in STEPPING and last >= upper and first < lower - 1 and len(below) > 1:
            # the crossing riser joins the half below sense whose track reaches farthest right
            reach = {number: max(xs) for number, xs in found}
            top = max(below, key=lambda number: (reach[number], number))
            joined = {top} | {number for number in numbers if number > max(below)}
            requests.append((net, first, max(below), [x for number, xs in found if number in below for x in xs], None))
            requests.append((net, top, last, [x for number, xs in found if number > max(below) for x in xs], joined))
        elif first != last:
            requests.append((net, first, last, [x for _, xs in found for x in xs], None))
    width = max(item[5][1] for item in row_items)
    leaders = {first: second for first, second in MIRRORED_NETS}
    followers = set(leaders.values())
    placed = []
    risers = {}

    def joins(number, first, last, joined):
        return number in joined if joined else first <= number <= last

    def free(net, x, first, last):
        if not 0.5 <= x <= width:
            return False
        crosses = first <= lower and last >= upper and net not in QUIET
        keep_out = STEPPING_KEEP_OUT if net in STEPPING else KEEP_OUT
        if crosses and isolated_span[0] - keep_out < x < isolated_span[1] + keep_out:
            return False
        return all(abs(x - other) >= RISER_PITCH or last < other_first - 1 or first > other_last + 1
                   for other, other_first, other_last in placed)

    # The comparator's paired risers go first, so that the bits do not push them off the
    # places that keep their two sides' tracks on shared levels. Longer risers go next.
    def order(request):
        paired = request[0] in SYMMETRIC or request[0] in leaders
        return (not paired, request[1] - request[2])

    for net, first, last, xs, joined in sorted(requests, key=order):
        if net in followers:
            continue
        xs = sorted(xs)
        target = xs[len(xs) // 2]
        candidates = sorted((round(target + step * RISER_PITCH / 2, 3) for step in range(-400, 400)),
                            key=lambda x: abs(x - target))
        partner = leaders.get(net, net if net in SYMMETRIC else None)
        for x in candidates:
            if not free(net, x, first, last):
                continue
            if partner is None:
                risers.setdefault(net, []).append((x, first, last, joined))
                placed.append((x, first, last))
                break
            mirror = round(2 * AXIS - x, 3)
            if abs(mirror - x) >= (MIRROR_GAP if partner != net else RISER_PITCH) and free(partner, mirror, *spans[partner]):
                if partner == net:
                    risers[net] = [(x, first, last, None), (mirror, first, last, None)]
                else:
                    risers[net], risers[partner] = [(x, first, last, None)], [(mirror, *spans[partner], None)]
                placed += [(x, first, last), (mirror, *spans[partner])]
                break
        else:
            raise LayoutError(f"no free riser place for {net}")

    # tracks packed left to right into levels, one level list per half, mirrored nets first
    def fits(level, extent):
        return all(extent[0] - other[1] >= TRACK_GAP or other[0] - extent[1] >= TRACK_GAP for other in level)

    for number, half in enumerate(halves):
        extents = {}
        for net, xs in half["nets"].items():
            xs = list(xs)
            xs += [x for x, first, last, joined in risers.get(net, []) if joins(number, first, last, joined)]
            left, right = min(xs), max(xs)
            if right - left < 0.6:
                right = left + 0.6
            extents[net] = (left, right, net)
        # the two sides' tracks span the same length, each the other's mirror image
        for pair in MIRRORED_NETS:
            if all(net in extents for net in pair):
                left = min(extents[pair[0]][0], 2 * AXIS - extents[pair[1]][1])
                right = max(extents[pair[0]][1], 2 * AXIS - extents[pair[1]][0])
                extents[pair[0]] = (left, right, pair[0])
                extents[pair[1]] = (2 * AXIS - right, 2 * AXIS - left, pair[1])
        # Mirrored nets go first. Where the two sides' tracks overlap they take two levels
        # between two empty ones, so that both see the same neighbours, and they swap places
        # from half to half, so that neither side is always the nearer one.
        levels = []
        closed = set()
        placed_nets = set()
        for pair in MIRRORED_NETS:
            if not all(net in extents for net in pair):
                continue
            first, second = [extents[net] for net in (pair if number % 4 < 2 else pair[::-1])]
            placed_nets.update(pair)
            if fits([first], second):
                for index, level in enumerate(levels):
                    if index not in closed and fits(level, first) and fits(level, second):
                        level += [first, second]
                        break
                else:
                    levels.append([first, second])
            else:
                closed.update(range(len(levels), len(levels) + 4))
                levels += [[], [first], [second], []]
        # a track well clear of both sides may still share their levels
        mirrored = [extents[net] for net in placed_nets]
        for extent in sorted(extent for net, extent in extents.items() if net not in placed_nets):
            clear = all(extent[0] - other[1] >= KEEP_OUT or other[0] - extent[1] >= KEEP_OUT for other in mirrored)
            for index, level in enumerate(levels):
                if (index not in closed or clear) and fits(level, extent):
                    level.append(extent)
                    break
            else:
                levels.append([extent])
        if number in (lower, upper):
            levels.append([])
        if half["side"] == "gate":
            levels.reverse()
        half["levels"] = levels

    # vertical positions, bottom up
    y = 0.0
    tracks = []
    row_base = []
    for index, item in enumerate(row_items):
        gate_half, sd_half = halves[2 * index], halves[2 * index + 1]
        levels = gate_half["levels"]
        base = y + (len(levels) - 1) * PITCH + FIRST_TRACK + GATE_DROP if levels else y + FIRST_TRACK + GATE_DROP
        for level_number, level in enumerate(levels):
            track_y = base - GATE_DROP - FIRST_TRACK - (len(levels) - 1 - level_number) * PITCH
            tracks += [(net, left, right, track_y, 2 * index) for left, right, net in level]
        row_base.append(base)
        y = base + item[4] + FIRST_TRACK
        for level_number, level in enumerate(sd_half["levels"]):
            track_y = y + level_number * PITCH
            tracks += [(net, left, right, track_y, 2 * index + 1) for left, right, net in level]
        if 2 * index + 1 == lower:
            isolated_y = y + len(sd_half["levels"]) * PITCH
            tracks.append((ISOLATED, isolated_span[0], isolated_span[1], isolated_y, None))
            y = isolated_y + PITCH
        else:
            y = y + len(sd_half["levels"]) * PITCH + (PITCH if sd_half["levels"] else 0)

    track_at = {(net, half): track_y for net, _, _, track_y, half in tracks}
    for net, left, right, _, half in tracks:
        beside = isolated_span[0] - STEPPING_KEEP_OUT < right and left < isolated_span[1] + STEPPING_KEEP_OUT
        if net in STEPPING and half in (lower, upper) and beside:
            raise LayoutError(f"a track of {net} runs beside {ISOLATED}")

    # devices, wells and implants
    for index, (row_name, kind, instances, terminals, height, span, segments) in enumerate(row_items):
        base = row_base[index]
        for cell, offset in instances:
            drawing.place(cell, offset, base)
        if kind == "pmos":
            drawing.box("nwell", span[0] - 0.4, base - 0.5, span[1] + 0.4, base + height + 0.45)
            for left, right in segments:
                drawing.box("psd", left - 0.18, base - 0.75, right + 0.18, base + height + 0.23)

    # terminals: pad, via and stub to the net's track
    via2_at = {}
    for index, (row_name, kind, instances, terminals, height, span, segments) in enumerate(row_items):
        base = row_base[index]
        for terminal in terminals:
            net, x, pad_y, side = terminal[:4]
            pad_y += base
            if side == "gate":
                poly, offset = terminal[4], terminal[5]
                drawing.box("gatpoly", offset + poly.left, pad_y - 0.15, offset + poly.right, base + poly.bottom + 0.01)
                drawing.pad("gatpoly", x, pad_y, 0.3, 0.3)
                drawing.pad("cont", x, pad_y, 0.16, 0.16)
                drawing.pad("metal1", x, pad_y, PAD, PAD_LONG)
                half = 2 * index
            else:
                drawing.pad("metal1", x, pad_y, PAD, PAD_LONG)
                half = 2 * index + 1
            if net == ISOLATED:
                half = None
            track_y = track_at[(net, half)]
            drawing.via("via1", x, pad_y)
            drawing.pad("metal2", x, pad_y)
            drawing.box("metal2", x - STUB / 2, min(pad_y, track_y), x + STUB / 2, max(pad_y, track_y))
            drawing.pad("metal2", x, track_y)
            # a second via closer than the via space shares the first one's
            nearby = [other for other in via2_at.get(track_y, []) if abs(other - x) < 0.5]
            if nearby:
                drawing.box("metal2", min(x, nearby[0]) - PAD / 2, track_y - PAD / 2, max(x, nearby[0]) + PAD / 2, track_y + PAD / 2)
            else:
                drawing.via("via2", x, track_y)
                via2_at.setdefault(track_y, []).append(x)

    # tracks and risers
    riser_ends = {}
    for net, left, right, track_y, half in tracks:
        drawing.box("metal3", left - PAD / 2, track_y - PAD / 2, right + PAD / 2, track_y + PAD / 2)
        for x, first, last, joined in risers.get(net, []):
            if half is not None and joins(half, first, last, joined) and left - 0.01 <= x <= right + 0.01:
                drawing.via("via3", x, track_y)
                ends = riser_ends.setdefault((net, x), [track_y, track_y])
                ends[0], ends[1] = min(ends[0], track_y), max(ends[1], track_y)
    for (net, x), (bottom, top) in riser_ends.items():
        if top - bottom < PITCH:
            raise LayoutError(f"a riser of {net} joins only one track")
        drawing.box("metal4", x - PAD / 2, bottom - PAD / 2, x + PAD / 2, top + PAD / 2)

    # port and probe labels on the first track of each net
    for net in PORTS + PROBED:
        candidates = [track for track in tracks if track[0] == net]
        if not candidates:
            raise LayoutError(f"net {net} has no track to label")
        _, left, right, track_y, _ = candidates[0]
        layer = "metal3_pin" if net in PORTS else "metal3_text"
        if net in PORTS:
            drawing.box("metal3_pin", left - PAD / 2, track_y - PAD / 2, right + PAD / 2, track_y + PAD / 2)
        text = pya.DText(net, pya.DTrans(pya.DVector((left + right) / 2, track_y)))
        drawing.top.shapes(drawing.layers[layer]).insert(text)

    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    drawing.layout.write(GDS)
    bbox = drawing.top.dbbox()
    print(f"pixel: {len(devices)} devices, {bbox.width():.2f} x {bbox.height():.2f} um")


draw()
