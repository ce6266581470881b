import sys

import klayout.db as db

from primitives import Row, Sheet, head, jumper, link, resistors, snap, stack, strap, tidy

# devices: threshold flavour, total w, l and fingers
# One entry stands for its matched partners and for the devices drawn alike (XM1 for XM2, XMR1 for XMR2 to XMR4).
SIZE = {
    "XMP": ("lvt", 2.0, 2.0, 2), "XMC": ("std", 0.42, 2.0, 1), "XMA": ("std", 0.84, 0.15, 1),
    "XMQT": ("hvt", 2.0, 0.15, 2), "XMQE": ("hvt", 8.0, 0.15, 8), "XMQS": ("std", 2.0, 0.15, 2),
    "XMPU": ("std", 0.42, 0.15, 1), "XMQL": ("std", 0.42, 0.15, 1),
    "XMIN": ("std", 0.42, 0.15, 1), "XMIP": ("std", 0.84, 0.15, 1), "XMSIN": ("std", 2.0, 0.15, 2), "XMSIP": ("std", 4.0, 0.15, 4),
    "XMEN": ("lvt", 1.0, 0.15, 1), "XMEP": ("std", 1.0, 0.15, 1), "XML": ("std", 0.84, 0.15, 1), "XMSD": ("std", 0.42, 0.15, 1),
    "XMT": ("hvt", 8.0, 0.15, 4), "XM1": ("lvt", 12.0, 1.0, 6), "XM3": ("std", 4.0, 0.5, 2), "XM5": ("std", 2.0, 0.5, 2),
    "XMR1": ("std", 0.42, 0.15, 1), "XN1": ("std", 0.42, 0.15, 1), "XP1": ("hvt", 0.84, 0.15, 1),
    "XMB1N": ("std", 0.42, 0.15, 1), "XMB1P": ("std", 0.84, 0.15, 1), "XMB2N": ("std", 1.0, 0.15, 1), "XMB2P": ("hvt", 2.0, 0.15, 2),
}
PITCH = 27.0


