#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# osota.py    layout of the offset-stabilized OTA and its blocks
# ------------------------------------------------------------------------------

import argparse
import os
import re
import sys
import zlib
from dataclasses import dataclass, field

import klayout.db as db

SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "spice")


# ---- Layers -------------------------------------------------------------------

LAYERS = {
    "nwell":      (64, 20),
    "diff":       (65, 20),
    "tap":        (65, 44),
    "poly":       (66, 20),
    "poly_res":   (66, 13),
    "licon1":     (66, 44),
    "li1":        (67, 20),
    "mcon":       (67, 44),
    "met1":       (68, 20),
    "via":        (68, 44),
    "met2":       (69, 20),
    "via2":       (69, 44),
    "met3":       (70, 20),
    "via3":       (70, 44),
    "met4":       (71, 20),
    "nsdm":       (93, 44),
    "psdm":       (94, 20),
    "lvtn":       (125, 44),
    "npc":        (95, 20),
    "rpm":        (86, 20),
    "urpm":       (79, 20),
    "capm":       (89, 44),
    "li1_pin":    (67, 16),
    "li1_label":  (67, 5),
    "met1_pin":   (68, 16),
    "met1_label": (68, 5),
    "met2_pin":   (69, 16),
    "met2_label": (69, 5),
    "met3_pin":   (70, 16),
    "met3_label": (70, 5),
    "met4_pin":   (71, 16),
    "met4_label": (71, 5),
}


# ---- Pitches and rules (nm) ---------------------------------------------------

COLUMN      = 460    # pin column pitch
TRACK       = 480    # channel track pitch
WIRE        = 260    # met1 stub and met2 track width
RAIL        = 900    # supply rail height
STRAP       = 400    # met3 strap width
STRAP_PITCH = 700
CHANNEL_END = 400    # channel edge to the first track centre
TRACK_GAP   = 400    # end-to-end space of two tracks on one slot

SD          = 290    # source and drain region length
CONTACT     = 170    # licon and mcon size
LICON_SPACE = 170
MCON_SPACE  = 190
VIA         = 150
VIA2        = 200
DIFF_Y      = 600    # device diffusion above the rail edge
SOURCE_BUS  = 150    # bottom of the source bus above the rail edge

# Bottom rows take even columns and top rows odd ones, so the stubs that two
# rows drop into one channel can never meet, whatever tracks they go to.
PHASE_UP    = 0
PHASE_DOWN  = COLUMN


def nm(value_um):
    return int(round(value_um * 1000 / 5)) * 5


