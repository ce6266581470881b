import sys

import klayout.db as db

# devices: threshold flavour, total w, l and fingers
# One entry stands for its matched partners (XM1 for XM2, XMR1 for XMR2 to XMR4, XMSD for the slice's XMBD).
SIZE = {
    "XMP": ("lvt", 2.0, 2.0, 2), "XMS": ("lvt", 2.0, 2.0, 2), "XMQP": ("lvt", 20.0, 2.0, 8),
    "XMC": ("std", 0.5, 1.0, 1), "XMQC": ("std", 5.0, 1.0, 2), "XMA": ("std", 0.84, 0.15, 1), "XMQA": ("std", 8.4, 0.15, 4),
    "XMQE": ("hvt", 20.0, 0.15, 8), "XMQL": ("std", 0.42, 0.15, 1), "XMPU": ("std", 0.42, 0.15, 1), "XMBD": ("std", 0.42, 0.15, 1), "XMQD": ("std", 0.42, 0.15, 1),
    "XMIN": ("std", 0.42, 0.15, 1), "XMIP": ("std", 0.84, 0.15, 1), "XMEIN": ("std", 0.42, 0.15, 1), "XMEIP": ("std", 0.84, 0.15, 1),
    "XMEN": ("lvt", 1.0, 0.15, 1), "XMEP": ("lvt", 2.0, 0.35, 1), "XML": ("std", 0.84, 0.15, 1), "XMSD": ("std", 0.42, 0.15, 1),
    "XM1": ("lvt", 3.0, 2.0, 1), "XMS1": ("std", 8.0, 0.5, 2), "XM3": ("std", 8.0, 1.0, 2), "XM5": ("std", 8.0, 1.0, 2),
    "XMR1": ("std", 0.42, 0.15, 1), "XMB1N": ("std", 0.42, 0.15, 1), "XMB1P": ("hvt", 0.84, 0.15, 1),
    "XMB2N": ("std", 0.84, 0.15, 1), "XMB2P": ("std", 1.68, 0.15, 1), "XMB3N": ("std", 2.0, 0.15, 1), "XMB3P": ("hvt", 4.0, 0.15, 2),
}
RESISTOR = (0.69, 20.5)
PITCH = 27.0

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}
SD = 0.54
TRACK = 0.62
HEAD = 2.08
RES_PITCH = 1.17


def finger(name):
    _, w, l, n = SIZE[name]
    return round(w / n, 3), l


def extent(parts):
    return sum(SD if isinstance(part, str) else finger(part[1])[1] for part in parts)


def snap(value):
    return round(value / 0.005) * 5


class Sheet:
    def __init__(self, layout, name):
        self.layout, self.cell = layout, layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.layout.layer(*LAYER[layer])).insert(shape)

    def square(self, layer, x, y, half):
        self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*LAYER[layer + ".label"])).insert(db.Text(text, snap(x), snap(y)))

    def via1(self, x, y):
        self.square("via", x, y, 0.075)
        self.square("met1", x, y, 0.16)
        self.square("met2", x, y, 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.1)
        self.square("met2", x, y, 0.2)
        self.square("met3", x, y, 0.2)

    def contacts(self, x, y1, y2):
        count = max(1, int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1)
        start = (y1 + y2 - 0.34 * count + 0.17) / 2
        for k in range(count):
            self.box("licon", x - 0.085, start + 0.34 * k, x + 0.085, start + 0.34 * k + 0.17)
        low, high = start - 0.08, start + 0.34 * count - 0.17 + 0.08
        self.box("li", x - 0.165, low, x + 0.165, high)
        count = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
        start = (low + high - 0.36 * count + 0.19) / 2
        for k in range(count):
            self.box("mcon", x - 0.085, start + 0.36 * k, x + 0.085, start + 0.36 * k + 0.17)
        self.box("met1", x - 0.16, min(y1, start - 0.06), x + 0.16, max(y2, start + 0.36 * count - 0.19 + 0.06))

    def column(self, x, y1, y2):
        self.box("met3", x - 0.2, min(y1, y2) - 0.2, x + 0.2, max(y1, y2) + 0.2)


