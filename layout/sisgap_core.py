import os
from pathlib import Path

import klayout.db as db

PNP_GDS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices"
           / "bjt/pnp/sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
OUT = Path("build/gds/sisgap_core.gds")

NWELL, DIFF, TAP, POLY, LICON, LI, MCON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2, VIA2, MET3 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
HVI, NSDM, PSDM, NPC = (75, 20), (93, 44), (94, 20), (95, 20)
TEXT = {MET1: (68, 5), MET2: (69, 5), MET3: (70, 5)}

# sizes in um, on the 5 nm grid
CUT, LICON_SPACE, MCON_SPACE = 0.17, 0.17, 0.19
VIA_SIZE, VIA_SPACE, VIA2_SIZE = 0.15, 0.17, 0.2
SD = 0.6             # contacted source or drain, licon 0.215 from each gate
BARE = 0.5           # uncontacted diffusion inside a series stack
BREAK = 0.6          # diffusion gap between islands of one row
POLY_END = 0.2       # poly past the diffusion on the side without contacts
PAD = 0.6            # poly past the diffusion on the contact side
IMPLANT = 0.125
WELL = 0.5           # nwell around p diffusion and n taps
WELL_GAP = 3.0       # between two 5 V wells
STRIP = 0.6          # tap strip height
COLUMN, COLUMN_SPACE = 0.41, 0.4
TRACK, PITCH = 0.4, 0.8
PNP_PITCH = 7.7      # 6.7 um cells, collector rings 1.26 apart
PNP_CLEAR = 4.0      # thick-oxide marker kept off the pnp cells


def grid(value):
    return round(round(value * 1000) / 5) * 5 / 1000


class Track:
    """a met2 line at height y, drawn once every trunk has reached it"""

    def __init__(self, sheet, y, x0=float("inf"), x1=float("-inf")):
        self.y, self.x0, self.x1 = y, x0, x1
        sheet.tracks.append(self)

    def reach(self, x):
        self.x0, self.x1 = min(self.x0, x - 0.3), max(self.x1, x + 0.3)
        return self.y