def round_up(value, step):
    return -(-value // step) * step


def first_column(phase, start):
    return phase + round_up(start - phase, 2 * COLUMN)


# ---- Drawing helpers ----------------------------------------------------------

class Library:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.parts = {}

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, cell, name, x1, y1, x2, y2):
        cell.shapes(self.layer(name)).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, cell, name, x1, y1, x2, y2, size, space):
        """Centred array of square cuts inside a box."""
        columns = max(1, (x2 - x1 + space) // (size + space))
        rows = max(1, (y2 - y1 + space) // (size + space))
        x0 = x1 + ((x2 - x1) - (columns * size + (columns - 1) * space)) // 2
        y0 = y1 + ((y2 - y1) - (rows * size + (rows - 1) * space)) // 2
        x0, y0 = x0 // 5 * 5, y0 // 5 * 5
        for i in range(columns):
            for j in range(rows):
                x, y = x0 + i * (size + space), y0 + j * (size + space)
                self.box(cell, name, x, y, x + size, y + size)
        return x0, y0, x0 + columns * size + (columns - 1) * space, y0 + rows * size + (rows - 1) * space

    def label(self, cell, metal, text, box):
        self.box(cell, metal + "_pin", box.left, box.bottom, box.right, box.top)
        for purpose in ("_pin", "_label"):
            cell.shapes(self.layer(metal + purpose)).insert(db.Text(text, db.Trans(box.center().x, box.center().y)))


@dataclass
class Part:
    """A device cell standing on a rail at y = 0, its pins at the top edge."""
    cell: db.Cell
    width: int
    height: int
    pins: dict = field(default_factory=dict)


# ---- Schematic ----------------------------------------------------------------

TERMINALS = {
    "nfet":         ("d", "g", "s", "b"),
    "pfet":         ("d", "g", "s", "b"),
    "res_high_po":  ("r0", "r1", "b"),
    "cap_mim_m3_1": ("c0", "c1"),
}


def read_subckt(name):
    """Ports and devices of one subcircuit, in file order."""
    with open(os.path.join(SPICE, name + ".spice")) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    ports, devices = None, []
    for line in text.splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports = words[2:]
        elif words[0][0].lower() == "x" and ports is not None:
            nets = [word for word in words[1:] if "=" not in word]
            model = nets.pop()
            params = dict(word.lower().split("=") for word in words[1:] if "=" in word)
            kind = next((key for key in TERMINALS if key in model), "block")
            terminals = TERMINALS[kind] if kind in TERMINALS else read_subckt(model)[0]
            devices.append({
                "name":  words[0].lower(),
                "model": model,
                "kind":  kind,
                "nets":  dict(zip(terminals, nets)),
                "w":     float(params.get("w", 0)),
                "l":     float(params.get("l", 0)),
                "nf":    int(params.get("nf", 1)),
            })
        elif words[0].lower() == ".ends" and ports is not None:
            break
    return ports, {device["name"]: device for device in devices}


# ---- MOS device ---------------------------------------------------------------

def mos(lib, model, w, l, nf, tied=(), phase=PHASE_UP):
    """Fingered transistor facing up: gate on the left, drain bus on top,
    source bus below with a riser on the right. Terminals in tied run down
    to the rail instead. Sources take the outer diffusions."""
    tied = frozenset(tied)
    if "d" in tied and "s" not in tied:
        raise ValueError("tie the source, not the drain, to the rail")
    key = (model, w, l, nf, tied, phase)
    if key in lib.parts:
        return lib.parts[key]

    finger, length = nm(w / nf), nm(l)
    short = model.replace("sky130_fd_pr__", "")
    name = "%s_w%s_l%s_nf%d_%s%s" % (short, ("%g" % w).replace(".", "p"), ("%g" % l).replace(".", "p"), nf,
                                       "".join(sorted(tied)) or "open", "_odd" if phase else "")
    cell = lib.layout.create_cell(name)
    pitch = length + SD

    # Diffusion and fingers
    x_gate = first_column(phase, 200)
    x_diff = x_gate + 320
    x_diff_end = x_diff + nf * length + (nf + 1) * SD
    y_diff, y_diff_top = DIFF_Y, DIFF_Y + finger
    y_bar = y_diff_top + 150
    y_bus = y_diff_top + 500
    y_top = y_diff_top + 760
    lib.box(cell, "diff", x_diff, y_diff, x_diff_end, y_diff_top)
    gates = [x_diff + SD + i * pitch for i in range(nf)]
    for x in gates:
        lib.box(cell, "poly", x, y_diff - 130, x + length, y_bar + 270)

    # Gate bar and its contact
    # The bar sits 0.15 um above the diffusion, so its contact clears the
    # diffusion by 0.2 um (licon.14). Drain strips cross the bar on met1.
    lib.box(cell, "poly", x_gate - 165, y_bar, gates[-1] + length, y_bar + 270)
    lib.box(cell, "licon1", x_gate - 85, y_bar + 50, x_gate + 85, y_bar + 220)
    lib.box(cell, "npc", x_gate - 185, y_bar - 50, x_gate + 185, y_bar + 320)
    lib.box(cell, "li1", x_gate - 85, y_bar - 40, x_gate + 85, y_bar + 310)
    lib.box(cell, "mcon", x_gate - 85, y_bar + 50, x_gate + 85, y_bar + 220)
    if "g" in tied:
        lib.box(cell, "met1", x_gate - 130, -50, x_gate + 130, y_bar + 280)
    else:
        lib.box(cell, "met1", x_gate - 130, y_bar - 10, x_gate + 130, y_top)
    right = x_gate + 130
    pins = {}
    if "g" not in tied:
        pins["g"] = db.Box(x_gate - 130, y_top - WIRE, x_gate + 130, y_top)

    # Source and drain strips
    centres = [x_diff + SD // 2 + j * pitch for j in range(nf + 1)]
    for j, x in enumerate(centres):
        lib.cuts(cell, "licon1", x - 85, y_diff + 110, x + 85, y_diff_top - 110, CONTACT, LICON_SPACE)
        lib.box(cell, "li1", x - 85, y_diff + 30, x + 85, y_diff_top - 30)
        _, low, _, high = lib.cuts(cell, "mcon", x - 85, y_diff + 30, x + 85, y_diff_top - 30, CONTACT, MCON_SPACE)
        terminal = "s" if j % 2 == 0 else "d"
        if terminal in tied:
            bottom, top = -50, high + 60
        elif terminal == "d":
            bottom, top = low - 60, y_top
        else:
            bottom, top = SOURCE_BUS, high + 60
        lib.box(cell, "met1", x - 115, bottom, x + 115, top)
        right = max(right, x + 115)
    drains = centres[1::2]
    sources = centres[0::2]

    # Drain bus
    if "d" not in tied:
        middle = (drains[0] + drains[-1]) // 2
        column = max(first_column(phase, x_gate + 1), first_column(phase, middle - COLUMN))
        left_end = min(drains[0] - 115, column - 130)
        right_end = max(drains[-1] + 115, column + 130)
        lib.box(cell, "met1", left_end, y_bus, right_end, y_top)
        pins["d"] = db.Box(column - 130, y_top - WIRE, column + 130, y_top)
        right = max(right, right_end)

    # Source bus and riser
    if "s" not in tied:
        column = first_column(phase, right + 140 + 130)
        lib.box(cell, "met1", sources[0] - 115, SOURCE_BUS, column + 130, SOURCE_BUS + WIRE)
        lib.box(cell, "met1", column - 130, SOURCE_BUS, column + 130, y_top)
        pins["s"] = db.Box(column - 130, y_top - WIRE, column + 130, y_top)
        right = column + 130

    # Implants
    width = round_up(max(right + 70, x_diff_end + 200), 2 * COLUMN)
    lib.box(cell, "nsdm" if "nfet" in model else "psdm", 0, 0, width, y_top)
    if model.endswith("_lvt"):
        lib.box(cell, "lvtn", 0, 0, width, y_top)

    part = Part(cell, width, y_top, pins)
    lib.parts[key] = part
    return part


def draw_mos(lib, device, tied, phase):
    if "d" in tied and "s" not in tied:
        part = mos(lib, device["model"], device["w"], device["l"], device["nf"], (tied - {"d"}) | {"s"}, phase)
        pins = dict(part.pins)
        pins["s"] = pins.pop("d")
        return Part(part.cell, part.width, part.height, pins)
    return mos(lib, device["model"], device["w"], device["l"], device["nf"], tied, phase)


# ---- Passive devices in a row -------------------------------------------------

GRID         = 2 * COLUMN   # pin columns of one phase

# High-resistance poly bars
BAR_SPACE    = 230     # poly space between bars
HEAD         = 2080    # poly beyond each end of the body
SLOT         = 2000    # head contact slot, its inner edge at the body end
SLOT_WIDTH   = 190
HEAD_METAL   = 80      # li1 and met1 around the slot
HEAD_MCON    = 360     # mcon pitch along the slot
RPM_MARGIN   = 200
RPM_WIDTH    = 1270
PSDM_MARGIN  = 110
NPC_MARGIN   = 95

# MIM capacitor
MIM_MET3     = 140     # bottom plate around capm
MIM_STRIP    = 1000    # bottom plate strip for the bottom connection
MIM_MET4     = 100     # top plate inside capm
MIM_VIA3     = 200
MIM_VIA3_GAP = 600
MIM_INSET    = 200     # capm around the via3 array
MIM_TAB      = 1900    # top plate tab beyond capm
MIM_TAB_PIN  = 1640    # tab pin centre beyond capm
MIM_TAB_X    = 600     # tab centre in from the right edge
MIM_PIN_X    = 460     # bottom plate pin centre


def stand(lib, name, cell, pins, metals, tied=(), phase=PHASE_UP):
    """Wrap a passive cell so that a row can take it like a transistor.

    pins maps each terminal to a box, and metals maps it to met1, met3 or
    met4. The cell's origin is placed on a column of the row's phase. Each
    pin gets a via stack down to met1 at its centre. An open pin then jogs
    on met1 to the nearest column and rises to a pad at the top edge. A
    tied pin drops straight down to the rail on met1, so the cell must hold
    no met1 below it."""
    if name in lib.parts:
        return lib.parts[name]
    frame = lib.layout.create_cell(name)
    outline = cell.bbox()
    dx, dy = first_column(phase, 2 * COLUMN - outline.left), DIFF_Y - outline.bottom
    frame.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))
    top = outline.top + dy + 760
    part_pins, taken = {}, set()
    right = dx + outline.right
    for terminal, box in pins.items():
        box = box.moved(dx, dy)
        x, y = box.center().x, box.center().y
        stack = {"met1": [], "met3": ["via", "via2"], "met4": ["via", "via2", "via3"]}[metals[terminal]]
        for cut in stack:
            size = VIA if cut == "via" else VIA2
            lib.box(frame, cut, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
        for metal in ("met2", "met3")[:max(0, len(stack) - 1)]:
            pad = 185 if metal == "met2" else 250
            lib.box(frame, metal, x - pad, y - pad, x + pad, y + pad)
        if terminal in tied:
            lib.box(frame, "met1", x - 130, -50, x + 130, y + 160)
            continue
        column = first_column(phase, x - COLUMN // 2)
        if column in taken:
            raise ValueError("%s: pins %s share a column" % (name, terminal))
        taken.add(column)
        if column != x:
            lib.box(frame, "met1", min(x, column) - 160, y - 130, max(x, column) + 160, y + 130)
        lib.box(frame, "met1", column - 130, y - 130, column + 130, top)
        part_pins[terminal] = db.Box(column - 130, top - WIRE, column + 130, top)
        right = max(right, column + 160)
    part = Part(frame, round_up(right + 2 * COLUMN, 2 * COLUMN), top, part_pins)
    lib.parts[name] = part
    return part


def bar_groups(ends):
    """Runs of neighbouring bars whose heads on one side share a net."""
    groups = []
    for side in (0, 1):
        for i, pair in enumerate(ends):
            last = groups[-1] if groups else None
            if last and last[0] == side and last[1] == pair[side] and last[3] == i - 1:
                groups[-1] = (side, pair[side], last[2], i)
            else:
                groups.append((side, pair[side], i, i))
    return groups


def res_array(lib, devices, flips, reach, rail, phase, keys=None):
    """Poly resistor bars stacked one column apart, bodies along x.

    Each bar has r0 on the left unless flipped. Heads on one side that share
    a net with the bar below are joined. A group of heads gets a pin if its
    net is in reach or meets another group: the top bar's heads rise straight
    up, and lower groups step out one column each, the lowest farthest out.
    A group on the rail must include the bottom bar, and drops to the rail.
    Returns the part and the net of each pin."""
    for device in devices:
        if device["nets"]["b"] != rail:
            raise ValueError("%s: body %s is not on the %s rail" % (device["name"], device["nets"]["b"], rail))
    width = nm(devices[0]["w"])
    if any(nm(device["w"]) != width for device in devices):
        raise ValueError("bars of one array must share a width")
    pitch = round_up(width + BAR_SPACE, GRID)
    lengths = [nm(device["l"]) for device in devices]
    ends = [(d["nets"]["r1"], d["nets"]["r0"]) if flip else (d["nets"]["r0"], d["nets"]["r1"])
            for d, flip in zip(devices, flips)]
    groups = bar_groups(ends)
    top_bar = len(devices) - 1
    centre = [i * pitch + width // 2 for i in range(len(devices))]
    y_top = top_bar * pitch + width + RPM_MARGIN
    far_right = max(lengths) + HEAD

    # Pins and their columns
    uses = {}
    for group in groups:
        uses[group[1]] = uses.get(group[1], 0) + 1
    pins = {}
    for side in (0, 1):
        steps = 0
        for group in sorted(groups, key=lambda g: -g[3]):
            net = group[1]
            if group[0] != side or not (net == rail or net in reach or uses[net] > 1):
                continue
            if net == rail:
                if group[2] != 0:
                    raise ValueError("%s: rail heads must include the bottom bar" % devices[group[2]]["name"])
                x = -GRID if side == 0 else round_up(lengths[0] + 50, GRID)
                pins[group] = ("tied", x)
            elif group[3] == top_bar:
                x = -GRID if side == 0 else round_up(lengths[top_bar] + 50, GRID)
                pins[group] = ("straight", x)
            else:
                steps += 1
                x = -(2 + steps) * GRID if side == 0 else round_up(far_right + 270, GRID) + (steps - 1) * GRID
                pins[group] = ("step", x)

    signature = (width, tuple(lengths), tuple((g[0], g[2], g[3], pins.get(g)) for g in groups), keys is None)
    name = "res_high_po_%dbar_%08x" % (len(devices), zlib.crc32(repr(signature).encode()))
    cell = lib.layout.cell(name + "_bars")
    if cell is None:
        cell = lib.layout.create_cell(name + "_bars")
        right_edge = {}
        for group in groups:
            if group[0] == 1:
                for i in range(group[2], group[3] + 1):
                    right_edge[i] = max(lengths[group[2]:group[3] + 1]) + HEAD

        # Bars and head contacts
        for i, length in enumerate(lengths):
            y, yc = i * pitch, centre[i]
            lib.box(cell, "poly", -HEAD, y, length + HEAD, y + width)
            lib.box(cell, "poly_res", 0, y, length, y + width)
            for x1 in (-SLOT, length):
                lib.box(cell, "licon1", x1, yc - SLOT_WIDTH // 2, x1 + SLOT, yc + SLOT_WIDTH // 2)
                lib.box(cell, "li1", x1 - HEAD_METAL, yc - SLOT_WIDTH // 2 - HEAD_METAL,
                        x1 + SLOT + HEAD_METAL, yc + SLOT_WIDTH // 2 + HEAD_METAL)
                count = (SLOT - CONTACT) // HEAD_MCON + 1
                first = x1 + (SLOT - (count - 1) * HEAD_MCON - CONTACT) // 2 // 5 * 5
                for k in range(count):
                    x = first + k * HEAD_MCON
                    lib.box(cell, "mcon", x, yc - CONTACT // 2, x + CONTACT, yc + CONTACT // 2)
            half = SLOT_WIDTH // 2 + HEAD_METAL
            lib.box(cell, "met1", -HEAD, yc - half, HEAD_METAL, yc + half)
            lib.box(cell, "met1", length - HEAD_METAL, yc - half, right_edge[i], yc + half)

        # Links between heads
        for side, _, first, last in groups:
            if first == last:
                continue
            x = -HEAD if side == 0 else right_edge[first] - 2 * half
            lib.box(cell, "met1", x, centre[first] - half, x + 2 * half, centre[last] + half)

        # Risers
        for (side, _, first, last), (kind, x) in pins.items():
            yc = centre[last]
            if kind == "tied":
                continue
            if kind == "step":
                near = -HEAD + 100 if side == 0 else right_edge[last] - 100
                lib.box(cell, "met1", min(near, x - 130), yc - 130, max(near, x + 130), yc + 130)
            lib.box(cell, "met1", x - 130, yc - 130, x + 130, y_top)

        # Implants over the whole array
        low, high = 0, top_bar * pitch + width
        extra = max(0, RPM_WIDTH - (high - low) - 2 * RPM_MARGIN) // 2
        for layer, margin in (("rpm", RPM_MARGIN), ("psdm", PSDM_MARGIN), ("npc", NPC_MARGIN)):
            margin_y = margin + (extra if layer == "rpm" else 0)
            lib.box(cell, layer, -HEAD - margin, low - margin_y, far_right + margin, high + margin_y)

    # Pin boxes
    part_pins, metals, nets, tied = {}, {}, {}, set()
    for index, group in enumerate(g for g in groups if g in pins):
        kind, x = pins[group]
        key = keys[group] if keys else "p%d" % index
        y = centre[group[2]] if kind == "tied" else y_top - WIRE // 2
        part_pins[key] = db.Box(x - 130, y - 130, x + 130, y + 130)
        metals[key] = "met1"
        nets[key] = group[1]
        if kind == "tied":
            tied.add(key)
    part = stand(lib, name + ("_odd" if phase else ""), cell, part_pins, metals, tied, phase)
    return part, nets


def draw_res(lib, device, tied, phase):
    """A single bar, r0 on the left."""
    groups = bar_groups([(device["nets"]["r0"], device["nets"]["r1"])])
    keys = {groups[0]: "r0", groups[1]: "r1"}
    nets = set(device["nets"].values())
    part, _ = res_array(lib, [device], [False], nets, device["nets"]["b"], phase, keys)
    return part


def draw_mim(lib, device, tied, phase):
    """MIM capacitor: bottom plate pin on a strip below, top plate pin on a
    met4 tab above, clear of the bottom plate by the capm.2b spacing."""
    width, length = nm(device["w"]), nm(device["l"])
    name = "cap_mim_m3_1_w%d_l%d" % (width, length)
    tab = width - MIM_TAB_X
    cell = lib.layout.cell(name)
    if cell is None:
        cell = lib.layout.create_cell(name)

        # Plates and tab
        lib.box(cell, "capm", 0, 0, width, length)
        lib.box(cell, "met3", -MIM_MET3, -MIM_MET3 - MIM_STRIP, width + MIM_MET3, length + MIM_MET3)
        lib.box(cell, "met4", MIM_MET4, MIM_MET4, width - MIM_MET4, length - MIM_MET4)
        lib.box(cell, "met4", tab - 300, length - 300, tab + 300, length + MIM_TAB)

        # Top plate vias
        # Via3 sits on a 0.8 um grid as one array of a single cut, so a 112 um
        # plate holds about 20,000 cuts in one instance.
        cut = lib.layout.cell("mim_via3_cut")
        if cut is None:
            cut = lib.layout.create_cell("mim_via3_cut")
            lib.box(cut, "via3", 0, 0, MIM_VIA3, MIM_VIA3)
        step = MIM_VIA3 + MIM_VIA3_GAP
        columns = (width - 2 * MIM_INSET - MIM_VIA3) // step + 1
        rows = (length - 2 * MIM_INSET - MIM_VIA3) // step + 1
        x0 = (width - (columns - 1) * step - MIM_VIA3) // 2 // 5 * 5
        y0 = (length - (rows - 1) * step - MIM_VIA3) // 2 // 5 * 5
        cell.insert(db.CellInstArray(cut.cell_index(), db.Trans(x0, y0), db.Vector(step, 0), db.Vector(0, step),
                                     columns, rows))

    pins = {
        "c0": db.Box(tab - 250, length + MIM_TAB_PIN - 250, tab + 250, length + MIM_TAB_PIN + 250),
        "c1": db.Box(MIM_PIN_X - 250, -MIM_MET3 - MIM_STRIP, MIM_PIN_X + 250, -MIM_MET3),
    }
    metals = {"c0": "met4", "c1": "met3"}
    suffix = "".join(sorted(tied)) or "open"
    return stand(lib, "%s_%s%s" % (name, suffix, "_odd" if phase else ""), cell, pins, metals, tied, phase)


DRAWERS = {
    "sky130_fd_pr__nfet_01v8":      draw_mos,
    "sky130_fd_pr__nfet_01v8_lvt":  draw_mos,
    "sky130_fd_pr__pfet_01v8":      draw_mos,
    "sky130_fd_pr__pfet_01v8_lvt":  draw_mos,
    "sky130_fd_pr__res_high_po":    draw_res,
    "sky130_fd_pr__cap_mim_m3_1":   draw_mim,
}


# ---- Rows, channels and straps ------------------------------------------------

@dataclass
class Placed:
    name: str
    part: Part
    nets: dict
    x: int
    mirror: bool
    trans: db.Trans = None


def unit(device, count):
    """One of count equal parallel units of a transistor."""
    if device["nf"] % count and device["nf"] != 1:
        raise ValueError("%s: nf=%d does not split into %d units" % (device["name"], device["nf"], count))
    return dict(device, w=device["w"] / count, nf=max(1, device["nf"] // count))


def row_parts(lib, devices, entries, rail, phase, ports=()):
    """Devices of a row left to right. A leading ~ mirrors a device, NAME/K
    is one of K equal units of NAME, and dummy:NAME is a copy of NAME with
    every terminal on the rail. A tuple of resistor names is one array of
    bars, bottom bar first, where a leading ~ puts r0 on the right."""
    placed, x = [], 0
    for entry in entries:
        if isinstance(entry, tuple):
            names = [name.lstrip("~") for name in entry]
            reach = set(ports) | {net for name, device in devices.items() if name not in names
                                  for net in device["nets"].values()}
            part, nets = res_array(lib, [devices[name] for name in names], [name.startswith("~") for name in entry],
                                   reach, rail, phase)
            placed.append(Placed("+".join(names), part, nets, x, False))
            x += part.width
            continue
        mirror = entry.startswith("~")
        name = entry.lstrip("~")
        dummy = name.startswith("dummy:")
        base, _, units = name[6 if dummy else 0:].partition("/")
        device = dict(devices[base])
        if units:
            device = unit(device, int(units))
        if dummy:
            device["nets"] = {terminal: rail for terminal in device["nets"]}
        body = device["nets"].get("b")
        if body is not None and body != rail:
            raise ValueError("%s: body %s is not on the %s rail" % (name, body, rail))
        tied = frozenset(t for t, net in device["nets"].items() if net == rail and t != "b")
        part = DRAWERS[device["model"]](lib, device, tied, phase)
        nets = {terminal: device["nets"][terminal] for terminal in part.pins}
        placed.append(Placed(name, part, nets, x, mirror))
        x += part.width
    return placed, x


def pack(intervals):
    """Left-edge packing of (left, right, net) intervals onto slots."""
    ends, slots = [], {}
    for left, right, net in sorted(intervals):
        for slot, end in enumerate(ends):
            if end + TRACK_GAP <= left:
                ends[slot] = right
                break
        else:
            slot = len(ends)
            ends.append(right)
        slots[net] = slot
    return slots, len(ends)


def track_intervals(name, spans, straps, reach):
    """Channel spans of each net, widened to its strap where it has one."""
    intervals = []
    for net, xs in spans.items():
        if net in straps:
            intervals.append((min(xs + [straps[net]]) - 185, max(xs + [straps[net]]) + 185, net))
        elif len(xs) > 1:
            intervals.append((min(xs) - reach, max(xs) + reach, net))
        else:
            print("%s: net %s has a single pin" % (name, net), file=sys.stderr)
    return intervals


def channel_slots(name, spans, straps, reach, shielded):
    """Tracks of one channel: intervals, slot of each net, slot count and
    shield tracks.

    Each shielded pair takes two slots of its own over one span, between
    VSS tracks that reach the VSS strap, above every other track. Whatever
    crosses one side of a pair then crosses the other at the same place,
    and no signal runs beside either."""
    pairs = [pair for pair in shielded if pair[0] in spans or pair[1] in spans]
    guarded = [net for pair in pairs for net in pair]
    intervals = track_intervals(name, {net: xs for net, xs in spans.items() if net not in guarded}, straps, reach)
    slot_of, count = pack(intervals)
    ends, shields = [], []
    for pair in pairs:
        xs = [x for net in pair for x in spans.get(net, []) + ([straps[net]] if net in straps else [])]
        left, right = min(xs) - reach, max(xs) + reach
        for side, net in enumerate(pair):
            intervals.append((left, right, net))
            slot_of[net] = count + 1 + side
        ends.append(right)
        count += 3
    if pairs:
        reach_right = [max(ends[max(0, i - 1):i + 1]) for i in range(len(pairs))] + [ends[-1]]
        shields = [(straps["VSS"] - 185, right, count - 3 * len(pairs) + 3 * i) for i, right in enumerate(reach_right)]
        count += 1
    return intervals, slot_of, count, shields


def draw_shields(lib, cell, shields, bottoms, vss_x, track_y=None):
    """Shield tracks of each channel, tied to the VSS strap at vss_x. Their
    heights join track_y["VSS"] where given, so that the strap reaches them."""
    for index, guards in shields.items():
        for left, right, slot in guards:
            y = bottoms[index] + CHANNEL_END + slot * TRACK
            if track_y is not None:
                track_y.setdefault("VSS", []).append(y)
            lib.box(cell, "met2", left, y - WIRE // 2, right, y + WIRE // 2)
            lib.box(cell, "met2", vss_x - 185, y - 185, vss_x + 185, y + 185)
            lib.box(cell, "via2", vss_x - 100, y - 100, vss_x + 100, y + 100)


def block(lib, name, tiers, centred=False, order=None, shielded=()):
    """Draw one block from its tiers, listed bottom to top.

    A tier is ("rail", NET), ("row", [devices]) or ("channel",). Every row
    lies between a rail and a channel and faces the channel. Each net in a
    channel gets one met2 track over its own pins, and every port, and every
    net that meets in more than one channel or rail, gets a met3 strap at
    the side. Ports are pinned at the top ends of their straps, in the
    order given, else in the subcircuit's. shielded lists differential
    pairs whose tracks are guarded. Rows are left-aligned, or centred on one
    axis if centred is set."""
    ports, devices = read_subckt(name)
    cell = lib.layout.create_cell(name)

    # Rows
    rows = {}
    for index, tier in enumerate(tiers):
        if tier[0] != "row":
            continue
        below, above = tiers[index - 1], tiers[index + 1]
        if below[0] == "rail" and above[0] == "channel":
            facing, rail, channel = "up", below[1], index + 1
        elif above[0] == "rail" and below[0] == "channel":
            facing, rail, channel = "down", above[1], index - 1
        else:
            raise ValueError("row %d must lie between a rail and a channel" % index)
        phase = PHASE_UP if facing == "up" else PHASE_DOWN
        placed, width = row_parts(lib, devices, tier[1], rail, phase, ports)
        rows[index] = {"placed": placed, "width": width, "facing": facing, "rail": rail, "channel": channel,
                       "height": max(p.part.height for p in placed)}
    width = max(row["width"] for row in rows.values())
    if centred:
        for row in rows.values():
            shift = (width - row["width"]) // (2 * GRID) * GRID
            for p in row["placed"]:
                p.x += shift

    # Pin columns in each channel
    pins = {index: {} for index, tier in enumerate(tiers) if tier[0] == "channel"}
    for row in rows.values():
        for p in row["placed"]:
            for terminal, box in p.part.pins.items():
                x = p.x + (p.part.width - box.center().x if p.mirror else box.center().x)
                pins[row["channel"]].setdefault(p.nets[terminal], []).append(x)
    rails = {}
    for index, tier in enumerate(tiers):
        if tier[0] == "rail":
            rails.setdefault(tier[1], []).append(index)

    # Straps
    places = {}
    for channel, nets in pins.items():
        for net in nets:
            places.setdefault(net, []).append(channel)
    for net, indices in rails.items():
        places.setdefault(net, []).extend(indices)
    left_side = list(order or ports)
    if sorted(left_side) != sorted(ports):
        raise ValueError("%s: strap order %s is not the ports %s" % (name, left_side, ports))
    right_side = []
    for net, where in places.items():
        if net in ports or len(where) < 2:
            continue
        xs = [x for channel in where if channel in pins for x in pins[channel].get(net, [])]
        (left_side if sum(xs) / len(xs) < width / 2 else right_side).append(net)
    x0 = round_up(STRAP_PITCH * len(left_side), 2 * COLUMN)
    x1 = x0 + width
    total = x1 + (STRAP_PITCH * len(right_side) + 2 * COLUMN if right_side else 0)
    straps = {net: STRAP_PITCH // 2 + i * STRAP_PITCH for i, net in enumerate(left_side)}
    straps.update({net: x1 + 2 * COLUMN + STRAP_PITCH // 2 + i * STRAP_PITCH for i, net in enumerate(right_side)})

    # Track slots
    slots, shields = {}, {}
    for channel, nets in pins.items():
        spans = {net: [x0 + x for x in xs] for net, xs in nets.items()}
        intervals, slot_of, count, shields[channel] = channel_slots(name, spans, straps, 180, shielded)
        slots[channel] = (intervals, slot_of, count)

    # Vertical stack
    heights = []
    for index, tier in enumerate(tiers):
        if tier[0] == "rail":
            heights.append(RAIL)
        elif tier[0] == "row":
            heights.append(rows[index]["height"])
        else:
            heights.append(2 * CHANNEL_END + max(0, slots[index][2] - 1) * TRACK)
    bottoms = [sum(heights[:i]) for i in range(len(tiers))]
    height = sum(heights)

    # Rails, taps and wells
    for index, tier in enumerate(tiers):
        if tier[0] != "rail":
            continue
        y = bottoms[index]
        tap_kind = "n" if tier[1] == "VDD" else "p"
        lib.box(cell, "met1", 0, y, total, y + RAIL)
        lib.box(cell, "tap", x0 + 200, y + 245, x1 - 200, y + 655)
        lib.box(cell, "nsdm" if tap_kind == "n" else "psdm", x0, y, x1, y + RAIL)
        lib.cuts(cell, "licon1", x0 + 320, y + 365, x1 - 320, y + 535, CONTACT, LICON_SPACE)
        lib.box(cell, "li1", x0 + 240, y + 365, x1 - 240, y + 535)
        lib.cuts(cell, "mcon", x0 + 240, y + 365, x1 - 240, y + 535, CONTACT, MCON_SPACE)
        if tap_kind == "n":
            lib.box(cell, "nwell", x0, y, x1, y + RAIL)
        if tier[1] in straps:
            x = straps[tier[1]]
            lib.box(cell, "via", x - 75, y + 375, x + 75, y + 525)
            lib.box(cell, "met2", x - 185, y + 265, x + 185, y + 635)
            lib.box(cell, "via2", x - 100, y + 350, x + 100, y + 550)

    # Devices
    for index, row in rows.items():
        y0, y1 = bottoms[index], bottoms[index] + heights[index]
        if row["rail"] == "VDD":
            lib.box(cell, "nwell", x0, y0, x1, y1)
        for p in row["placed"]:
            if row["facing"] == "up":
                code, x, y = (db.Trans.M90, x0 + p.x + p.part.width, y0) if p.mirror else (db.Trans.R0, x0 + p.x, y0)
            else:
                code, x, y = (db.Trans.R180, x0 + p.x + p.part.width, y1) if p.mirror else (db.Trans.M0, x0 + p.x, y1)
            trans = db.Trans(code, x, y)
            cell.insert(db.CellInstArray(p.part.cell.cell_index(), trans))
            p.trans = trans

    # Channels
    track_y = {}
    draw_shields(lib, cell, shields, bottoms, straps["VSS"], track_y)
    for index, (intervals, slot_of, _) in slots.items():
        for left, right, net in intervals:
            y = bottoms[index] + CHANNEL_END + slot_of[net] * TRACK
            track_y.setdefault(net, []).append(y)
            lib.box(cell, "met2", left, y - WIRE // 2, right, y + WIRE // 2)
            if net in straps:
                x = straps[net]
                lib.box(cell, "met2", x - 185, y - 185, x + 185, y + 185)
                lib.box(cell, "via2", x - 100, y - 100, x + 100, y + 100)
        for row in rows.values():
            if row["channel"] != index:
                continue
            for p in row["placed"]:
                for terminal, box in p.part.pins.items():
                    net = p.nets[terminal]
                    if net not in slot_of:
                        continue
                    pin = box.transformed(p.trans)
                    x = pin.center().x
                    y = bottoms[index] + CHANNEL_END + slot_of[net] * TRACK
                    if row["facing"] == "up":
                        lib.box(cell, "met1", x - 130, pin.bottom, x + 130, y + 160)
                    else:
                        lib.box(cell, "met1", x - 130, y - 160, x + 130, pin.top)
                    lib.box(cell, "via", x - 75, y - 75, x + 75, y + 75)

    # Straps and ports
    # A port strap runs from its lowest track up to the pin at the top edge
    for net, x in straps.items():
        ys = track_y.get(net, []) + [bottoms[i] + RAIL // 2 for i in rails.get(net, [])]
        low, high = (min(ys) - 185, max(ys) + 185) if ys else (height - 500, height)
        if net in ports:
            low, high = min(low, height - 500), height
        lib.box(cell, "met3", x - STRAP // 2, low, x + STRAP // 2, high)
    for net in ports:
        x = straps[net]
        lib.label(cell, "met3", net, db.Box(x - STRAP // 2, height - 500, x + STRAP // 2, height))

    return cell


# ---- Blocks -------------------------------------------------------------------

def az_switch(lib):
    # The phase and supply straps stand between A and B. Capacitance across
    # an open switch carries each output step of a nulling amplifier onto
    # its hold node.
    return block(lib, "az_switch", [
        ("rail",    "VSS"),
        ("row",     ["xmdna", "xmn", "xmdnb"]),
        ("channel",),
        ("row",     ["xmdpa", "xmp", "xmdpb"]),
        ("rail",    "VDD"),
    ], order=["A", "VSS", "PH", "PHB", "VDD", "B"])


def pre_buf(lib):
    # The N-side follower is the P side's mirror image about the input pair
    return block(lib, "pre_buf", [
        ("rail",    "VSS"),
        ("row",     ["xmnd", "xmtp", "xmfp", "xmip", "~xmin", "~xmfn", "~xmtn"]),
        ("channel",),
        ("row",     ["xmpb", "xmop", "xmlp", "~xmln", "~xmon"]),
        ("rail",    "VDD"),
    ])


def phase_drv(lib):
    # Schematic order, in three row pairs, keeps each gate's n and p halves close
    _, devices = read_subckt("phase_drv")
    nfets = [name for name, device in devices.items() if device["kind"] == "nfet"]
    pfets = [name for name, device in devices.items() if device["kind"] == "pfet"]
    third = -(-len(nfets) // 3)
    n_rows = [nfets[i:i + third] for i in range(0, len(nfets), third)]
    p_rows = [pfets[i:i + third] for i in range(0, len(pfets), third)]
    return block(lib, "phase_drv", [
        ("rail",    "VSS"),
        ("row",     n_rows[0]),
        ("channel",),
        ("row",     p_rows[0]),
        ("rail",    "VDD"),
        ("row",     p_rows[1]),
        ("channel",),
        ("row",     n_rows[1]),
        ("rail",    "VSS"),
        ("row",     n_rows[2]),
        ("channel",),
        ("row",     p_rows[2]),
        ("rail",    "VDD"),
    ])


# Each side of a pair has the same kind of neighbour on its outer side, a
# supply beside the inputs and a quiet bias line beside the auxiliary inputs
# and the outputs, so that the straps couple no signal into one side alone.
PAIR_STRAPS = ["OUTP", "VCM", "AUXP", "VSS", "INP", "INN", "VDD", "AUXN", "IBIAS", "OUTN"]

# A nulling amplifier's output steps at each handover, while its auto-zero
# switches are open. The 2 fF across each open switch carries the step onto
# the hold node on the same side, and the straps cancel it from the other
# side: each output lies a strap away from the opposite auxiliary input,
# which couples about as much, and far from its own.
NULL_STRAPS = ["AUXP", "VCM", "OUTN", "VSS", "INP", "INN", "VDD", "OUTP", "IBIAS", "AUXN"]
PAIRS = [("OUTP", "OUTN"), ("AUXP", "AUXN"), ("INP", "INN")]


def common_centroid(first, second, units):
    """Units of a matched pair in ABBA order, the right half mirrored, with
    a dummy unit at each end."""
    order = ([first, second, second, first] * units)[:2 * units]
    names = ["%s/%d" % (name, units) for name in order]
    half = len(names) // 2
    dummy = "dummy:%s/%d" % (first, units)
    return [dummy] + names[:half] + ["~" + name for name in names[half:]] + ["~" + dummy]


def null_amp(lib):
    # The input pair is the top row, so that the INP and INN straps stay
    # short. Top sources alternate between the folding nodes, and each
    # resistor array lies across a channel from the sources it degenerates.
    top_sources = ("~xrtp1", "~xrtn1", "~xrtn2", "~xrtp2", "~xrtpc1", "~xrtnc1",
                   "xrtnc2", "xrtpc2", "xrtp3", "xrtn3", "xrtn4", "xrtp4")
    bias_sources = ("~xrpd1", "~xrpd2", "~xrpn1", "~xrpn2", "~xrpq",
                    "xrpt", "xrsr", "xrcdx", "xrcdy", "xrbntp", "xrbntn")
    references = ("~xrnq", "~xrskp", "~xrskn", "~xrsink2", "xrsink1", "xrfold1", "~xrfold2", "~xrdgp", "~xrdgn")
    return block(lib, "null_amp", [
        ("rail",    "VSS"),
        ("row",     common_centroid("xmap", "xman", 4) + ["xmt1", "xmt2", "xmt3", "xmt4", "xmt5", "xmt6", "xmt7",
                     "xmat1", "xmat2", "xmat3", "xmbptp", "xmbp1p", "xmbp2p", "~xmbp2n", "~xmbp1n", "~xmbptn",
                     "xmfcp", "xmfcn"]),
        ("channel",),
        ("row",     [references, "xmnq", "xmskp", "xmskn", "xmcnp", "xmcnn", "xmfr", "xmfrs", "xmfrf",
                     "xcbp", "xcbn"]),
        ("rail",    "VSS"),
        ("row",     [bias_sources, "xmnd1", "xmnd2", "xmtd", "xmcta", "xmcm1", "xmcm2", "~xmcm4", "~xmcm3", "~xmctb",
                     "xmbk1p", "xmbk2p", "~xmbk2n", "~xmbk1n"]),
        ("channel",),
        ("row",     ["xmpd1", "xmpd2", "xmpn1", "xmpn2", "xmpq", "xmpt", "xmsr", "xmcdx", "xmcdy", "xmbntp",
                     "xmbn1p", "xmbn2p", "xmbl1p", "xmbl2p", "~xmbl2n", "~xmbl1n", "~xmbn2n", "~xmbn1n", "~xmbntn"]),
        ("rail",    "VDD"),
        ("row",     ["xmcpp", "xmtp1", "xmtn1", "xmtn2", "xmtp2", "xmtpc1", "xmtnc1",
                     "xmtnc2", "xmtpc2", "xmtp3", "xmtn3", "xmtn4", "xmtp4", "~xmcpn"]),
        ("channel",),
        ("row",     common_centroid("xmip", "xmin", 4) + [top_sources, "xmfsp", "xmfsn"]),
        ("rail",    "VSS"),
    ], order=NULL_STRAPS, shielded=PAIRS)


def ota_main(lib):
    # The aux pair's ABBA straddles the input pair's, so both share the row's
    # axis. The dummy copies of xppc and xpnc balance their rows, which keeps
    # every differential pair on the block's axis.
    strings = ("xrdeg1", "~xrdeg2", "xrdeg3", "~xrdeg4", "xrsa1", "~xrsa2", "xrsa3", "~xrsa4", "xrsa5",
               "xrsb5", "~xrsb4", "xrsb3", "~xrsb2", "xrsb1")
    return block(lib, "ota_main", [
        ("rail",    "VSS"),
        ("row",     ["xntl1", "xntl2", "dummy:xnap/2", "xnap/2", "xnan/2", "dummy:xnip/8", "xnip/2", "xnin/2",
                     "~xnin/2", "~xnip/2", "~dummy:xnip/8", "~xnan/2", "~xnap/2", "~dummy:xnap/2", "~xntl4", "~xntl3"]),
        ("channel",),
        ("row",     ["xppc", "xpcg", "xpfa1", "xpfa2", "xpfa3", "xpfa4", "xpfa5", "xpka",
                     "~xpkb", "~xpfb5", "~xpfb4", "~xpfb3", "~xpfb2", "~xpfb1", "~xpcr", "~dummy:xppc"]),
        ("rail",    "VDD"),
        ("row",     ["xpbias", "xpnc", "xcsa", "xpoa", "~xpob", "~xcsb", "~dummy:xpnc", "~xpnb"]),
        ("channel",),
        ("row",     ["xnsa1", "xnsa2", "xnka", "xnoa/2", "~xnob/2", "~xnkb", "~xnsb2", "~xnsb1"]),
        ("rail",    "VSS"),
        ("row",     ["xntap", "xnct", "xncs", "xnoa/2", "~xnob/2", "~xncr", "~xnpc", "~xntan"]),
        ("channel",),
        ("row",     [strings, "xnnc"]),
        ("rail",    "VSS"),
        ("row",     ["xcca", "xrza", "xnnb", "~xrzb", "~xccb"]),
        ("channel",),
    ], centred=True, order=PAIR_STRAPS, shielded=PAIRS)


# ---- Top level ----------------------------------------------------------------

GAP         = 2 * COLUMN    # space between neighbours in a row
LIFT        = 400           # block edge to its rail
STUB        = 400           # met3 stub width, as the block straps
STUB_PITCH  = 700
SUPPLY      = 2000          # VDD and VSS strap width
SUPPLY_BAR  = 2500          # met4 supply bar width
BAR_SPACE   = 300
TOP_RAIL    = 2000          # VSS rail height
CORE_MARGIN = 4 * COLUMN    # straps to rows
SUPPLIES    = ("VSS", "VDD")
SEPARATION  = {"met1": COLUMN, "met3": STUB_PITCH}   # least pitch of stubs across a channel


def block_part(lib, name):
    """A drawn block taken as a part, with its port pins at the top edge."""
    key = "block:" + name
    if key not in lib.parts:
        cell = BLOCKS[name](lib)
        outline = cell.bbox()
        pins = {}
        for shape in cell.shapes(lib.layer("met3_label")).each(db.Shapes.STexts):
            x = shape.text.x
            pins[shape.text.string] = db.Box(x - STRAP // 2, outline.top - 500, x + STRAP // 2, outline.top)
        lib.parts[key] = Part(cell, round_up(outline.right, 2 * COLUMN), outline.top, pins)
    return lib.parts[key]


def via_array(lib, cell, cut, box):
    size, space = {"via": (VIA, 170), "via2": (VIA2, 200), "via3": (VIA2, 200)}[cut]
    lib.cuts(cell, cut, box.left + 100, box.bottom + 100, box.right - 100, box.top - 100, size, space)


def assemble(lib, name, tiers, probes=(), order=None, shielded=()):
    """Draw a top cell from rows of blocks and passive devices.

    Tiers are listed bottom to top as in block(), with ("rail",) for a VSS
    rail. Blocks take part in a row through their port pins, and reach VDD
    and VSS through a pair of met4 bars that runs along each channel over
    the tracks. A device's VSS terminal drops to the rail. Port straps
    stand in the order given, else in the subcircuit's. shielded lists
    differential pairs whose tracks are guarded. probes are inner nets to
    label."""
    ports, devices = read_subckt(name)
    cell = lib.layout.create_cell(name)

    # Rows
    rows = {}
    for index, tier in enumerate(tiers):
        if tier[0] != "row":
            continue
        below, above = tiers[index - 1][0], tiers[index + 1][0]
        if below == "rail" and above == "channel":
            facing, channel = "up", index + 1
        elif above == "rail" and below == "channel":
            facing, channel = "down", index - 1
        else:
            raise ValueError("row %d must lie between a rail and a channel" % index)
        phase = PHASE_UP if facing == "up" else PHASE_DOWN
        placed, x = [], 0
        for entry in tier[1]:
            device = devices[entry.lstrip("~")]
            if device["kind"] == "block":
                part, lift = block_part(lib, device["model"]), LIFT
            else:
                tied = frozenset(t for t, net in device["nets"].items() if net == "VSS")
                part, lift = DRAWERS[device["model"]](lib, device, tied, phase), 0
            nets = {terminal: device["nets"][terminal] for terminal in part.pins}
            p = Placed(device["name"], part, nets, x, entry.startswith("~"))
            p.block, p.lift = device["kind"] == "block", lift
            placed.append(p)
            x += part.width + GAP
        rows[index] = {"placed": placed, "width": x - GAP, "facing": facing, "channel": channel,
                       "height": max(p.part.height + p.lift for p in placed)}

    # Placement
    # Rows are centred on one axis. Parts of a row above a channel step
    # towards the axis, the left half from the left and the right half from
    # the right, until no pin lines up with a pin of the same metal across
    # the channel, since the two stubs would meet whatever tracks they take.
    # A mirrored pair then steps alike.
    def pin_x(p, box):
        return p.x + (p.part.width - box.center().x if p.mirror else box.center().x)

    def pins_of(p):
        metal = "met3" if p.block else "met1"
        return [(pin_x(p, box), p.nets[terminal], metal) for terminal, box in p.part.pins.items()]

    def clear(p, across):
        return not any(metal == other and net != net_across and abs(x - x_across) < SEPARATION[metal]
                       for x, net, metal in pins_of(p) for x_across, net_across, other in across)

    core = max(row["width"] for row in rows.values())
    for _ in range(20):
        across = {}
        for row in rows.values():
            if row["facing"] == "up":
                x = (core - row["width"]) // 2
                for p in row["placed"]:
                    p.x, x = x, x + p.part.width + GAP
                    across.setdefault(row["channel"], []).extend(pins_of(p))
        grown = False
        for row in rows.values():
            if row["facing"] != "down":
                continue
            facing = across.get(row["channel"], [])
            half = (len(row["placed"]) + 1) // 2
            x = (core - row["width"]) // 2
            for p in row["placed"][:half]:
                p.x = x
                while not clear(p, facing):
                    p.x += 2 * COLUMN
                x = p.x + p.part.width + GAP
            middle = x
            x = (core + row["width"]) // 2
            for p in reversed(row["placed"][half:]):
                p.x = x - p.part.width
                while not clear(p, facing):
                    p.x -= 2 * COLUMN
                x = p.x - GAP
            if middle > x + GAP:
                row["width"] += round_up(middle - x - GAP, 4 * COLUMN)
                grown = True
        core = max(row["width"] for row in rows.values())
        if not grown:
            break
    else:
        raise ValueError("%s: rows did not settle" % name)

    # Pins in each channel
    pins = {index: [] for index, tier in enumerate(tiers) if tier[0] == "channel"}
    for index, row in rows.items():
        for p in row["placed"]:
            for terminal, box in p.part.pins.items():
                pins[row["channel"]].append({"net": p.nets[terminal], "x": pin_x(p, box), "placed": p, "box": box,
                                             "from_below": row["facing"] == "up"})

    # Straps
    places = {}
    for channel, found in pins.items():
        for pin in found:
            places.setdefault(pin["net"], set()).add(channel)
    left_side = list(order) if order else [net for net in SUPPLIES if net in ports] + \
        [net for net in ports if net not in SUPPLIES]
    if sorted(left_side) != sorted(ports):
        raise ValueError("%s: strap order %s is not the ports %s" % (name, left_side, ports))
    right_side = []
    for net, where in places.items():
        if net not in ports and net not in SUPPLIES and len(where) > 1:
            xs = [pin["x"] for found in pins.values() for pin in found if pin["net"] == net]
            (left_side if sum(xs) / len(xs) < core / 2 else right_side).append(net)
    widths = {net: SUPPLY if net in SUPPLIES else STRAP for net in left_side + right_side}
    straps, cursor = {}, 0
    for net in left_side:
        straps[net] = cursor + widths[net] // 2
        cursor += widths[net] + STUB_PITCH - STRAP
    x0 = round_up(cursor + CORE_MARGIN, 2 * COLUMN)
    cursor = x0 + core + CORE_MARGIN
    for net in right_side:
        straps[net] = cursor + widths[net] // 2
        cursor += widths[net] + STUB_PITCH - STRAP
    supplies = {net: [straps[net]] for net in SUPPLIES if net in straps}
    for net in reversed(SUPPLIES):
        if net in supplies:
            supplies[net].append(cursor + SUPPLY // 2)
            cursor += SUPPLY + STUB_PITCH - STRAP
    total = round_up(cursor, 2 * COLUMN)

    # Track slots
    slots, shields = {}, {}
    for channel, found in pins.items():
        spans = {}
        for pin in found:
            if pin["net"] not in SUPPLIES:
                spans.setdefault(pin["net"], []).append(x0 + pin["x"])
        intervals, slot_of, count, shields[channel] = channel_slots(name, spans, straps, 185, shielded)
        slots[channel] = (intervals, slot_of, count)

    # Vertical stack
    heights = []
    for index, tier in enumerate(tiers):
        if tier[0] == "rail":
            heights.append(TOP_RAIL)
        elif tier[0] == "row":
            heights.append(rows[index]["height"])
        else:
            tracks = 2 * CHANNEL_END + max(0, slots[index][2] - 1) * TRACK
            heights.append(max(tracks, 2 * SUPPLY_BAR + 3 * BAR_SPACE))
    bottoms = [sum(heights[:i]) for i in range(len(tiers))]
    height = sum(heights)

    # Rails and supply bars
    bars = {}
    for index, tier in enumerate(tiers):
        y = bottoms[index]
        if tier[0] == "rail":
            lib.box(cell, "met1", 0, y, total, y + TOP_RAIL)
            for x in supplies.get("VSS", []):
                pad = db.Box(x - SUPPLY // 2, y, x + SUPPLY // 2, y + TOP_RAIL)
                lib.box(cell, "met2", pad.left, pad.bottom, pad.right, pad.top)
                via_array(lib, cell, "via", pad)
                via_array(lib, cell, "via2", pad)
        elif tier[0] == "channel":
            low = y + BAR_SPACE
            high = y + heights[index] - BAR_SPACE - SUPPLY_BAR
            bars[index] = {"VSS": (low, low + SUPPLY_BAR), "VDD": (high, high + SUPPLY_BAR)}
            for net, (bottom, top) in bars[index].items():
                lib.box(cell, "met4", 0, bottom, total, top)
                for x in supplies.get(net, []):
                    via_array(lib, cell, "via3", db.Box(x - SUPPLY // 2, bottom, x + SUPPLY // 2, top))

    # Rows
    # Devices stand on the rail, and blocks keep to the channel
    for index, row in rows.items():
        y0, y1 = bottoms[index], bottoms[index] + heights[index]
        for p in row["placed"]:
            left, right = x0 + p.x, x0 + p.x + p.part.width
            if row["facing"] == "up":
                y = y1 - p.part.height if p.block else y0
                p.trans = db.Trans(db.Trans.M90, right, y) if p.mirror else db.Trans(db.Trans.R0, left, y)
            else:
                y = y0 + p.part.height if p.block else y1
                p.trans = db.Trans(db.Trans.R180, right, y) if p.mirror else db.Trans(db.Trans.M0, left, y)
            cell.insert(db.CellInstArray(p.part.cell.cell_index(), p.trans))

    # Channels
    track_y = {}
    stubs, landed = [], {}
    draw_shields(lib, cell, shields, bottoms, straps["VSS"])
    for index, (intervals, slot_of, _) in slots.items():
        for left, right, net in intervals:
            y = bottoms[index] + CHANNEL_END + slot_of[net] * TRACK
            track_y.setdefault(net, []).append((y, left))
            lib.box(cell, "met2", left, y - WIRE // 2, right, y + WIRE // 2)
            if net in straps:
                x = straps[net]
                lib.box(cell, "met2", x - 185, y - 185, x + 185, y + 185)
                lib.box(cell, "via2", x - 100, y - 100, x + 100, y + 100)
        for pin in pins[index]:
            net, p = pin["net"], pin["placed"]
            x = x0 + pin["x"]
            box = pin["box"].transformed(p.trans)
            edge = box.bottom if pin["from_below"] else box.top
            if net in SUPPLIES:
                if not p.block:
                    raise ValueError("%s: %s must reach %s through the rail" % (name, p.name, net))
                bottom, top = bars[index][net]
                low, high = (edge, top) if pin["from_below"] else (bottom, edge)
                lib.box(cell, "met3", x - STUB // 2, low, x + STUB // 2, high)
                via_array(lib, cell, "via3", db.Box(x - STUB // 2, bottom, x + STUB // 2, top))
                stubs.append(("met3", x, low, high, pin["from_below"], net))
            elif net not in slot_of:
                continue
            elif p.block:
                # Two stubs of a net that land closer than a via pitch share
                # the first one's via through their overlapping met3.
                y = bottoms[index] + CHANNEL_END + slot_of[net] * TRACK
                low, high = (edge, y + 200) if pin["from_below"] else (y - 200, edge)
                lib.box(cell, "met3", x - STUB // 2, low, x + STUB // 2, high)
                if not any(abs(x - other) < 2 * VIA2 for other in landed.setdefault(y, [])):
                    lib.box(cell, "met2", x - 185, y - 185, x + 185, y + 185)
                    lib.box(cell, "via2", x - 100, y - 100, x + 100, y + 100)
                    landed[y].append(x)
                stubs.append(("met3", x, low, high, pin["from_below"], net))
            else:
                y = bottoms[index] + CHANNEL_END + slot_of[net] * TRACK
                low, high = (edge, y + 160) if pin["from_below"] else (y - 160, edge)
                lib.box(cell, "met1", x - 130, low, x + 130, high)
                lib.box(cell, "via", x - 75, y - 75, x + 75, y + 75)
                stubs.append(("met1", x, low, high, pin["from_below"], net))

    # Stubs from facing rows must not meet
    for i, (metal, x, low, high, up, net) in enumerate(stubs):
        for other, x_other, low_other, high_other, up_other, net_other in stubs[i + 1:]:
            if metal == other and up != up_other and net != net_other and abs(x - x_other) < SEPARATION[metal]:
                if low < high_other + 300 and low_other < high + 300:
                    raise ValueError("%s: stubs of %s and %s meet at x = %.2f um" % (name, net, net_other, x / 1000))

    # Straps, ports and probes
    for net, x in straps.items():
        if net in ports:
            low, high = 0, height
        else:
            ys = [y for y, _ in track_y[net]]
            low, high = min(ys) - 185, max(ys) + 185
        lib.box(cell, "met3", x - widths[net] // 2, low, x + widths[net] // 2, high)
    for net, places in supplies.items():
        lib.box(cell, "met3", places[1] - SUPPLY // 2, 0, places[1] + SUPPLY // 2, height)
    for net in ports:
        for x in supplies.get(net, [straps[net]]):
            lib.label(cell, "met3", net, db.Box(x - widths[net] // 2, height - 500, x + widths[net] // 2, height))
    for net in probes:
        y, left = min(track_y[net])
        cell.shapes(lib.layer("met2_label")).insert(db.Text(net, db.Trans(left + 300, y)))

    return cell


def osota(lib):
    # The two halves are mirror images about the main OTA. Each nulling
    # amplifier has its pins at its outer edge, under its own switches and
    # next to its hold capacitors. The main path's hold capacitors close the
    # amplifier row at both ends.
    a_switches = ["xsaoz", "xsamz", "xsaiz", "xsanz", "xsaic", "xsanc", "xsaoc", "xsamc", "xsapp", "xsapn"]
    b_switches = ["~" + name.replace("xsa", "xsb") for name in reversed(a_switches)]
    return assemble(lib, "osota", [
        ("rail",),
        ("row",     ["xchmp", "xnulla", "xmain", "~xnullb", "~xchmn"]),
        ("channel",),
        ("row",     ["xchap", "xchan"] + a_switches + ["xpre", "xphase"] + b_switches + ["~xchbn", "~xchbp"]),
        ("rail",),
    ], order=["PH1", "PH2", "IB_NULLA", "IB_NULLB", "OUTP", "VSS", "INP", "INN", "VDD", "OUTN", "VCM", "IB_MAIN"],
       shielded=[("BHP", "BHN"), ("BIP", "BIN"), ("BOP", "BON"), ("AHP", "AHN"), ("AIP", "AIN"), ("AOP", "AON"),
                 ("HMP", "HMN"), ("INP", "INN")],
       probes=["AHP", "AHN", "BHP", "BHN", "HMP", "HMN", "AOP", "AON", "BOP", "BON", "AIP", "AIN", "BIP", "BIN",
               "PRP", "PRN", "AZA", "CRA", "AZB", "CRB", "PCA", "PCB"])


BLOCKS = {
    "az_switch": az_switch,
    "pre_buf":   pre_buf,
    "phase_drv": phase_drv,
    "null_amp":  null_amp,
    "ota_main":  ota_main,
    "osota":     osota,
}


# ---- Main ---------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Draw osota's blocks as GDS.")
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--cell", choices=sorted(BLOCKS), action="append")
    parser.add_argument("--png", help="also draw osota.gds into this PNG")
    args = parser.parse_args()

    os.makedirs(args.out, exist_ok=True)
    for name in args.cell or sorted(BLOCKS):
        lib = Library()
        top = BLOCKS[name](lib)
        path = os.path.join(args.out, name + ".gds")
        lib.layout.write(path)
        box = top.dbbox()
        print("%-10s %8.2f x %6.2f um  %s" % (name, box.width(), box.height(), path))

    if args.png:
        picture(os.path.join(args.out, "osota.gds"), args.png)


# ---- Picture ------------------------------------------------------------------

def picture(gds, png):
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                                       "tech", "sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 480)


if __name__ == "__main__":
    main()
