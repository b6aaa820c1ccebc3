#!/usr/bin/env python3
"""Draw lewsaw_stage and lewsaw_ring into build/gds."""

import argparse
import math
import pathlib

import gdstk

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "spice" / "lewsaw_stage.spice"


def read_schematic(path):
    """Sizes, terminals and models of the stage's devices, by instance name."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes.pop()
        devices[words[0].lower()] = {
            "nets": nodes,
            "model": model,
            "w": float(params["w"]),
            "l": float(params["l"]),
            "nf": int(params.get("nf", 1)),
        }
    return devices


# every size comes from the stage's schematic; only the drawing lives here
DEVICES, SIZES, TERMINALS = {}, {}, {}


def load(path):
    DEVICES.update(read_schematic(path))
    SIZES.update({name: (d["w"], d["l"], d["nf"]) for name, d in DEVICES.items()})
    TERMINALS.update({name: tuple(d["nets"][:3]) for name, d in DEVICES.items()
                      if not d["model"].startswith("sky130_fd_pr__cap")})


def low_threshold(*names):
    kinds = {DEVICES[name]["model"].endswith("_lvt") for name in names}
    assert len(kinds) == 1, names
    return kinds.pop()


STAGE_PORTS = ["avdd", "dvdd", "vss", "vbn", "vbp", "vref1", "sb", "prev",
               "sense", "ramp", "swb", "leak2", "leak1a", "leak1b"]

# trunk columns from the left; the ramp, prev and sense trunks run low in
# the cell, so their near columns hold nets that start higher up
COLUMNS = ["en", "pd", "sense", "sb", "dvdd", "swb", "dis", "tail", "prev",
           "mirror", "vref1", "avdd", "vbn", "tg", "ramp", "vbp", "inner",
           "leak2", "leak1a", "leak1b", "outer", "vss"]
BOTTOM_PORTS = ["sense", "prev", "ramp"]
RAMP_LANES = ["ramp1", "ramp4", "ramp2", "ramp5", "ramp3", "ramp6"]

RING_STAGES = [
    # prev, sense, ramp, swb, leak2, leak1a, leak1b
    ("ramp6", "ramp3", "ramp1", "swb1", "vbl", "vbl", "vbl"),
    ("ramp1", "ramp4", "ramp2", "swb2", "vbl", "vbl", "avdd"),
    ("ramp2", "ramp5", "ramp3", "swb3", "vbl", "avdd", "avdd"),
    ("ramp3", "ramp6", "ramp4", "swb4", "avdd", "avdd", "avdd"),
    ("ramp4", "ramp1", "ramp5", "swb5", "avdd", "avdd", "avdd"),
    ("ramp5", "ramp2", "ramp6", "swb6", "avdd", "avdd", "avdd"),
]

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABEL = {"met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# rules, from the kit's device generators (um)
CONT = 0.17            # licon and mcon
DIFF_ENC = 0.06        # diff around licon
GATE_CONT = 0.145      # gate edge to diffusion contact centre
BAR_GAP = 0.34         # diff edge to the gate bar
BAR = 0.27             # bar height, licon and 0.05 poly each side
BAR_MID = BAR_GAP + BAR / 2
BAR_REACH = 0.42       # last diffusion contact to bar contact, centres
ENDCAP = 0.13
STRIP = 0.26           # met1 over a contact column, encloses via1
TRACK = 0.30           # met2 track
TRACK_PITCH = 0.60
TRACK_GAP = 0.4
TRUNK = 0.40           # met3 trunk
TRUNK_PITCH = 0.80
ISLAND_GAP = 0.45
TRUNK_X0 = 0.6
ROWS_BOTTOM = 1.0
FOLD_WIDTH = 2.5
CHANNEL_MARGIN = 1.0
LANE = 0.3             # met4 ramp lane and shield, widened at vias
LANE_PITCH = 1.2
LANE_END = 0.2
TAP = 0.14             # met2 ramp tap and guard, widened at vias
IMPLANT_MARGIN = 0.30
WELL_ENC = 0.30
WELL_GAP = 1.27
STAGE_GAP = 0.8
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def box(self, layer, x, y, half_x, half_y):
        self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)

    def label(self, layer, text, x, y, half=0.15):
        number, datatype = LABEL[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))
        number, datatype = PIN[layer]
        self.cell.add(gdstk.rectangle((snap(x - half), snap(y - half)),
                                      (snap(x + half), snap(y + half)),
                                      layer=number, datatype=datatype))

    def via1(self, x, y):
        self.box("via", x, y, 0.075, 0.075)

    def via2(self, x, y):
        self.box("via2", x, y, 0.1, 0.1)

    def via3(self, x, y):
        self.box("via3", x, y, 0.1, 0.1)

    def poly_contact(self, x, y):
        self.box("licon", x, y, CONT / 2, CONT / 2)
        self.box("npc", x, y, CONT / 2 + 0.1, CONT / 2 + 0.1)
        self.box("li", x, y, CONT / 2, CONT / 2 + 0.08)
        self.box("mcon", x, y, CONT / 2, CONT / 2)


# islands: one diffusion with its fingers

class Island:
    """Diffusion nets and gate nets alternate in seq; dummies tie their gate
    to the end diffusion, so they are shorted and off."""

    def __init__(self, seq, width, length, dummies=False, lvt=False):
        assert len(seq) % 2 == 1
        self.lvt = lvt
        self.width = width
        self.length = length
        if dummies:
            seq = [seq[0], None] + list(seq) + [None, seq[-1]]
        self.diffs = seq[0::2]
        self.gates = seq[1::2]
        nets = []
        for net in self.gates:
            if net is not None and net not in nets:
                nets.append(net)
        assert 1 <= len(nets) <= 2, nets
        self.top_net = nets[0]
        self.bottom_net = nets[1] if len(nets) == 2 else None
        assert not (dummies and self.bottom_net)
        self.pitch = length + 2 * GATE_CONT

    def span(self):
        left = -(BAR_REACH + 0.165) if self.bottom_net else -(GATE_CONT + 0.165)
        columns = (len(self.diffs) - 1) * self.pitch
        return left, columns + BAR_REACH + 0.165

    def draw(self, canvas, x, y):
        """Draw with the first diffusion contact at x; return the via points."""
        width, length = self.width, self.length
        points = []
        columns = [x + i * self.pitch for i in range(len(self.diffs))]

        canvas.rect("diff", columns[0] - GATE_CONT, y, columns[-1] + GATE_CONT, y + width)

        count = max(1, int((width - 2 * DIFF_ENC + CONT) / (2 * CONT) + 1e-9))
        spread = (count - 1) * 2 * CONT
        first = y + width / 2 - spread / 2
        for i, (cx, net) in enumerate(zip(columns, self.diffs)):
            for k in range(count):
                canvas.box("licon", cx, first + k * 2 * CONT, CONT / 2, CONT / 2)
            li_bottom = min(first - CONT / 2 - 0.08, y + width / 2 - 0.2)
            li_top = max(first + spread + CONT / 2 + 0.08, y + width / 2 + 0.2)
            mcons = max(1, int((li_top - li_bottom - CONT) / 0.36 + 1e-9) + 1)
            m_first = (li_top + li_bottom) / 2 - (mcons - 1) * 0.18
            # ramp drains keep li alone over the diffusion and one mcon at
            # the top, which takes the met1 beside the other fingers off the ramp
            if net == "ramp":
                m_first += (mcons - 1) * 0.36
                mcons = 1
            for k in range(mcons):
                canvas.box("mcon", cx, m_first + k * 0.36, CONT / 2, CONT / 2)
            dummy_end = (i == 0 and self.gates[0] is None) or \
                        (i == len(columns) - 1 and self.gates[-1] is None)
            if dummy_end:
                li_bottom = y - BAR_MID - CONT / 2 - 0.08
            canvas.rect("li", cx - CONT / 2, li_bottom, cx + CONT / 2, li_top)
            points.append((net, cx, m_first - CONT / 2 - 0.06))

        top_gates, bottom_gates = [], []
        for i, net in enumerate(self.gates):
            left = columns[i] + GATE_CONT
            right = left + length
            if net is None:
                outer = columns[i] if i == 0 else columns[i + 1]
                canvas.rect("poly", left, y - BAR_GAP - BAR, right, y + width + ENDCAP)
                if i == 0:
                    canvas.rect("poly", outer - 0.165, y - BAR_GAP - BAR, right, y - BAR_GAP)
                else:
                    canvas.rect("poly", left, y - BAR_GAP - BAR, outer + 0.165, y - BAR_GAP)
                canvas.box("licon", outer, y - BAR_MID, CONT / 2, CONT / 2)
                canvas.box("npc", outer, y - BAR_MID, CONT / 2 + 0.1, CONT / 2 + 0.1)
            elif net == self.top_net:
                canvas.rect("poly", left, y - ENDCAP, right, y + width + BAR_GAP + BAR)
                top_gates.append(left)
            else:
                canvas.rect("poly", left, y - BAR_GAP - BAR, right, y + width + ENDCAP)
                bottom_gates.append(left)

        contact_x = columns[-1] + BAR_REACH
        canvas.rect("poly", top_gates[0], y + width + BAR_GAP,
                    contact_x + 0.165, y + width + BAR_GAP + BAR)
        canvas.poly_contact(contact_x, y + width + BAR_MID)
        points.append((self.top_net, contact_x, y + width + BAR_MID - CONT / 2 - 0.06))
        if self.bottom_net:
            contact_x = columns[0] - BAR_REACH
            canvas.rect("poly", contact_x - 0.165, y - BAR_GAP - BAR,
                        bottom_gates[-1] + length, y - BAR_GAP)
            canvas.poly_contact(contact_x, y - BAR_MID)
            points.append((self.bottom_net, contact_x, y - BAR_MID - CONT / 2 - 0.06))
        return points


# rows: islands side by side, taps at both ends, met2 tracks above

class Row:
    def __init__(self, name, kind, islands, supply, well=None, centre=None):
        self.name = name
        self.centre = centre
        self.kind = kind
        self.islands = islands
        self.supply = supply
        self.well = well
        self.height = max(island.width for island in islands)

    def place(self, canvas, x, y):
        """Draw the row from x, y; return the via points and the row extent."""
        points = []
        implant = "psdm" if self.kind == "p" else "nsdm"
        tap_implant = "nsdm" if self.kind == "p" else "psdm"
        tap_height = max(0.6, min(self.height, 2.0))

        cursor = x + 0.41 + 0.125 + IMPLANT_MARGIN
        first = cursor
        spans = []
        for island in self.islands:
            left, right = island.span()
            origin = cursor - left
            points += island.draw(canvas, origin, y)
            spans.append((origin + left, origin + right))
            cursor = origin + right + ISLAND_GAP
        last = cursor - ISLAND_GAP

        canvas.rect(implant, first - IMPLANT_MARGIN, y - 0.125,
                    last + IMPLANT_MARGIN, y + self.height + 0.125)
        # one lvtn shape over each run of low-threshold islands
        run = None
        for island, span in zip(self.islands + [None], spans + [None]):
            if island is not None and island.lvt:
                run = (run[0] if run else span[0], span[1])
            elif run:
                canvas.rect("lvtn", run[0] - 0.18, y - 0.18, run[1] + 0.18, y + self.height + 0.18)
                run = None

        tap_lefts = [first - IMPLANT_MARGIN - 0.125 - 0.41, last + IMPLANT_MARGIN + 0.125]
        for tap_x in tap_lefts:
            cx = tap_x + 0.205
            canvas.rect("tap", tap_x, y, tap_x + 0.41, y + tap_height)
            canvas.rect(tap_implant, tap_x - 0.125, y - 0.125, tap_x + 0.535, y + tap_height + 0.125)
            count = max(1, int((tap_height - 0.24 + CONT) / (2 * CONT) + 1e-9))
            start = y + tap_height / 2 - (count - 1) * CONT
            for k in range(count):
                canvas.box("licon", cx, start + k * 2 * CONT, CONT / 2, CONT / 2)
            li_half = max((count - 1) * CONT + CONT / 2 + 0.08, 0.2)
            canvas.rect("li", cx - CONT / 2, y + tap_height / 2 - li_half,
                        cx + CONT / 2, y + tap_height / 2 + li_half)
            mcons = max(1, int((2 * li_half - CONT) / 0.36 + 1e-9) + 1)
            m_first = y + tap_height / 2 - (mcons - 1) * 0.18
            for k in range(mcons):
                canvas.box("mcon", cx, m_first + k * 0.36, CONT / 2, CONT / 2)
            points.append((self.supply, cx, m_first - CONT / 2 - 0.06))

        left = tap_lefts[0]
        right = tap_lefts[1] + 0.41
        return points, (left, right)


def track_spans(points, trunk_x):
    spans = {}
    for net in track_nets(points):
        xs = [x for n, x, _ in points if n == net]
        if net in trunk_x:
            xs.append(trunk_x[net])
        spans[net] = (min(xs) - 0.2, max(xs) + 0.2)
    return spans


def pack(spans):
    """Track slot of each net, the lowest whose tracks leave room for its span."""
    slots, slot_of = [], {}
    for net, (start, end) in spans.items():
        for k, taken in enumerate(slots):
            if all(end + TRACK_GAP <= a or b + TRACK_GAP <= start for a, b in taken):
                break
        else:
            k = len(slots)
            slots.append([])
        slots[k].append((start, end))
        slot_of[net] = k
    return slot_of


def track_nets(points):
    """Ramp, prev and sense take the lowest tracks, nearest their row."""
    nets = [net for net in BOTTOM_PORTS[::-1] if any(n == net for n, _, _ in points)]
    for net, _, _ in points:
        if net not in nets:
            nets.append(net)
    return nets


# the stage

def mirror_order(pairs_a, pairs_b):
    """Spread the b pairs symmetrically among the a pairs."""
    total = pairs_a + pairs_b
    order = ["a"] * total
    for k in range(pairs_b):
        position = (k + 0.5) * total / pairs_b
        order[int(position) if k < pairs_b / 2 else int(math.ceil(position)) - 1] = "b"
    return order


DRAWN = set()


def expect(name, drain, gate, source, body):
    """Stop if the schematic no longer wires a device as it is drawn."""
    nets = DEVICES[name]["nets"]
    assert nets == [drain, gate, source, body], (name, nets)
    DRAWN.add(name)


def ratioed(diode, output):
    # the two sides of a ratioed pair share one finger, so they interleave in one row
    wd, ld, nfd = SIZES[diode]
    wo, lo, nfo = SIZES[output]
    assert wd / nfd == wo / nfo and ld == lo and nfd % 2 == 0 and nfo % 2 == 0
    return wd / nfd, ld, nfd, nfo


def stage_rows():
    def single(name, body):
        w, l, nf = SIZES[name]
        drain, gate, source = TERMINALS[name]
        expect(name, drain, gate, source, body)
        # a single finger wider than a row's usual height is drawn as two
        # around one drain, which LVS merges, so the rows under the ramp
        # trunk stay low
        if nf == 1 and w > FOLD_WIDTH:
            nf = 2
        seq = [source]
        for k in range(nf):
            seq += [gate, drain if k % 2 == 0 else source]
        return Island(seq, w / nf, l, lvt=low_threshold(name))

    logic_n = Row("logic_n", "n",
                  [single(name, "vss") for name in
                   ("xpassn", "xpull", "xdn", "xenn1", "xenn2", "xpdn")],
                  "vss")

    w, l, nf = SIZES["xmt"]
    expect("xmt", "tail", "tg", "vss", "vss")
    seq = ["vss"]
    for k in range(nf):
        seq += ["tg", "tail" if k % 2 == 0 else "vss"]
    tail = Row("tail", "n", [Island(seq, w / nf, l, dummies=True, lvt=low_threshold("xmt"))], "vss")

    # the pair sits with the ramp's other loads, near the ports
    w, l, nf = SIZES["xm1"]
    assert SIZES["xm2"] == SIZES["xm1"] and nf % 2 == 0
    expect("xm1", "mirror", "prev", "tail", "vss")
    expect("xm2", "avdd", "vref1", "tail", "vss")
    seq = ["mirror"]
    for k in range(nf // 2):
        seq += ["prev", "tail", "vref1", "avdd", "vref1", "tail", "prev", "mirror"]
    pair = Island(seq, w / nf, l, lvt=low_threshold("xm1", "xm2"))
    steer = Row("steer", "n", [single("xsn", "vss"), pair, single("xm3", "vss")], "vss")

    logic_p = Row("logic_p", "p",
                  [single(name, "dvdd") for name in ("xsp", "xdp", "xenp1", "xenp2", "xpdp")],
                  "dvdd", well="dvdd")

    finger, ld, nfd, nfo = ratioed("xmpd", "xmpo")
    expect("xmpd", "inner", "mirror", "avdd", "avdd")
    expect("xmpo", "outer", "mirror", "avdd", "avdd")
    order = mirror_order(nfd // 2, nfo // 2)
    seq = ["avdd"]
    for unit in order:
        seq += ["mirror", "inner" if unit == "a" else "outer", "mirror", "avdd"]
    mirror = Row("mirror", "p",
                 [Island(seq, finger, ld, dummies=True, lvt=low_threshold("xmpd", "xmpo"))],
                 "avdd", well="avdd")

    finger, ld, nfd, nfo = ratioed("xmcd", "xmco")
    expect("xmcd", "mirror", "vbp", "inner", "avdd")
    expect("xmco", "ramp", "vbp", "outer", "avdd")
    # output cascodes grouped in the middle keeps the ramp's drains together
    # and the row common-centroid
    pairs_a, pairs_b = nfd // 2, nfo // 2
    centre = ["a"] * (pairs_a // 2) + ["b"] * pairs_b + ["a"] * (pairs_a - pairs_a // 2)
    groups = []
    for unit in centre:
        if unit == "a":
            pair = ["inner", "vbp", "mirror", "vbp", "inner"]
        else:
            pair = ["outer", "vbp", "ramp", "vbp", "outer"]
        if groups and groups[-1][-1] == pair[0]:
            groups[-1] += pair[1:]
        else:
            groups.append(pair)
    lvt = low_threshold("xmcd", "xmco")
    # every group has its own end dummies, so no cascode finger sits at a
    # diffusion end
    islands = [Island(seq, finger, ld, dummies=True, lvt=lvt) for seq in groups]
    cascode = Row("cascode", "p", islands, "avdd", well="avdd", centre="ramp")
    # the leaks sit under the ramp trunk, so their ramp track is short
    leaks = Row("leaks", "p", [single(name, "avdd") for name in ("xleak2", "xleak1a", "xleak1b")],
                "avdd", well="avdd", centre="ramp")

    # rows from the bottom edge: the ramp's loads first
    return [steer, logic_p, leaks, cascode, mirror, logic_n, tail]


def draw_stage(library):
    cell = library.new_cell("lewsaw_stage")
    canvas = Canvas(cell)
    rows = stage_rows()

    w, l, _ = SIZES["xcn"]
    assert DEVICES["xcn"]["nets"] == ["ramp", "vss"]
    DRAWN.add("xcn")
    assert DRAWN == set(DEVICES), set(DEVICES) ^ DRAWN
    trunk_x = {net: TRUNK_X0 + k * TRUNK_PITCH for k, net in enumerate(COLUMNS)}
    cap_x = trunk_x["ramp"] + TRUNK / 2 + 1.2 + 0.2 + 0.1
    cap_y = 1.0
    trunk_x["vss"] = max(trunk_x["vss"], cap_x + w + 0.4)

    # rows, each with its met2 tracks above it
    y = ROWS_BOTTOM
    placed = []
    for row in rows:
        x = 0.0
        if row.centre:
            scratch = Canvas(gdstk.Cell("scratch"))
            points, (left, right) = row.place(scratch, 0.0, y)
            xs = [px for net, px, _ in points if net == row.centre]
            # the row's well keeps half the well spacing inside the trunks, so the
            # wells of neighbouring stages stay apart
            bank_right = max(trunk_x.values()) + TRUNK / 2
            x = min(trunk_x[row.centre] - (min(xs) + max(xs)) / 2,
                    bank_right - right - WELL_ENC - WELL_GAP / 2)
        points, (left, right) = row.place(canvas, x, y)
        spans = track_spans(points, trunk_x)
        slot_of = pack(spans)
        base = y + row.height + BAR_GAP + BAR + 0.45
        tracks = {net: base + k * TRACK_PITCH for net, k in slot_of.items()}
        placed.append((row, points, tracks, spans, y, left, right))
        y = base + max(slot_of.values()) * TRACK_PITCH + TRACK / 2 + 1.0
    cell_top = y

    rows_of = {}
    for row, points, tracks, *_ in placed:
        for net in tracks:
            rows_of.setdefault(net, set()).add(row.name)
    trunk_nets = set(STAGE_PORTS) | {net for net, names in rows_of.items() if len(names) > 1}
    assert trunk_nets == set(COLUMNS), trunk_nets ^ set(COLUMNS)

    # ramp capacitor beside the lowest rows, right of the ramp trunk, where
    # only trunks that start higher up pass; it keeps 1.2 um from every other
    # met3, and its plate runs out to the vss trunk
    beside = [net for net in COLUMNS[COLUMNS.index("ramp") + 1:] if net != "vss"]
    lowest = min(tracks[net] for _, _, tracks, *_ in placed for net in beside if net in tracks)
    assert cap_y + l + 0.2 + 1.2 < lowest - 0.2, ("capacitor too tall", l, lowest)
    canvas.rect("capm", cap_x, cap_y, cap_x + w, cap_y + l)
    canvas.rect("met3", cap_x - 0.2, cap_y - 0.2, trunk_x["vss"] + TRUNK / 2, cap_y + l + 0.2)
    # the top plate is reached through one band of via3 only, because met4
    # over the whole plate adds met4 to met3 coupling on the ramp
    ramp_y = cap_y + l / 2
    count_x = int((w - 0.8) / 0.4 + 1e-9) + 1
    start_x = cap_x + w / 2 - (count_x - 1) * 0.2
    canvas.rect("met4", cap_x + 0.2, ramp_y - 0.6, cap_x + w - 0.2, ramp_y + 0.6)
    for i in range(count_x):
        for j in (-1, 0, 1):
            canvas.via3(start_x + i * 0.4, ramp_y + j * 0.4)
    canvas.rect("met4", trunk_x["ramp"] - 0.3, ramp_y - 0.5, cap_x + 0.7, ramp_y + 0.5)
    canvas.via3(trunk_x["ramp"], ramp_y)

    low, high = {"vss": cap_y}, {}
    for row, points, tracks, spans, *_ in placed:
        for net, x, bottom in points:
            track_y = tracks[net]
            canvas.rect("met1", x - STRIP / 2, bottom, x + STRIP / 2, track_y + 0.16)
            canvas.via1(x, track_y)
        for net, track_y in tracks.items():
            start, end = spans[net]
            if net in trunk_x:
                canvas.via2(trunk_x[net], track_y)
                low[net] = min(low.get(net, track_y), track_y)
                high[net] = max(high.get(net, track_y), track_y)
            canvas.rect("met2", start, track_y - TRACK / 2, end, track_y + TRACK / 2)

    # trunks; ramp ports end at the bottom edge, the others at the top edge
    for net, x in trunk_x.items():
        bottom, top = low[net] - 0.2, high[net] + 0.2
        if net in BOTTOM_PORTS:
            bottom = 0.0
            canvas.label("met3", net, x, 0.3)
        elif net in STAGE_PORTS:
            top = cell_top
            canvas.label("met3", net, x, cell_top - 0.3)
        canvas.rect("met3", x - TRUNK / 2, bottom, x + TRUNK / 2, top)

    # wells, one over each run of rows on the same supply
    groups = []
    for row, _, _, _, y0, left, right in placed:
        if row.well and groups and groups[-1][0] == row.well and groups[-1][-1] is row_before:
            groups[-1][1].append((row, y0, left, right))
        elif row.well:
            groups.append([row.well, [(row, y0, left, right)], None])
        if row.well:
            groups[-1][-1] = row
        row_before = row
    for _, members, _ in groups:
        bottom = members[0][1] - BAR_GAP - BAR - WELL_ENC
        top = members[-1][1] + members[-1][0].height + BAR_GAP + BAR + WELL_ENC
        left = min(m[2] for m in members) - WELL_ENC
        right = max(m[3] for m in members) + WELL_ENC
        canvas.rect("nwell", left, bottom, right, top)

    (x0, _), (x1, _) = cell.bounding_box()
    pitch = x1 - x0 + STAGE_GAP
    return cell, trunk_x, pitch, cell_top


# the ring: stages 1 to 3 in one row over stages 4 to 6, stage n + 3 mirrored
# under stage n, so every ramp port faces the channel between the rows

def landing(canvas, x, y):
    """A met2 line up to a met3 pad under the met4 line at y, ready for a via3 at x, y."""
    canvas.rect("met2", x - 0.15, y - 0.5, x + 0.15, y - 0.1)
    canvas.rect("met3", x - 0.2, y - 0.5, x + 0.2, y + 0.2)
    canvas.via2(x, y - 0.3)
    canvas.box("met4", x, y, 0.2, 0.2)


def draw_ring(library, stage, trunk_x, pitch, stage_top):
    cell = library.new_cell("lewsaw_ring")
    canvas = Canvas(cell)
    (x0, _), (x1, _) = stage.bounding_box()

    # the lower row is shifted by half the prev to sense spacing, so that its
    # prev tap falls midway between the upper row's prev and sense taps
    ramp_x, prev_x, sense_x = (trunk_x[port] for port in BOTTOM_PORTS[::-1])
    shift = (sense_x - prev_x) / 2
    step = abs(shift)
    # stage n + 1 sits on the prev side of stage n
    direction = 1 if prev_x > ramp_x else -1

    # met4 lanes, each between two vss shields
    lines = []
    for net in RAMP_LANES:
        lines += ["vss", net]
    lines.append("vss")
    line_y = [CHANNEL_MARGIN + k * LANE_PITCH for k in range(len(lines))]
    shields = [y for net, y in zip(lines, line_y) if net == "vss"]
    lane_y = {net: y for net, y in zip(lines, line_y) if net != "vss"}
    channel = line_y[-1] + CHANNEL_MARGIN

    placements = []
    for k in range(6):
        row, position = divmod(k, 3)
        column = position if direction == 1 else 2 - position
        if row == 0:
            origin = (column * pitch, channel)
            cell.add(gdstk.Reference(stage, origin))
        else:
            origin = (column * pitch + shift, 0.0)
            cell.add(gdstk.Reference(stage, origin, x_reflection=True))
        placements.append((k, origin, 1 - 2 * row))

    taps = []
    for k, origin, turn in placements:
        prev, sense, ramp = RING_STAGES[k][:3]
        for port, net in (("prev", prev), ("sense", sense), ("ramp", ramp)):
            taps.append((k, port, net, origin[0] + trunk_x[port], turn))
    xs = sorted(x for *_, x, _ in taps)
    assert all(b - a > step - 0.01 for a, b in zip(xs, xs[1:])), "taps closer than their guards"

    # every lane as long as the longest, so all six carry the same length
    spans = {}
    for net in RAMP_LANES:
        xs = [x for *_, n, x, _ in taps if n == net]
        spans[net] = (min(xs), max(xs))
    length = max(high - low for low, high in spans.values()) + 2 * LANE_END

    left = min(x0, x0 + shift) - 0.7
    right = 2 * pitch + max(x1, x1 + shift) + 1.0
    for y in shields:
        canvas.rect("met4", left, y - LANE / 2, right, y + LANE / 2)
    for net, (low, high) in spans.items():
        start = (low + high) / 2 - length / 2
        y = lane_y[net]
        canvas.rect("met4", start, y - LANE / 2, start + length, y + LANE / 2)
        canvas.label("met4", net, start + 0.4, y, half=0.15)

    # straps 0.8 wide above and below the rows, joined at the left end
    straps = ["vss", "avdd", "dvdd", "vbn", "vbp", "vbl", "vref1", "sb"]
    # only stages 1 to 3 have leaks on vbl, so it has no lower strap
    lower_straps = [net for net in straps if net != "vbl"]
    upper = {net: channel + stage_top + 1.2 + 1.6 * k for k, net in enumerate(straps)}
    lower = {net: -stage_top - 1.2 - 1.6 * k for k, net in enumerate(lower_straps)}
    outer_top = upper[straps[-1]] + 0.4
    outer_bottom = lower[lower_straps[-1]] - 0.4
    strap_left = left - 1.2 - 1.0 * len(lower_straps)
    canvas.rect("met4", strap_left, upper["vbl"] - 0.4, right, upper["vbl"] + 0.4)
    for k, net in enumerate(lower_straps):
        x = left - 1.2 - 1.0 * k
        for ty in (upper[net], lower[net]):
            canvas.rect("met4", min(strap_left, x - 0.4), ty - 0.4, right, ty + 0.4)
            canvas.via3(x, ty)
        canvas.rect("met3", x - 0.3, lower[net] - 0.4, x + 0.3, upper[net] + 0.4)
    for net in straps:
        canvas.label("met4", net, right - 0.6, upper[net])
    x = left - 1.2
    for y in shields:
        canvas.rect("met4", x - 0.4, y - LANE / 2, left, y + LANE / 2)
        canvas.box("met4", x, y, 0.2, 0.2)
        canvas.via3(x, y)

    # each tap leaves its trunk on met2 and crosses the whole channel, so
    # every tap has the same length and crossings whichever lane it takes
    bottom, top = shields[0] - 0.6, shields[-1] + LANE / 2 + 0.2
    for k, port, net, x, turn in taps:
        edge = channel if turn == 1 else 0.0
        canvas.rect("met3", x - TRUNK / 2, edge - turn * 0.6, x + TRUNK / 2, edge + turn * 0.5)
        canvas.via2(x, edge - turn * 0.4)
        canvas.rect("met2", x - 0.15, edge - turn * 0.6, x + 0.15, edge - turn * 0.2)
        if turn == 1:
            canvas.rect("met2", x - TAP / 2, bottom, x + TAP / 2, edge - 0.15)
        else:
            canvas.rect("met2", x - TAP / 2, 0.15, x + TAP / 2, top)
        landing(canvas, x, lane_y[net])
        canvas.via3(x, lane_y[net])

    # vss guards midway between neighbouring taps and outside the outer ones
    guards = set()
    for *_, x, _ in taps:
        for side in (-1, 1):
            guards.add(round((x + side * step / 2) / GRID) * GRID)
    for x in sorted(guards):
        canvas.rect("met2", x - TAP / 2, bottom, x + TAP / 2, top)
        for y in shields:
            landing(canvas, x, y)
            canvas.via3(x, y)

    for k, origin, turn in placements:
        prev, sense, ramp, swb, leak2, leak1a, leak1b = RING_STAGES[k]

        def column(port):
            return origin[0] + trunk_x[port]

        nets = {"leak2": leak2, "leak1a": leak1a, "leak1b": leak1b}
        for port in straps:
            if port in STAGE_PORTS:
                nets[port] = port
        straps_here = upper if turn == 1 else lower
        edge = origin[1] + turn * stage_top
        for port, net in nets.items():
            x = column(port)
            end = straps_here[net] + turn * 0.4
            canvas.rect("met3", x - TRUNK / 2, edge - turn * 0.5, x + TRUNK / 2, end)
            canvas.via3(x, straps_here[net])
        if swb in ("swb2", "swb5"):
            x = column("swb")
            end = outer_top if turn == 1 else outer_bottom
            canvas.rect("met3", x - TRUNK / 2, edge - turn * 0.5, x + TRUNK / 2, end)
            canvas.label("met3", swb, x, end - turn * 0.3)
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", type=pathlib.Path, default=SCHEMATIC)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/gds"))
    args = parser.parse_args()
    load(args.schematic)
    out = args.out
    out.mkdir(parents=True, exist_ok=True)

    library = gdstk.Library("lewsaw", unit=1e-6, precision=1e-9)
    stage, trunk_x, pitch, top = draw_stage(library)
    stage_library = gdstk.Library("lewsaw", unit=1e-6, precision=1e-9)
    stage_library.add(stage)
    stage_library.write_gds(out / "lewsaw_stage.gds")

    ring = draw_ring(library, stage, trunk_x, pitch, top)
    ring_library = gdstk.Library("lewsaw", unit=1e-6, precision=1e-9)
    ring_library.add(ring, stage)
    ring_library.write_gds(out / "lewsaw_ring.gds")


if __name__ == "__main__":
    main()