# a row of diffusion islands: tap and source-drain tracks below, gate tracks above
class Row:
    def __init__(self, sheet, y, kind, islands, sd, gate, span):
        self.sheet, self.sd, self.gate = sheet, sd, gate
        self.tap = "VSS" if kind == "n" else "VDD"
        self.ytap = y + 0.4
        levels = max(sd.values(), default=-1) + 1
        self.y0 = self.ytap + 0.5 + TRACK * levels
        self.wmax = max(finger(device)[0] for _, device, _ in islands)
        self.ybar = self.y0 + self.wmax + 0.45
        self.top = self.ybar + TRACK * (max(gate.values(), default=-1) + 1) + 0.16
        self.points = {}
        self.span = span
        gates = []
        for x, device, parts in islands:
            if any(finger(part[1])[0] != finger(device)[0] for part in parts if not isinstance(part, str)):
                raise ValueError(f"devices sharing the island of {device} differ in finger width")
            gates += self.island(x, SIZE[device][0], finger(device)[0], parts)
        self.bars(gates)

        # tap strip; its diffusion stays 0.3 um inside the span, so abutting rows keep their spacing
        low, high = span
        sheet.box("tap", low + 0.3, self.ytap - 0.21, high - 0.3, self.ytap + 0.21)
        sheet.box("psdm" if kind == "n" else "nsdm", low, self.ytap - 0.335, high, self.ytap + 0.335)
        count = int((high - low - 1.13) / 0.34) + 1
        for k in range(count):
            sheet.box("licon", low + 0.48 + 0.34 * k, self.ytap - 0.085, low + 0.65 + 0.34 * k, self.ytap + 0.085)
        sheet.box("li", low + 0.4, self.ytap - 0.085, high - 0.4, self.ytap + 0.085)
        for k in range(int((high - low - 0.97) / 0.36) + 1):
            sheet.box("mcon", low + 0.4 + 0.36 * k, self.ytap - 0.085, low + 0.57 + 0.36 * k, self.ytap + 0.085)
        sheet.box("met1", low, self.ytap - 0.16, high, self.ytap + 0.16)
        self.ties = [low + 0.3 + 1.5 * k for k in range(int((high - low - 0.6) / 1.5) + 1)]
        xs = [x for x, _, _ in islands]
        ends = [x + extent(parts) for x, _, parts in islands]
        implant = "nsdm" if kind == "n" else "psdm"
        sheet.box(implant, min(xs) - 0.125, self.y0 - 0.125, max(ends) + 0.125, self.y0 + self.wmax + 0.125)
        if kind == "p":
            sheet.box("nwell", low, self.ytap - 0.39, high, self.y0 + self.wmax + 0.18)

    def island(self, x, flavor, w, parts):
        sheet, y0, gates = self.sheet, self.y0, []
        for part in parts:
            if isinstance(part, str):
                sheet.contacts(x + SD / 2, y0, y0 + w)
                self.connect("sd", part, x + SD / 2)
                x += SD
            else:
                l = finger(part[1])[1]
                gates.append((x, x + l, part[0]))
                sheet.box("poly", x, y0 - 0.13, x + l, self.ybar)
                x += l
        start = x - extent(parts)
        sheet.box("diff", start, y0, x, y0 + w)
        vt = {"lvt": "lvtn", "hvt": "hvtp"}.get(flavor)
        if vt:
            sheet.box(vt, start - 0.18, y0 - 0.18, x + 0.18, y0 + w + 0.18)
        gates.append(None)
        return gates

    def bars(self, gates):
        sheet, y = self.sheet, self.ybar
        runs, run, reach = [], [], []
        for gate in gates:
            if run and (gate is None or gate[2] != run[-1][2]):
                runs.append(run)
                run = []
            if gate is not None:
                run.append(gate)
        for run in runs:
            left, right = run[0][0] - max(0, (0.27 - (run[0][1] - run[0][0])) / 2), run[-1][1] + max(0, (0.27 - (run[-1][1] - run[-1][0])) / 2)
            sheet.box("poly", left, y - 0.165, right, y + 0.165)
            contacts = []
            for x1, x2, _ in run:
                count = max(1, int((x2 - x1 - 0.27) / 0.34 + 1e-6) + 1)
                start = (x1 + x2 - 0.34 * count + 0.17) / 2
                contacts += [start + 0.34 * k for k in range(count)]
            for x in contacts:
                sheet.box("licon", x, y - 0.085, x + 0.17, y + 0.085)
            reach += [contacts[0] - 0.1, contacts[-1] + 0.27]
            low, high = contacts[0] - 0.08, contacts[-1] + 0.25
            sheet.box("li", low, y - 0.165, high, y + 0.165)
            count = max(1, int((high - low - 0.17) / 0.36 + 1e-6) + 1)
            start = (low + high - 0.36 * count + 0.19) / 2
            for k in range(count):
                sheet.box("mcon", start + 0.36 * k, y - 0.085, start + 0.36 * k + 0.17, y + 0.085)
            sheet.box("met1", start - 0.075, y - 0.16, start + 0.36 * (count - 1) + 0.245, y + 0.16)
            middle = (start + start + 0.36 * (count - 1) + 0.17) / 2
            self.connect("gate", run[0][2], middle)
        sheet.box("npc", min(reach), y - 0.185, max(reach), y + 0.185)

    def track(self, channel, net):
        if channel == "sd":
            return self.ytap if net == self.tap and net not in self.sd else self.y0 - 0.5 - TRACK * self.sd[net]
        return self.ybar + TRACK * (self.gate[net] + 1)

    def connect(self, channel, net, x, stub=True):
        y = self.track(channel, net)
        self.points.setdefault((channel, net), []).append(x)
        self.sheet.via1(x, y)
        if stub and channel == "sd":
            self.sheet.box("met1", x - 0.16, y, x + 0.16, self.y0 + 0.1)
        elif stub:
            self.sheet.box("met1", x - 0.16, self.ybar, x + 0.16, y)

    def link(self, channel, net, x):
        self.points.setdefault((channel, net), []).append(x)
        self.sheet.via2(x, self.track(channel, net))
        return self.track(channel, net)

    def reach(self, channel, net, x):
        self.points[(channel, net)].append(x)

    def finish(self):
        # tap vias, but clear of the source vias that land on the tap
        taken = self.points.get(("sd", self.tap), [])
        for x in self.ties:
            if all(abs(x - other) > 0.6 for other in taken):
                self.connect("sd", self.tap, x, stub=False)

        # tracks; two nets share one only where their spans stay apart
        used = {}
        for (channel, net), xs in self.points.items():
            y = self.track(channel, net)
            low, high = min(xs) - 0.25, max(xs) + 0.25
            if channel == "sd" and net == self.tap and net not in self.sd:
                low, high = min(low, self.span[0]), max(high, self.span[1])
            for other, (a, b) in used.get(y, {}).items():
                if low < b + 0.3 and a < high + 0.3:
                    raise ValueError(f"{self.sheet.cell.name}: {net} and {other} share a track at y={y:.3f} ({low:.2f}-{high:.2f}, {a:.2f}-{b:.2f})")
            used.setdefault(y, {})[net] = (low, high)
            self.sheet.box("met2", low, y - 0.16, high, y + 0.16)


