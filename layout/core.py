# hw_core layout

import argparse
import pathlib

import gdstk

# Device sizes in um, as in the hw_gain and hw_det schematics.
# A resistor is drawn as UNITS straight strips of l/UNITS joined in series.
PAIR_W, PAIR_L = 40, 1
TAIL_W, TAIL_L, TAIL_COPIES = 4, 2, 20
PRECHARGE_GAIN_W, PRECHARGE_GAIN_L = 2, 0.15
LOAD_W, LOAD_L, LOAD_UNITS = 1, 1844, 28
BIAS_W, BIAS_L, BIAS_UNITS = 0.35, 680, 10
COUPLING_W = COUPLING_L = 32

FOLLOWER = {"0": (4, 1), "1": (4, 1), "2": (2, 1)}
SINK = {"0": (2, 2), "1": (2, 2), "2": (1, 2)}
HOLD_W = HOLD_L = 44
SUM_W = 0.35
SUM_L = {"0": 813, "1": 813, "2": 271}
SUM_UNITS = {"0": 12, "1": 12, "2": 4}
FILTER_W = FILTER_L = 63
PRECHARGE_SUM_W, PRECHARGE_SUM_L = 0.42, 0.15
CLAMP_W, CLAMP_L, CLAMP_ENV_L = 0.42, 0.15, 1
INVERTER_N = (0.42, 0.5)
INVERTER_P = (0.84, 0.5)

# MIM arrays: each capacitor is SPLIT x SPLIT equal units
COUPLING_SPLIT, HOLD_SPLIT, FILTER_SPLIT = 2, 2, 3

LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20), "urpm": (79, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "capm": (89, 44),
}
LABEL = (69, 5)
PORTS = "VDD VSS EN INP INN NB VB PRE PRET T1P T1N T2P T2N ENV".split()
GRID = 0.005
# Channel tracks sit wide apart to keep the coupling nodes' wiring capacitance low.
TRACK_PITCH = 2.0
SWITCHING = {"PRE", "PRET", "EN", "xdet/PDN"}
SWITCHING_GAP = 4.0
DUMMY = None


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def cuts(low, high, size, space, margin):
    """Starts of equally spaced cuts centred in [low, high]; one at least."""
    room = high - low - 2 * margin
    count = max(1, int((room - size) / (size + space) + 1e-6) + 1) if room >= size else 1
    span = count * size + (count - 1) * space
    start = snap((low + high) / 2 - span / 2)
    return [snap(start + index * (size + space)) for index in range(count)]


class Pin:
    def __init__(self, net, x, y):
        self.net, self.x, self.y = net, x, y


