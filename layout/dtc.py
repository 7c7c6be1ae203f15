import math
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "spice" / "dtc.sp"

# All coordinates are integer nanometres.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
    "met1_pin": (68, 16), "met1_label": (68, 5),
    "met2_pin": (69, 16), "met2_label": (69, 5),
}

TRACK_PITCH = 500
FINGER_GAP = 290        # source or drain strip between gates
SLOT_EXTRA = 1120       # slot width beyond the fingers: margins and the gate column

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, name, x, y, half):
    box(cell, name, x - half, y - half, x + half, y + half)


def snap(value):
    return int(round(value / 5.0)) * 5


def track_table(rows):
    return {net: index for index, nets in enumerate(rows) for net in nets.split()}


# TRACK TABLES
# One line a track, from the NMOS side up. vbp and the fine ramp lie between nets
# that switch the same way every period. A code line beside vbp kicked the fine
# source by a code-dependent amount that was still there at the next ramp.
CONTROL_TRACKS = track_table([
    "root",
    "s0 q1 q2 q3 q4 r0 r1 r2 r3 r4 r5 tail out",
    "sb0 c1 c2 c3 c4 f0 gb0 f1 gb1 f2 gb2 f3 gb3 f4 gb4 f5 gb5 wn1",
    "s1 wn2",
    "sb1",
    "s2",
    "sb2",
    "s3",
    "sb3",
    "s4",
    "sb4",
    "t0 q0",
    "ib_dtc g2",
    "g0",
    "g1",
    "g3",
    "g4",
    "g5",
    "armed",
    "in",
    "vbp",
    "fine",
    "xb loadb",
    "xs1 xs2 xp armedb fs det c0",
    "x",
    "tailb",
    "load",
    "am ap",
    "dis0",
    "dis1",
    "dis2",
    "dis3",
    "dn0 dn1 dn2 dn3",
])
# The inputs lie between y and the select lines, so the gate strip of each input's
# NMOS crosses its own input's track, and y runs the whole width of the cell, so
# the two inputs see the same wiring.
# Between s and sb only in0 was crossed, by the sb strip, and even leaves carried
# 0.11 fF more than odd ones at every level. Beside y, an unselected input that
# switched a tap after the selected one once sped up y; with the leaves gated the
# unselected inputs of the first two levels sit still and the others switch four
# taps or more away from the selected edge.
MUX_TRACKS = track_table(["y", "in0 in1", "s", "sb", "out"])
UNIT_TRACKS = track_table(["g0", "g1", "g2", "g3", "g4", "g5"])


# SCHEMATIC DEVICES
def read_devices():
    devices, capacitors = {}, {}
    subckt = None
    for line in SCHEMATIC.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt":
            subckt = words[1]
            devices[subckt], capacitors[subckt] = [], []
        elif words[0] == ".ends":
            subckt = None
        elif subckt and words[0].startswith("x") and any(w.startswith("sky130_fd_pr__") for w in words):
            model = next(w for w in words if w.startswith("sky130_fd_pr__"))
            size = dict(re.findall(r"(\w+)=([\d.]+)", line.split("$")[0]))
            nets = words[1:words.index(model)]
            if "fet" in model:
                devices[subckt].append({
                    "name": words[0], "type": "p" if "pfet" in model else "n",
                    "d": nets[0], "g": nets[1], "s": nets[2],
                    "w": snap(float(size["w"]) * 1000), "l": snap(float(size["l"]) * 1000)})
            elif "cap_mim" in model:
                capacitors[subckt].append({
                    "name": words[0], "top": nets[0], "bottom": nets[1],
                    "w": snap(float(size["w"]) * 1000), "l": snap(float(size["l"]) * 1000)})
    return devices, capacitors