# met3 column at x through the tracks of net in [(row, channel)]
def link(sheet, net, x, ends, top=None):
    ys = [row.link(channel, net, x) for row, channel in ends]
    if top is not None:
        ys.append(top)
    sheet.column(x, min(ys), max(ys))


# straight res_high_po segments, heads as the kit draws them
def resistors(sheet, x, y, count):
    w, l = RESISTOR
    length = l + 2 * HEAD
    lines = [y + RES_PITCH * k for k in range(count)]
    for yc in lines:
        sheet.box("poly", x, yc - w / 2, x + length, yc + w / 2)
        sheet.box("polyres", x + HEAD, yc - w / 2, x + HEAD + l, yc + w / 2)
        sheet.box("npc", x - 0.095, yc - 0.44, x + length + 0.095, yc + 0.44)
        for start in (x, x + HEAD + l - 0.08):
            end = start + 2.16
            sheet.box("licon", start + 0.08, yc - 0.095, end - 0.08, yc + 0.095)
            sheet.box("li", start, yc - w / 2, end, yc + w / 2)
            for k in range(6):
                mx = (start + 0.1 if start == x else start + 0.09) + 0.36 * k
                for my in (yc - 0.265, yc + 0.095):
                    sheet.box("mcon", mx, my, mx + 0.17, my + 0.17)
            sheet.box("met1", start + 0.03, yc - 0.295, end - 0.03, yc + 0.295)
    sheet.box("psdm", x - 0.11, lines[0] - 0.455, x + length + 0.11, lines[-1] + 0.455)
    sheet.box("rpm", x - 0.2, lines[0] - 0.635, x + length + 0.2, lines[-1] + 0.635)
    return lines