class Core:
    def __init__(self, name):
        self.library = gdstk.Library(unit=1e-6, precision=5e-9)
        self.cell = self.library.new_cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    # vias with their landing pads
    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("met2", x, y, 0.2)
        self.square("met3", x, y, 0.2)

    def via3(self, x, y):
        self.square("via3", x, y, 0.1)
        self.square("met3", x, y, 0.3)
        self.square("met4", x, y, 0.2)

    def hline(self, layer, x0, x1, y, width):
        self.box(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.box(layer, x - width / 2, y0, x + width / 2, y1)

    def contacts(self, x0, y0, x1, y1, vertical=True):
        """Licon, li, mcon and met1 over a diffusion or tap strip; returns the met1 box."""
        if vertical:
            centre = (x0 + x1) / 2
            for y in cuts(y0, y1, 0.17, 0.19, 0.12):
                self.box("licon", centre - 0.085, y, centre + 0.085, y + 0.17)
            low, high = cuts(y0, y1, 0.17, 0.19, 0.12)[0] - 0.08, cuts(y0, y1, 0.17, 0.19, 0.12)[-1] + 0.25
            if high - low < 0.4:
                low, high = (low + high) / 2 - 0.2, (low + high) / 2 + 0.2
            self.box("li", centre - 0.085, low, centre + 0.085, high)
            mcons = cuts(low, high, 0.17, 0.19, 0.03)
            for y in mcons:
                self.box("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
            metal = (centre - 0.13, mcons[0] - 0.06, centre + 0.13, mcons[-1] + 0.23)
        else:
            centre = (y0 + y1) / 2
            for x in cuts(x0, x1, 0.17, 0.19, 0.12):
                self.box("licon", x, centre - 0.085, x + 0.17, centre + 0.085)
            low, high = cuts(x0, x1, 0.17, 0.19, 0.12)[0] - 0.08, cuts(x0, x1, 0.17, 0.19, 0.12)[-1] + 0.25
            self.box("li", low, centre - 0.085, high, centre + 0.085)
            mcons = cuts(low, high, 0.17, 0.19, 0.03)
            for x in mcons:
                self.box("mcon", x, centre - 0.085, x + 0.17, centre + 0.085)
            metal = (mcons[0] - 0.06, centre - 0.13, mcons[-1] + 0.23, centre + 0.13)
        self.box("met1", *metal)
        return metal

    # transistors
    def mos_row(self, x0, y0, width, gates, diffs, buses, kind="n"):
        """One diffusion with its gates; gates are (net, length, side) and a DUMMY gate is tied to its outer diffusion.

        buses are (net, y) met2 lines; every diffusion of that net is joined to its line. Returns the pins."""
        columns, gate_boxes, x = [], [], x0
        for index, net in enumerate(diffs):
            near = [gates[j][1] for j in (index - 1, index) if 0 <= j < len(gates)]
            spacing = 0.45 if min(near) < 0.37 else 0.36
            columns.append((x, x + spacing, net))
            x += spacing
            if index < len(gates):
                gate_boxes.append((x, x + gates[index][1]))
                x += gates[index][1]
        top = y0 + width
        right = x + 0.3
        self.box("diff", x0, y0, x, top)
        self.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x + 0.125, top + 0.125)

        pins = []
        for net, y in buses:
            left = min(c0 for c0, c1, n in columns if n == net)
            self.hline("met2", left, right, y, 0.32)
            pins.append(Pin(net, right, y))
        for c0, c1, net in columns:
            centre = (c0 + c1) / 2
            metal = list(self.contacts(c0, y0, c1, top))
            metal[0], metal[2] = centre - 0.16, centre + 0.16
            for bus, y in buses:
                if bus == net:
                    metal[1], metal[3] = min(metal[1], y - 0.16), max(metal[3], y + 0.16)
                    self.square("via1", centre, y, 0.075)
            self.box("met1", *metal)

        # gate heads
        straps = {}
        for index, ((net, length, side), (g0, g1)) in enumerate(zip(gates, gate_boxes)):
            centre = (g0 + g1) / 2
            sign, edge = (1, top) if side == "t" else (-1, y0)
            pad = max(length, 0.37) / 2
            far = edge + sign * 0.57
            self.box("poly", g0, y0 - 0.13 if side == "t" else far, g1, far if side == "t" else top + 0.13)
            if pad * 2 > length:
                self.box("poly", centre - pad, edge + sign * 0.1, centre + pad, far)
            self.box("licon", centre - 0.085, edge + sign * 0.25, centre + 0.085, edge + sign * 0.42)
            self.box("npc", centre - 0.185, edge + sign * 0.15, centre + 0.185, edge + sign * 0.52)
            self.box("li", centre - 0.165, edge + sign * 0.17, centre + 0.165, edge + sign * 0.5)
            if net is DUMMY:
                c0, c1, _ = columns[0] if index == 0 else columns[-1]
                outer = (c0 + c1) / 2
                self.box("li", min(outer - 0.085, centre), edge + sign * 0.17, max(outer + 0.085, centre), edge + sign * 0.5)
                self.box("li", outer - 0.085, edge - sign * 0.3, outer + 0.085, edge + sign * 0.5)
            else:
                straps.setdefault((net, side), []).append(centre)
        for side in "tb":
            centres = [c for (net, s), cs in straps.items() if s == side for c in cs]
            if centres:
                sign, edge = (1, top) if side == "t" else (-1, y0)
                self.box("npc", min(centres) - 0.185, edge + sign * 0.15, max(centres) + 0.185, edge + sign * 0.52)
        for (net, side), centres in straps.items():
            sign, edge = (1, top) if side == "t" else (-1, y0)
            self.box("li", min(centres) - 0.165, edge + sign * 0.17, max(centres) + 0.165, edge + sign * 0.5)
            for centre in centres:
                self.box("mcon", centre - 0.085, edge + sign * 0.25, centre + 0.085, edge + sign * 0.42)
            self.box("met1", min(centres) - 0.145, edge + sign * 0.175, max(centres) + 0.2, edge + sign * 0.495)
            y = edge + sign * 0.335
            self.square("via1", max(centres), y, 0.075)
            self.hline("met2", max(centres) - 0.16, right, y, 0.32)
            pins.append(Pin(net, right, y))
        return pins, (x0, y0 - 0.6, right, top + 0.6)

    def island(self, x0, y0, width, gate, lengths, diffs, kind="n", tap=None):
        """A small row with its gates on top and its met2 lines below it."""
        nets = list(dict.fromkeys(diffs + ([tap] if tap else [])))
        buses = [(net, y0 - 0.5 - 0.6 * index) for index, net in enumerate(nets)]
        pins, (bx0, by0, bx1, by1) = self.mos_row(x0, y0, width, [(gate, length, "t") for length in lengths], diffs, buses, kind)
        if tap:
            tx0 = bx1 + 0.1
            self.box("tap", tx0, y0, tx0 + 0.42, y0 + max(width, 0.42))
            self.box("nsdm", tx0 - 0.125, y0 - 0.125, tx0 + 0.545, y0 + max(width, 0.42) + 0.125)
            metal = list(self.contacts(tx0, y0, tx0 + 0.42, y0 + max(width, 0.42)))
            metal[0], metal[2] = tx0 + 0.05, tx0 + 0.37
            y = dict(buses)[tap]
            metal[1] = y - 0.16
            self.box("met1", *metal)
            self.square("via1", tx0 + 0.21, y, 0.075)
            self.hline("met2", bx1 - 0.2, tx0 + 0.8, y, 0.32)
            for pin in pins:
                pin.x = tx0 + 0.8
                self.hline("met2", bx1 - 0.2, pin.x, pin.y, 0.32)
            bx1 = tx0 + 0.8
            pins.append(Pin(tap, bx1, y))
        return pins, (bx0, min(y for _, y in buses) - 0.3, bx1, by1)

    def ring(self, box, net, kind="p", width=0.6):
        """Tap ring just outside box, with its pin at the lower right corner."""
        x0, y0, x1, y1 = box[0] - width, box[1] - width, box[2] + width, box[3] + width
        implant = "psdm" if kind == "p" else "nsdm"
        sides = [(x0, y0, x1, y0 + width, False), (x0, y1 - width, x1, y1, False),
                 (x0, y0 + width, x0 + width, y1 - width, True), (x1 - width, y0 + width, x1, y1 - width, True)]
        for sx0, sy0, sx1, sy1, vertical in sides:
            self.box("tap", sx0, sy0, sx1, sy1)
            self.contacts(sx0, sy0, sx1, sy1, vertical)
        for sx0, sy0, sx1, sy1, vertical in sides[:2]:
            self.box("met1", sx0 + width / 2 - 0.17, sy0 + width / 2 - 0.17, sx1 - width / 2 + 0.17, sy0 + width / 2 + 0.17)
        for sx0, sy0, sx1, sy1, vertical in sides[2:]:
            self.box("met1", sx0 + width / 2 - 0.17, y0 + width / 2 - 0.17, sx0 + width / 2 + 0.17, y1 - width / 2 + 0.17)
        self.box(implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + width + 0.125)
        self.box(implant, x0 - 0.125, y1 - width - 0.125, x1 + 0.125, y1 + 0.125)
        self.box(implant, x0 - 0.125, y0, x0 + width + 0.125, y1)
        self.box(implant, x1 - width - 0.125, y0, x1 + 0.125, y1)
        y = y0 + width / 2
        self.square("via1", x1 - width / 2, y, 0.075)
        self.hline("met2", x1 - width / 2 - 0.16, x1 + 0.4, y, 0.32)
        return Pin(net, x1 + 0.4, y), (x0, y0, x1, y1)

    # passives
    def resistors(self, x0, y0, kind, width, strips, ends):
        """Straight units side by side; strips are (name, length), a DUMMY strip has both heads on VSS.

        ends gives each resistor's (first net, last net). Units of one resistor are joined in series by
        met2 jumpers that alternate between the top and the bottom heads."""
        pitch, head = snap(width + 0.7), 2.1
        tallest = max(length for _, length in strips)
        names = list(dict.fromkeys(name for name, _ in strips if name is not DUMMY))
        terminals = list(dict.fromkeys(net for name in names for net in ends[name]))
        if any(name is DUMMY for name, _ in strips):
            terminals.append("VSS")
        bottom = {key: y0 - head - 0.8 - 0.7 * index for index, key in enumerate([("jumper", n) for n in names] + terminals)}
        upper = {name: y0 + tallest + head + 0.8 + 0.7 * index for index, name in enumerate(names)}
        right = x0 + pitch * len(strips) + 0.5
        heads = []
        for index, (name, length) in enumerate(strips):
            x = x0 + index * pitch
            centre = x + width / 2
            self.box("poly", x, y0 - head, x + width, y0 + length + head)
            self.box("polyres", x, y0, x + width, y0 + length)
            for low, high in ((y0 - head, y0), (y0 + length, y0 + length + head)):
                inner = high if low < y0 else low
                outer = low if low < y0 else high
                sign = -1 if low < y0 else 1
                self.box("licon", centre - 0.095, inner + sign * 0.02, centre + 0.095, inner + sign * 2.02)
                self.box("li", centre - 0.175, inner - sign * 0.06, centre + 0.175, outer)
                for y in cuts(min(inner, outer), max(inner, outer), 0.17, 0.19, 0.15):
                    self.box("mcon", centre - 0.085, y, centre + 0.085, y + 0.17)
                self.box("met1", centre - 0.175, inner - sign * 0.06, centre + 0.175, outer)
            heads.append((centre, y0 - head, y0 + length + head))
        for name in names:
            units = [index for index, (other, _) in enumerate(strips) if other == name]
            if len(units) % 2:
                raise SystemExit(f"core: {name} needs an even number of units, so that both of its ends land on the lower heads")
            for step, (one, two) in enumerate(zip(units, units[1:])):
                for unit in (one, two):
                    centre, low, high = heads[unit]
                    y = upper[name] if step % 2 == 0 else bottom[("jumper", name)]
                    self.vline("met1", centre, min(y - 0.16, high), max(y + 0.16, low), 0.35)
                    self.square("via1", centre, y, 0.075)
                y = upper[name] if step % 2 == 0 else bottom[("jumper", name)]
                self.hline("met2", heads[one][0] - 0.16, heads[two][0] + 0.16, y, 0.32)
            for unit, net in ((units[0], ends[name][0]), (units[-1], ends[name][1])):
                centre, low, high = heads[unit]
                self.vline("met1", centre, bottom[net] - 0.16, low, 0.35)
                self.square("via1", centre, bottom[net], 0.075)
        for index, (name, length) in enumerate(strips):
            if name is DUMMY:
                centre, low, high = heads[index]
                self.vline("met1", centre, bottom["VSS"] - 0.16, high, 0.35)
                self.square("via1", centre, bottom["VSS"], 0.075)
        pins = []
        for net in terminals:
            left = min(heads[index][0] for index, (name, _) in enumerate(strips)
                       if (name is DUMMY and net == "VSS") or (name is not DUMMY and net in ends[name]))
            self.hline("met2", left - 0.16, right, bottom[net], 0.32)
            pins.append(Pin(net, right, bottom[net]))
        x1 = x0 + pitch * (len(strips) - 1) + width
        implant = "rpm" if kind == "high" else "urpm"
        self.box(implant, x0 - 0.2, y0 - head - 0.2, x1 + 0.2, y0 + tallest + head + 0.2)
        self.box("psdm", x0 - 0.2, y0 - head - 0.2, x1 + 0.2, y0 + tallest + head + 0.2)
        self.box("npc", x0 - 0.1, y0 - head - 0.1, x1 + 0.1, y0 + tallest + head + 0.1)
        return pins, (x0 - 0.3, min(bottom.values()) - 0.3, right, max(upper.values()) + 0.3)

    def mim(self, x0, y0, size, split, top_net, bottom_net):
        """A split x split array of MIM units on one met3 bottom plate, top plates joined by met4 straps.

        The straps are narrow because met4 over the plate between units adds to the capacitor."""
        unit, gap, margin = snap(size / split), 1.2, 0.6
        span = split * unit + (split - 1) * gap
        plate = (x0, y0, x0 + margin + span + 2.0, y0 + 2 * margin + span)
        self.box("met3", *plate)
        for i in range(split):
            for j in range(split):
                cx, cy = x0 + margin + i * (unit + gap), y0 + margin + j * (unit + gap)
                self.box("capm", cx, cy, cx + unit, cy + unit)
                self.box("met4", cx, cy, cx + unit, cy + unit)
                for vx in cuts(cx, cx + unit, 0.2, 1.8, 0.8):
                    for vy in cuts(cy, cy + unit, 0.2, 1.8, 0.8):
                        self.box("via3", vx, vy, vx + 0.2, vy + 0.2)
                self.box("met4", cx + unit / 2 - 1.0, cy, cx + unit / 2 + 1.0, cy + unit + (gap if j < split - 1 else 0))
            self.box("met4", x0 + margin + i * (unit + gap), y0 + margin + span - 2.5, x0 + margin + (i + 1) * unit + i * gap + gap, y0 + margin + span - 0.5)
        tab_y = y0 + margin + span - 1.5
        tab_x = plate[2] + 1.5
        self.box("met4", x0 + margin + span - 1.0, tab_y - 1.0, tab_x + 0.5, tab_y + 1.0)
        self.via3(tab_x, tab_y)
        self.via2(tab_x, tab_y)
        self.hline("met2", tab_x, tab_x + 1.0, tab_y, 0.32)
        bottom_y, bottom_x = y0 + margin + 0.5, plate[2] - 0.8
        self.via2(bottom_x, bottom_y)
        self.hline("met2", bottom_x, tab_x + 1.0, bottom_y, 0.32)
        pins = [Pin(top_net, tab_x + 1.0, tab_y), Pin(bottom_net, tab_x + 1.0, bottom_y)]
        return pins, (x0, y0, tab_x + 1.0, plate[3])

    # blocks
    def follower(self, x0, y0, tap, gate_p, gate_n):
        """A follower pair in its own p-well: drains on VDD, bodies on the common source."""
        width, length = FOLLOWER[tap]
        source = "xdet/S" + tap
        inner = 1.0 + 0.6 + 1.0 + 2.0
        rx, ry = x0 + inner + 1.0, y0 + inner + 1.0
        gates = [(DUMMY, length, "t"), (gate_p, length, "t"), (gate_n, length, "b"), (DUMMY, length, "t")]
        diffs = [source, source, "VDD", source, source]
        buses = [(source, ry + 0.3 * width), ("VDD", ry + 0.7 * width)]
        pins, (bx0, by0, bx1, by1) = self.mos_row(rx, ry, width, gates, diffs, buses)
        row_right = bx1 - 0.3
        well = (rx - 1.0, ry - 1.0, row_right + 1.0, ry + width + 1.0)
        pin, ptap = self.ring(well, source)
        pins.append(pin)
        hole = (ptap[0] - 1.0, ptap[1] - 1.0, ptap[2] + 1.0, ptap[3] + 1.0)
        deep = (hole[0] - 1.5, hole[1] - 1.5, hole[2] + 1.5, hole[3] + 1.5)
        outer = (deep[0] - 0.5, deep[1] - 0.5, deep[2] + 0.5, deep[3] + 0.5)
        self.box("dnwell", *deep)
        self.box("nwell", outer[0], outer[1], outer[2], hole[1])
        self.box("nwell", outer[0], hole[3], outer[2], outer[3])
        self.box("nwell", outer[0], hole[1], hole[0], hole[3])
        self.box("nwell", hole[2], hole[1], outer[2], hole[3])
        pin, _ = self.ring((hole[0] - 0.7, hole[1] - 0.7, hole[2] + 0.7, hole[3] + 0.7), "VDD", "n")
        pins.append(pin)
        for pin in pins:
            self.hline("met2", pin.x - 0.2, outer[2], pin.y, 0.32)
            pin.x = outer[2]
        return pins, outer

    def stage(self, x0, y0, number):
        """One gain stage: two common-centroid pair rows, the tail rows and the precharge switches of its input, in a VSS ring."""
        gate_p, gate_n = ("INP", "INN") if number == 1 else ("T1P", "T1N")
        drain_p, drain_n = f"xgain/D{number}N", f"xgain/D{number}P"
        source = f"xgain/S{number}"
        pins, boxes = [], []
        x, y = x0 + 1.5, y0 + 3.5

        # precharge switches of the coupled input
        if number > 1:
            found, box = self.island(x, y, PRECHARGE_GAIN_W, "PRE", [PRECHARGE_GAIN_L] * 2, [gate_p, "VB", gate_n])
            pins += found
            boxes.append(box)
            y = box[3] + 1.5

        # tail rows
        per_row = TAIL_COPIES // 2
        diffs = ["VSS", "VSS"] + [source if index % 2 else "VSS" for index in range(1, per_row + 1)] + ["VSS"]
        gates = [(DUMMY, TAIL_L, "t")] + [("NB", TAIL_L, "t")] * per_row + [(DUMMY, TAIL_L, "t")]
        taps = []
        for row in range(2):
            found, box = self.mos_row(x, y + 0.6, TAIL_W, gates, diffs, [(source, y + 0.6 + 1.2), ("VSS", y + 0.6 + 2.8)])
            pins += found
            boxes.append(box)
            y = box[3] + 1.2
            if row == 0:
                taps.append(y - 0.9)

        # input pair, AABB over BBAA
        finger = PAIR_W / 4
        for order in ((gate_p, gate_n), (gate_n, gate_p)):
            first, second = order
            drain = {gate_p: drain_p, gate_n: drain_n}
            side = {gate_p: "t", gate_n: "b"}
            gates = [(DUMMY, PAIR_L, "t"), (first, PAIR_L, side[first]), (first, PAIR_L, side[first]),
                     (second, PAIR_L, side[second]), (second, PAIR_L, side[second]), (DUMMY, PAIR_L, "t")]
            diffs = [source, source, drain[first], source, drain[second], source, source]
            row_y = y + 0.6
            buses = [(source, row_y + 2.0), (drain_p, row_y + 5.0), (drain_n, row_y + 8.0)]
            found, box = self.mos_row(x, row_y, finger, gates, diffs, buses)
            pins += found
            boxes.append(box)
            y = box[3] + 1.2

        inner = (x0 + 1.0, y0 + 1.0, max(b[2] for b in boxes) + 0.3, y - 0.4)
        pin, ring = self.ring(inner, "VSS")

        # tie the substrate between the tail rows too, since their middle is over 15 um from the ring
        for tap_y in taps:
            self.box("tap", ring[0], tap_y, ring[2], tap_y + 0.6)
            self.box("psdm", ring[0], tap_y - 0.125, ring[2], tap_y + 0.725)
            self.contacts(inner[0], tap_y, inner[2], tap_y + 0.6, False)
            self.box("met1", ring[0] + 0.13, tap_y + 0.13, ring[2] - 0.13, tap_y + 0.47)
        pins.append(pin)
        for pin in pins:
            self.hline("met2", pin.x - 0.2, ring[2] + 0.4, pin.y, 0.32)
            pin.x = ring[2] + 0.4
        return pins, ring

    def loads(self, x0, y0, number):
        """Both load resistors of a stage, interleaved PNNP from one unit."""
        unit = snap(LOAD_L / LOAD_UNITS)
        names = [f"RL{number}P", f"RL{number}N"]
        strips = [(DUMMY, unit)]
        for index in range(LOAD_UNITS // 2):
            strips += [(names[0], unit), (names[1], unit), (names[1], unit), (names[0], unit)]
        strips.append((DUMMY, unit))
        ends = {names[0]: ("VDD", f"xgain/D{number}P"), names[1]: ("VDD", f"xgain/D{number}N")}
        return self.resistors(x0, y0 + 7.0, "high", LOAD_W, strips, ends)

    def biases(self, x0, y0, number):
        """Both bias resistors of a coupling node pair, interleaved PNNP."""
        unit = snap(BIAS_L / BIAS_UNITS)
        names = [f"RB{number}P", f"RB{number}N"]
        strips = [(DUMMY, unit)]
        for index in range(BIAS_UNITS // 2):
            strips += [(names[0], unit), (names[1], unit), (names[1], unit), (names[0], unit)]
        strips.append((DUMMY, unit))
        ends = {names[0]: ("VB", f"T{number}P"), names[1]: ("VB", f"T{number}N")}
        return self.resistors(x0, y0 + 7.0, "xhigh", BIAS_W, strips, ends)

    def sums(self, x0, y0):
        """The three summing resistors, the T0 and T1 units interleaved."""
        strips = [(DUMMY, snap(SUM_L["0"] / SUM_UNITS["0"]))]
        for index in range(max(SUM_UNITS["0"], SUM_UNITS["1"])):
            for tap in "01":
                if index < SUM_UNITS[tap]:
                    strips.append(("RS" + tap, snap(SUM_L[tap] / SUM_UNITS[tap])))
        strips += [("RS2", snap(SUM_L["2"] / SUM_UNITS["2"]))] * SUM_UNITS["2"]
        strips.append((DUMMY, strips[-1][1]))
        ends = {"RS" + tap: ("xdet/S" + tap, "ENV") for tap in "012"}
        return self.resistors(x0, y0 + 8.5, "xhigh", SUM_W, strips, ends)

    def switches(self, x0, y0):
        """The T2 precharge switches, sinks, summing shorts, power-down clamps and the clamp inverter, in a VSS ring."""
        pins, boxes = [], []
        x, y = x0 + 1.5, y0 + 3.5
        rows = [
            (PRECHARGE_GAIN_W, "PRE", [PRECHARGE_GAIN_L] * 2, ["T2P", "VB", "T2N"]),
            *[(SINK[tap][0], "NB", [SINK[tap][1]], ["xdet/S" + tap, "VSS"]) for tap in "012"],
            (PRECHARGE_SUM_W, "PRET", [PRECHARGE_SUM_L] * 2, ["xdet/S0", "ENV", "xdet/S1"]),
            (PRECHARGE_SUM_W, "PRET", [PRECHARGE_SUM_L], ["ENV", "xdet/S2"]),
            (CLAMP_W, "xdet/PDN", [CLAMP_L] * 2, ["xdet/S0", "VSS", "xdet/S1"]),
            (CLAMP_W, "xdet/PDN", [CLAMP_L, CLAMP_ENV_L], ["xdet/S2", "VSS", "ENV"]),
            (INVERTER_N[0], "EN", [INVERTER_N[1]], ["xdet/PDN", "VSS"]),
        ]
        for width, gate, lengths, diffs in rows:
            y += 0.6 * len(set(diffs)) + 0.4
            found, box = self.island(x, y, width, gate, lengths, diffs)
            pins += found
            boxes.append(box)
            y = box[3] + 1.0

        # pfet of the inverter in its own n-well
        y += 0.6 * 2 + 1.5
        found, box = self.island(x + 0.6, y, INVERTER_P[0], "EN", [INVERTER_P[1]], ["xdet/PDN", "VDD"], "p", "VDD")
        well = (x, y - 0.6, box[2] + 0.6, y + INVERTER_P[0] + 0.6)
        self.box("nwell", *well)
        pins += found
        boxes += [box, (well[0], well[1], well[2] + 0.7, well[3])]
        y = box[3] + 2.0

        inner = (x0 + 1.0, y0 + 1.0, max(b[2] for b in boxes) + 0.3, y)
        pin, ring = self.ring(inner, "VSS")
        pins.append(pin)
        for pin in pins:
            self.hline("met2", pin.x - 0.2, ring[2] + 0.4, pin.y, 0.32)
            pin.x = ring[2] + 0.4
        return pins, ring


class Router:
    """Each block pin runs right in met2 to a column of its own, drops in met3 to its net's met2 track below the blocks."""

    def __init__(self, core):
        self.core, self.drops = core, []

    def column(self, pins, x):
        # Switching nets drop last, apart from the rest, because a drop beside a hold or ENV
        # couples the edge of PRET into it.
        quiet = sorted((pin for pin in pins if pin.net not in SWITCHING), key=lambda pin: pin.y)
        switching = sorted((pin for pin in pins if pin.net in SWITCHING), key=lambda pin: pin.y)
        columns = [x + 0.8 * index for index in range(len(quiet))]
        gap = SWITCHING_GAP if quiet and switching else 0.0
        columns += [x + 0.8 * len(quiet) + gap + 0.8 * index for index in range(len(switching))]
        for pin, column in zip(quiet + switching, columns):
            self.core.hline("met2", pin.x - 0.2, column, pin.y, 0.32)
            self.core.via2(column, pin.y)
            self.drops.append((pin.net, column, pin.y))
        return columns[-1] + 0.8 if columns else x

    def channel(self, top):
        spans = {}
        for net, x, y in self.drops:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        rows, track = [], {}
        for net in sorted(spans, key=lambda net: spans[net][0]):
            low, high = spans[net]
            for index, row in enumerate(rows):
                if row < low - 2.0:
                    rows[index] = high
                    track[net] = index
                    break
            else:
                rows.append(high)
                track[net] = len(rows) - 1
        level = {net: top - TRACK_PITCH * index for net, index in track.items()}
        for net, (low, high) in spans.items():
            self.core.hline("met2", low - 0.3, high + 0.3, level[net], 0.6)
            if net in PORTS:
                self.core.cell.add(gdstk.Label(net, (snap(low), snap(level[net])), layer=LABEL[0], texttype=LABEL[1]))
        for net, x, y in self.drops:
            self.core.vline("met3", x, level[net] - 0.2, y + 0.2, 0.4)
            self.core.via2(x, level[net])
        return top - TRACK_PITCH * len(rows)


def build(path):
    core = Core("hw_core")
    router = Router(core)
    x = 0.0

    # gain stages, each with the follower well of its input above it, then loads, coupling capacitors and bias resistors
    # The followers sit beside the node that they sense, because their sources carry the hold capacitors and can run far.
    for number, (gate_p, gate_n) in zip((1, 2), (("INP", "INN"), ("T1P", "T1N"))):
        print(f"core: stage {number} from x = {x:.1f} um")
        pins, box = core.stage(x, 0.0, number)
        found, well = core.follower(x, box[3] + 6.0, str(number - 1), gate_p, gate_n)
        pins += found
        x = router.column(pins, max(box[2], well[2]) + 1.5) + 2.0
        pins, box = core.loads(x, 0.0, number)
        x = router.column(pins, box[2] + 1.5) + 3.0
        pins, y = [], 0.0
        for side in "PN":
            found, box = core.mim(x, y, COUPLING_W, COUPLING_SPLIT, f"T{number}{side}", f"xgain/D{number}{side}")
            pins += found
            y = box[3] + 3.0
        x = router.column(pins, box[2] + 1.5) + 3.0
        pins, box = core.biases(x, 0.0, number)
        x = router.column(pins, box[2] + 1.5) + 3.0

    # detector: the last follower well and the switches, summing resistors, hold and filter capacitors
    print(f"core: detector from x = {x:.1f} um")
    pins, well = core.follower(x, 0.0, "2", "T2P", "T2N")
    found, box = core.switches(x, well[3] + 6.0)
    pins += found
    x = router.column(pins, max(box[2], well[2]) + 1.5) + 3.0
    pins, box = core.sums(x, 0.0)
    x = router.column(pins, box[2] + 1.5) + 3.0
    pins, y = [], 0.0
    for tap in "01":
        found, box = core.mim(x, y, HOLD_W, HOLD_SPLIT, "xdet/S" + tap, "VSS")
        pins += found
        y = box[3] + 3.0
    x = router.column(pins, box[2] + 1.5) + 3.0

    # filter, with the T2 hold above it
    # CH2 stands on CF, because three holds of this size in one column would make the core 29 um taller.
    pins, box = core.mim(x, 0.0, FILTER_W, FILTER_SPLIT, "ENV", "VSS")
    found, hold = core.mim(x, box[3] + 3.0, HOLD_W, HOLD_SPLIT, "xdet/S2", "VSS")
    pins += found
    router.column(pins, max(box[2], hold[2]) + 1.5)

    bottom = router.channel(-2.0)
    path.parent.mkdir(parents=True, exist_ok=True)
    core.library.write_gds(str(path))
    print(f"core: wrote {path}, {len(router.drops)} drops onto {round((-2.0 - bottom) / TRACK_PITCH)} channel tracks")


def main():
    parser = argparse.ArgumentParser(description="Draw hw_core into a GDS file.")
    parser.add_argument("--out", default="build/gds/hw_core.gds", type=pathlib.Path)
    build(parser.parse_args().out)


if __name__ == "__main__":
    main()