class Sheet:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.tracks = []

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((grid(x0), grid(x1)))
        y0, y1 = sorted((grid(y0), grid(y1)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(text, grid(x), grid(y)))

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        """an array of square cuts, centred in the box"""
        def places(low, high):
            low, high, step = round(low * 1000), round(high * 1000), round((size + space) * 1000)
            count = (high - low + round(space * 1000)) // step
            if count < 1:
                raise ValueError(f"no room for a {layer} cut in {(high - low) / 1000:.3f} um")
            first = low + (high - low - count * step + round(space * 1000)) // 2
            first -= first % 5
            return [(first + n * step) / 1000 for n in range(count)]
        for x in places(x0, x1):
            for y in places(y0, y1):
                self.box(layer, x, y, x + size, y + size)

    def via(self, x, y):
        half = VIA_SIZE / 2
        self.box(VIA, x - half, y - half, x + half, y + half)

    def via2(self, x, y):
        half = VIA2_SIZE / 2
        self.box(VIA2, x - half, y - half, x + half, y + half)

    def track(self, y, x0, x1):
        self.box(MET2, x0, y - TRACK / 2, x1, y + TRACK / 2)

    def finish(self):
        for track in self.tracks:
            self.track(track.y, track.x0, track.x1)

    def strap(self, x, y0, y1):
        self.box(MET1, x - TRACK / 2, y0, x + TRACK / 2, y1)

    def trunk(self, x, *tracks):
        """a met3 line at x joining met2 tracks, each stretched to reach it"""
        ys = [track.reach(x) for track in tracks]
        self.box(MET3, x - TRACK / 2, min(ys) - TRACK / 2, x + TRACK / 2, max(ys) + TRACK / 2)
        for y in ys:
            self.via2(x, y)


class Row:
    """5 V transistors on diffusion islands placed from base upwards, gates contacted above the diffusion.
    With column set, a contacted tap column of that net stands between the islands and at both ends."""

    def __init__(self, sheet, kind, x, base, w, l, islands, bare=(), sd_order=(), gate_order=(), column=None):
        contacted = []
        for island in islands:
            for at, net in enumerate(island):
                if at % 2 == 0 and not (0 < at < len(island) - 1 and net in bare):
                    contacted.append(net)
        if column:
            contacted.append(column)
        contacted = list(dict.fromkeys(contacted))
        sd_nets = sorted(contacted, key=lambda net: list(sd_order).index(net) if net in sd_order else len(sd_order))

        # tracks that do not fit over a narrow diffusion hang below it
        lowest = w - 0.45 - (len(sd_nets) - 1) * PITCH - TRACK / 2
        y = base + max(POLY_END, -lowest + 0.05)
        self.y, self.top = y, y + w
        top = self.top

        # islands, with tap columns between them
        self.nodes, self.gates, self.columns, spans = [], [], [], []
        gap = 2 * COLUMN_SPACE + COLUMN if column else BREAK
        cursor = x + (COLUMN + COLUMN_SPACE if column else 0)
        if column:
            self.columns.append(x)
        for island in islands:
            start = cursor
            for at, net in enumerate(island):
                if at % 2:
                    net, length = net if isinstance(net, tuple) else (net, l)
                    self.gates.append((net, cursor, cursor + length))
                    cursor += length
                else:
                    inner = 0 < at < len(island) - 1
                    width = BARE if inner and net in bare else SD
                    self.nodes.append((net, cursor, cursor + width, not (inner and net in bare)))
                    cursor += width
            spans.append((start, cursor))
            if column:
                self.columns.append(cursor + COLUMN_SPACE)
            cursor += gap
        self.x0 = x
        self.x1 = cursor - gap + (COLUMN_SPACE + COLUMN if column else 0)

        # diffusion, poly and implant
        implant = PSDM if kind == "p" else NSDM
        for start, end in spans:
            sheet.box(DIFF, start, y, end, top)
            if column:
                sheet.box(implant, start - IMPLANT, y - IMPLANT, end + IMPLANT, top + IMPLANT)
        if not column:
            sheet.box(implant, self.x0 - IMPLANT, y - IMPLANT, self.x1 + IMPLANT, top + IMPLANT)
        for _, left, right in self.gates:
            sheet.box(POLY, left, y - POLY_END, right, top + PAD)

        # tracks: source and drain nets over the diffusion and below it, gate nets above
        gate_nets = sorted(dict.fromkeys(net for net, *_ in self.gates),
                           key=lambda net: list(gate_order).index(net) if net in gate_order else len(gate_order))
        contacts = [(net, (left + right) / 2) for net, left, right, on in self.nodes if on]
        contacts += [(column, left + COLUMN / 2) for left in self.columns]
        centres = [(net, (left + right) / 2) for net, left, right in self.gates]
        self.tracks = {net: Track(sheet, top - 0.45 - n * PITCH, *span(contacts, net)) for n, net in enumerate(sd_nets)}
        self.gate_tracks = {net: Track(sheet, top + 0.435 + n * PITCH, *span(centres, net)) for n, net in enumerate(gate_nets)}

        # source and drain contacts, and tap columns
        for left in self.columns:
            sheet.box(TAP, left, y, left + COLUMN, top)
            sheet.box(NSDM if kind == "p" else PSDM, left - IMPLANT, y - IMPLANT, left + COLUMN + IMPLANT, top + IMPLANT)
        for net, centre in contacts:
            sheet.cuts(LICON, centre - CUT / 2, y + 0.12, centre + CUT / 2, top - 0.12, CUT, LICON_SPACE)
            sheet.box(LI, centre - 0.165, y + 0.04, centre + 0.165, top - 0.04)
            sheet.cuts(MCON, centre - CUT / 2, y + 0.1, centre + CUT / 2, top - 0.1, CUT, MCON_SPACE)
            sheet.strap(centre, min(y + 0.05, self.tracks[net].y - TRACK / 2), top - 0.05)
            sheet.via(centre, self.tracks[net].y)

        # gate contacts, with npc over the whole contact band
        for net, left, right in self.gates:
            centre = (left + right) / 2
            sheet.cuts(LICON, left + 0.08, top + 0.35, right - 0.08, top + 0.52, CUT, LICON_SPACE)
            sheet.box(LI, left, top + 0.27, right, top + PAD)
            sheet.cuts(MCON, left + 0.1, top + 0.35, right - 0.1, top + 0.52, CUT, MCON_SPACE)
            sheet.box(MET1, left + 0.04, top + 0.3, right - 0.04, top + 0.57)
            sheet.strap(centre, top + 0.3, self.gate_tracks[net].y + TRACK / 2)
            sheet.via(centre, self.gate_tracks[net].y)
        sheet.box(NPC, self.gates[0][1] - 0.1, top + 0.25, self.gates[-1][2] + 0.1, top + 0.62)
        self.ceiling = max(track.y for track in self.gate_tracks.values()) + TRACK / 2
        self.places = contacts + centres

    def track(self, net):
        return self.tracks[net]

    def gate(self, net):
        return self.gate_tracks[net]

    def at(self, net, index=0):
        """x of a contact or gate of the net, counted from the left"""
        return sorted(x for name, x in self.places if name == net)[index]


def span(places, net):
    xs = [x for name, x in places if name == net]
    return min(xs) - 0.2, max(xs) + 0.2


def finger(drain, gate, source, flip=False):
    """one finger on its own island"""
    return [drain, gate, source] if flip else [source, gate, drain]


def series(nets, gates):
    """an island of transistors in series, nets from end to end"""
    island = [nets[0]]
    for gate, net in zip(gates, nets[1:]):
        island += [gate, net]
    return island


def strip(sheet, kind, x0, x1, y):
    """a contacted tap strip with met1 and a met2 track over it"""
    sheet.box(TAP, x0, y, x1, y + STRIP)
    sheet.box(NSDM if kind == "n" else PSDM, x0 - IMPLANT, y - IMPLANT, x1 + IMPLANT, y + STRIP + IMPLANT)
    sheet.cuts(LICON, x0 + 0.12, y + 0.215, x1 - 0.12, y + 0.385, CUT, LICON_SPACE)
    sheet.box(LI, x0 + 0.04, y + 0.135, x1 - 0.04, y + 0.465)
    sheet.cuts(MCON, x0 + 0.2, y + 0.215, x1 - 0.2, y + 0.385, CUT, MCON_SPACE)
    sheet.box(MET1, x0, y + 0.1, x1, y + 0.5)
    sheet.cuts(VIA, x0 + 0.2, y + 0.225, x1 - 0.2, y + 0.375, VIA_SIZE, 1.0 - VIA_SIZE)
    return Track(sheet, y + STRIP / 2, x0, x1)


def well(sheet, x0, y0, x1, y1):
    """nwell around the given extent of p diffusion and n taps"""
    box = (x0 - WELL, y0 - WELL, x1 + WELL, y1 + WELL)
    sheet.box(NWELL, *box)
    return box


def pnp_array(sheet, x, y):
    """3 x 3 kit pnp cells, Q1 in the centre; returns the e1 pad, the e2 ring's upper side and the collector strap"""
    kit = db.Layout()
    kit.read(str(PNP_GDS))
    device = sheet.layout.create_cell(kit.top_cell().name)
    device.copy_tree(kit.top_cell())
    span = 6.7 + 2 * PNP_PITCH
    for column in range(3):
        for row in range(3):
            cx, cy = x + column * PNP_PITCH, y + row * PNP_PITCH
            sheet.cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(grid(cx), grid(cy))))

            # base ring to collector ring, and collector rings to their neighbours, on li1
            sheet.box(LI, cx + 3.0, cy + 0.13, cx + 3.7, cy + 1.305)
            if column < 2:
                sheet.box(LI, cx + 6.3, cy + 3.0, cx + PNP_PITCH + 0.4, cy + 3.7)
            if row < 2:
                sheet.box(LI, cx + 1.5, cy + 6.3, cx + 2.2, cy + PNP_PITCH + 0.4)

            # emitter up to met2
            ex, ey = cx + 3.35, cy + 3.35
            sheet.cuts(VIA, ex - 1.2, ey - 1.2, ex + 1.2, ey + 1.2, VIA_SIZE, VIA_SPACE)
            sheet.box(MET2, ex - 1.3, ey - 1.3, ex + 1.3, ey + 1.3)

    # collector of the left column up to met1
    for row in range(3):
        sheet.cuts(MCON, x + 0.29, y + row * PNP_PITCH + 0.4, x + 0.46, y + row * PNP_PITCH + 6.3, CUT, MCON_SPACE)
    sheet.box(MET1, x + 0.13, y + 0.13, x + 0.625, y + span - 0.13)

    # e2 ring through the outer emitters on met2
    low, high = y + 3.35, y + 2 * PNP_PITCH + 3.35
    left, right = x + 3.35, x + 2 * PNP_PITCH + 3.35
    sheet.track(low, left, right)
    ring = Track(sheet, high, left, right)
    sheet.box(MET2, left - TRACK / 2, low, left + TRACK / 2, high)
    sheet.box(MET2, right - TRACK / 2, low, right + TRACK / 2, high)
    centre = Track(sheet, y + PNP_PITCH + 3.35)
    return centre, ring, (x + 0.375, y + 0.13)