def slice_cell(layout):
    sheet = Sheet(layout, "sense_slice", SIZE)
    span = (0, PITCH)

    # balance load, dummies at both ends
    band = 1.17
    lines = resistors(sheet, band, 1.0, 7)
    for k, right in ((1, True), (2, False), (3, True), (4, False), (5, True)):
        jumper(sheet, head(band, right), lines[k], lines[k + 1])
    strap(sheet, band, lines[0])
    strap(sheet, band, lines[6])

    # latch, two mirrored halves about the slice's centre
    # The cross-coupled gate tracks lie between two SAEB tracks, so the strobe reaches X1 and X2 alike.
    latch_n = Row(sheet, lines[-1] + 1.2, "n", [
        (7.56, "XMR1", ["D1", ("SAEB", "XMR1"), "VSS", ("SAEB", "XMR1"), "X1"]),
        (10.28, "XM5", ["X1", ("X2", "XM5"), "VSS", ("X2", "XM5"), "X1"]),
        (14.1, "XM5", ["X2", ("X1", "XM5"), "VSS", ("X1", "XM5"), "X2"]),
        (17.52, "XMR1", ["X2", ("SAEB", "XMR1"), "VSS", ("SAEB", "XMR1"), "D2"]),
    ], {"X1": 0, "X2": 0, "D1": 1, "D2": 1}, {"SAEB": 0, "X2": 1, "X1": 2, ("SAEB", 1): 3}, span)
    latch_p = Row(sheet, latch_n.top + 0.4, "p", [
        (8.43, "XM3", ["D1", ("X2", "XM3"), "X1", ("X2", "XM3"), "D1"]),
        (11.85, "XMT", ["T", ("SAEB", "XMT"), "VDD", ("SAEB", "XMT"), "T", ("SAEB", "XMT"), "VDD", ("SAEB", "XMT"), "T"]),
        (15.95, "XM3", ["D2", ("X1", "XM3"), "X2", ("X1", "XM3"), "D2"]),
    ], {"D1": 0, "D2": 0, "X1": 1, "X2": 1, "T": 2}, {"SAEB": 0, "X2": 1, "X1": 2, ("SAEB", 1): 3}, span)

    # input pair, two islands in common centroid that mirror each other with SN and REF exchanged
    # D1 and D2 lie between two tail tracks, and the input tracks between two VDD shields.
    pair = ["D1", ("SN", "XM1"), "T", ("REF", "XM1"), "D2", ("REF", "XM1"), "T", ("SN", "XM1"),
            "D1", ("SN", "XM1"), "T", ("REF", "XM1"), "D2"]
    inputs = Row(sheet, latch_p.top + 0.4, "p", [(3.42, "XM1", pair), (13.8, "XM1", pair)],
                 {"T": 0, "D1": 1, "D2": 2, ("T", 1): 3}, {("VDD", 0): 0, "REF": 1, "SN": 2, ("VDD", 1): 3}, span)

    # set-reset stage and output buffer, with the equalise and power-down switches uppermost
    # The pmos equalise switches stand over the nmos ones, in the same order.
    logic_p = Row(sheet, inputs.top + 0.4, "p", [
        (6.5, "XP1", ["QL", ("QH", "XP1"), None, ("VSS", "XP1"), None, ("X1", "XP1"), "VDD"]),
        (12.195, "XMEP", ["VEQ", ("EQB", "XMEP"), "SN", ("EQB", "XMEP"), "REF", ("EQB", "XMEP"), "VEQ"]),
        (17.89, "XP1", ["VDD", ("X2", "XP1"), None, ("ENB", "XP1"), None, ("QL", "XP1"), "QH"]),
        (21.3, "XMB1P", ["QB", ("QH", "XMB1P"), "VDD"]),
        (23.33, "XMB2P", ["Q", ("QB", "XMB2P"), "VDD", ("QB", "XMB2P"), "Q"]),
    ], {"QL": 0, "QH": 0, "SN": 0, "QB": 1, "REF": 1, "Q": 2, "VEQ": 2},
        {"X1": 0, "X2": 0, "VSS": 1, "ENB": 1, "QH": 2, "QL": 3, "QB": 3, "EQB": 4}, span)
    logic_n = Row(sheet, logic_p.top + 0.4, "n", [
        (1.5, "XML", ["RL1", ("EQ", "XML"), "BL"]),
        (3.53, "XMSD", ["BL", ("ENB", "XMSD"), "VSS"]),
        (6.5, "XN1", ["QL", ("QH", "XN1"), "VSS", ("VSS", "XN1"), "QL", ("X1", "XN1"), "VSS"]),
        (10.165, "XMSD", ["VSS", ("ENB", "XMSD"), "SN"]),
        (12.195, "XMEN", ["VEQ", ("EQ", "XMEN"), "SN", ("EQ", "XMEN"), "REF", ("EQ", "XMEN"), "VEQ"]),
        (15.605, "XMSD", ["REF", ("ENB", "XMSD"), "VSS"]),
        (17.89, "XN1", ["VSS", ("X2", "XN1"), "QH", ("ENB", "XN1"), "VSS", ("QL", "XN1"), "QH"]),
        (21.3, "XMB1N", ["QB", ("QH", "XMB1N"), "VSS"]),
        (23.33, "XMB2N", ["Q", ("QB", "XMB2N"), "VSS"]),
    ], {"SN": 0, "BL": 0, "QH": 0, "VEQ": 1, "RL1": 1, "QB": 1, "REF": 2, "QL": 2, "Q": 2},
        {"ENB": 0, "EQ": 1, "X1": 2, "X2": 2, "QH": 3, "QL": 4, "VSS": 5, "QB": 5}, span)
    height = logic_n.top + 0.3

    # resistor ends
    stack(sheet, 2.0, lines[1], logic_n.track("sd", "RL1"), "RL1")
    logic_n.link("sd", "RL1", 2.0)
    sheet.via2(25.3, lines[0])
    sheet.box("met2", head(band, True), lines[0] - 0.16, 25.3, lines[0] + 0.16)
    sheet.column(25.3, lines[0], height, "VSS")
    stack(sheet, 25.3, lines[5], height, "VSS")

    # latch nodes, each column with its mirror image
    for net, x in (("D1", 7.6), ("D2", 19.4)):
        link(sheet, net, x, [(latch_n, "sd"), (latch_p, "sd"), (inputs, "sd")])
    for net, x in (("X1", 9.3), ("X2", 17.7)):
        link(sheet, net, x, [(latch_n, "sd"), (latch_n, "gate"), (latch_p, "sd"), (latch_p, "gate"),
                             (logic_p, "gate"), (logic_n, "gate")])
    for x in (11.9, 15.1):
        link(sheet, "T", x, [(latch_p, "sd"), (inputs, "sd")])
    for net, x in (("QL", 6.0), ("QH", 21.0), ("QB", 22.8)):
        link(sheet, net, x, [(logic_p, "sd"), (logic_n, "sd"), (logic_p, "gate"), (logic_n, "gate")])
    link(sheet, "VSS", 7.6, [(logic_p, "gate"), (logic_n, "sd"), (logic_n, "gate")])

    # pins at the top edge
    # SN and REF stand either side of SAEB with a VEQ column outside each, so the strobe and the equalise level
    # couple into both alike.
    pins = [("BL", 3.1), ("EQB", 4.2), ("EQ", 5.1), ("VEQ", 11.9), ("SN", 12.7), ("SAEB", 13.5), ("REF", 14.3), ("VEQ", 15.1),
            ("ENB", 16.5), ("Q", 24.1), ("VSS", 25.3), ("VDD", 26.2)]
    ends = {"BL": [(logic_n, "sd")], "EQB": [(logic_p, "gate")], "EQ": [(logic_n, "gate")],
            "VEQ": [(logic_p, "sd"), (logic_n, "sd")],
            "SN": [(inputs, "gate"), (logic_p, "sd"), (logic_n, "sd")], "SAEB": [(latch_n, "gate"), (latch_p, "gate")],
            "REF": [(inputs, "gate"), (logic_p, "sd"), (logic_n, "sd")], "ENB": [(logic_p, "gate"), (logic_n, "gate")],
            "Q": [(logic_p, "sd"), (logic_n, "sd")], "VSS": [(latch_n, "sd"), (logic_n, "sd")],
            "VDD": [(latch_p, "sd"), (inputs, "sd"), (inputs, "gate"), (logic_p, "sd")]}
    for net, x in pins:
        link(sheet, net, x, ends[net], height)
    for row in (latch_n, latch_p, inputs, logic_p, logic_n):
        row.finish()
    return sheet, pins, height


