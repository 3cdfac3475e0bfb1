# ---------------------------------------------------------------------------
# core.py   Auclane core layout: bias_ref, code_bank, delay_gen
# ---------------------------------------------------------------------------
import os
import sys
from pathlib import Path

KLAYOUT_TECH = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path.append(str(KLAYOUT_TECH / "python"))
sys.path.append(str(KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"))

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

OUTPUT = Path("build/gds")

# ---------------------------------------------------------------------------
# Layers and rules (um)
# ---------------------------------------------------------------------------
LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "psd":       (14, 0),
    "nwell":     (31, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "via1":      (19, 0),
    "metal2":    (10, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "m3pin":     (30, 2),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "m4pin":     (50, 2),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}

GRID         = 0.005
UNIT_GAP     = 0.60    # Activ to Activ between units
TRACK_WIDTH  = 0.30
TRACK_PITCH  = 0.70
CHANNEL_GAP  = 0.80    # device edge to the first track
TAP_GAP      = 0.70    # last track to the tap bar
ROW_GAP      = 1.20    # between the channels of two rows
SPINE_WIDTH  = 0.30
SPINE_PITCH  = 0.80
VIA          = 0.19
VIA_PAD      = 0.29
CONT         = 0.16
CONT_PITCH   = 0.36
POLY_BAR     = 0.30    # poly strip that ties a unit's fingers above Activ
ENDCAP       = 0.18    # the PCell's gate extension past Activ
TIE_WIDTH    = 0.50
TIE_HEIGHT   = 1.00
TIE_EVERY    = 4       # units between ties in a tied row


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Block drawing
# ---------------------------------------------------------------------------
class Block:
    def __init__(self, name, ports, parent=None):
        self.name = name
        self.ports = ports
        if parent is None:
            self.layout = db.Layout()
            self.layout.dbu = 0.001
            self.pcells = {}
        else:
            self.layout = parent.layout
            self.pcells = parent.pcells
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.y = 0.0
        self.channels = []
        self.obstacles = []

    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.top.shapes(self.layers[layer]).insert(box)

    def pcell(self, device, params, x, y, rotation=0):
        key = (device, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(device, "SG13_dev", params)
        cell = self.pcells[key]
        trans = db.DCplxTrans(1.0, rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, trans, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        region.merge()
        return [p.bbox().to_dtype(self.layout.dbu).transformed(trans) for p in region.each()]

    def via(self, cut, below, above, x, y, pad=VIA_PAD):
        half = VIA / 2
        pad = pad / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        self.rect(below, x - pad, y - pad, x + pad, y + pad)
        self.rect(above, x - pad, y - pad, x + pad, y + pad)

    def via1(self, x, y):
        self.via("via1", "metal1", "metal2", x, y)

    def via2(self, x, y):
        self.via("via2", "metal2", "metal3", x, y)

    def label(self, layer, net, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(snap((x0 + x1) / 2), snap((y0 + y1) / 2)))
        self.top.shapes(self.layers[layer]).insert(text)

    def write(self):
        OUTPUT.mkdir(parents=True, exist_ok=True)
        path = OUTPUT / f"{self.name}.gds"
        self.layout.write(str(path), db.SaveLayoutOptions())
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um -> {path}")

    def contacts(self, x0, y0, x1, y1):
        # centred single-row or single-column contact chain inside a box
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, int((length - 0.14 - CONT) / CONT_PITCH) + 1)
        span = (count - 1) * CONT_PITCH
        for k in range(count):
            if horizontal:
                cx = (x0 + x1) / 2 - span / 2 + k * CONT_PITCH
                cy = (y0 + y1) / 2
            else:
                cx = (x0 + x1) / 2
                cy = (y0 + y1) / 2 - span / 2 + k * CONT_PITCH
            self.rect("cont", cx - CONT / 2, cy - CONT / 2, cx + CONT / 2, cy + CONT / 2)


# ---------------------------------------------------------------------------
# Units
# ---------------------------------------------------------------------------
# A unit draws itself with its Activ bottom at y and returns the Metal1 ends
# that go down to the source and drain channel, those that go up to the gate
# channel, and its right and top edges.
class Unit:
    def __init__(self, draw, nets, tie=False):
        self.draw = draw
        self.nets = nets
        self.tie = tie


def well_tie(kind):
    """Short tie column inside a row, for rows too deep for the tap bar alone."""
    rail = "VSS" if kind == "n" else "VDD"

    def draw(block, x, y):
        block.rect("activ", x, y, x + TIE_WIDTH, y + TIE_HEIGHT)
        if kind == "n":
            block.rect("psd", x - 0.1, y - 0.1, x + TIE_WIDTH + 0.1, y + TIE_HEIGHT + 0.1)
        block.contacts(x + 0.07, y + 0.07, x + TIE_WIDTH - 0.07, y + TIE_HEIGHT - 0.07)
        centre = x + TIE_WIDTH / 2
        block.rect("metal1", centre - 0.08, y + 0.02, centre + 0.08, y + TIE_HEIGHT - 0.02)
        return [(centre, y + 0.02, rail)], [], x + TIE_WIDTH, y + TIE_HEIGHT

    return Unit(draw, {rail}, tie=True)


def with_ties(kind, units):
    """A tie at both ends and after every TIE_EVERY units."""
    placed = [well_tie(kind)]
    since = 0
    for unit in units:
        placed.append(unit)
        since += 1
        if since >= TIE_EVERY:
            placed.append(well_tie(kind))
            since = 0
    if since:
        placed.append(well_tie(kind))
    return placed


def mos(kind, w, l, ng, drain, gate, source):
    model = "nmos" if kind == "n" else "pmos"
    params = {"model": f"sg13_lv_{model}", "w": f"{w:g}u", "l": f"{l:g}u", "ng": ng}

    def draw(block, x, y):
        cell, trans = block.pcell(model, params, x, y)
        strips = sorted(block.shapes_of(cell, trans, "metal1"), key=lambda b: b.left)
        fingers = sorted(block.shapes_of(cell, trans, "poly"), key=lambda b: b.left)
        activ = block.shapes_of(cell, trans, "activ")[0]
        down = [((s.left + s.right) / 2, s.bottom, source if k % 2 == 0 else drain)
                for k, s in enumerate(strips)]

        # fingers tied by a poly bar above Activ, one contact on each
        bar_bottom = activ.top + ENDCAP
        bar_top = bar_bottom + POLY_BAR
        centres = [(f.left + f.right) / 2 for f in fingers]
        block.rect("poly", min(fingers[0].left, centres[0] - 0.15), bar_bottom,
                   max(fingers[-1].right, centres[-1] + 0.15), bar_top)
        contact_y = (bar_bottom + bar_top) / 2
        for cx in centres:
            block.rect("cont", cx - CONT / 2, contact_y - CONT / 2, cx + CONT / 2, contact_y + CONT / 2)
        block.rect("metal1", centres[0] - 0.13, contact_y - 0.08, centres[-1] + 0.13, contact_y + 0.08)
        middle = centres[len(centres) // 2]
        up = [(middle, contact_y + 0.08, gate)]
        return down, up, activ.right, bar_top

    return Unit(draw, {drain, source})


def dummy(kind, w, l, ng=1):
    rail = "VSS" if kind == "n" else "VDD"
    return mos(kind, w, l, ng, rail, rail, rail)


def poly_resistor(w, l, end_a, end_b):
    params = {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0}

    def draw(block, x, y):
        # The PCell draws its bar upwards, so it is turned flat into the row.
        cell, trans = block.pcell("rppd", params, x + l + 0.61, y, 90)
        heads = sorted(block.shapes_of(cell, trans, "metal1"), key=lambda b: b.left)
        down = [((h.left + h.right) / 2, h.bottom, net) for h, net in zip(heads, (end_a, end_b))]
        outline = cell.dbbox().transformed(trans)
        return down, [], outline.right, outline.top

    return Unit(draw, {end_a, end_b})


def mim_capacitor(w, l, top_net, bottom_net):
    """cap_cmim with both plates brought down to Metal1 beside its lower edge."""
    params = {"w": f"{w:g}u", "l": f"{l:g}u"}
    lift = 4.0
    stack_y = 1.4

    def draw(block, x, y):
        cell, trans = block.pcell("cmim", params, x + 0.6, y + lift)
        top_x = x + 2.6
        bottom_x = x + w - 1.9

        # top plate: TopMetal1 tab down to a TopVia1 beside the plate
        block.rect("topmetal1", top_x - 1.0, y + 0.6, top_x + 1.0, y + lift + 2.0)
        block.rect("topvia1", top_x - 0.21, y + stack_y - 0.21, top_x + 0.21, y + stack_y + 0.21)
        block.rect("metal5", top_x - 0.31, y + stack_y - 0.31, top_x + 0.31, y + stack_y + 0.31)

        # bottom plate: Metal5 tab
        block.rect("metal5", bottom_x - 1.5, y + 0.9, bottom_x + 1.5, y + lift)

        down = []
        for sx, net in ((top_x, top_net), (bottom_x, bottom_net)):
            # pads of 0.4 um meet the minimum area of the inner metals
            block.via("via4", "metal4", "metal5", sx, y + stack_y, pad=0.4)
            block.via("via3", "metal3", "metal4", sx, y + stack_y, pad=0.4)
            block.via("via2", "metal2", "metal3", sx, y + stack_y, pad=0.4)
            block.via1(sx, y + stack_y)
            block.obstacles.append((sx, y + stack_y))
            down.append((sx, y + stack_y - VIA_PAD / 2, net))
        outline = cell.dbbox().transformed(trans)
        return down, [], outline.right, outline.top

    return Unit(draw, {top_net, bottom_net})


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
# Metal1 runs vertically, Metal2 horizontally and Metal3 vertically. Every
# row has a channel of Metal2 tracks below it for sources and drains and one
# above it for gates, and a net that leaves its channel climbs to a Metal3
# spine.
def place_row(block, kind, units, x0=0.0, ties=False):
    rail = "VSS" if kind == "n" else "VDD"
    if ties:
        units = with_ties(kind, units)

    # channel depth first, so that the tap bar sits at the row's lower edge
    nets = sorted({net for unit in units for net in unit.nets})
    tap_bottom = block.y
    tap_top = tap_bottom + 0.44
    tracks = {net: tap_top + TAP_GAP + k * TRACK_PITCH for k, net in enumerate(reversed(nets))}
    base = max(tracks.values(), default=tap_top) + CHANNEL_GAP

    # units, Activ bottoms aligned
    x = x0
    downs, ups = [], []
    right, top = x0, base
    implant = []
    for unit in units:
        down, up, unit_right, unit_top = unit.draw(block, x, base)
        downs += down
        ups += up
        right = max(right, unit_right)
        top = max(top, unit_top)
        if not unit.tie:
            if implant and implant[-1][1] == x - UNIT_GAP:
                implant[-1][1] = unit_right
            else:
                implant.append([x, unit_right])
        x = unit_right + UNIT_GAP
    left = x0

    # source and drain channel
    channel = {}
    for sx, sy, net in downs:
        block.rect("metal1", sx - 0.08, tracks[net], sx + 0.08, sy)
        block.via1(sx, tracks[net])
        channel.setdefault(net, []).append(sx)
    block.channels += [(net, tracks[net], xs) for net, xs in channel.items()]

    # tap bar at the bottom
    tap_y = (tap_top + tap_bottom) / 2
    draw_tap(block, kind, left, tap_bottom, right, tap_top)
    block.via1(left + 0.3, tap_y)
    block.channels.append((rail, tap_y, [left + 0.3]))

    # gate channel
    start = top + CHANNEL_GAP
    nets = sorted({net for _, _, net in ups})
    tracks = {net: start + k * TRACK_PITCH for k, net in enumerate(nets)}
    channel = {}
    for gx, gy, net in ups:
        block.rect("metal1", gx - 0.08, gy, gx + 0.08, tracks[net])
        block.via1(gx, tracks[net])
        channel.setdefault(net, []).append(gx)
    block.channels += [(net, tracks[net], xs) for net, xs in channel.items()]
    highest = max(tracks.values(), default=top)

    # one implant and one well over the whole row, to avoid slivers between
    # units; the well reaches the next row's, so that a stack of rows shares it
    if kind == "p":
        for start, end in implant:
            block.rect("psd", start - 0.3, base - 0.3, end + 0.3, top)
        block.rect("nwell", left - 0.6, tap_bottom - 0.6, right + 0.6, highest + ROW_GAP - 0.6)
    block.y = highest + ROW_GAP
    return left, tap_bottom, right, highest


def draw_tap(block, kind, x0, y0, x1, y1):
    block.rect("activ", x0, y0, x1, y1)
    if kind == "n":
        block.rect("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    block.contacts(x0 + 0.07, y0 + 0.07, x1 - 0.07, y1 - 0.07)
    block.rect("metal1", x0 + 0.02, y0 + 0.07, x1 - 0.02, y1 - 0.07)


# ---------------------------------------------------------------------------
# Spines and ports
# ---------------------------------------------------------------------------
def route(block, port_span=None):
    """Join every net's tracks; a net that leaves its channel, or a port,
    gets a Metal3 spine. Port spines reach across port_span if given.
    Returns the spine position of every port."""
    entries = {}
    for net, y, xs in block.channels:
        entries.setdefault(net, []).append((y, xs))
    missing = [net for net in block.ports if net not in entries]
    if missing:
        raise SystemExit(f"{block.name}: ports with no wire: {' '.join(missing)}")

    spines = {}
    taken = {}
    ordered = sorted(entries, key=lambda n: (n not in block.ports, -len(entries[n]), n))
    for net in ordered:
        pieces = entries[net]
        if len(pieces) == 1 and net not in block.ports:
            track(block, *pieces[0])
            continue
        low = min(y for y, _ in pieces) - 0.3
        high = max(y for y, _ in pieces) + 0.3
        if port_span and net in block.ports:
            low, high = min(low, port_span[0]), max(high, port_span[1])
        every_x = sorted(x for _, xs in pieces for x in xs)
        wanted = round(every_x[len(every_x) // 2] / SPINE_PITCH)
        slot = free_slot(block, taken, wanted, low, high)
        sx = slot * SPINE_PITCH
        taken.setdefault(slot, []).append((low, high))
        block.rect("metal3", sx - SPINE_WIDTH / 2, low, sx + SPINE_WIDTH / 2, high)
        for y, xs in pieces:
            track(block, y, xs + [sx])
            block.via2(sx, y)
        spines[net] = (sx, low, high)
    return spines


def finish(block):
    spines = route(block)
    for net in block.ports:
        sx, low, high = spines[net]
        block.label("m3pin", net, sx - SPINE_WIDTH / 2, low, sx + SPINE_WIDTH / 2, high)
    block.write()


def track(block, y, xs):
    # at least 0.6 um long, for the Metal2 minimum area
    left, right = min(xs) - 0.15, max(xs) + 0.15
    middle = (left + right) / 2
    left, right = min(left, middle - 0.3), max(right, middle + 0.3)
    block.rect("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


def free_slot(block, taken, wanted, low, high):
    for step in range(400):
        for slot in (wanted + step, wanted - step):
            clear = all(high + 1.0 < other_low or low - 1.0 > other_high
                        for other_low, other_high in taken.get(slot, []))
            clear = clear and all(abs(slot * SPINE_PITCH - ox) > 1.2 or not low - 1.0 < oy < high + 1.0
                                  for ox, oy in block.obstacles)
            if clear:
                return slot
    raise SystemExit("no free spine slot")


# ---------------------------------------------------------------------------
# bias_ref
# ---------------------------------------------------------------------------
# The 1:4 NMOS pair and its output copy share one common-centroid row, and
# the PMOS mirror and its copy another. Every unit is a single finger.
BIAS_N_W, BIAS_N_L = 4.0, 4.0      # XM1, XM2, XM5 finger
BIAS_P_W, BIAS_P_L = 4.0, 4.0      # XM3, XM4, XM6 finger
BIAS_R_W, BIAS_R_L = 1.0, 37.0     # XR1
START_P = (0.5, 20.0)              # XS1 w, l
START_N = (1.0, 2.0)               # XS2
KICK_N = (1.0, 0.5)                # XS3

BIAS_N_ROW = "D 5 2 2 2 2 1 1 2 2 2 2 5 D"
BIAS_P_ROW = "D 3 4 6 4 3 6 6 3 4 6 4 3 D"
BIAS_N_NETS = {"1": ("gate_n", "gate_n", "VSS"),
               "2": ("gate_p", "gate_n", "degen"),
               "5": ("IBANK", "gate_n", "VSS")}
BIAS_P_NETS = {"3": ("gate_p", "gate_p", "VDD"),
               "4": ("gate_n", "gate_p", "VDD"),
               "6": ("IFLOOR", "gate_p", "VDD")}


def row_of(kind, pattern, nets, w, l):
    return [dummy(kind, w, l) if key == "D" else mos(kind, w, l, 1, *nets[key])
            for key in pattern.split()]


def bias_ref():
    block = Block("bias_ref", ["VDD", "VSS", "IBANK", "IFLOOR"])
    place_row(block, "n", [poly_resistor(BIAS_R_W, BIAS_R_L, "degen", "VSS"),
                           mos("n", *START_N, 1, "kick", "gate_n", "VSS"),
                           mos("n", *KICK_N, 1, "gate_p", "kick", "gate_n")])
    place_row(block, "n", row_of("n", BIAS_N_ROW, BIAS_N_NETS, BIAS_N_W, BIAS_N_L))
    place_row(block, "p", row_of("p", BIAS_P_ROW, BIAS_P_NETS, BIAS_P_W, BIAS_P_L))
    place_row(block, "p", [mos("p", *START_P, 1, "kick", "gate_n", "VDD")])
    finish(block)


# ---------------------------------------------------------------------------
# code_bank
# ---------------------------------------------------------------------------
# Every mirror unit is one w=1u l=3u finger, placed in one common-centroid
# array with a ring of dummies. The series switches have one 1u finger per
# unit and form their own rows below.
BANK_W, BANK_L     = 1.0, 3.0      # mirror unit
SWITCH_W, SWITCH_L = 1.0, 0.13     # switch finger
BANK_COLUMNS       = 15

# The 188 units are an even count. Seven dummy units inside the array make
# it 15 by 13, because one dummy would need the centre, which XU0 holds, and
# 191 and 193 are prime. They are dealt out as a group of their own.
# group     units  drain        switch  gate  output
BANK_UNITS = {
    "XD":   (5,    "IBANK",      None,   None, None),
    "XU0":  (1,    "drain0",     "XW0",  "W0", "ICODE"),
    "XU1":  (2,    "drain1",     "XW1",  "W1", "ICODE"),
    "XU2":  (4,    "drain2",     "XW2",  "W2", "ICODE"),
    "XU3":  (8,    "drain3",     "XW3",  "W3", "ICODE"),
    "XU4":  (16,   "drain4",     "XW4",  "W4", "ICODE"),
    "XU5":  (32,   "drain5",     "XW5",  "W5", "ICODE"),
    "XK":   (11,   "drain_base", "XKS",  "VSS", "ICODE"),
    "XF":   (109,  "drain_fix",  "XFS",  "VSS", "IFIX"),
    "fill": (7,    None,         None,   None, None),
}

# switch rows, left to right
SWITCH_ROWS = (("XFS", "XW0", "XW1", "XW2"), ("XW5", "XW4", "XW3", "XKS"))


def centroid_array(groups, rows, columns):
    """Map every grid cell to a group so that each group's centroid is the
    grid's centre: odd groups take the centre cell or a pair of mirrored
    triangles, and all other cells are dealt out in point-symmetric pairs."""
    if rows % 2 == 0 or columns % 2 == 0 or rows * columns != sum(groups.values()):
        raise SystemExit("centroid_array: needs an odd grid exactly as large as the units")
    half_x, half_y = columns // 2, rows // 2
    owner = {}
    need = dict(groups)

    odd = sorted((name for name, count in groups.items() if count % 2), key=groups.get)
    owner[(0, 0)] = odd[0]
    need[odd[0]] -= 1
    for scale, (first, second) in enumerate(zip(odd[1::2], odd[2::2]), start=1):
        triangle = [(2 * scale, 0), (-scale, scale), (-scale, -scale)]
        for dx, dy in triangle:
            owner[(dx, dy)] = first
            owner[(-dx, -dy)] = second
        need[first] -= 3
        need[second] -= 3
    if len(odd) % 2 == 0:
        raise SystemExit("centroid_array: an even number of odd groups has no centre")

    pairs = sorted({tuple(sorted([(dx, dy), (-dx, -dy)]))
                    for dx in range(-half_x, half_x + 1) for dy in range(-half_y, half_y + 1)
                    if (dx, dy) not in owner},
                   key=lambda pair: (abs(pair[0][0]) + abs(pair[0][1]), pair))
    total = len(pairs)
    dealt = {name: 0 for name in need}
    for index, pair in enumerate(pairs):
        name = max(need, key=lambda n: need[n] / 2 * (index + 1) / total - dealt[n])
        dealt[name] += 1
        for cell in pair:
            owner[cell] = name
    for name in need:
        if dealt[name] * 2 != need[name]:
            raise SystemExit(f"centroid_array: {name} dealt {dealt[name] * 2} of {need[name]}")
    return [[owner[(column - half_x, row - half_y)] for column in range(columns)]
            for row in range(rows)]


def code_bank():
    block = Block("code_bank", ["VDD", "VSS", "IBANK", "W0", "W1", "W2", "W3", "W4", "W5",
                                "ICODE", "IFIX"])

    # The bank has no NMOS, so a tie of its own holds the substrate at VSS.
    place_row(block, "n", [well_tie("n")])

    # switch rows
    for names in SWITCH_ROWS:
        units = []
        for name in names:
            group = next(g for g, entry in BANK_UNITS.items() if entry[2] == name)
            count, drain, _, gate, output = BANK_UNITS[group]
            units.append(mos("p", SWITCH_W * count, SWITCH_L, count, output, gate, drain))
        place_row(block, "p", units)

    # mirror array inside its dummy ring
    counts = {group: entry[0] for group, entry in BANK_UNITS.items()}
    rows = sum(counts.values()) // BANK_COLUMNS
    grid = centroid_array(counts, rows, BANK_COLUMNS)
    ring = [dummy("p", BANK_W, BANK_L) for _ in range(BANK_COLUMNS + 2)]
    place_row(block, "p", ring)
    for line in grid:
        units = [dummy("p", BANK_W, BANK_L)]
        for group in line:
            drain = BANK_UNITS[group][1]
            if drain is None:
                units.append(dummy("p", BANK_W, BANK_L))
                continue
            units.append(mos("p", BANK_W, BANK_L, 1, drain, "IBANK", "VDD"))
        units.append(dummy("p", BANK_W, BANK_L))
        place_row(block, "p", units)
    place_row(block, "p", ring)
    finish(block)


# ---------------------------------------------------------------------------
# delay_gen
# ---------------------------------------------------------------------------
# The fast and delayed branches are one drawn cell, placed twice mirrored
# about the block's vertical axis with the input buffers between them. A
# branch's nets are named for the branch, and the top level joins them on
# Metal4: loop_in is VSS in the fast branch and test_en_buf in the delayed
# one, bias is IFIX or ICODE, out is GATE_E or GATE_DELAY_E, and ring is
# RING_OUT or the fast branch's unloaded ring_dummy. The width cell and the
# ring's return cell share the branch's cell rows, so the fast branch's twin
# of the return cell lies mirrored opposite the delayed branch's.
# size          w     l     ng
CELL_STARVE_P = (32.0, 0.5,  4)    # XMPS1, XMPS2
CELL_INV_P    = (24.0, 0.13, 6)    # XMPI1, XMPI2
CELL_INV_N    = (12.0, 0.13, 3)    # XMNI1, XMNI2
CELL_STARVE_N = (13.6, 0.85, 4)    # XMNS1, XMNS2
BIAS_DIODE_N  = (13.6, 0.85, 4)    # XNDF, XNMF, XNDD, XNMD
BIAS_DIODE_P  = (32.0, 0.5,  4)    # XPDF, XPDD
NAND_P        = (2.0,  0.13, 1)    # launch and loop NANDs
NAND_N        = (2.0,  0.13, 1)
START_NAND_P  = (8.0,  0.13, 2)    # start NAND
START_NAND_N  = (8.0,  0.13, 2)
SENSE_P       = (2.0,  0.13, 1)    # XPSA, XPSB
SENSE_N       = (1.0,  0.13, 1)    # XNSA, XNSB
BACK_P        = (4.0,  0.13, 1)    # XPBK
BACK_N        = (2.0,  0.13, 1)    # XNBK
OUT_P         = (4.0,  0.13, 1)    # XPAO, XPBO
OUT_N         = (2.0,  0.13, 1)    # XNAO, XNBO
RING_P        = (2.0,  0.13, 1)    # XPR
RING_N        = (1.0,  0.13, 1)    # XNR
INPUT_1_P     = (2.0,  0.13, 1)    # XPIN1
INPUT_1_N     = (1.0,  0.13, 1)    # XNIN1
INPUT_2_P     = (4.0,  0.13, 1)    # XPIN2
INPUT_2_N     = (2.0,  0.13, 1)    # XNIN2
TEST_1_P      = (1.0,  0.13, 1)    # XPTE1
TEST_1_N      = (0.5,  0.13, 1)    # XNTE1
TEST_2_P      = (2.0,  0.13, 1)    # XPTE2
TEST_2_N      = (1.0,  0.13, 1)    # XNTE2
BIAS_CAP      = (20.0, 20.0)       # XCNF, XCPF, XCND, XCPD

# cell          input    output
BRANCH_CELLS = (("width",  "start",  "cell_out"),    # XF1, XD1
                ("return", "back",   "ret"))         # XFR, XDR

# one delay_cell: ports IN OUT VBP VBN, other nets are its own
DELAY_CELL = (
    ("p", CELL_STARVE_P, "pstack1", "VBP", "VDD"),
    ("p", CELL_INV_P,    "mid",     "IN",  "pstack1"),
    ("n", CELL_INV_N,    "mid",     "IN",  "nstack1"),
    ("n", CELL_STARVE_N, "nstack1", "VBN", "VSS"),
    ("p", CELL_STARVE_P, "pstack2", "VBP", "VDD"),
    ("p", CELL_INV_P,    "OUT",     "mid", "pstack2"),
    ("n", CELL_INV_N,    "OUT",     "mid", "nstack2"),
    ("n", CELL_STARVE_N, "nstack2", "VBN", "VSS"),
)

# one branch around its cells; every name in BRANCH_CELLS is a cell's input
# or output
BRANCH = (
    ("n", BIAS_DIODE_N, "bias",     "bias",        "VSS"),
    ("n", BIAS_DIODE_N, "vbp",      "bias",        "VSS"),
    ("p", BIAS_DIODE_P, "vbp",      "vbp",         "VDD"),
    ("p", NAND_P,       "launch",   "test_en_n",   "VDD"),
    ("p", NAND_P,       "launch",   "gate_buf",    "VDD"),
    ("n", NAND_N,       "launch",   "test_en_n",   "launch_x"),
    ("n", NAND_N,       "launch_x", "gate_buf",    "VSS"),
    ("p", NAND_P,       "loop",     "loop_in",     "VDD"),
    ("p", NAND_P,       "loop",     "ret",         "VDD"),
    ("n", NAND_N,       "loop",     "loop_in",     "loop_x"),
    ("n", NAND_N,       "loop_x",   "ret",         "VSS"),
    ("p", START_NAND_P, "start",    "loop",        "VDD"),
    ("p", START_NAND_P, "start",    "launch",      "VDD"),
    ("n", START_NAND_N, "start",    "loop",        "start_x"),
    ("n", START_NAND_N, "start_x",  "launch",      "VSS"),
    ("p", SENSE_P,      "sense",    "cell_out",    "VDD"),
    ("n", SENSE_N,      "sense",    "cell_out",    "VSS"),
    ("p", SENSE_P,      "square",   "sense",       "VDD"),
    ("n", SENSE_N,      "square",   "sense",       "VSS"),
    ("p", BACK_P,       "back",     "square",      "VDD"),
    ("n", BACK_N,       "back",     "square",      "VSS"),
    ("p", OUT_P,        "out_x",    "back",        "VDD"),
    ("p", OUT_P,        "out",      "test_en_buf", "out_x"),
    ("n", OUT_N,        "out",      "back",        "VSS"),
    ("n", OUT_N,        "out",      "test_en_buf", "VSS"),
    ("p", RING_P,       "ring",     "back",        "VDD"),
    ("n", RING_N,       "ring",     "back",        "VSS"),
)

INPUT = (
    ("p", INPUT_1_P, "gate_in_n",   "GATE_IN",   "VDD"),
    ("p", INPUT_2_P, "gate_buf",    "gate_in_n", "VDD"),
    ("p", TEST_1_P,  "test_en_n",   "TEST_EN",   "VDD"),
    ("p", TEST_2_P,  "test_en_buf", "test_en_n", "VDD"),
    ("n", INPUT_1_N, "gate_in_n",   "GATE_IN",   "VSS"),
    ("n", INPUT_2_N, "gate_buf",    "gate_in_n", "VSS"),
    ("n", TEST_1_N,  "test_en_n",   "TEST_EN",   "VSS"),
    ("n", TEST_2_N,  "test_en_buf", "test_en_n", "VSS"),
)

BRANCH_PORTS = ["VDD", "VSS", "gate_buf", "test_en_n", "test_en_buf", "loop_in", "bias", "out", "ring"]
INPUT_PORTS = ["VDD", "VSS", "GATE_IN", "TEST_EN", "gate_buf", "test_en_n", "test_en_buf"]

# top-level net: (fast branch ports, delayed branch ports, input ports)
DELAY_GEN_NETS = {
    "VDD":          (["VDD"],     ["VDD"],                    ["VDD"]),
    "VSS":          (["VSS", "loop_in"], ["VSS"],             ["VSS"]),
    "GATE_IN":      ([],          [],                         ["GATE_IN"]),
    "TEST_EN":      ([],          [],                         ["TEST_EN"]),
    "gate_buf":     (["gate_buf"], ["gate_buf"],              ["gate_buf"]),
    "test_en_n":    (["test_en_n"], ["test_en_n"],            ["test_en_n"]),
    "test_en_buf":  (["test_en_buf"], ["test_en_buf", "loop_in"], ["test_en_buf"]),
    "IFIX":         (["bias"],    [],                         []),
    "ICODE":        ([],          ["bias"],                   []),
    "GATE_E":       (["out"],     [],                         []),
    "GATE_DELAY_E": ([],          ["out"],                    []),
    "RING_OUT":     ([],          ["ring"],                   []),
}
BRANCH_GAP = 3.0
BUS_PITCH  = 0.80
BUS_LOW    = 1.0


def rows_by_kind(devices, rename=lambda net: net):
    rows = {"n": [], "p": []}
    for kind, (w, l, ng), drain, gate, source in devices:
        rows[kind].append(mos(kind, w, l, ng, rename(drain), rename(gate), rename(source)))
    return rows


def cell_net(name, source, output):
    ports = {"IN": source, "OUT": output, "VBP": "vbp", "VBN": "bias", "VDD": "VDD", "VSS": "VSS"}
    return lambda net: ports.get(net, f"{name}_{net}")


def delay_gen():
    ports = ["VDD", "VSS", "GATE_IN", "ICODE", "IFIX", "TEST_EN", "GATE_E", "GATE_DELAY_E", "RING_OUT"]
    top = Block("delay_gen", ports)
    span = (0.0, BUS_LOW + len(DELAY_GEN_NETS) * BUS_PITCH + 0.5)

    # one branch, drawn once
    branch = Block("delay_gen_branch", BRANCH_PORTS, parent=top)
    logic = rows_by_kind(BRANCH)
    place_row(branch, "n", logic["n"], ties=True)
    place_row(branch, "p", logic["p"], ties=True)
    cells = {"n": [], "p": []}
    for name, source, output in BRANCH_CELLS:
        rows = rows_by_kind(DELAY_CELL, cell_net(name, source, output))
        cells["n"] += rows["n"]
        cells["p"] += rows["p"]
    place_row(branch, "n", cells["n"], ties=True)
    place_row(branch, "p", cells["p"], ties=True)
    place_row(branch, "n", [mim_capacitor(*BIAS_CAP, "bias", "VSS"),
                            mim_capacitor(*BIAS_CAP, "VDD", "vbp")])
    branch_spines = route(branch, span)

    # input buffers
    inputs = Block("delay_gen_input", INPUT_PORTS, parent=top)
    rows = rows_by_kind(INPUT)
    place_row(inputs, "n", rows["n"])
    place_row(inputs, "p", rows["p"])
    input_spines = route(inputs, span)

    # placement about the axis x = 0
    input_box = inputs.top.dbbox()
    branch_box = branch.top.dbbox()
    shift = input_box.width() / 2 + BRANCH_GAP - branch_box.left
    places = (
        (branch, branch_spines, db.DCplxTrans(1.0, 180, True, -shift, 0.0)),
        (branch, branch_spines, db.DCplxTrans(1.0, 0, False, shift, 0.0)),
        (inputs, input_spines, db.DCplxTrans(1.0, 0, False, -input_box.center().x, 0.0)),
    )
    for block, _, trans in places:
        top.top.insert(db.DCellInstArray(block.top.cell_index(), trans))

    # Metal4 buses across the three cells
    for index, (net, members) in enumerate(DELAY_GEN_NETS.items()):
        y = BUS_LOW + index * BUS_PITCH
        xs = []
        for (block, spines, trans), names in zip(places, members):
            for name in names:
                sx, low, high = spines[name]
                if not low < y < high:
                    raise SystemExit(f"delay_gen: {name} spine misses bus {net}")
                x = trans.trans(db.DPoint(sx, y)).x
                top.via("via3", "metal3", "metal4", x, y)
                xs.append(x)
        left, right = min(xs) - 0.3, max(xs) + 0.3
        top.rect("metal4", left, y - 0.15, right, y + 0.15)
        if net in ports:
            top.label("m4pin", net, left, y - 0.15, right, y + 0.15)
    top.write()


if __name__ == "__main__":
    wanted = sys.argv[1:] or ["bias_ref", "code_bank", "delay_gen"]
    for name in wanted:
        globals()[name]()