def jumper(sheet, x, y1, y2):
    sheet.box("met1", x - 1.05, min(y1, y2) - 0.295, x + 1.05, max(y1, y2) + 0.295)


def head(x, right):
    return x + RESISTOR[1] + HEAD * 1.5 if right else x + HEAD / 2


# resistor head up to a met3 column
def stack(sheet, x, y, top):
    sheet.via1(x - 0.45, y)
    sheet.box("met2", x - 0.61, y - 0.16, x, y + 0.16)
    sheet.via2(x, y)
    sheet.column(x, y, top)


# dummy segment shorted end to end
def strap(sheet, x, y):
    sheet.via1(head(x, False), y)
    sheet.via1(head(x, True), y)
    sheet.box("met2", head(x, False), y - 0.16, head(x, True), y + 0.16)


def slice_cell(layout):
    sheet = Sheet(layout, "sense_slice")
    span = (0, PITCH)

    # balance load, dummies at both ends
    band = 1.17
    lines = resistors(sheet, band, 1.0, 7)
    for k, right in ((1, True), (2, False), (3, True), (4, False), (5, True)):
        jumper(sheet, head(band, right), lines[k], lines[k + 1])
    strap(sheet, band, lines[0])
    strap(sheet, band, lines[6])

    # latch, two mirrored halves
    left = ["E1", ("SAE", "XMS1"), "D1", ("X2", "XM3"), "X1", ("X2", "XM3"), "D1", ("SAE", "XMS1"), "E1"]
    right = ["E2", ("SAE", "XMS1"), "D2", ("X1", "XM3"), "X2", ("X1", "XM3"), "D2", ("SAE", "XMS1"), "E2"]
    middle = ["E1", ("SN", "XM1"), "VSS", ("VP", "XM1"), "E2"]
    x = PITCH / 2 - extent(middle) / 2 - 0.8 - extent(left)
    latch_n = Row(sheet, lines[-1] + 1.2, "n", [
        (x, "XM3", left), (PITCH / 2 - extent(middle) / 2, "XM1", middle), (PITCH - x - extent(right), "XM3", right),
    ], {"E1": 0, "E2": 0, "D1": 1, "D2": 1, "X1": 2, "X2": 2}, {"SAE": 0, "SN": 1, "VP": 1, "X2": 2, "X1": 3}, span)
    left = ["D1", ("SAE", "XMR1"), "VDD", ("SAE", "XMR1"), "X1"]
    right = ["X2", ("SAE", "XMR1"), "VDD", ("SAE", "XMR1"), "D2"]
    middle = ["VDD", ("X2", "XM5"), "X1", ("X2", "XM5"), "VDD", ("X1", "XM5"), "X2", ("X1", "XM5"), "VDD"]
    x = PITCH / 2 - extent(middle) / 2 - 0.8 - extent(left)
    latch_p = Row(sheet, latch_n.top + 0.4, "p", [
        (x, "XMR1", left), (PITCH / 2 - extent(middle) / 2, "XM5", middle), (PITCH - x - extent(right), "XMR1", right),
    ], {"X1": 0, "X2": 0, "D1": 1, "D2": 1}, {"SAE": 0, "X1": 1, "X2": 2}, span)

    # equalise, power-down and output buffer, the bitline devices uppermost
    logic_p = Row(sheet, latch_p.top + 0.4, "p", [
        (1.0, "XMEP", ["VEQ", ("EQB", "XMEP"), "SN"]),
        (12.54, "XMB1P", ["DUMMY", ("X1", "XMB1P"), "VDD", ("X2", "XMB1P"), "B1"]),
        (17.0, "XMB2P", ["B2", ("B1", "XMB2P"), "VDD"]),
        (20.0, "XMB3P", ["Q", ("B2", "XMB3P"), "VDD", ("B2", "XMB3P"), "Q"]),
    ], {"VEQ": 0, "SN": 1, "DUMMY": 2, "B1": 3, "B2": 4, "Q": 5}, {"EQB": 0, "X1": 1, "X2": 2, "B1": 3, "B2": 4}, span)
    logic_n = Row(sheet, logic_p.top + 0.4, "n", [
        (1.0, "XMEN", ["VEQ", ("EQ", "XMEN"), "SN"]),
        (3.0, "XML", ["RL1", ("EQ", "XML"), "BL"]),
        (5.5, "XMSD", ["SN", ("ENB", "XMSD"), "VSS", ("ENB", "XMSD"), "BL"]),
        (12.54, "XMB1N", ["DUMMY", ("X1", "XMB1N"), "VSS", ("X2", "XMB1N"), "B1"]),
        (17.0, "XMB2N", ["B2", ("B1", "XMB2N"), "VSS"]),
        (20.0, "XMB3N", ["VSS", ("B2", "XMB3N"), "Q"]),
    ], {"BL": 0, "SN": 1, "VEQ": 2, "RL1": 3, "DUMMY": 4, "B1": 5, "B2": 6, "Q": 7},
        {"EQ": 0, "ENB": 1, "X1": 2, "X2": 3, "B1": 4, "B2": 5}, span)
    height = logic_n.top + 0.3

    # columns, and pins at the top edge
    stack(sheet, 2.0, lines[1], logic_n.track("sd", "RL1"))
    logic_n.link("sd", "RL1", 2.0)
    sheet.via2(25.3, lines[0])
    sheet.box("met2", head(band, True), lines[0] - 0.16, 25.3, lines[0] + 0.16)
    sheet.column(25.3, lines[0], height)
    stack(sheet, 25.3, lines[5], height)
    link(sheet, "VSS", 25.3, [(latch_n, "sd"), (logic_n, "sd")], height)
    link(sheet, "VDD", 26.2, [(latch_p, "sd"), (logic_p, "sd")], height)
    link(sheet, "D1", 3.0, [(latch_n, "sd"), (latch_p, "sd")])
    link(sheet, "D2", 24.0, [(latch_n, "sd"), (latch_p, "sd")])
    for net, x in (("X1", 5.9), ("X2", 21.1)):
        link(sheet, net, x, [(latch_n, "sd"), (latch_n, "gate"), (latch_p, "sd"), (latch_p, "gate"), (logic_n, "gate"), (logic_p, "gate")])
    pins = {"BL": 4.6, "VEQ": 7.0, "ENB": 7.8, "EQ": 8.6, "EQB": 9.4, "SN": 10.2, "SAE": 11.8, "VP": 16.5, "Q": 22.5, "VSS": 25.3, "VDD": 26.2}
    link(sheet, "BL", pins["BL"], [(logic_n, "sd")], height)
    link(sheet, "VEQ", pins["VEQ"], [(logic_n, "sd"), (logic_p, "sd")], height)
    link(sheet, "ENB", pins["ENB"], [(logic_n, "gate")], height)
    link(sheet, "EQ", pins["EQ"], [(logic_n, "gate")], height)
    link(sheet, "EQB", pins["EQB"], [(logic_p, "gate")], height)
    link(sheet, "SN", pins["SN"], [(latch_n, "gate"), (logic_n, "sd"), (logic_p, "sd")], height)
    link(sheet, "SAE", pins["SAE"], [(latch_n, "gate"), (latch_p, "gate")], height)
    link(sheet, "VP", pins["VP"], [(latch_n, "gate")], height)
    link(sheet, "Q", pins["Q"], [(logic_n, "sd"), (logic_p, "sd")], height)
    link(sheet, "DUMMY", 11.0, [(logic_n, "sd"), (logic_p, "sd")])
    link(sheet, "B1", 15.2, [(logic_n, "sd"), (logic_p, "sd"), (logic_n, "gate"), (logic_p, "gate")])
    link(sheet, "B2", 18.6, [(logic_n, "sd"), (logic_p, "sd"), (logic_n, "gate"), (logic_p, "gate")])
    for row in (latch_n, latch_p, logic_n, logic_p):
        row.finish()
    return sheet, pins, height