# unit devices of the mirror and of the equalise level, w=2 l=2 in two fingers of 1 um
def unit(drain, gates, source):
    return [drain, (gates[0], "XMP"), source, (gates[1], "XMP"), drain]


def core(layout):
    sheet = Sheet(layout, "sense_core", SIZE)
    part, pins, height = slice_cell(layout)
    for k in range(4):
        sheet.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(snap(PITCH * k), 0)))
    place = dict(reversed(pins))
    width = 4 * PITCH
    middle = width / 2
    span = (0.5, width - 0.5)

    # clamps in one row, the reference in the middle
    # Each slice's clamp sits over its bitline pin, since the column's peak current grows with the bitline's wire.
    # The off copy on REF mirrors it about the slice's centre, so SN and REF carry equal wire.
    islands = []
    for k in range(4):
        islands += [(PITCH * k + 2.83, "XMC", [f"BL{k}", ("VCLAMP", "XMC"), f"SN{k}"]),
                    (PITCH * k + 21.09, "XMC", [f"REF{k}", ("VSS", "XMC"), "VSS"])]
    islands += [
        (middle - 1.54, "XMC", ["BLR", ("VCLAMP", "XMC"), "VP"]),
        (25.46, "XMC", ["BLQ", ("VCLAMP", "XMC"), "VEQ"]),
        (6.7, "XMIN", ["ENB", ("EN", "XMIN"), "VSS"]),
        (PITCH / 2 - 0.96, "XMSIN", ["SAEB", ("SAE", "XMSIN"), "VSS", ("SAE", "XMSIN"), "SAEB"]),
        (18.2, "XMQL", ["BLQ", ("ENB", "XMQL"), "VSS"]),
        (34.5, "XMA", ["RQA", ("EN", "XMA"), "VSS"]),
        (45.5, "XMQL", ["BLR", ("ENB", "XMQL"), "VSS"]),
        (62.0, "XMA", ["RA", ("EN", "XMA"), "VSS"]),
        (66.0, "XMQL", ["VEQ", ("ENB", "XMQL"), "VSS"]),
        (70.5, "XMQS", ["RS1", ("EQ", "XMQS"), "VEQ", ("EQ", "XMQS"), "RS1"]),
        (98.5, "XMIN", ["EQB", ("EQ", "XMIN"), "VSS"]),
    ]
    sources = {"VEQ": 1, "ENB": 2, "SAEB": 3, "BLQ": 4, "RQA": 4, "BLR": 4, "VP": 4, "RA": 4, "RS1": 4, "EQB": 5}
    sources.update({f"{net}{k}": 0 for net in ("BL", "SN", "REF") for k in range(4)})
    clamp = Row(sheet, height + 0.4, "n", islands, sources, {"VCLAMP": 0, "VSS": 1, "SAE": 1, "EQ": 2, "ENB": 3, "EN": 4}, span)

    # mirror in common centroid, each slice unit paired with its off copy on REF, dummies at both ends
    # The sense node tracks run the length of the row, so each slice's pair lies between two VDD shields, and a
    # VDD strip stands between the facing drains of neighbouring islands. No slice's SN then couples into another's
    # REF.
    dummy = unit("VDD", ("VDD", "VDD"), "VDD")
    outer = lambda k: [f"SN{k}", ("VP", "XMP"), "VDD", ("VDD", "XMP"), f"REF{k}"]
    inner = lambda k: [f"REF{k}", ("VDD", "XMP"), "VDD", ("VP", "XMP"), f"SN{k}"]
    order = [dummy, outer(1), outer(2), outer(3), outer(0), unit("VP", ("VP", "VP"), "VDD"), inner(0), inner(3), inner(2), inner(1), dummy]
    islands = [(middle + 6.22 * (i - 5) - 2.81, "XMP", parts) for i, parts in enumerate(order)]
    islands += [
        (1.0, "XMPU", ["VP", ("EN", "XMPU"), "VDD"]),
        (3.03, "XMIP", ["ENB", ("EN", "XMIP"), "VDD"]),
        (8.0, "XMSIP", ["SAEB", ("SAE", "XMSIP"), "VDD", ("SAE", "XMSIP"), "SAEB", ("SAE", "XMSIP"), "VDD", ("SAE", "XMSIP"), "SAEB"]),
        (98.5, "XMIP", ["EQB", ("EQ", "XMIP"), "VDD"]),
    ]
    sources = {"ENB": 1, "SAEB": 4, "EQB": 1, "VP": 13}
    sources.update({("VDD", k): 3 * k for k in range(5)})
    sources.update({f"{net}{k}": 3 * k + side for k in range(4) for side, net in ((1, "SN"), (2, "REF"))})
    mirror = Row(sheet, clamp.top + 0.4, "p", islands, sources, {"VP": 0, "EN": 0, "EQ": 0, "VDD": 1, "SAE": 1}, span)
    for i in range(10):
        gap = middle + 6.22 * (i - 4.5)
        sheet.box("met1", gap - 0.07, mirror.ytap, gap + 0.07, mirror.y0 + mirror.wmax)

    # equalise level from the master's unit, the always-on unit among the nine gated ones, dummies at both ends
    gated, held = unit("VEQ", ("VEQ", "VEQ"), "VQS"), unit("VEQ", ("VEQ", "VEQ"), "VQT")
    order = [dummy] + [gated] * 4 + [held] + [gated] * 5 + [dummy]
    islands = [(middle + 6.22 * (i - 5.5) - 2.81, "XMP", parts) for i, parts in enumerate(order)]
    islands += [
        (13.5, "XMQT", ["VQT", ("ENB", "XMQT"), "VDD", ("ENB", "XMQT"), "VQT"]),
        (92.0, "XMQE", ["VQS"] + [("EQB", "XMQE"), "VDD", ("EQB", "XMQE"), "VQS"] * 4),
    ]
    equalise = Row(sheet, mirror.top + 0.4, "p", islands, {"VEQ": 0, "VQS": 1, "VQT": 2}, {"VEQ": 0, "VDD": 1, "ENB": 2, "EQB": 2}, span)

    # resistors over the equalise level: the equalise column's copy, the reference and the switched load
    # Each end comes down to the clamp row in a gap between the slices' pin columns.
    base = equalise.top + 1.5
    copy_band, reference_band, load_band = middle - 40.0, middle - 12.33, middle + 15.3

    def drop(band, y, right, net, x):
        end = head(band, right)
        sheet.via1(end, y)
        sheet.box("met2", end, y - 0.16, x, y + 0.16)
        sheet.via2(x, y)
        sheet.column(x, y, clamp.track("sd", net), net)
        clamp.link("sd", net, x)

    references = resistors(sheet, reference_band, base, 7)
    for k, right in ((1, True), (2, False), (3, True), (4, False)):
        jumper(sheet, head(reference_band, right), references[k], references[k + 1])
    for k in (0, 6):
        strap(sheet, reference_band, references[k])
    drop(reference_band, references[1], False, "BLR", 44.6)
    drop(reference_band, references[5], True, "RA", 64.8)
    copies = resistors(sheet, copy_band, base, 7)
    for k, right in ((1, True), (2, False), (3, True), (4, False)):
        jumper(sheet, head(copy_band, right), copies[k], copies[k + 1])
    for k in (0, 6):
        strap(sheet, copy_band, copies[k])
    drop(copy_band, copies[1], False, "BLQ", 17.5)
    drop(copy_band, copies[5], True, "RQA", 37.5)
    loads = resistors(sheet, load_band, base, 5)
    for k, right in ((1, True), (2, False), (3, True)):
        jumper(sheet, head(load_band, right), loads[k], loads[k + 1])
    for k in (0, 4):
        strap(sheet, load_band, loads[k])
    drop(load_band, loads[1], False, "RS1", 71.6)

    # dummies and the load's foot to VSS, along the bottom and top lines to the last slice's VSS column
    ground = PITCH * 3 + place["VSS"]
    sheet.via1(head(load_band, True), loads[3])
    rails = ((references[0], head(copy_band, False)), (references[6], head(copy_band, False)), (loads[3], head(load_band, True)))
    for y, start in rails:
        sheet.box("met2", start, y - 0.16, ground, y + 0.16)
        sheet.via2(ground, y)
    sheet.column(ground, height, references[6], "VSS")

    # slices up to the clamp row, SN and REF straight on to the mirror, the VEQ columns beside them on to the
    # equalise level as quiet shields
    for k in range(4):
        supply = [(mirror, "sd"), (equalise, "sd")] + ([(mirror, "gate"), (equalise, "gate")] if k in (0, 2) else [])
        ends = {"BL": [(clamp, "sd")], "EQB": [(clamp, "sd")], "EQ": [(clamp, "gate")], "VEQ": [(clamp, "sd"), (equalise, "sd"), (equalise, "gate")],
                "SAEB": [(clamp, "sd")], "ENB": [(clamp, "sd")], "VSS": [(clamp, "sd"), (clamp, "gate")], "VDD": supply,
                "SN": [(clamp, "sd"), (mirror, "sd")], "REF": [(clamp, "sd"), (mirror, "sd")]}
        for net, x in pins:
            name = f"{net}{k}" if net in ("BL", "SN", "REF", "Q") else net
            if net == "Q":
                sheet.label("met3", name, PITCH * k + x, height - 0.3)
            else:
                link(sheet, name, PITCH * k + x, ends[net], height - 0.2)

    # reference and equalise nodes, inverters
    # The strobe inverter stands on the first slice's centre line, so SAE and SAEB pass SN0 and REF0 alike.
    link(sheet, "VP", 55.0, [(clamp, "sd"), (mirror, "sd"), (mirror, "gate")])
    link(sheet, "EN", 6.3, [(clamp, "gate"), (mirror, "gate")])
    link(sheet, "ENB", 7.3, [(clamp, "sd"), (clamp, "gate"), (mirror, "sd"), (equalise, "gate")])
    link(sheet, "SAE", 10.3, [(clamp, "gate"), (mirror, "gate")])
    link(sheet, "SAEB", PITCH / 2, [(clamp, "sd"), (mirror, "sd")])
    clamp.reach("gate", "SAE", PITCH - 10.3)
    mirror.reach("sd", "SAEB", PITCH - 8.0)
    link(sheet, "EQ", 99.0, [(clamp, "gate"), (mirror, "gate")])
    link(sheet, "EQB", 99.8, [(clamp, "sd"), (mirror, "sd"), (equalise, "gate")])

    # SN and REF tracks of the mirror drawn to one length
    for k in range(4):
        nets = sorted((f"SN{k}", f"REF{k}"), key=lambda net: max(mirror.points[("sd", net)]) - min(mirror.points[("sd", net)]))
        short, long = (mirror.points[("sd", net)] for net in nets)
        extra = (max(long) - min(long)) - (max(short) - min(short))
        mirror.reach("sd", nets[0], max(short) + extra if max(long) > max(short) else min(short) - extra)
    for row in (clamp, mirror, equalise):
        row.finish()

    # labels
    for net, x, row, channel in (("VP", 55.0, clamp, "sd"), ("VEQ", place["VEQ"], clamp, "sd"), ("BLR", 44.6, clamp, "sd"),
                                 ("EN", 6.3, clamp, "gate"), ("SAE", 10.3, clamp, "gate"), ("EQ", 99.0, clamp, "gate"),
                                 ("VSS", place["VSS"], clamp, "sd"), ("VDD", place["VDD"], mirror, "sd")):
        sheet.label("met2", net, x, row.track(channel, net))
    sheet.label("met2", "VCLAMP", min(clamp.points[("gate", "VCLAMP")]), clamp.track("gate", "VCLAMP"))
    for k in range(4):
        for net in ("BL", "SN", "REF"):
            sheet.label("met2", f"{net}{k}", PITCH * k + place[net], clamp.track("sd", f"{net}{k}"))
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
