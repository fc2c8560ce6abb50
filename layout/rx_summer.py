"""Layout of rx_summer on the SKY130 layers, drawn from rectangles with klayout.db."""

import os
import sys

import klayout.db as db

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/rx_summer.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "lvtn": (125, 44), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13), "boundary": (235, 4),
    "met3_label": (70, 5), "met3_pin": (70, 16),
}

# rules used below (um)
SD = 0.29          # source/drain strip: licon 0.17 and 0.06 to each gate
SD_WIDE = 0.8      # strip whose stub passes between the gate contacts
CUT = 0.17         # licon and mcon
TRACK = 0.26       # met1 stub, via1 enclosed by 0.055
SPINE = 0.38       # met3, vias enclosed by 0.09 on one side
SPINE_PITCH = 0.7
ISLAND_GAP = 0.8
RING = 0.29

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("rx_summer")


def nm(value):
    return int(round(value * 1000))


MIRROR = [None]     # y of the axis while a flipped row is drawn
DRY = [False]       # a first pass that only collects the pins


def flip_y(y):
    return y if MIRROR[0] is None else 2 * MIRROR[0] - y


def rect(layer, x1, y1, x2, y2):
    if DRY[0]:
        return
    y1, y2 = flip_y(y1), flip_y(y2)
    top.shapes(layout.layer(*LAYERS[layer])).insert(
        db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, margin=0.0):
    """An array of square cuts centred in a box."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


class Net:
    """Pins of one net: where its stubs start, by channel."""

    def __init__(self):
        self.stubs = {}

    def pin(self, channel, x, y):
        self.stubs.setdefault(channel, []).append((x, flip_y(y)))


nets = {}


def net(name):
    return nets.setdefault(name, Net())


# transistors

class Island:
    """One diffusion with gates across it: strips[i] and strips[i+1] are the diffusions of gates[i]."""

    def __init__(self, kind, w, l, strips, gates, lvt=False, gate_side=False, at=None, to_gates=False):
        assert len(strips) == len(gates) + 1
        self.kind, self.w, self.l, self.strips, self.gates, self.lvt = kind, w, l, strips, gates, lvt
        self.gate_side, self.at = gate_side, at
        self.to_gates = to_gates or gate_side
        self.sd = SD_WIDE if gate_side else SD

    def width(self):
        return len(self.strips) * self.sd + len(self.gates) * self.l

    def draw(self, x0, y0, down, up):
        w, l, sd = self.w, self.l, self.sd
        x = x0
        strip_x = []
        gate_x = []
        for i, _ in enumerate(self.strips):
            strip_x.append(x + sd / 2)
            x += sd
            if i < len(self.gates):
                gate_x.append(x + l / 2)
                x += l
        x1 = x
        rect("diff", x0, y0, x1, y0 + w)
        rect("nsdm" if self.kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
        if self.lvt:
            rect("lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

        # source and drain strips, each with a met1 stub to its channel
        for name, cx in zip(self.strips, strip_x):
            rect("li", cx - CUT / 2, y0 - 0.02, cx + CUT / 2, y0 + w + 0.02)
            cuts("licon", cx - CUT / 2, y0 + 0.06, cx + CUT / 2, y0 + w - 0.06, CUT, 0.17)
            cuts("mcon", cx - CUT / 2, y0 + 0.06, cx + CUT / 2, y0 + w - 0.06, CUT, 0.19)
            rect("met1", cx - TRACK / 2, y0, cx + TRACK / 2, y0 + w)
            if self.gate_side:
                net(name).pin(up, cx, y0 + w)
            else:
                net(name).pin(down, cx, y0)

        # gates, grouped where neighbours share a net, each group with one contact bar
        groups = []
        for name, cx in zip(self.gates, gate_x):
            if groups and groups[-1][0] == name and abs(groups[-1][2] - (cx - l / 2 - sd)) < 1e-6:
                groups[-1][2] = cx + l / 2
            else:
                groups.append([name, cx - l / 2, cx + l / 2])
        heads = []
        level = 0
        previous_right = None
        for name, left, right in groups:
            ext = max(0.0, (0.27 - (right - left)) / 2)
            bar_left, bar_right = left - ext, right + ext
            crowded = previous_right is not None and bar_left - previous_right < 0.21
            level = 1 if crowded and level == 0 else 0
            previous_right = bar_right
            contact_y = y0 + w + 0.30 + level * 0.54
            bar_bottom = contact_y - 0.08
            bar_top = contact_y + CUT + 0.08
            for gx in [g for g in gate_x if left - 1e-6 <= g <= right + 1e-6]:
                rect("poly", gx - l / 2, y0 - 0.13, gx + l / 2, bar_bottom)
            rect("poly", bar_left, bar_bottom, bar_right, bar_top)
            cx = (left + right) / 2
            rect("licon", cx - CUT / 2, contact_y, cx + CUT / 2, contact_y + CUT)
            heads.append((level, cx))
            rect("li", cx - CUT / 2, contact_y - 0.085, cx + CUT / 2, contact_y + CUT + 0.085)
            rect("mcon", cx - CUT / 2, contact_y, cx + CUT / 2, contact_y + CUT)
            rect("met1", cx - TRACK / 2, contact_y - 0.06, cx + TRACK / 2, contact_y + CUT + 0.06)
            net(name).pin(up, cx, contact_y + CUT + 0.06)
        xs = [cx for _, cx in heads]
        top_level = max(level for level, _ in heads)
        rect("npc", min(xs) - CUT / 2 - 0.1, y0 + w + 0.20,
             max(xs) + CUT / 2 + 0.1, y0 + w + 0.30 + top_level * 0.54 + CUT + 0.1)
        return x1


class Row:
    """Islands side by side inside one guard ring, with a routing channel below and above."""

    INNER = 0.7

    def __init__(self, name, kind, islands, flip=False):
        self.name, self.kind, self.islands, self.flip = name, kind, islands, flip
        self.supply = "vss" if kind == "n" else "vdd"
        self.diffusion = self.name + (".up" if flip else ".down")
        self.gate = self.name + (".down" if flip else ".up")

    def channel_nets(self):
        diffusion = {self.supply}
        gate = set()
        for island in self.islands:
            (gate if island.gate_side else diffusion).update(island.strips)
            gate.update(island.gates)
        return (gate, diffusion) if self.flip else (diffusion, gate)

    def places(self):
        x = RING + self.INNER
        out = []
        for island in self.islands:
            if island.at is not None:
                x = max(x, island.at)
            out.append(x)
            x += island.width() + ISLAND_GAP
        return out

    def width(self):
        return self.places()[-1] + self.islands[-1].width() + RING + self.INNER

    def height(self):
        return max(i.w for i in self.islands) + 1.25 + 2 * (RING + self.INNER)

    def draw(self, x0, y0):
        if self.flip:
            MIRROR[0] = y0 + self.height() / 2
        x = x0 + RING + self.INNER
        tallest = max(i.w for i in self.islands)
        for island in self.islands:
            if island.at is not None:
                x = max(x, x0 + island.at)
            lift = tallest - island.w if island.to_gates else 0.0
            x = island.draw(x, y0 + RING + self.INNER + lift, self.diffusion, self.gate) + ISLAND_GAP
        x2, y2 = x0 + self.width(), y0 + self.height()
        ring(x0, y0, x2, y2, self.kind, self.supply, self.diffusion)
        if self.kind == "p":
            rect("nwell", x0 - 0.18, y0 - 0.18, x2 + 0.18, y2 + 0.18)
        MIRROR[0] = None


def ring(x1, y1, x2, y2, kind, supply, channel):
    """Substrate or well tap ring, tied to its supply by two stubs at the bottom corners."""
    implant = "psdm" if kind == "n" else "nsdm"
    for bx1, by1, bx2, by2 in ((x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
                               (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)):
        rect("tap", bx1, by1, bx2, by2)
        rect("li", bx1, by1, bx2, by2)
        rect(implant, bx1 - 0.125, by1 - 0.125, bx2 + 0.125, by2 + 0.125)
    for cy in (y1, y2 - RING):
        cuts("licon", x1 + RING + 0.2, cy, x2 - RING - 0.2, cy + RING, CUT, 0.17, 0.06)
    for cx in (x1, x2 - RING):
        cuts("licon", cx, y1 + RING + 0.2, cx + RING, y2 - RING - 0.2, CUT, 0.17, 0.06)
    for cx in (x1 + RING / 2, x2 - RING / 2):
        rect("mcon", cx - CUT / 2, y1 + 0.06, cx + CUT / 2, y1 + 0.06 + CUT)
        rect("met1", cx - TRACK / 2, y1, cx + TRACK / 2, y1 + RING)
        net(supply).pin(channel, cx, y1)


# poly resistors

class Resistor:
    """Precision P+ poly resistor with contact heads at both ends, body vertical or horizontal."""

    HEAD = 2.08

    def __init__(self, w, l, first, second, horizontal=False):
        self.w, self.l, self.first, self.second, self.horizontal = w, l, first, second, horizontal

    def length(self):
        return self.l + 2 * self.HEAD

    def size(self):
        return (self.length(), self.w) if self.horizontal else (self.w, self.length())

    def draw(self, x0, y0, down, up):
        w, l, head = self.w, self.l, self.HEAD
        length = self.length()

        def part(layer, across1, along1, across2, along2):
            if self.horizontal:
                rect(layer, x0 + along1, y0 + across1, x0 + along2, y0 + across2)
            else:
                rect(layer, x0 + across1, y0 + along1, x0 + across2, y0 + along2)

        side = max(0.2, (1.27 - w) / 2)
        part("poly", 0, 0, w, length)
        part("polyres", 0, head, w, head + l)
        part("rpm", -side, -0.2, w + side, length + 0.2)
        part("psdm", -0.11, -0.11, w + 0.11, length + 0.11)
        part("npc", -0.095, -0.095, w + 0.095, length + 0.095)
        slots = max(1, int((w - 0.08 * 2 + 0.52) / 0.71 + 1e-6))
        slot0 = (w - (slots * 0.71 - 0.52)) / 2
        for start in (0.0, length - head - 0.08):
            for i in range(slots):
                part("licon", slot0 + i * 0.71, start + 0.08, slot0 + i * 0.71 + 0.19, start + 2.08)
            part("li", 0, start, w, start + 2.16)
            edge = min(0.02, (w - TRACK) / 2)
            part("met1", edge, start + 0.03, w - edge, start + 2.13)
            if self.horizontal:
                cuts("mcon", x0 + start, y0, x0 + start + 2.16, y0 + w, CUT, 0.19, 0.03)
            else:
                cuts("mcon", x0, y0 + start, x0 + w, y0 + start + 2.16, CUT, 0.19, 0.03)
        if self.horizontal:
            net(self.first).pin(down, x0 + head / 2, y0)
            net(self.second).pin(down, x0 + length - head / 2, y0)
        else:
            net(self.first).pin(down, x0 + w / 2, y0)
            net(self.second).pin(up, x0 + w / 2, y0 + length)


class ResistorRow(Row):
    GAP = 3.0
    INNER = 1.5

    def __init__(self, name, resistors):
        self.name, self.kind, self.resistors, self.supply = name, "n", resistors, "vss"

    def channel_nets(self):
        down, up = {"vss"}, set()
        for r in self.resistors:
            down.add(r.first)
            (down if r.horizontal else up).add(r.second)
        return down, up

    def width(self):
        return sum(r.size()[0] for r in self.resistors) + self.GAP * (len(self.resistors) - 1) + 2 * (RING + self.INNER)

    def height(self):
        return max(r.size()[1] for r in self.resistors) + 2 * (RING + self.INNER)

    def draw(self, x0, y0):
        x = x0 + RING + self.INNER
        for resistor in self.resistors:
            resistor.draw(x, y0 + RING + self.INNER, self.name + ".down", self.name + ".up")
            x += resistor.size()[0] + self.GAP
        ring(x0, y0, x0 + self.width(), y0 + self.height(), "n", "vss", self.name + ".down")


# the block

def taps_dac(tap, bias, bits, w):
    """Current sources of one DAC: units in one diffusion, binary groups from the top bit down."""
    strips, gates = ["vss", "vss"], ["vss"]
    for bit, units in bits:
        leg = "%s_leg%d" % (tap, bit)
        for _ in range(units):
            gates.append(bias)
            strips.append(leg if strips[-1] == "vss" else "vss")
    gates.append(strips[-1])
    strips.append(strips[-1])
    return Island("n", w, 0.5, strips, gates)


def taps_switches(tap, bits):
    """On and off switches of each DAC bit, one diffusion a bit around its leg."""
    islands = []
    for bit, units in bits:
        leg, on, off = "%s_leg%d" % (tap, bit), "%s_%d" % (tap, bit), "%s_%db" % (tap, bit)
        if units == 1:
            islands.append(Island("n", 0.42, 0.15, ["%s_sum" % tap, leg, "dump"], [on, off]))
            continue
        strips, gates = [leg], []
        for _ in range(units):
            gates.append(on)
            strips.append("%s_sum" % tap if strips[-1] == leg else leg)
        for _ in range(units):
            gates.append(off)
            strips.append("dump" if strips[-1] == leg else leg)
        islands.append(Island("n", 0.42, 0.15, strips, gates))
    return islands


def sign_gates(tap, sign, kind, w, fingers=1, at=None):
    """Transmission gates that apply the sign ahead of a tap pair, wired on their gate side."""
    first, second = (sign + "b", sign) if kind == "n" else (sign, sign + "b")
    d = tap[-1]
    strips = ["d%sp" % d] + ["%s_gp" % tap, "d%sn" % d, "%s_gn" % tap, "d%sp" % d] * fingers
    return Island(kind, w, 0.15, strips, [first, second, first, second] * fingers, gate_side=True, at=at)


def inverters(kind, w, inputs):
    """Bit inverters in pairs around a shared supply strip."""
    supply = "vss" if kind == "n" else "vdd"
    islands = []
    for i in range(0, len(inputs), 2):
        pair = inputs[i:i + 2]
        strips = [pair[0] + "b", supply] + ([pair[1] + "b"] if len(pair) > 1 else [])
        islands.append(Island(kind, w, 0.15, strips, pair))
    return islands


TAP1_BITS = [(4, 16), (3, 8), (2, 4), (1, 2), (0, 1)]
TAP23_BITS = [(3, 8), (2, 4), (1, 2), (0, 1)]


def tap_inputs(tap, bits, sign):
    return ["%s_%d" % (tap, b) for b, _ in bits] + ["%s_%d" % (tap, sign)]


def pair(tap, w):
    tail = tap + "_tail"
    return Island("n", w, 0.15, ["outn", tail, "outp", tail, "outn"],
                  [tap + "_gn", tap + "_gp", tap + "_gp", tap + "_gn"], lvt=True, to_gates=True)


# The n halves of the sign gates sit in the core row beside their pairs and the p halves in
# the row below at the same places, so each pair gate is wired across one channel only.
core = Row("core", "n", flip=True, islands=[
    sign_gates("tap3", "tap3_4", "n", 1.0), pair("tap3", 0.7),
    sign_gates("tap2", "tap2_4", "n", 1.0), pair("tap2", 1.6),
    sign_gates("tap1", "tap1_5", "n", 2.0), pair("tap1", 2.75),
    Island("n", 2.0, 0.25,
           ["tail", "tail"] + ["outn", "tail", "outp", "tail", "outp", "tail", "outn", "tail"] * 2 + ["tail"],
           ["tail"] + ["inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp"] * 2 + ["tail"]),
    Island("n", 2.5, 0.15, ["outp", "dump", "outn", "dump"] * 2 + ["outp"], ["dump_gate"] * 8, lvt=True),
    Island("n", 2.0, 0.15, ["tap1_tail", "tap1_sum"] * 2 + ["tap1_tail"], ["cas"] * 4, lvt=True),
    Island("n", 1.75, 0.15, ["tap2_tail", "tap2_sum"] * 2 + ["tap2_tail"], ["cas"] * 4, lvt=True),
    Island("n", 2.0, 0.15, ["tap3_tail", "tap3_sum", "tap3_tail"], ["cas", "cas"], lvt=True),
    Island("n", 3.0, 0.15, ["tap1_sum", "dump"] * 2 + ["tap1_sum"], ["cal"] * 4),
    Island("n", 1.75, 0.15, ["tap2_sum", "dump"] * 2 + ["tap2_sum"], ["cal"] * 4),
    Island("n", 2.0, 0.15, ["tap3_sum", "dump", "tap3_sum"], ["cal", "cal"])])
core_places = core.places()
sign_p = Row("sign_p", "p", [sign_gates("tap3", "tap3_4", "p", 2.0, 1, at=core_places[0]),
                             sign_gates("tap2", "tap2_4", "p", 2.0, 1, at=core_places[2]),
                             sign_gates("tap1", "tap1_5", "p", 2.0, 2, at=core_places[4])])

rows = [
    Row("sources_1", "n", flip=True, islands=[taps_dac("tap1", "nb_tap", TAP1_BITS, 1.8)]),
    Row("switches_1", "n", taps_switches("tap1", TAP1_BITS)),
    Row("inverters_n", "n",
        inverters("n", 0.42, tap_inputs("tap1", TAP1_BITS, 5) + tap_inputs("tap2", TAP23_BITS, 4)
                  + tap_inputs("tap3", TAP23_BITS, 4))
        + [Island("n", 0.42, 0.15, ["shortb", "vss", "nb_late"], ["short", "short"]),
           Island("n", 0.42, 0.15, ["nb_tap", "nb_late"], ["shortb"]),
           Island("n", 0.42, 0.15, ["cas", "vss"], ["cal"]),
           Island("n", 1.08, 0.5, ["dump_gate", "vss"], ["nb_tap"])]),
    Row("inverters_p", "p",
        inverters("p", 0.84, tap_inputs("tap1", TAP1_BITS, 5) + tap_inputs("tap2", TAP23_BITS, 4)
                  + tap_inputs("tap3", TAP23_BITS, 4) + ["short"])
        + [Island("p", 0.84, 0.15, ["cas", "dump_gate"], ["cal"]),
           Island("p", 4.0, 0.35, ["dump_gate", "vdd"], ["dump_gate"], lvt=True)]),
    Row("switches_23", "n", flip=True, islands=taps_switches("tap2", TAP23_BITS) + taps_switches("tap3", TAP23_BITS)),
    Row("sources_23", "n",
        [taps_dac("tap2", "nb_late", TAP23_BITS, 2.2), taps_dac("tap3", "nb_late", TAP23_BITS, 1.28)]),
    Row("tail", "n",
        [Island("n", 2.0, 0.5, ["vss", "vss"] + ["tail", "vss"] * 25 + ["vss"], ["vss"] + ["nb_sum"] * 50 + ["vss"])]),
    sign_p,
    core,
    ResistorRow("loads", [Resistor(5.73, 5.0, "outp", "vdd"), Resistor(5.73, 5.0, "outn", "vdd"),
                          Resistor(0.35, 20.0, "nb_tap", "nb_dac", horizontal=True)]),
]

PORTS = ("inp inn outp outn d1p d1n d2p d2n d3p d3n tap1_5 tap1_4 tap1_3 tap1_2 tap1_1 tap1_0 "
         "tap2_4 tap2_3 tap2_2 tap2_1 tap2_0 tap3_4 tap3_3 tap3_2 tap3_1 tap3_0 "
         "cal short nb_sum nb_dac vdd vss").split()
SUPPLIES = ("vss", "vdd")
WIDE = {"vss": 0.8, "vdd": 0.8, "outp": 0.5, "outn": 0.5, "tail": 0.5, "dump": 0.5}

# Nets whose capacitance sets the summer's pole and the tap-1 loop get tracks of their own
# next to the row, wider spacing and a free column either side of their spine.
CRITICAL = ["outp", "outn", "tap1_gp", "tap1_gn", "d1p", "d1n", "tap2_gp", "tap2_gn",
            "tap3_gp", "tap3_gn", "inp", "inn"]
MIMS = [("nb_tap", 20.0, 20.0), ("dump_gate", 10.0, 10.0), ("cas", 10.0, 10.0)]


def track_width(name):
    return WIDE.get(name, 0.32)


def track_space(name):
    return 0.5 if name in CRITICAL else 0.22


# first pass: which nets each channel carries, and where along it
CHANNELS = [row.name + side for row in rows for side in (".down", ".up")]
INDEX = {name: i for i, name in enumerate(CHANNELS)}
DRY[0] = True
for row in rows:
    row.draw(0.0, 0.0)
DRY[0] = False
pins_x = {}
for name, pins in nets.items():
    for channel, points in pins.stubs.items():
        pins_x.setdefault(channel, {})[name] = [x for x, _ in points]
nets.clear()
rows_width = max(r.width() for r in rows)

# Supply spines stand outside the rows, vss on the left and vdd on the right. The capacitors
# stand further left and reach their nets through via stacks between the vss spine and the rows.
VSS_SPINE = (-5.4, -4.4)
VDD_SPINE = (rows_width + 1.0, rows_width + 2.0)
spines = {"vss": VSS_SPINE, "vdd": VDD_SPINE}
mim_channel = {}
stack_x = {}
for i, (name, _, _) in enumerate(MIMS):
    mim_channel[name] = min((c for c in pins_x if name in pins_x[c]), key=INDEX.get)
    stack_x[name] = -3.6 + 0.8 * i

# spine columns, by the range of channels each net spans
reach = {}
for channel, names in pins_x.items():
    for name in names:
        reach.setdefault(name, []).append(INDEX[channel])
columns = {}


def column_free(index, low, high):
    return all(high + 1 < a or b + 1 < low for a, b in columns.get(index, []))


order = sorted((n for n in reach if (len(reach[n]) > 1 or n in PORTS) and n not in SUPPLIES),
               key=lambda n: (CRITICAL.index(n) if n in CRITICAL else len(CRITICAL), -len(reach[n]), n))
for name in order:
    low, high = min(reach[name]), max(reach[name])
    xs = sorted(x for c in pins_x for n, points in pins_x[c].items() if n == name for x in points)
    want = max(0, int(round((xs[len(xs) // 2] - 0.8) / SPINE_PITCH)))
    step = 0
    while True:
        found = [i for i in (want + step, want - step) if i >= 0 and column_free(i, low, high)]
        if found:
            break
        step += 1
    index = found[0]
    for i in ([index - 1, index, index + 1] if name in CRITICAL else [index]):
        columns.setdefault(i, []).append((low, high))
    x = 0.8 + index * SPINE_PITCH
    spines[name] = (x, x + SPINE)

# tracks: critical nets next to the row, the rest packed left to right
tracks = {}         # channel -> list of [width, space, [(net, left, right)]] from the row outwards
for channel in CHANNELS:
    spans = []
    for name, xs in pins_x.get(channel, {}).items():
        left, right = min(xs) - 0.16, max(xs) + 0.16
        if name in spines:
            left, right = min(left, spines[name][0] - 0.02), max(right, spines[name][1] + 0.02)
        if mim_channel.get(name) == channel:
            left = min(left, stack_x[name] - 0.2)
        spans.append((name, left, right))
    rows_out = []
    for name, left, right in sorted(spans, key=lambda s: (s[0] not in CRITICAL, s[1], s[0])):
        gap = 1.0 if name in CRITICAL else 0.6
        for track in rows_out:
            if track[1] == track_space(name) and all(right + gap < a or b + gap < left for _, a, b in track[2]):
                track[2].append((name, left, right))
                track[0] = max(track[0], track_width(name))
                break
        else:
            rows_out.append([track_width(name), track_space(name), [(name, left, right)]])
    tracks[channel] = rows_out

# rows and channels, bottom to top
track_y = {}        # (channel, net) -> y
row_y = {}
y = 0.0
for row in rows:
    for side in (".down", ".up"):
        channel = row.name + side
        if side == ".up":
            y += row.height()
        stack = tracks[channel] if side == ".up" else list(reversed(tracks[channel]))
        y += 0.5
        for width, space, members in stack:
            y += width / 2 + space / 2
            for name, _, _ in members:
                track_y[(channel, name)] = y
            y += width / 2 + space / 2
        y += 0.5
        if side == ".down":
            row_y[row.name] = y
    y += 0.3
for row in rows:
    row.draw(0.0, row_y[row.name])


def pad_via2(x1, x2, ty, tw):
    cuts("via2", x1, ty - 0.1, x2, ty + 0.1, 0.2, 0.2, 0.065)
    rect("met2", x1 - 0.02, ty - max(tw / 2, 0.185), x2 + 0.02, ty + max(tw / 2, 0.185))


# tracks, stubs and vias
spine_span = {n: [] for n in spines}
for channel in CHANNELS:
    for width, _, members in tracks[channel]:
        for name, left, right in members:
            ty = track_y[(channel, name)]
            tw = track_width(name)
            rect("met2", left, ty - tw / 2, right, ty + tw / 2)
            if name in spines:
                pad_via2(spines[name][0], spines[name][1], ty, tw)
                spine_span[name].append(ty)
            for px, py in nets[name].stubs[channel]:
                rect("via1", px - 0.075, ty - 0.075, px + 0.075, ty + 0.075)
                lo, hi = sorted((py, ty))
                rect("met1", px - TRACK / 2, lo - 0.16, px + TRACK / 2, hi + 0.16)
                rect("met1", px - 0.13, ty - 0.16, px + 0.16, ty + 0.16)

# MIM capacitors left of the vss spine, each reaching its net's lowest track through a via stack
mim_right = VSS_SPINE[0] - 1.5
floor = row_y[rows[0].name]
for name, w, l in sorted(MIMS, key=lambda m: track_y[(mim_channel[m[0]], m[0])]):
    ty = track_y[(mim_channel[name], name)]
    x0, x1 = mim_right - w, mim_right
    y0 = max(floor, ty - l / 2)
    rect("met3", x0 - 0.2, y0 - 0.2, x1 + 0.2, y0 + l + 1.86)
    rect("capm", x0, y0, x1, y0 + l)
    cuts("via3", x0, y0, x1, y0 + l, 0.2, 0.2, 0.3)
    rect("met4", x0 + 0.195, y0 + 0.195, x1 - 0.195, y0 + l - 0.195)
    # top plate to the net
    strap_y = min(max(ty, y0 + 0.7), y0 + l - 0.7)
    stack = stack_x[name]
    rect("met4", x1 - 0.5, strap_y - 0.5, stack + 0.3, strap_y + 0.5)
    cuts("via3", stack - 0.2, strap_y - 0.1, stack + 0.2, strap_y + 0.1, 0.2, 0.2)
    rect("met3", stack - 0.2, min(strap_y, ty) - 0.3, stack + 0.2, max(strap_y, ty) + 0.3)
    pad_via2(stack - 0.19, stack + 0.19, ty, track_width(name))
    # bottom plate to vss
    cuts("via3", x0 + 0.1, y0 + l + 1.3, x1 - 0.1, y0 + l + 1.5, 0.2, 0.2)
    rect("met4", x0, y0 + l + 1.16, VSS_SPINE[1] + 0.1, y0 + l + 1.64)
    cuts("via3", VSS_SPINE[0], y0 + l + 1.2, VSS_SPINE[1], y0 + l + 1.6, 0.2, 0.2, 0.1)
    spine_span["vss"].append(y0 + l + 1.4)
    floor = y0 + l + 1.86 + 1.5

# spines, labelled where they are ports
for name, (x1, x2) in spines.items():
    ys = spine_span[name]
    y1, y2 = min(ys) - 0.3, max(ys) + 0.3
    if name in PORTS:
        y2 = max(y2, y1 + 1.2)
    rect("met3", x1, y1, x2, y2)
    if name in PORTS:
        rect("met3_pin", x1, y2 - 1.0, x2, y2)
        top.shapes(layout.layer(*LAYERS["met3_label"])).insert(
            db.Text(name, db.Trans(db.Point(nm((x1 + x2) / 2), nm(y2 - 0.5)))))

box = top.bbox()
top.shapes(layout.layer(*LAYERS["boundary"])).insert(box)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print("rx_summer: %.1f x %.1f um, %d nets, %d spines" % (box.width() / 1000, box.height() / 1000, len(nets), len(spines)))
