import klayout.db as db

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
    "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "hvtp": (78, 44), "npc": (95, 20), "rpm": (86, 20),
    "polyres": (66, 13), "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5),
}
SD = 0.54
TRACK = 0.62
RESISTOR = (0.69, 20.5)
HEAD = 2.08
RES_PITCH = 1.17


def snap(value):
    return round(value / 0.005) * 5


# devices: threshold flavour, total w, l and fingers, one table a sheet
class Sheet:
    def __init__(self, layout, name, sizes):
        self.layout, self.cell, self.sizes = layout, layout.create_cell(name), sizes
        self.columns = []

    def finger(self, name):
        _, w, l, n = self.sizes[name]
        return round(w / n, 3), l

    def extent(self, parts):
        return sum(self.finger(part[1])[1] if isinstance(part, tuple) else SD for part in parts)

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

    def column(self, x, y1, y2, net=None):
        low, high = min(y1, y2) - 0.2, max(y1, y2) + 0.2
        self.box("met3", x - 0.2, low, x + 0.2, high)
        for other, a, b, name in self.columns:
            if name != net and abs(other - x) < 0.7 - 1e-6 and low < b + 0.3 and a < high + 0.3:
                raise ValueError(f"{self.cell.name}: columns of {net} and {name} meet at x={x:.2f} and {other:.2f}")
        self.columns.append((x, low, high, net))


# a row of diffusion islands: tap and source-drain tracks below, gate tracks above
# An island is a list of diffusion nets and (gate net, device) pairs; None is a series node left uncontacted.
# A track keyed (net, tag) is a shield of that net: it is joined wherever the net's column crosses the row,
# and it and the net's own track span every track of their channel.
class Row:
    def __init__(self, sheet, y, kind, islands, sd, gate, span):
        self.sheet, self.sd, self.gate = sheet, sd, gate
        self.tap = "VSS" if kind == "n" else "VDD"
        self.ytap = y + 0.4
        levels = max(sd.values(), default=-1) + 1
        self.y0 = self.ytap + 0.5 + TRACK * levels
        self.wmax = max(sheet.finger(device)[0] for _, device, _ in islands)
        self.ybar = self.y0 + self.wmax + 0.45
        self.top = self.ybar + TRACK * (max(gate.values(), default=-1) + 1) + 0.16
        self.points = {}
        self.span = span
        gates = []
        for x, device, parts in islands:
            if any(sheet.finger(part[1])[0] != sheet.finger(device)[0] for part in parts if isinstance(part, tuple)):
                raise ValueError(f"devices sharing the island of {device} differ in finger width")
            gates += self.island(x, sheet.sizes[device][0], sheet.finger(device)[0], parts)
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
        ends = [x + sheet.extent(parts) for x, _, parts in islands]
        implant = "nsdm" if kind == "n" else "psdm"
        sheet.box(implant, min(xs) - 0.125, self.y0 - 0.125, max(ends) + 0.125, self.y0 + self.wmax + 0.125)
        if kind == "p":
            sheet.box("nwell", low, self.ytap - 0.39, high, self.y0 + self.wmax + 0.18)

    def island(self, x, flavor, w, parts):
        sheet, y0, gates = self.sheet, self.y0, []
        for part in parts:
            if part is None:
                x += SD
            elif isinstance(part, str):
                sheet.contacts(x + SD / 2, y0, y0 + w)
                self.connect("sd", part, x + SD / 2)
                x += SD
            else:
                l = sheet.finger(part[1])[1]
                gates.append((x, x + l, part[0]))
                sheet.box("poly", x, y0 - 0.13, x + l, self.ybar)
                x += l
        start = x - sheet.extent(parts)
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
        levels = self.sd if channel == "sd" else self.gate
        keys = [key for key in levels if isinstance(key, tuple) and key[0] == net]
        if net in levels or (channel == "sd" and net == self.tap):
            keys.append(net)
        if not keys:
            raise ValueError(f"{self.sheet.cell.name}: {net} has no {channel} track")
        for key in keys:
            self.points.setdefault((channel, key), []).append(x)
            self.sheet.via2(x, self.track(channel, key))
        return [self.track(channel, key) for key in keys]

    def reach(self, channel, net, x):
        self.points[(channel, net)].append(x)

    def finish(self):
        # tap vias, but clear of the source vias that land on the tap
        taken = self.points.get(("sd", self.tap), [])
        for x in self.ties:
            if all(abs(x - other) > 0.6 for other in taken):
                self.connect("sd", self.tap, x, stub=False)

        # tracks; two nets share one only where their spans stay apart
        used, extent = {}, {}
        for (channel, net), xs in self.points.items():
            if not isinstance(net, tuple) and not (channel == "sd" and net == self.tap and net not in self.sd):
                extent[channel] = (min([*xs, *extent.get(channel, ())]), max([*xs, *extent.get(channel, ())]))
        for (channel, net), xs in self.points.items():
            y = self.track(channel, net)
            low, high = min(xs) - 0.25, max(xs) + 0.25
            if channel == "sd" and net == self.tap and net not in self.sd:
                low, high = min(low, self.span[0]), max(high, self.span[1])
            if isinstance(net, tuple) or any(isinstance(key, tuple) and key[0] == net for side, key in self.points if side == channel):
                low, high = min(low, extent[channel][0] - 0.25), max(high, extent[channel][1] + 0.25)
            for other, (a, b) in used.get(y, {}).items():
                if low < b + 0.3 and a < high + 0.3:
                    raise ValueError(f"{self.sheet.cell.name}: {net} and {other} share a track at y={y:.3f} ({low:.2f}-{high:.2f}, {a:.2f}-{b:.2f})")
            used.setdefault(y, {})[net] = (low, high)
            self.sheet.box("met2", low, y - 0.16, high, y + 0.16)


# met3 column at x through the tracks of net in [(row, channel)]
def link(sheet, net, x, ends, top=None):
    ys = [y for row, channel in ends for y in row.link(channel, net, x)]
    if top is not None:
        ys.append(top)
    sheet.column(x, min(ys), max(ys), net)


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
def stack(sheet, x, y, top, net=None, side=-1):
    sheet.via1(x + 0.45 * side, y)
    sheet.box("met2", x, y - 0.16, x + 0.61 * side, y + 0.16)
    sheet.via2(x, y)
    sheet.column(x, y, top, net)


# dummy segment shorted end to end
def strap(sheet, x, y):
    sheet.via1(head(x, False), y)
    sheet.via1(head(x, True), y)
    sheet.box("met2", head(x, False), y - 0.16, head(x, True), y + 0.16)


# threshold implants closer than their 0.38 um spacing are merged
def tidy(layout, cell):
    for name in ("lvtn", "hvtp"):
        index = layout.layer(*LAYER[name])
        region = db.Region(cell.shapes(index)).merged()
        cell.shapes(index).clear()
        cell.shapes(index).insert(region.sized(200).sized(-200))