# ROW CELL
# PMOS along the top in one n-well, NMOS along the bottom, each device in its own
# column, and a channel of horizontal met2 tracks between the two rows. Every
# source, drain and gate rises or falls on its own met1 strip to its net's track,
# so columns never share metal and the wiring needs no search.
class Row:
    def __init__(self, name, devices, wmax_n, wmax_p, tracks, full=(), exits=None,
                 x_start=0, width=None):
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.wmax_n, self.wmax_p = wmax_n, wmax_p
        self.has_p = any(d["type"] == "p" for d in devices)
        exits = exits or {}

        # FINGERS AND COLUMNS
        x = x_start
        self.slots = []
        for device in devices:
            wmax = wmax_p if device["type"] == "p" else wmax_n
            fingers = max(1, math.ceil(device["w"] / wmax))
            while device["w"] % fingers or (device["w"] // fingers) % 5:
                fingers += 1
            pitch = FINGER_GAP + device["l"]
            left = x + 350
            right = left + fingers * pitch + FINGER_GAP
            self.slots.append({"device": device, "fingers": fingers, "fw": device["w"] // fingers,
                               "pitch": pitch, "left": left, "right": right, "gate_x": right + 315})
            x += fingers * pitch + SLOT_EXTRA
        self.width = width or x + 300

        # TERMINALS
        self.terminals = []
        for slot in self.slots:
            device = slot["device"]
            for j in range(slot["fingers"] + 1):
                net = device["s"] if j % 2 == 0 else device["d"]
                self.terminals.append((slot, "sd", slot["left"] + 145 + j * slot["pitch"], net))
            self.terminals.append((slot, "g", slot["gate_x"], device["g"]))
        rail = {"n": "vssa", "p": "vdda"}
        spans = {}
        for slot, kind, x, net in self.terminals:
            if net in ("vdda", "vssa"):
                if kind == "g" or net != rail[slot["device"]["type"]]:
                    raise ValueError(f"{name}: {slot['device']['name']} reaches {net} across the channel")
                continue
            spans.setdefault(net, []).append(x)
        for net, xs in exits.items():
            spans.setdefault(net, []).extend(xs)
        for net in full:
            spans.setdefault(net, [])
        self.spans = {}
        for net, xs in spans.items():
            if net in full:
                low, high = 0, self.width
            else:
                low, high = min(xs) - 200, max(xs) + 200
            self.spans[net] = [low, high]

        # TRACKS
        # Assigned by hand in each cell's table. Nets on one track must lie apart.
        if set(tracks) != set(self.spans):
            raise ValueError(f"{name}: track table {sorted(set(tracks) ^ set(self.spans))}")
        self.track = dict(tracks)
        ends = {}
        for net in sorted(self.spans, key=lambda n: self.spans[n][0]):
            low, high = self.spans[net]
            index = self.track[net]
            if index in ends and ends[index][1] + 400 > low:
                raise ValueError(f"{name}: {net} overlaps {ends[index][0]} on track {index}")
            ends[index] = (net, high)
        self.tracks = max(self.track.values()) + 1

        # HEIGHTS
        self.rail_bottom = 400
        self.n_top = 950 + wmax_n
        self.n_bar = self.n_top + 365
        self.channel = self.n_top + 880
        self.channel_top = self.channel + TRACK_PITCH * self.tracks
        if self.has_p:
            self.p_bar = self.channel_top + 515
            self.p_bottom = self.channel_top + 880
            self.p_top = self.p_bottom + wmax_p
            self.rail_top = self.p_top + 505
            self.height = self.rail_top + 400
        else:
            self.height = self.channel_top + 400
        self.draw()

    def track_y(self, net):
        return self.channel + 250 + TRACK_PITCH * self.track[net]

    def draw(self):
        cell = self.cell
        tie(cell, 0, self.width, self.rail_bottom, "p")
        box(cell, "nsdm", 0, 750, self.width, self.n_bar + 265)
        if self.has_p:
            tie(cell, 0, self.width, self.rail_top, "n")
            box(cell, "psdm", 0, self.p_bar - 265, self.width, self.p_top + 125)
            box(cell, "nwell", -200, self.channel_top + 150, self.width + 200, self.height)
        for net, (low, high) in self.spans.items():
            y = self.track_y(net)
            box(cell, "met2", low, y - 150, high, y + 150)
        for slot in self.slots:
            self.draw_device(slot)

    def draw_device(self, slot):
        cell = self.cell
        device = slot["device"]
        is_p = device["type"] == "p"
        fw, length = slot["fw"], device["l"]
        if is_p:
            d_low, d_high = self.p_bottom, self.p_bottom + fw
            bar = self.p_bar
        else:
            d_low, d_high = self.n_top - fw, self.n_top
            bar = self.n_bar

        # DIFFUSION AND GATES
        box(cell, "diff", slot["left"], d_low, slot["right"], d_high)
        for i in range(slot["fingers"]):
            gx = slot["left"] + FINGER_GAP + i * slot["pitch"]
            if is_p:
                box(cell, "poly", gx, bar - 165, gx + length, d_high + 130)
            else:
                box(cell, "poly", gx, d_low - 130, gx + length, bar + 165)
        gate_x = slot["gate_x"]
        box(cell, "poly", slot["left"] + FINGER_GAP, bar - 165, gate_x + 165, bar + 165)
        square(cell, "licon", gate_x, bar, 85)
        square(cell, "npc", gate_x, bar, 185)
        square(cell, "li", gate_x, bar, 165)
        square(cell, "mcon", gate_x, bar, 85)

        # CONTACT STRIPS
        count = max(1, (fw - 290) // 340 + 1)
        first = d_low + (fw - (count - 1) * 340) // 2
        first = snap(first)
        rows = [first + 340 * k for k in range(count)]
        for terminal_slot, kind, x, net in self.terminals:
            if terminal_slot is not slot:
                continue
            if kind == "g":
                self.strip(x, bar, net, is_p)
                continue
            for y in rows:
                square(cell, "licon", x, y, 85)
            box(cell, "li", x - 85, rows[0] - 165, x + 85, rows[-1] + 165)
            to_rail = net in ("vdda", "vssa")
            toward_top = (is_p and to_rail) or (not is_p and not to_rail)
            y = rows[-1] if toward_top else rows[0]
            square(cell, "mcon", x, y, 85)
            self.strip(x, y, net, is_p)

    def strip(self, x, y, net, is_p):
        cell = self.cell
        if net == "vdda":
            target = self.rail_top
        elif net == "vssa":
            target = self.rail_bottom
        else:
            target = self.track_y(net)
            square(cell, "via1", x, target, 75)
        low, high = sorted((y, target))
        box(cell, "met1", x - 130, low - 160, x + 130, high + 160)


def tie(cell, x1, x2, y, kind):
    box(cell, "tap", x1 + 150, y - 205, x2 - 150, y + 205)
    box(cell, "nsdm" if kind == "n" else "psdm", x1, y - 330, x2, y + 330)
    box(cell, "li", x1 + 150, y - 165, x2 - 150, y + 165)
    box(cell, "met1", x1, y - 240, x2, y + 240)
    x = x1 + 300
    while x + 300 <= x2:
        square(cell, "licon", x, y, 85)
        square(cell, "mcon", x, y, 85)
        x += 510


# CONNECTIONS
def via2_at(cell, x, y):
    square(cell, "via2", x, y, 100)
    square(cell, "met3", x, y, 200)
    square(cell, "met2", x, y, 200)


def via1_at(cell, x, y):
    square(cell, "via1", x, y, 75)
    square(cell, "met2", x, y, 200)


def via3_at(cell, x, y):
    square(cell, "via3", x, y, 100)
    square(cell, "met3", x, y, 200)
    square(cell, "met4", x, y, 200)


def riser(cell, x, y1, y2):
    box(cell, "met3", x - 200, min(y1, y2) - 200, x + 200, max(y1, y2) + 200)


def link(cell, x1, y1, x2, y2, y_jog):
    """Track at (x1, y1) to track at (x2, y2): met3 up or down, a met2 jog, met3 again."""
    via2_at(cell, x1, y1)
    via2_at(cell, x2, y2)
    if x1 == x2:
        riser(cell, x1, y1, y2)
        return
    riser(cell, x1, y1, y_jog)
    riser(cell, x2, y_jog, y2)
    via2_at(cell, x1, y_jog)
    via2_at(cell, x2, y_jog)
    box(cell, "met2", min(x1, x2) - 200, y_jog - 150, max(x1, x2) + 200, y_jog + 150)


def rail_stack(cell, x, y):
    via1_at(cell, x, y)
    via2_at(cell, x, y)


def label(cell, name, x, y, metal):
    square(cell, metal + "_pin", x, y, 100)
    cell.shapes(layer[metal + "_label"]).insert(db.Text(name, db.Trans(db.Point(x, y))))


# FINE UNIT
# The plate of an open unit floats and keeps every kick until the ramp, so no
# gate line may pass it. The gate lines run under the switch, the plate rises
# from the drain straight into its MIM, and every unit draws the same gate strip
# across all six lines, with its via1 on its own line only.
class Unit:
    rail_bottom = 400

    def __init__(self, name):
        self.cell = layout.create_cell(name)
        self.height = 8000

    def track_y(self, net):
        return 1000 + TRACK_PITCH * UNIT_TRACKS[net]


def unit_cell(bit):
    row = Unit(f"unit_f{bit}")
    cell = row.cell
    tie(cell, 0, 2600, row.rail_bottom, "p")
    for k in range(6):
        y = row.track_y(f"g{k}")
        box(cell, "met2", 0, y - 150, 2600, y + 150)

    # SWITCH
    d_low, d_high = 4500, 5500
    bar = d_low - 365
    box(cell, "diff", 350, d_low, 1080, d_high)
    box(cell, "nsdm", 0, bar - 265, 2600, d_high + 200)
    box(cell, "poly", 640, bar - 165, 790, d_high + 130)
    box(cell, "poly", 640, bar - 165, 1560, bar + 165)
    poly_contact(cell, 1395, bar)
    square(cell, "mcon", 1395, bar, 85)
    rows = contact_rows(d_low, d_high)
    for x in (495, 935):
        for y in rows:
            square(cell, "licon", x, y, 85)
        box(cell, "li", x - 85, rows[0] - 165, x + 85, rows[-1] + 165)

    # Source down to the rail and gate strip, both across the gate lines.
    square(cell, "mcon", 495, rows[0], 85)
    box(cell, "met1", 365, row.rail_bottom - 160, 625, rows[0] + 160)
    box(cell, "met1", 1265, row.track_y("g0") - 160, 1525, bar + 160)
    square(cell, "via1", 1395, row.track_y(f"g{bit}"), 75)

    # PLATE
    y_plate = 5900
    square(cell, "mcon", 935, rows[-1], 85)
    box(cell, "met1", 805, rows[-1] - 160, 1065, y_plate + 160)
    square(cell, "via1", 935, y_plate, 75)
    box(cell, "met2", 735, y_plate - 150, 1500, y_plate + 150)
    square(cell, "via2", 1300, y_plate, 100)
    box(cell, "met3", 1100, y_plate - 200, 1500, 6560)
    box(cell, "capm", 800, 6700, 1800, 7700)
    box(cell, "met3", 660, 6560, 1940, 7840)
    square(cell, "via3", 1300, 7200, 100)
    box(cell, "met4", 0, 7000, 2600, 7400)
    row.height = 8000
    return row


# TAP CELL
# Standard-cell style: both starving devices share one diffusion along the
# bottom, the three inverters and the leaf NOR2 stand above them as
# PMOS-over-NMOS columns on common gates, and the nodes inside the tap are
# joined on poly and li1. The line (in, out) crosses the cell on met1 at gate
# height, so abutted taps see the same wire from out to the next tap's input
# gate. The disable leaves the cell on a met2 stub at its top, and the top
# cell picks the tap's line with one via, so every tap is drawn alike.
class Tap:
    FINGER = 3000       # starving finger width, divides both 6 and 24 um
    PITCH = 9690
    COLUMNS = (         # n-side device, p-side device, gate, drain, n-side source
        ("xmn1", "xmp1", "in", "a", "na"),
        ("xmn2", "xmp2", "a", "out", "nb"),
        ("xmln", "xmlp", "out", "lm", "vssa"),
    )
    NOR = (             # name, gate, drain, source
        ("xmkn", "lm", "leaf", "vssa"), ("xmkx", "dis", "leaf", "vssa"),
        ("xmkp", "lm", "km", "vdda"), ("xmkd", "dis", "leaf", "km"),
    )

    def __init__(self, devices):
        size = {d["name"]: d for d in devices}
        wiring = [(n, gate, drain, source) for n, _, gate, drain, source in self.COLUMNS]
        wiring += [(p, gate, drain, "vdda") for _, p, gate, drain, _ in self.COLUMNS]
        wiring += [("xms1", "ib_dtc", "na", "vssa"), ("xms2", "ib_dtc", "nb", "vssa")]
        wiring += list(self.NOR)
        for name, gate, drain, source in wiring:
            if (size[name]["g"], size[name]["d"], size[name]["s"]) != (gate, drain, source):
                raise ValueError(f"tap: {name} is not wired as drawn")
        self.cell = cell = layout.create_cell("tap")
        fingers = {name: size[name]["w"] // self.FINGER for name in ("xms1", "xms2")}
        if any(size[name]["w"] != count * self.FINGER for name, count in fingers.items()):
            raise ValueError("tap: starving widths are not whole fingers")
        length = size["xms1"]["l"]

        # STRIP ORDER
        # xms1 starts on na when its finger count is odd, so it ends on vssa and
        # xms2 continues in the same diffusion from that shared source.
        strips = ["na" if fingers["xms1"] % 2 else "vssa"]
        for _ in range(fingers["xms1"]):
            strips.append("vssa" if strips[-1] == "na" else "na")
        for _ in range(fingers["xms2"]):
            strips.append("nb" if strips[-1] == "vssa" else "vssa")
        pitch = FINGER_GAP + length
        strip_x = [500 + pitch * j for j in range(len(strips))]

        # HEIGHTS
        self.rail_bottom = 400
        s_low, s_high = 950, 950 + self.FINGER
        bar = s_high + 365
        join = bar + 425
        n_top = bar + 1485
        mid = n_top + 500
        self.nwell_bottom = n_top + 800
        p_low = n_top + 1400
        p_high = p_low + max(size[p]["w"] for p in ("xmp1", "xmp2", "xmlp", "xmkp", "xmkd"))
        self.rail_top = p_high + 505
        self.height = self.rail_top + 400

        # COLUMN PLACES
        # Each gate is contacted at mid height over its own source column, which
        # is free there, so a drain reaches the next gate on one short li1 stub.
        sources = [strip_x[max(j for j, net in enumerate(strips) if net == "na")]]
        for step in (1220, 1100, 1050):       # diffusion spacing and the li1 pads
            sources.append(sources[-1] + step)
        # The pitch stays at 9.69 um whatever the starving widths, so each first-level
        # mux input stays straight above its leaf.
        self.width = max(strip_x[-1] + 500, self.PITCH)
        drains = [x + 290 + size[n]["l"] for x, (n, *_) in zip(sources, self.COLUMNS)]
        self.y = {"in": mid, "out": mid, "ib_dtc": bar}

        # WELLS AND IMPLANTS
        tie(cell, 0, self.width, self.rail_bottom, "p")
        tie(cell, 0, self.width, self.rail_top, "n")
        box(cell, "nsdm", 0, 750, self.width, mid)
        box(cell, "psdm", 0, self.nwell_bottom + 300, self.width, p_high + 125)
        box(cell, "nwell", -200, self.nwell_bottom, self.width + 200, self.height)

        # STARVING DIFFUSION
        box(cell, "diff", strip_x[0] - 145, s_low, strip_x[-1] + 145, s_high)
        for x in strip_x[:-1]:
            box(cell, "poly", x + 145, s_low - 130, x + 145 + length, bar)
        box(cell, "poly", strip_x[0] + 145, bar - 165, strip_x[-1] - 145, bar + 165)
        rows = contact_rows(s_low, s_high)
        for x, net in zip(strip_x, strips):
            for y in rows:
                square(cell, "licon", x, y, 85)
            if net == "vssa":
                box(cell, "li", x - 85, self.rail_bottom, x + 85, rows[-1] + 165)
            else:
                box(cell, "li", x - 85, rows[0] - 165, x + 85, join + 85)
        for net in ("na", "nb"):
            xs = [x for x, n in zip(strip_x, strips) if n == net]
            xs.append(sources[0] if net == "na" else sources[1])
            box(cell, "li", min(xs) - 85, join - 85, max(xs) + 85, join + 85)

        # Bias contact on the bar above a vssa strip, whose li1 runs downward only.
        x_bias = strip_x[strips.index("vssa")]
        poly_contact(cell, x_bias, bar)
        square(cell, "mcon", x_bias, bar, 85)
        box(cell, "met1", x_bias - 145, bar - 165, x_bias + 145, bar + 165)
        square(cell, "via1", x_bias, bar, 75)
        box(cell, "met2", 0, bar - 150, self.width, bar + 150)

        # INVERTER COLUMNS
        for source, drain, (n_name, p_name, _, _, n_source) in zip(sources, drains, self.COLUMNS):
            n_width, p_width = size[n_name]["w"], size[p_name]["w"]
            gate_x = source + 145
            box(cell, "diff", source - 145, n_top - n_width, drain + 145, n_top)
            box(cell, "diff", source - 145, p_low, drain + 145, p_low + p_width)
            box(cell, "poly", gate_x, n_top - n_width - 130, gate_x + size[n_name]["l"], p_low + p_width + 130)
            poly_contact(cell, source, mid)
            n_rows = contact_rows(n_top - n_width, n_top)
            p_rows = contact_rows(p_low, p_low + p_width)
            for x in (source, drain):
                for y in n_rows + p_rows:
                    square(cell, "licon", x, y, 85)
            box(cell, "li", drain - 85, n_rows[0] - 165, drain + 85, p_rows[-1] + 165)
            box(cell, "li", source - 85, p_rows[0] - 165, source + 85, self.rail_top)
            if n_source == "vssa":
                # No li1 path to the rail past the starving strips, so vssa drops on met1.
                box(cell, "li", source - 85, n_rows[0] - 165, source + 85, n_rows[-1] + 165)
                square(cell, "mcon", source, n_rows[-1], 85)
                box(cell, "met1", source - 115, self.rail_bottom, source + 115, n_rows[-1] + 145)
            else:
                box(cell, "li", source - 85, join, source + 85, n_rows[-1] + 165)

        # LOCAL NODES
        box(cell, "li", drains[0], mid - 85, sources[1], mid + 85)        # a
        box(cell, "li", drains[2], mid - 85, sources[3], mid + 85)        # lm

        # LINE
        square(cell, "mcon", sources[0], mid, 85)
        box(cell, "met1", 0, mid - 150, sources[0] + 165, mid + 150)
        for x in (drains[1], sources[2]):
            square(cell, "mcon", x, mid, 85)
        box(cell, "met1", drains[1] - 145, mid - 150, self.width, mid + 150)

        # LEAF NOR2
        # Three strips on two gates, lm first. NMOS: vssa, leaf, vssa. PMOS: vdda,
        # km (no contact), leaf. The leaf joins its NMOS and PMOS strips on li1
        # through the gap between the wells, and the disable gate reaches its
        # contact on a poly stub to the right, clear of the line's met1.
        if any(size[name]["w"] != size["xmkn"]["w"] for name in ("xmkx",)) or \
                size["xmkp"]["w"] != size["xmkd"]["w"]:
            raise ValueError("tap: the NOR2's devices share one diffusion a side")
        length = size["xmkn"]["l"]
        strip = 290 + length
        s4 = sources[3]
        d4, e4 = s4 + strip, s4 + 2 * strip
        n_width, p_width = size["xmkn"]["w"], size["xmkp"]["w"]
        box(cell, "diff", s4 - 145, n_top - n_width, e4 + 145, n_top)
        box(cell, "diff", s4 - 145, p_low, e4 + 145, p_low + p_width)
        for x in (s4, d4):
            box(cell, "poly", x + 145, n_top - n_width - 130, x + 145 + length, p_low + p_width + 130)
        poly_contact(cell, s4, mid)
        n_rows = contact_rows(n_top - n_width, n_top)
        p_rows = contact_rows(p_low, p_low + p_width)
        for x, rows in ((s4, n_rows + p_rows), (d4, n_rows), (e4, n_rows + p_rows)):
            for y in rows:
                square(cell, "licon", x, y, 85)
        for x in (s4, e4):
            # vssa sources drop on met1 past the starving strips
            box(cell, "li", x - 85, n_rows[0] - 165, x + 85, n_rows[-1] + 165)
            square(cell, "mcon", x, n_rows[-1], 85)
            box(cell, "met1", x - 115, self.rail_bottom, x + 115, n_rows[-1] + 145)
        box(cell, "li", s4 - 85, p_rows[0] - 165, s4 + 85, self.rail_top)
        jog = p_low - 300
        box(cell, "li", d4 - 85, n_rows[0] - 165, d4 + 85, jog + 85)
        box(cell, "li", d4 - 85, jog - 85, e4 + 85, jog + 85)
        box(cell, "li", e4 - 85, jog - 85, e4 + 85, p_rows[-1] + 165)
        self.leaf_x = e4
        self.y["leaf"] = p_low + p_width // 2
        square(cell, "mcon", self.leaf_x, self.y["leaf"], 85)
        box(cell, "met1", self.leaf_x - 145, self.y["leaf"] - 165, self.leaf_x + 145, self.y["leaf"] + 165)
        via1_at(cell, self.leaf_x, self.y["leaf"])

        # DISABLE
        # Contact 0.76 um right of the leaf, so the two met3 risers keep their spacing,
        # and 0.47 um above the line, so its met1 pad clears the line's met1.
        self.dis_x = e4 + 760
        y_dis = mid + 470
        box(cell, "poly", d4 + 145, y_dis - 80, self.dis_x, y_dis + 80)
        poly_contact(cell, self.dis_x, y_dis)
        square(cell, "mcon", self.dis_x, y_dis, 85)
        box(cell, "met1", self.dis_x - 165, y_dis - 165, self.dis_x + 165, y_dis + 165)
        via1_at(cell, self.dis_x, y_dis)
        self.y["dis"] = self.height - 200
        box(cell, "met2", self.dis_x - 150, y_dis, self.dis_x + 150, self.height)

    def track_y(self, net):
        return self.y[net]


def contact_rows(low, high):
    count = max(1, (high - low - 290) // 340 + 1)
    first = snap(low + (high - low - (count - 1) * 340) // 2)
    return [first + 340 * k for k in range(count)]


def poly_contact(cell, x, y):
    square(cell, "poly", x, y, 165)
    square(cell, "licon", x, y, 85)
    square(cell, "npc", x, y, 185)
    square(cell, "li", x, y, 165)


def mim(cell, x, y, width, height):
    """MIM with its lower-left capm corner at (x, y); via3 on a 2 um grid."""
    box(cell, "capm", x, y, x + width, y + height)
    box(cell, "met3", x - 140, y - 140, x + width + 140, y + height + 140)
    box(cell, "met4", x, y, x + width, y + height)
    vx = x + 1000
    while vx + 1000 <= x + width:
        vy = y + 1000
        while vy + 1000 <= y + height:
            square(cell, "via3", vx, vy, 100)
            vy += 2000
        vx += 2000


def trailing_zeros(value):
    return (value & -value).bit_length() - 1


def main(out):
    devices, capacitors = read_devices()
    top = layout.create_cell("dtc")

    # LEFT ZONE
    # Risers for the select lines, root and both supplies pass left of
    # every row, so no riser crosses the tap line or the tree.
    X0 = 17600
    zone = {}
    disables = [f"dis{k}" for k in range(4)]
    names = ["root"] + [f"{p}{k}" for k in range(5) for p in ("s", "sb")] + disables + ["vssa", "vdda"]
    for index, net in enumerate(names):
        zone[net] = 800 + 900 * index

    # Risers from the control row into the tap line and the fine array.
    x_t0, x_ib = X0 + 500, X0 + 1900
    x_gate = {k: X0 + 3600 + 800 * k for k in range(6)}
    x_fine = X0 + 8900
    xa = X0 + 10000
    x_spine = xa + 9 * 2600 + 1200
    xcb_x = x_spine + 500                       # fine base capacitor, capm corner
    xbp_x = x_spine + 16140                     # bias capacitor, capm corner
    x_vbp = xbp_x + 30000 + 140 + 1500

    # CONTROL ROW
    control_devices = [d for d in devices["dtc"] if not d["name"].startswith("xmsw")]
    exits = {"t0": [x_t0], "ib_dtc": [x_ib], "fine": [x_fine], "vbp": [x_vbp],
             "root": [zone["root"]]}
    for k in range(6):
        exits[f"g{k}"] = [x_gate[k]]
    for k in range(5):
        exits[f"s{k}"] = [zone[f"s{k}"]]
        exits[f"sb{k}"] = [zone[f"sb{k}"]]
    for net in disables:
        exits[net] = [zone[net]]
    ports = ["in", "out", "ib_dtc"] + [f"c{k}" for k in range(5)] + [f"f{k}" for k in range(6)]
    control = Row("control", control_devices, wmax_n=4000, wmax_p=4000, tracks=CONTROL_TRACKS,
                  exits=exits, x_start=X0)
    top.insert(db.CellInstArray(control.cell.cell_index(), db.Trans(0, 0)))

    # FINE ARRAY
    # 7 x 9 common-centroid array: f0 in the centre, every other bit in pairs
    # mirrored through it, pairs dealt out so that each bit spreads over the array.
    ya = control.height + 2000
    units = {bit: unit_cell(bit) for bit in range(6)}
    bits = {(3, 4): 0}
    for index in range(31):
        bit = 5 - trailing_zeros(index + 1)
        bits[divmod(index, 9)] = bit
        bits[divmod(62 - index, 9)] = bit
    unit_h = units[0].height
    for (r, c), bit in bits.items():
        top.insert(db.CellInstArray(units[bit].cell.cell_index(),
                                    db.Trans(xa + 2600 * c, ya + unit_h * r)))
    unit = units[0]
    array_top = ya + 7 * unit_h
    for r in range(7):
        y0 = ya + unit_h * r
        # Supply spine on the right, top-plate spine on the left.
        box(top, "met1", xa + 9 * 2600, y0 + unit.rail_bottom - 240, x_spine + 200, y0 + unit.rail_bottom + 240)
        box(top, "met4", x_fine - 300, y0 + 7000, xa, y0 + 7400)
        for k in range(6):
            y = y0 + unit.track_y(f"g{k}")
            box(top, "met2", x_gate[k] - 200, y - 150, xa, y + 150)
            via2_at(top, x_gate[k], y)
    box(top, "met1", x_spine - 200, ya + unit.rail_bottom - 240, x_spine + 200,
        ya + 6 * unit_h + unit.rail_bottom + 240)
    box(top, "met4", x_fine - 300, ya + 7000, x_fine + 300, ya + 6 * unit_h + 7400)

    # The gate risers cross the control row's upper tracks on met4 over a vdda
    # plane on met3. On met3 they crossed vbp, which xcbp holds until the next
    # ramp, and a change of g0 to g4 moved the next fine delay by up to 3 ps.
    y_hop = control.track_y("g5") + 600
    y_over = control.height + 400
    for k in range(6):
        y_top = ya + 6 * unit_h + unit.track_y(f"g{k}")
        y_bottom = control.track_y(f"g{k}")
        via2_at(top, x_gate[k], y_bottom)
        riser(top, x_gate[k], y_bottom, y_hop)
        via3_at(top, x_gate[k], y_hop)
        box(top, "met4", x_gate[k] - 200, y_hop - 200, x_gate[k] + 200, y_over + 200)
        via3_at(top, x_gate[k], y_over)
        riser(top, x_gate[k], y_over, y_top)
    box(top, "met3", x_gate[0] - 100, y_hop + 600, x_gate[5] + 500, control.rail_top + 200)
    for k in range(5):
        rail_stack(top, (x_gate[k] + x_gate[k + 1]) // 2, control.rail_top)

    # VBP SHIELD
    # The decoder pushes armed and in to the right, so their tracks are empty over
    # the first 30 um of vbp, and g5 coupled 0.88 fF into vbp across them. A vdda
    # line on the track of in fills the gap and rises on met3 to the top rail.
    y_shield = control.track_y("in")
    x_shield_end = control.spans["in"][0] - 400
    box(top, "met2", control.spans["vbp"][0], y_shield - 150, x_shield_end, y_shield + 150)
    via2_at(top, x_shield_end - 200, y_shield)
    riser(top, x_shield_end - 200, y_shield, control.rail_top)
    rail_stack(top, x_shield_end - 200, control.rail_top)

    # On met4, g0 passed the ib_dtc riser above the vssa strip between them, so
    # a strip on met4 over it shields the hop as well.
    x_strip = (x_ib + x_gate[0]) // 2
    box(top, "met4", x_strip - 200, y_hop - 200, x_strip + 200, y_over + 200)
    via3_at(top, x_strip, y_hop)
    via3_at(top, x_strip, y_over)
    via2_at(top, x_fine, control.track_y("fine"))
    riser(top, x_fine, control.track_y("fine"), ya + 7200)
    via3_at(top, x_fine, ya + 7200)

    # CAPACITORS
    # The base capacitor's plate is vssa and reaches up to the tap line's rail;
    # the bias capacitor's plate is vdda and sits on the control row's top rail.
    base = next(c for c in capacitors["dtc"] if c["name"] == "xcbase")
    bias = next(c for c in capacitors["dtc"] if c["name"] == "xcbp")
    cb_y = array_top - 400 - base["l"]
    mim(top, xcb_x, cb_y, base["w"], base["l"])
    box(top, "met3", x_spine - 300, cb_y - 140, xcb_x + 2000, cb_y + base["l"] + 140)
    for r in range(7):
        y_strip = ya + unit_h * r + 7200
        if cb_y + 200 < y_strip < cb_y + base["l"] - 200:
            box(top, "met4", xa + 9 * 2600 - 100, y_strip - 200, xcb_x + 200, y_strip + 200)
        rail = ya + unit_h * r + unit.rail_bottom
        if cb_y < rail < cb_y + base["l"]:
            rail_stack(top, x_spine, rail)

    bp_y = control.rail_top + 800
    mim(top, xbp_x, bp_y, bias["w"], bias["l"])
    box(top, "met3", xbp_x - 140, control.rail_top - 240, xbp_x + bias["w"] + 140, bp_y)
    for k in range(8):
        rail_stack(top, xbp_x + 1000 + 4000 * k, control.rail_top)
    y_vbp = bp_y + 3000
    via2_at(top, x_vbp, control.track_y("vbp"))
    riser(top, x_vbp, control.track_y("vbp"), y_vbp)
    via3_at(top, x_vbp, y_vbp)
    box(top, "met4", xbp_x + bias["w"] - 1000, y_vbp - 200, x_vbp + 200, y_vbp + 200)

    # TAP LINE
    # The 33 taps abut in signal order, so every tap drives the same wire to
    # the next and the same riser to the tree.
    tap = Tap(devices["dtc_tap"])
    tap_w = tap.width
    y_band = array_top + 1000
    y_root_jog, y_tail_jog = y_band + 250, y_band + 1250
    y_tap = y_band + 3000
    for k in range(33):
        top.insert(db.CellInstArray(tap.cell.cell_index(), db.Trans(X0 + k * tap_w, y_tap)))
    x_end = X0 + 33 * tap_w
    tie(top, zone["vssa"] - 600, X0, y_tap + tap.rail_bottom, "p")
    tie(top, zone["vssa"] - 600, X0, y_tap + tap.rail_top, "n")
    box(top, "nwell", zone["vssa"] - 800, y_tap + tap.nwell_bottom, X0, y_tap + tap.height)
    # DISABLE LINES
    # Four met2 lines over the gap between the tap line and the tree. Each tap's
    # met3 stub crosses all four and drops its via on its own line, tap k on
    # line k mod 4 and the dummy on line 3.
    y_lines = [y_tap + tap.height + 1000 + 500 * k for k in range(4)]
    # A vssa line below them takes the 2.5 fF that the lowest line coupled into
    # ib_dtc, which the bias held from one code change to the next edges.
    y_guard = y_tap + tap.height + 500
    box(top, "met2", zone["vssa"] - 200, y_guard - 150, x_end, y_guard + 150)
    via2_at(top, zone["vssa"], y_guard)
    for k, net in enumerate(disables):
        box(top, "met2", zone[net] - 200, y_lines[k] - 150, x_end, y_lines[k] + 150)
        link(top, zone[net], control.track_y(net), zone[net], y_lines[k], 0)
    for k in range(33):
        x = X0 + k * tap_w + tap.dis_x
        via2_at(top, x, y_tap + tap.track_y("dis"))
        riser(top, x, y_tap + tap.track_y("dis"), y_lines[-1])
        via2_at(top, x, y_lines[min(k, 31) % 4])

    link(top, x_t0, control.track_y("t0"), x_t0, y_tap + tap.track_y("in"), 0)
    via1_at(top, x_t0, y_tap + tap.track_y("in"))
    link(top, x_ib, control.track_y("ib_dtc"), x_ib, y_tap + tap.track_y("ib_dtc"), 0)

    # vssa strips on met3 either side of the ib_dtc riser. Without the one on the
    # right g0 kicked ib_dtc through 3.4 fF in every load window, and the bias held
    # the kick until the next edge, so odd fine codes ran about 8 ps early. The one
    # on the left takes the 6.7 fF that t0 coupled into the bias on every edge.
    for x_shield in ((x_t0 + x_ib) // 2, (x_ib + x_gate[0]) // 2):
        rail_stack(top, x_shield, control.rail_bottom)
        riser(top, x_shield, control.rail_bottom, y_tap + tap.rail_bottom)
        rail_stack(top, x_shield, y_tap + tap.rail_bottom)

    # Base capacitor plate up to the tap line's vssa rail.
    rail = y_tap + tap.rail_bottom
    box(top, "met3", x_spine - 300, cb_y + base["l"], x_spine + 1700, rail + 240)
    for k in range(3):
        rail_stack(top, x_spine + 200 + 600 * k, rail)

    # SELECTION TREE
    # Each input's gates stand at its own end of the mux and the inverter in the
    # middle, and the devices are shifted so that in0 and in1 have met2 tracks of
    # one length. With both gates on the left, in1 ran across the cell and every
    # odd leaf carried 1 fF more than the even ones.
    order = ["xmn0", "xmp0", "xmip", "xmin", "xmn1", "xmp1"]
    mux_devices = sorted(devices["dtc_mux"], key=lambda d: order.index(d["name"]))
    probe = Row("probe_mux", mux_devices, wmax_n=840, wmax_p=1680, tracks=MUX_TRACKS)
    # At least a tap plus the input margins, so each first-level input sits
    # straight above its leaf and needs no jog shorter than the via2 spacing.
    mux_w = max(probe.width + 600, tap_w + 1200)
    inner0 = max(x for _, _, x, net in probe.terminals if net == "in0")
    inner1 = min(x for _, _, x, net in probe.terminals if net == "in1")
    shift = snap((mux_w - inner0 - inner1) / 2)
    layout.delete_cell(probe.cell.cell_index())
    mux = Row("mux", mux_devices, wmax_n=840, wmax_p=1680, tracks=MUX_TRACKS, full=["s", "sb", "y"],
              exits={"in0": [600], "in1": [mux_w - 600], "out": [snap(mux_w // 2)]}, width=mux_w,
              x_start=shift)
    spans = [mux.spans[net][1] - mux.spans[net][0] for net in ("in0", "in1")]
    if spans[0] != spans[1]:
        raise ValueError(f"mux: in0 and in1 tracks differ, {spans[0]} and {spans[1]} nm")

    children = [X0 + k * tap_w + tap.leaf_x for k in range(32)]
    child_y = y_tap + tap.track_y("leaf")
    row_y = y_tap + tap.height + 3000
    rows = [(y_tap, tap)]
    for level in range(1, 6):
        count = 32 >> level
        parents = []
        gap_y = row_y - 1500
        for j in range(count):
            centre = (children[2 * j] + children[2 * j + 1]) // 2
            left = snap(centre - mux_w // 2)
            top.insert(db.CellInstArray(mux.cell.cell_index(), db.Trans(left, row_y)))
            link(top, children[2 * j], child_y, left + 600, row_y + mux.track_y("in0"), gap_y)
            link(top, children[2 * j + 1], child_y, left + mux_w - 600, row_y + mux.track_y("in1"), gap_y)
            parents.append((left, left + mux_w))
        # Ties and select lines across the gaps between muxes.
        edges = [zone["vssa"] - 600] + [x for pair in parents for x in pair] + [x_end]
        for a, b in zip(edges[0::2], edges[1::2]):
            if b - a >= 1000:
                tie(top, a, b, row_y + mux.rail_bottom, "p")
                tie(top, a, b, row_y + mux.rail_top, "n")
                box(top, "nwell", a - 200, row_y + mux.channel_top + 150, b + 200, row_y + mux.height)
        for net in ("s", "sb"):
            y = row_y + mux.track_y(net)
            name = f"{net}{level - 1}"
            box(top, "met2", zone[name] - 200, y - 150, x_end, y + 150)
            link(top, zone[name], control.track_y(name), zone[name], y, 0)
        children = [left + snap(mux_w // 2) for left, _ in parents]
        child_y = row_y + mux.track_y("out")
        rows.append((row_y, mux))
        row_y += mux.height + 3000

    # ROOT AND TAIL
    # Root returns to the left zone along the band. Tail crosses the band only as
    # far as the load window and drops straight onto its own short track, so it
    # no longer runs beside root for the width of the block.
    link(top, children[0], child_y, zone["root"], y_root_jog, y_root_jog)
    riser(top, zone["root"], y_root_jog, control.track_y("root"))
    via2_at(top, zone["root"], control.track_y("root"))
    x_tail = x_end - 600
    x_drop = snap(sum(control.spans["tail"]) // 2)
    via1_at(top, x_tail, y_tap + tap.track_y("out"))
    link(top, x_tail, y_tap + tap.track_y("out"), x_drop, control.track_y("tail"), y_tail_jog)

    # SUPPLIES
    # One strap a supply on the left joins every row's rails; the control row's
    # vssa is the only ground, and its ties are the substrate contact of the block.
    rows.insert(0, (0, control))
    for row_y, row in rows:
        rail_stack(top, zone["vssa"], row_y + row.rail_bottom)
        rail_stack(top, zone["vdda"], row_y + row.rail_top)
    riser(top, zone["vssa"], control.rail_bottom, rows[-1][0] + rows[-1][1].rail_bottom)
    riser(top, zone["vdda"], control.rail_top, rows[-1][0] + rows[-1][1].rail_top)

    # PORTS
    for name in ports:
        low, high = control.spans[name]
        label(top, name, (low + high) // 2 // 5 * 5, control.track_y(name), "met2")
    label(top, "vssa", X0 + 2000, control.rail_bottom, "met1")
    label(top, "vdda", X0 + 2000, control.rail_top, "met1")

    Path(out).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    width, height = top.bbox().width() / 1000, top.bbox().height() / 1000
    print(f"dtc: {width:.1f} x {height:.1f} um, {len(control_devices)} control devices, "
          f"tap {tap_w / 1000:.2f} um, mux {mux_w / 1000:.2f} um")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "gds" / "dtc.gds")
