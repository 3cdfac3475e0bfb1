# ---------------------------------------------------------------------------
# core.py   Auclane core layout: bias_ref, code_bank, delay_gen
# ---------------------------------------------------------------------------
# Metal1 runs vertically, Metal2 horizontally and Metal3 vertically. Every
# device row has a channel of Metal2 tracks below it for sources and drains
# and one above it for gates, and nets that leave a channel climb to a
# Metal3 spine.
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
    "activ":   (1, 0),
    "poly":    (5, 0),
    "psd":     (14, 0),
    "nwell":   (31, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "m3pin":   (30, 2),
    "bound":   (189, 0),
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


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# ---------------------------------------------------------------------------
# Block drawing
# ---------------------------------------------------------------------------
class Block:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layers = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pcells = {}
        self.y = 0.0
        self.channels = []
        self.spine_ports = {}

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

    def via1(self, x, y):
        half = VIA / 2
        pad = VIA_PAD / 2
        self.rect("via1", x - half, y - half, x + half, y + half)
        self.rect("metal1", x - pad, y - pad, x + pad, y + pad)
        self.rect("metal2", x - pad, y - pad, x + pad, y + pad)

    def via2(self, x, y):
        half = VIA / 2
        pad = VIA_PAD / 2
        self.rect("via2", x - half, y - half, x + half, y + half)
        self.rect("metal2", x - pad, y - pad, x + pad, y + pad)
        self.rect("metal3", x - pad, y - pad, x + pad, y + pad)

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
    def __init__(self, draw, nets):
        self.draw = draw
        self.nets = nets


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


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------
def place_row(block, kind, units, x0=0.0):
    rail = "VSS" if kind == "n" else "VDD"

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
    for unit in units:
        down, up, unit_right, unit_top = unit.draw(block, x, base)
        downs += down
        ups += up
        right = max(right, unit_right)
        top = max(top, unit_top)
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
        block.rect("psd", left - 0.3, base - 0.3, right + 0.3, top)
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
def finish(block):
    entries = {}
    for net, y, xs in block.channels:
        entries.setdefault(net, []).append((y, xs))

    # a net that leaves its channel, or a port, gets a Metal3 spine
    taken = {}
    for net in sorted(entries, key=lambda n: -len(entries[n])):
        pieces = entries[net]
        if len(pieces) == 1 and net not in block.ports:
            track(block, *pieces[0])
            continue
        low = min(y for y, _ in pieces) - 0.3
        high = max(y for y, _ in pieces) + 0.3
        every_x = sorted(x for _, xs in pieces for x in xs)
        wanted = round(every_x[len(every_x) // 2] / SPINE_PITCH)
        slot = free_slot(taken, wanted, low, high)
        sx = slot * SPINE_PITCH
        taken.setdefault(slot, []).append((low, high))
        block.rect("metal3", sx - SPINE_WIDTH / 2, low, sx + SPINE_WIDTH / 2, high)
        for y, xs in pieces:
            track(block, y, xs + [sx])
            block.via2(sx, y)
        if net in block.ports:
            block.rect("m3pin", sx - SPINE_WIDTH / 2, low, sx + SPINE_WIDTH / 2, high)
            text = db.DText(net, db.DTrans(snap(sx), snap((low + high) / 2)))
            block.top.shapes(block.layers["m3pin"]).insert(text)
            block.spine_ports[net] = sx

    missing = [net for net in block.ports if net not in entries]
    if missing:
        raise SystemExit(f"{block.name}: ports with no wire: {' '.join(missing)}")

    OUTPUT.mkdir(parents=True, exist_ok=True)
    path = OUTPUT / f"{block.name}.gds"
    block.layout.write(str(path))
    box = block.top.dbbox()
    print(f"{block.name}: {box.width():.1f} x {box.height():.1f} um -> {path}")


def track(block, y, xs):
    # at least 0.6 um long, for the Metal2 minimum area
    left, right = min(xs) - 0.15, max(xs) + 0.15
    middle = (left + right) / 2
    left, right = min(left, middle - 0.3), max(right, middle + 0.3)
    block.rect("metal2", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)


def free_slot(taken, wanted, low, high):
    for step in range(400):
        for slot in (wanted + step, wanted - step):
            clear = all(high + 1.0 < other_low or low - 1.0 > other_high
                        for other_low, other_high in taken.get(slot, []))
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
BANK_COLUMNS       = 11

# group     units  drain        switch  gate  output
BANK_UNITS = {
    "XD":  (5,     "IBANK",      None,   None, None),
    "XU0": (1,     "drain0",     "XW0",  "W0", "ICODE"),
    "XU1": (2,     "drain1",     "XW1",  "W1", "ICODE"),
    "XU2": (4,     "drain2",     "XW2",  "W2", "ICODE"),
    "XU3": (8,     "drain3",     "XW3",  "W3", "ICODE"),
    "XU4": (16,    "drain4",     "XW4",  "W4", "ICODE"),
    "XU5": (32,    "drain5",     "XW5",  "W5", "ICODE"),
    "XK":  (8,     "drain_base", "XKS",  "VSS", "ICODE"),
    "XF":  (89,    "drain_fix",  "XFS",  "VSS", "IFIX"),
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
            units.append(mos("p", BANK_W, BANK_L, 1, drain, "IBANK", "VDD"))
        units.append(dummy("p", BANK_W, BANK_L))
        place_row(block, "p", units)
    place_row(block, "p", ring)
    finish(block)
    for line in reversed(grid):
        print("  " + " ".join(f"{group:>3}" for group in line))


if __name__ == "__main__":
    wanted = sys.argv[1:] or ["bias_ref", "code_bank"]
    for name in wanted:
        globals()[name]()