# threshold implants closer than their 0.38 um spacing are merged
def tidy(layout, cell):
    for name in ("lvtn", "hvtp"):
        index = layout.layer(*LAYER[name])
        region = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.sized(200).sized(-200))


def core(layout):
    sheet = Sheet(layout, "sense_core")
    part, pins, height = slice_cell(layout)
    for k in range(4):
        sheet.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(snap(PITCH * k), 0)))
    width = 4 * PITCH

    # clamps in one row, the reference in the middle
    # Each clamp sits over its own slice's bitline pin. Clustered clamps put 7 to 13 fF of wire on every
    # bitline, and the peak column current grows by about 1 uA for each fF.
    reference = ["BLR", ("VCLAMP", "XMC"), "VP"]
    islands = [(PITCH * k + pins["BL"] + 0.33, "XMC", [f"BL{k}", ("VCLAMP", "XMC"), f"SN{k}"]) for k in range(4)]
    islands += [
        (width / 2 - extent(reference) / 2, "XMC", reference),
        (63.0, "XMQC", ["BLQ", ("VCLAMP", "XMQC"), "VEQ", ("VCLAMP", "XMQC"), "BLQ"]),
        (67.22, "XMQA", ["RQ", ("EN", "XMQA"), "VSS", ("EN", "XMQA"), "RQ", ("EN", "XMQA"), "VSS", ("EN", "XMQA"), "RQ"]),
        (71.12, "XMA", ["RA", ("EN", "XMA"), "VSS"]),
        (72.95, "XMBD", ["VEQ", ("ENB", "XMQL"), "VSS", ("ENB", "XMBD"), "BLR"]),
        (75.47, "XMQD", ["BLQ", ("ENB", "XMQD"), "VSS", ("EN", "XMIN"), "ENB"]),
        (77.99, "XMEIN", ["EQB", ("EQ", "XMEIN"), "VSS"]),
    ]
    sources = {"BL0": 0, "BL1": 0, "BL2": 0, "BL3": 0, "SN0": 1, "SN3": 1, "VP": 2, "VEQ": 3,
               "BLR": 4, "BLQ": 5, "RQ": 6, "SN1": 6, "SN2": 6, "RA": 7, "ENB": 8, "EQB": 9}
    gates = {net: k for k, net in enumerate(["VCLAMP", "EN", "ENB", "EQ", "EQB", "SAE", "VDD", "VP", "VEQ"])}
    clamp = Row(sheet, height + 0.4, "n", islands, sources, gates, (0.5, width - 0.5))

    # copy of VP at the left, then the mirror in common centroid with dummies at both ends
    fingers = ["VDD", "2", "1", "0", "M", "3", "3", "M", "0", "1", "2", "VDD"]
    drain = lambda name: {"VDD": "VDD", "M": "VP"}.get(name, "SN" + name)
    gate = lambda name: ("VDD" if name == "VDD" else "VP", "XMS" if name in "0123" else "XMP")
    islands = [
        (1.5, "XMQE", ["VQS", ("ENB", "XMQE"), "VDD", ("ENB", "XMQE")] * 4 + ["VQS"]),
        (8.36, "XMQP", ["VEQ", ("VEQ", "XMQP"), "VQS", ("VEQ", "XMQP")] * 4 + ["VEQ"]),
    ]
    for k in range(6):
        a, b = fingers[2 * k], fingers[2 * k + 1]
        islands.append((30.02 + 6.22 * k, "XMP", [drain(a), gate(a), "VDD", gate(b), drain(b)]))
    islands += [
        (67.54, "XMPU", ["VP", ("EN", "XMPU"), "VDD"]),
        (69.37, "XMIP", ["ENB", ("EN", "XMIP"), "VDD", ("EQ", "XMEIP"), "EQB"]),
    ]
    mirror = Row(sheet, clamp.top + 0.4, "p", islands,
                 {"SN0": 0, "SN3": 1, "SN1": 2, "SN2": 3, "VP": 4, "VEQ": 5, "ENB": 6, "EQB": 7, "VQS": 8},
                 {"VDD": 0, "VP": 1, "VEQ": 2, "EN": 3, "EQ": 4, "ENB": 5}, (1.0, 72.0))

    # reference resistor beside the mirror: dummy, XRQ1 and XRQ2, XR1 to XR5, dummy
    band = 75.0
    lines = resistors(sheet, band, clamp.top + 1.5, 9)
    for right in (False, True):
        jumper(sheet, head(band, right), lines[1], lines[2])
    for k, right in ((3, True), (4, False), (5, True), (6, False)):
        jumper(sheet, head(band, right), lines[k], lines[k + 1])
    strap(sheet, band, lines[0])
    strap(sheet, band, lines[8])
    for net, x, line in (("BLQ", band + 0.84, 1), ("BLR", band + 1.64, 3), ("RQ", band + 23.34, 1), ("RA", band + 24.14, 7)):
        stack(sheet, x, lines[line], clamp.track("sd", net))
        clamp.link("sd", net, x)
    for line in (0, 8):
        sheet.via2(band + 24.94, lines[line])
        sheet.box("met2", head(band, True), lines[line] - 0.16, band + 24.94, lines[line] + 0.16)
    sheet.column(band + 24.94, clamp.ytap, lines[8])
    clamp.link("sd", "VSS", band + 24.94)

    # slices up to the clamp row, slice-wide nets to its gate channel
    for k in range(4):
        for net, x in pins.items():
            if net == "Q":
                sheet.label("met3", f"Q{k}", PITCH * k + x, height - 0.3)
                continue
            name = net + str(k) if net in ("SN", "BL") else net
            y = clamp.link("sd" if name in clamp.sd or name == "VSS" else "gate", name, PITCH * k + x)
            sheet.column(PITCH * k + x, height - 0.2, y)

    # mirror to clamps
    # The four sense nodes carry 25 fF of wire each, within 0.2 fF, so the slices integrate at one rate. The
    # column places and the ends of the SN0 and SN3 tracks were set from the extracted capacitance, so recheck
    # it after any move. The columns stay clear of the next slice's bitline track, which gains 0.15 fF otherwise.
    sense = (28.0, 21.3, 41.6, 61.4)
    for k, x in enumerate(sense):
        link(sheet, f"SN{k}", x, [(clamp, "sd"), (mirror, "sd")])
    mirror.reach("sd", "SN0", 71.0)
    mirror.reach("sd", "SN3", 63.5)
    link(sheet, "VP", 44.6, [(clamp, "sd"), (clamp, "gate"), (mirror, "sd"), (mirror, "gate")])
    link(sheet, "VEQ", 45.4, [(clamp, "sd"), (clamp, "gate"), (mirror, "sd"), (mirror, "gate")])
    link(sheet, "EN", 46.2, [(clamp, "gate"), (mirror, "gate")])
    link(sheet, "ENB", 47.0, [(clamp, "sd"), (clamp, "gate"), (mirror, "sd"), (mirror, "gate")])
    link(sheet, "EQ", 47.8, [(clamp, "gate"), (mirror, "gate")])
    link(sheet, "EQB", 48.6, [(clamp, "sd"), (clamp, "gate"), (mirror, "sd")])
    link(sheet, "VDD", 49.4, [(clamp, "gate"), (mirror, "sd"), (mirror, "gate")])
    clamp.finish()
    mirror.finish()

    # labels
    for net, x in (("VP", 44.6), ("VEQ", 45.4), ("BLR", band + 1.64), ("VSS", band + 24.94)):
        sheet.label("met2", net, x, clamp.track("sd", net))
    for net, x in (("EQ", 47.8), ("VDD", 49.4), ("SAE", pins["SAE"])):
        sheet.label("met2", net, x, clamp.track("gate", net))
    for k, x in enumerate(sense):
        sheet.label("met2", f"SN{k}", x, clamp.track("sd", f"SN{k}"))
        sheet.label("met2", f"BL{k}", PITCH * k + pins["BL"], clamp.track("sd", f"BL{k}"))
    sheet.label("met2", "EN", 46.2, clamp.track("gate", "EN"))
    sheet.label("met2", "VCLAMP", clamp.points[("gate", "VCLAMP")][0], clamp.track("gate", "VCLAMP"))
    tidy(layout, sheet.cell)
    tidy(layout, part.cell)
    return sheet


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    core(layout)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sense_core.gds")


if __name__ == "__main__":
    main()