def core():
    sheet = Sheet("sisgap_core")
    left = 1.0
    vss_strips, vdd_strips = [], []

    # load detector with the equaliser, power-down switches, folding mirror
    base = STRIP + 0.8
    detector = Row(sheet, "n", 76.0, base, 2, 20, [series(["vss", "det1", "det2", "det"], ["la"] * 3), ["la", ("det", 1), "lb"]],
                   bare={"det1", "det2"}, sd_order=["vss", "det", "la", "lb"], gate_order=["la", "det"])
    switches = Row(sheet, "n", detector.x1 + 2.0, base, 1, 1, [["la", "enb", "vss", "enb", "lb"]], sd_order=["vss", "la", "lb"])
    fold_mirror = Row(sheet, "n", switches.x1 + 2.0, base, 11, 15, [series(["fold", "fd1", "vss", "fo1", "err"], ["fold"] * 4)],
                      bare={"fd1", "fo1"}, sd_order=["vss", "fold", "err"])
    small = [detector, switches, fold_mirror]

    # nmos loads and m mirror, three-device stacks, 2-d common centroid with a dummy at each row end
    def stack(out, inner, gate):
        return series(["vss", *inner, out], [gate] * 3)
    dummy = ["vss", "vss", "vss"]
    low_strip = max(row.ceiling for row in small) + 0.5
    loads_low = Row(sheet, "n", left, low_strip + STRIP + 0.8, 22, 20,
                    [dummy, stack("fold", ["mb21", "mb22"], "lb"), stack("lb", ["lb1", "lb2"], "lb"),
                     stack("err", ["ma21", "ma22"], "la"), dummy],
                    bare={"mb21", "mb22", "lb1", "lb2", "ma21", "ma22"}, sd_order=["vss", "lb", "err", "fold"],
                    gate_order=["la", "lb", "vss"])
    mid_strip = loads_low.ceiling + 0.5
    loads_high = Row(sheet, "n", left, mid_strip + STRIP + 0.8, 22, 20,
                     [dummy, stack("err", ["ma11", "ma12"], "la"), stack("la", ["la1", "la2"], "la"),
                      stack("fold", ["mb11", "mb12"], "lb"), dummy],
                     bare={"mb11", "mb12", "la1", "la2", "ma11", "ma12"}, sd_order=["vss", "la", "err", "fold"],
                     gate_order=["la", "lb", "vss"])
    high_strip = loads_high.ceiling + 0.5
    n_x1 = max(loads_high.x1, fold_mirror.x1)
    for y in (0.0, low_strip, mid_strip, high_strip):
        vss_strips.append(strip(sheet, "p", left, n_x1, y))

    # pnp array left of pair 1, outside the thick-oxide marker
    floor = high_strip + STRIP
    pnp_x, pnp_y = PNP_CLEAR, floor + 1.0 + PNP_CLEAR
    emitter, e2_ring, collector = pnp_array(sheet, pnp_x, pnp_y)
    keep_out = (-10.0, pnp_y - PNP_CLEAR, pnp_x + 6.7 + 2 * PNP_PITCH + PNP_CLEAR, pnp_y + 6.7 + 2 * PNP_PITCH + PNP_CLEAR)
    sheet.box(MET1, collector[0] - 0.2475, floor - 0.5, collector[0] + 0.2475, collector[1] + 0.5)

    # pair 1, a b b a in fingers of 29 with a dummy at each end, well on s1
    pair1 = Row(sheet, "p", keep_out[2] + 1.0 + WELL, floor + 2.0 - POLY_END, 29, 16,
                [["s1", "s1", "s1"], finger("la", "e2", "s1", flip=True), finger("lb", "e1", "s1"),
                 finger("lb", "e1", "s1", flip=True), finger("la", "e2", "s1"), ["s1", "s1", "s1"]],
                sd_order=["s1", "la", "lb"], gate_order=["e2", "e1", "s1"], column="s1")
    pair1_well = well(sheet, pair1.x0, pair1.y, pair1.x1, pair1.top)

    # pair 2, a1 b1 b2 a2 with a dummy at each end, well on s2
    pair2 = Row(sheet, "p", pair1_well[2] + WELL_GAP + WELL, floor + 2.0 + STRIP + 0.8, 8, 15,
                [["s2", "s2", "s2"], series(["m2a", "s2", "m2b", "err"], ["vbg", "e1", "e1"]), ["fold", "vbg", "m2a"],
                 ["s2", "s2", "s2"]],
                bare={"m2b"}, sd_order=["s2", "m2a", "fold", "err"], gate_order=["vbg", "e1", "s2"])
    s2_tap = strip(sheet, "n", pair2.x0, pair2.x1, floor + 2.0)
    pair2_well = well(sheet, pair2.x0, floor + 2.0, pair2.x1, pair2.top)

    # channel above the pairs: s1, fold and err run across it on met2
    s1_jumper = Track(sheet, max(pair1.ceiling, pair2.ceiling) + 0.6)
    fold_bus = Track(sheet, s1_jumper.y + 1.0)
    err_bus = Track(sheet, s1_jumper.y + 2.6)
    vdd_floor = max(pair1_well[3], pair2_well[3]) + WELL_GAP
    vdd_floor = max(vdd_floor, err_bus.y + 1.2)

    # pnp sources, 3 x 3 three-device stacks of one orientation, the e2 unit in the centre
    def source(out, name):
        return series(["vdd", f"{name}1", f"{name}2", out], ["vbp"] * 3)
    names = [["s1a", "s1b", "s1c"], ["s1d", "s2", "s1e"], ["s1f", "s1g", "s1h"]]
    strips = [vdd_floor + WELL]
    sources = []
    for line in names:
        row = Row(sheet, "p", left, strips[-1] + STRIP + 0.8, 9, 16, [source("e2" if name == "s2" else "e1", name) for name in line],
                  bare={f"{name}{n}" for name in line for n in (1, 2)}, sd_order=["vdd", "e1"])
        sources.append(row)
        strips.append(row.ceiling + 0.5)
    detector_load = Row(sheet, "p", sources[0].x1 + 2.0, sources[0].y - POLY_END, 1.5, 20, [["det", "vbp", "vdd"]])
    vdd_strips += [strip(sheet, "n", left, detector_load.x1, y) for y in strips]
    sources_top = strips[-1] + STRIP

    # series devices of pair 1's tail and of the tail reference, each in its own well
    t1_row = Row(sheet, "p", detector_load.x1 + WELL + WELL_GAP + WELL, vdd_floor + WELL + STRIP + 0.8, 5, 15,
                 [series(["s1", "t1c1", "t1"], ["e1", "e1"])], bare={"t1c1"})
    t1_tap = strip(sheet, "n", t1_row.x0, t1_row.x1, vdd_floor + WELL)
    t1_well = well(sheet, t1_row.x0, vdd_floor + WELL, t1_row.x1, t1_row.top)
    r_row = Row(sheet, "p", t1_well[2] + WELL_GAP + WELL, vdd_floor + WELL + STRIP + 0.8, 15, 15,
                [series(["r", "trs1", "vbt"], ["e1", "e1"])], bare={"trs1"})
    r_tap = strip(sheet, "n", r_row.x0, r_row.x1, vdd_floor + WELL)
    r_tap_high = strip(sheet, "n", r_row.x0, r_row.x1, r_row.ceiling + 0.5)
    r_well = well(sheet, r_row.x0, vdd_floor + WELL, r_row.x1, r_tap_high.y + STRIP / 2)
    upper = max(r_well[3], t1_well[3], sources_top - WELL) + WELL_GAP

    # load-node assist, a1 b1 b2 a2 on islands of one device between tap columns
    # a W=29 stack is too tall and too long for the 15 um latch-up reach of its taps, and cannot be split into
    # narrower fingers without leaving its model bin, so each device has an island of its own
    assist = Row(sheet, "p", left, upper + WELL, 29, 16,
                 [finger("aa1", "vbp", "vdd"), finger("ab1", "vbp", "vdd"), finger("lb", "vbp", "ab1"), finger("la", "vbp", "aa1")],
                 sd_order=["vdd", "aa1", "ab1", "la", "lb"], column="vdd")

    # folding sources in fingers of 24, f e / e f
    def folding(out, inner):
        return series(["vdd", inner, out, inner, "vdd"], ["vbp"] * 4)
    strips = [upper + WELL]
    folds = []
    for pair in ((folding("err", "ce3"), folding("fold", "cf3")), (folding("fold", "cf1"), folding("err", "ce1"))):
        row = Row(sheet, "p", assist.x1 + 2.0, strips[-1] + STRIP + 0.8, 24, 16, list(pair), sd_order=["vdd", "fold", "err"])
        folds.append(row)
        strips.append(row.ceiling + 0.5)
    vdd_strips += [strip(sheet, "n", folds[0].x0, folds[0].x1, y) for y in strips]

    # cascodes
    cascodes = Row(sheet, "p", folds[0].x1 + 2.0, upper + WELL, 40, 2,
                   [["t1", "vbc", "t1u"], ["s2", "vbc", "t2u", "vbc", "s2"], ["r", "vbc", "ru", "vbc", "r", "vbc", "ru"]],
                   sd_order=["vdd", "t1", "t1u", "s2", "t2u", "r", "ru"], column="vdd")

    # tail units in fingers of 40, one finger an island, 2-d common centroid with a dummy at each row end
    # fingers of 40 keep the bin of the W=160 unit, and islands of one finger keep every point within reach of a tap
    units = ["ru", "t2u", "t1u", "ru", "t2u", "ru"]
    def tails(order):
        islands = [["vdd", "vdd", "vdd"]]
        for drain in order:
            islands += [finger(drain, "vbt", "vdd", flip=True), finger(drain, "vbt", "vdd")]
        return islands + [["vdd", "vdd", "vdd"]]
    tail_base = max(strips[-1] + STRIP, assist.ceiling, cascodes.ceiling) + 1.0
    tail_low = Row(sheet, "p", left, tail_base, 40, 16, tails(units), sd_order=["vdd", "t1u", "t2u", "ru"],
                   gate_order=["vbt", "vdd"], column="vdd")
    tail_high = Row(sheet, "p", left, tail_low.ceiling + 1.0, 40, 16, tails(units[::-1]), sd_order=["vdd", "t1u", "t2u", "ru"],
                    gate_order=["vbt", "vdd"], column="vdd")

    # vdd well: the sources' part, then the upper part
    right = max(tail_low.x1, cascodes.x1)
    sheet.box(NWELL, left - WELL, vdd_floor, detector_load.x1 + WELL, upper + 0.1)
    sheet.box(NWELL, left - WELL, upper, right + WELL, tail_high.top + WELL)

    # supplies
    sheet.trunk(2.0, *vss_strips, loads_low.track("vss"), loads_low.gate("vss"), loads_high.track("vss"), loads_high.gate("vss"))
    sheet.trunk(detector.at("vss"), vss_strips[0], detector.track("vss"), vss_strips[1])
    sheet.trunk(switches.at("vss"), vss_strips[0], switches.track("vss"), vss_strips[1])
    sheet.trunk(fold_mirror.at("vss"), vss_strips[0], fold_mirror.track("vss"), vss_strips[1])
    sheet.label(MET3, "vss", 2.0, 30.0)
    sheet.trunk(2.0, *vdd_strips[:4], *[row.track("vdd") for row in sources], assist.track("vdd"),
                tail_low.track("vdd"), tail_low.gate("vdd"), tail_high.track("vdd"), tail_high.gate("vdd"))
    sheet.trunk(detector_load.at("vdd"), *vdd_strips, detector_load.track("vdd"), *[row.track("vdd") for row in folds],
                tail_low.track("vdd"), tail_high.track("vdd"))
    sheet.trunk(cascodes.x1 - 2.0, cascodes.track("vdd"), tail_low.track("vdd"), tail_low.gate("vdd"),
                tail_high.track("vdd"), tail_high.gate("vdd"))
    sheet.label(MET3, "vdd", 2.0, 220.0)

    # bias lines
    sheet.trunk(60.0, *[row.gate("vbp") for row in sources], assist.gate("vbp"))
    sheet.trunk(140.0, *[row.gate("vbp") for row in sources], *[row.gate("vbp") for row in folds])
    sheet.trunk(detector_load.at("vbp"), detector_load.gate("vbp"), *[row.gate("vbp") for row in folds])
    sheet.label(MET3, "vbp", 60.0, 160.0)
    sheet.trunk(r_row.at("vbt") - 0.6, r_row.track("vbt"), tail_low.gate("vbt"), tail_high.gate("vbt"))
    sheet.label(MET3, "vbt", r_row.at("vbt") - 0.6, 200.0)
    sheet.label(MET2, "vbc", cascodes.x0 + 1.0, cascodes.gate("vbc").reach(cascodes.x0 + 1.0))

    # tail drains down to the cascodes, cascode outputs to pair 2 and the series devices
    for net in ("t1u", "t2u", "ru"):
        sheet.trunk(cascodes.at(net), cascodes.track(net), tail_low.track(net), tail_high.track(net))
    sheet.trunk(230.0, s2_tap, pair2.track("s2"), pair2.gate("s2"), cascodes.track("s2"))
    sheet.trunk(r_row.at("r") + 1.0, r_tap, r_row.track("r"), r_tap_high, cascodes.track("r"))
    sheet.trunk(t1_row.x1 + 1.3, t1_tap, t1_row.track("t1"), cascodes.track("t1"))
    sheet.trunk(141.0, pair1.track("s1"), pair1.gate("s1"), s1_jumper)
    sheet.trunk(t1_row.at("s1"), s1_jumper, t1_row.track("s1"))

    # emitters
    sheet.trunk(pnp_x + PNP_PITCH + 3.35, emitter, sources[0].track("e1"))
    sheet.trunk(100.0, pair1.gate("e1"), *[row.track("e1") for row in sources])
    sheet.trunk(152.0, pair2.gate("e1"), *[row.track("e1") for row in sources])
    sheet.trunk(195.0, pair2.gate("e1"), t1_row.gate("e1"), r_row.gate("e1"))
    sheet.trunk(e2_ring.x1 - 0.4, e2_ring, pair1.gate("e2"))
    sheet.trunk(sources[1].at("e2"), pair1.gate("e2"), sources[1].track("e2"))

    # load nodes: pair 1, loads and assist on the left, detector and switches on the right
    sheet.trunk(assist.at("la"), loads_high.gate("la"), pair1.track("la"), assist.track("la"))
    sheet.trunk(assist.at("lb"), loads_low.gate("lb"), pair1.track("lb"), assist.track("lb"))
    sheet.trunk(switches.at("la"), switches.track("la"), detector.track("la"), detector.gate("la"), loads_low.gate("la"),
                loads_high.track("la"), loads_high.gate("la"))
    sheet.trunk(switches.at("lb"), switches.track("lb"), detector.track("lb"), loads_low.track("lb"), loads_low.gate("lb"),
                loads_high.gate("lb"))
    sheet.trunk(detector.at("det"), detector.track("det"), detector.gate("det"), detector_load.track("det"))

    # summing nodes: trunks to a bus each in the channel, fold trunks left of the contacts and err trunks right
    sheet.trunk(fold_mirror.at("fold"), fold_mirror.track("fold"), fold_mirror.gate("fold"))
    sheet.trunk(loads_low.at("fold") - 1.7, loads_low.track("fold"), fold_bus)
    sheet.trunk(loads_high.at("err") + 1.7, loads_high.track("err"), err_bus)
    sheet.trunk(folds[1].at("fold") - 2.0, fold_bus, folds[1].track("fold"))
    sheet.trunk(folds[0].at("err") + 2.0, err_bus, folds[0].track("err"))
    sheet.trunk(folds[0].at("fold") - 3.6, fold_bus, folds[0].track("fold"))
    sheet.trunk(folds[1].at("err") + 3.9, err_bus, folds[1].track("err"))
    sheet.trunk(pair2.at("fold") + 2.0, fold_mirror.gate("fold"), loads_high.track("fold"), pair2.track("fold"), fold_bus)
    sheet.trunk(pair2.at("err") - 1.0, fold_mirror.track("err"), loads_low.track("err"), pair2.track("err"), err_bus)
    sheet.label(MET2, "err", pair2.at("err") - 1.0, err_bus.y)
    sheet.label(MET2, "vbg", pair2.x0 + 1.0, pair2.gate("vbg").reach(pair2.x0 + 1.0))
    sheet.label(MET2, "enb", switches.x0 + 0.5, switches.gate("enb").reach(switches.x0 + 0.5))
    sheet.finish()
    marker(sheet, keep_out)
    return sheet


def marker(sheet, keep_out):
    """thick-oxide marker over every 5 V device and well, with the pnp array cut out"""
    index = sheet.layout.layer(*HVI)
    drawn = db.Region()
    for layer in (NWELL, DIFF, TAP):
        drawn.insert(sheet.cell.shapes(sheet.layout.layer(*layer)))
    box = drawn.bbox().enlarged(1000, 1000)
    region = db.Region(box) - db.Region(db.DBox(*keep_out).to_itype(0.001))
    sheet.cell.shapes(index).insert(region)


if __name__ == "__main__":
    sheet = core()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    sheet.layout.write(str(OUT))
    box = sheet.cell.dbbox()
    print(f"wrote {OUT}: {box.width():.2f} x {box.height():.2f} um")
