#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tiq_array.py  Layout of the comparator array
# ----------------------------------------------------------------------------
"""Draws tiq_array as one row of units, sized from the SPICE netlists."""

import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

import gdstk

ROOT = Path(__file__).resolve().parent.parent
ARRAY = ROOT / "spice" / "tiq_array.spice"
UNIT = ROOT / "spice" / "tiq_unit.spice"
OUTPUT = ROOT / "build" / "layout" / "tiq_array.gds"

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "npc":   (95, 20),
    "li":    (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "lvtn":  (125, 44),
}
TEXT = {"met1": (68, 5), "met2": (69, 5)}
PIN = {"met1": (68, 16), "met2": (69, 16)}

# ----------------------------------------------------------------------------
# Rules and floor plan
# ----------------------------------------------------------------------------
# Every length is in nm and lies on the 5 nm grid. From the bottom up a unit
# holds the vrail tap, the first-stage PMOS, the gate bar under the vh rail,
# the first-stage NMOS, the vss tap, the booster and the vdd tap.
GRID          = 5
CONTACT       = 170     # licon and mcon
LICON_PITCH   = 340
MCON_PITCH    = 360
VIA           = 150
DIFF_END      = 265     # gate to diffusion end: 55 to the licon, the licon, 40 enclosure
SOURCE_DRAIN  = 280     # diffusion between two gates
ENDCAP        = 130
LI_OVER       = 80
LICON_END     = 60      # diffusion past the last licon of a column
STRAP         = 230     # metal 1 over a diffusion column
TAP_HEIGHT    = 410
DIFF_TO_TAP   = 300
COMB_GAP      = 250
COMB          = 320
BAR_GAP       = 200
BAR           = 370
BOOSTER_GAP   = 1200    # booster NMOS to PMOS, holds the input contacts
INVERTER_GAP  = 270
TAP_COLUMN    = (220, 630)
LEFT_CONTACT  = 300     # gate contact, from the unit's left edge
DEVICES       = 950     # first-stage diffusion, from the unit's left edge
UNIT_SPACE    = 400
STITCH_PITCH  = 510
FRAME         = 300     # wells and implants past the row's ends

# The sizing table was made on single devices, and the kit's models depend on
# the width of each finger (bins and narrow-width terms). Narrow fingers moved
# the transitions by up to 6 mV, so a device is split only above this width.
FINGER_MAX    = 33000


def snap(value_um):
    """A length in um on the manufacturing grid, in nm."""
    return GRID * round(value_um * 1000 / GRID)


# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------
class Unit(NamedTuple):
    name: str
    gate: str
    output: str
    w_n: float
    l_n: float
    w_p: float
    l_p: float


class Stage(NamedTuple):
    w_n: float
    l_n: float
    w_p: float
    l_p: float
    lvt: bool


def spice_lines(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split("$")[0].split() for line in text.splitlines() if line.strip() and not line.startswith("*")]


def parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def read_units():
    """Units in row order: the low dummy, x01 to x31, the high dummy."""
    units = {}
    for words in spice_lines(ARRAY):
        if len(words) > 6 and words[0].lower().startswith("x") and words[6] == "tiq_unit":
            size = parameters(words[7:])
            units[words[0].lower()] = Unit(words[0].lower(), words[1], words[5],
                                           *(float(size[key]) for key in ("w_n", "l_n", "w_p", "l_p")))
    numbered = sorted((name for name in units if re.fullmatch(r"x\d+", name)), key=lambda name: int(name[1:]))
    if len(numbered) != 31 or "xdummy_low" not in units or "xdummy_high" not in units:
        sys.exit(f"error: {ARRAY.name} must hold x01 to x31, xdummy_low and xdummy_high")
    return [units["xdummy_low"], *(units[name] for name in numbered), units["xdummy_high"]]


def read_unit_devices():
    """First-stage models, the NMOS finger count, and the three booster stages."""
    devices = {}
    for words in spice_lines(UNIT):
        if len(words) > 5 and words[0].lower().startswith("x") and "sky130_fd_pr__" in words[5]:
            devices[words[0].lower()] = (words[5], parameters(words[6:]))
    nmos = sorted(name for name in devices if re.fullmatch(r"xmn\d*", name))
    try:
        models = {"n": devices[nmos[0]][0], "p": devices["xmp"][0]}
        stages = [Stage(*(float(devices[f"x{kind}{index}"][1][key]) for kind in "np" for key in ("w", "l")),
                        "lvt" in devices[f"xn{index}"][0]) for index in (1, 2, 3)]
        if any("lvt" in devices[f"xp{index}"][0] for index in (1, 2, 3)):
            raise ValueError("a booster PMOS is not a pfet_01v8")
    except (IndexError, KeyError, ValueError) as error:
        sys.exit(f"error: {UNIT.name} does not give the first stage and three booster stages ({error})")

    # The NMOS fingers share drain columns, which only an even count gives
    share = f"w={{w_n/{len(nmos)}}}" if len(nmos) > 1 else "w={w_n}"
    if len(nmos) % 2 and len(nmos) > 1 or any(f"w={devices[name][1]['w']}" != share for name in nmos):
        sys.exit(f"error: {UNIT.name} must split w_n evenly over one or an even number of NMOS fingers")
    return models, len(nmos), stages


def fingers(width_um, count=None):
    """Finger count and finger width (nm) of a first-stage device."""
    count = count or max(1, math.ceil(width_um * 1000 / FINGER_MAX - 1e-9))
    finger = snap(width_um / count)
    if finger < 420:
        sys.exit(f"error: a {width_um} um device needs fingers of at least 0.42 um")
    if abs(count * finger / 1000 - width_um) > 0.005 * width_um:
        sys.exit(f"error: {count} fingers of {finger} nm miss {width_um} um by more than 0.5 %")
    return count, finger


def alternate(count):
    return (["source", "drain"] * count + ["source"])[:count + 1]


def device_width(count, length):
    return 2 * DIFF_END - SOURCE_DRAIN + count * (length + SOURCE_DRAIN)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------
class Canvas:
    def __init__(self, cell):
        self.cell = cell

    def box(self, layer, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} box {x0} {y0} {x1} {y1}")
        number, kind = LAYERS[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))

    def square(self, layer, x, y, size):
        self.box(layer, x, y, x + size, y + size)

    def label(self, layer, text, x0, y0, x1, y1):
        number, kind = PIN[layer]
        self.cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=number, datatype=kind))
        number, kind = TEXT[layer]
        self.cell.add(gdstk.Label(text, ((x0 + x1) / 2000, (y0 + y1) / 2000), layer=number, texttype=kind))

    def column(self, layer, x, low, high, pitch):
        """Contacts at pitch up a column, centred on low to high; returns their extent."""
        count = (high - low - CONTACT) // pitch + 1
        span = (count - 1) * pitch + CONTACT
        start = low + GRID * ((high - low - span) // (2 * GRID))
        for index in range(count):
            self.square(layer, x, start + index * pitch, CONTACT)
        return start, start + span

    def device(self, x, bottom, height, count, length, roles, gate_span, li_reach=None, metal_reach=None,
               landing=None):
        """A row of fingers with vertical gates.

        roles names the net of each diffusion column ("source" or "drain"). For
        each role, li_reach gives the y band that its li strips run into,
        metal_reach the band that metal 1 straps over its columns run into, and
        landing the bands where its li strips take one mcon up to metal 1
        ("top" for the column's last licon).
        Returns the licon x of every column, the gate x of every finger and the
        right edge of the diffusion.
        """
        pitch = length + SOURCE_DRAIN
        right = x + device_width(count, length)
        self.box("diff", x, bottom, right, bottom + height)
        columns = [x + 40 + index * pitch for index in range(count + 1)]
        gates = [x + DIFF_END + index * pitch for index in range(count)]
        for column, role in zip(columns, roles):
            low, high = self.column("licon", column, bottom + LICON_END, bottom + height - LICON_END, LICON_PITCH)
            band = (li_reach or {}).get(role, (low, high))
            self.box("li", column, min(low - LI_OVER, band[0]), column + CONTACT, max(high + LI_OVER, band[1]))
            if role in (metal_reach or {}):
                low, high = self.column("mcon", column, low, high, MCON_PITCH)
                band = metal_reach[role]
                self.box("met1", column - 30, min(low - 60, band[0]), column - 30 + STRAP, max(high + 60, band[1]))
            for band in (landing or {}).get(role, ()):
                y = high - CONTACT if band == "top" else (band[0] + band[1]) // 2 - CONTACT // 2
                self.square("mcon", column, y, CONTACT)
        for gate in gates:
            self.box("poly", gate, gate_span[0], gate + length, gate_span[1])
        return columns, gates, right

    def contact_stack(self, x, y, via=True):
        """mcon at (x, y), with via1 over it when asked."""
        self.square("mcon", x, y, CONTACT)
        if via:
            self.square("via", x + 10, y + 10, VIA)

    def tap(self, y0, x0, x1, keep_out=()):
        """Substrate or well tap along the row, with li, metal 1 and vias to metal 2."""
        y1 = y0 + TAP_HEIGHT
        self.box("tap", x0, y0, x1, y1)
        self.box("li", x0, y0, x1, y1)
        for x in range(x0 + 120, x1 - 120 - CONTACT + 1, LICON_PITCH):
            self.square("licon", x, y0 + 120, CONTACT)
        edges = [x0]
        for low, high in sorted(keep_out):
            edges += [low, high]
        edges.append(x1)
        for start, stop in zip(edges[::2], edges[1::2]):
            if stop - start < 400:
                continue
            self.box("met1", start, y0, stop, y1)
            for x in range(start + 120, stop - 120 - CONTACT + 1, STITCH_PITCH):
                self.contact_stack(x, y0 + 120)

    def tap_column(self, x0, x1, y0, y1):
        """A tap beside a tall device, joined to a row tap through its own li."""
        self.box("tap", x0, y0, x1, y1)
        self.box("li", x0, y0, x1, y1)
        middle = (x0 + x1) // 2 - CONTACT // 2
        self.column("licon", middle, y0 + 120, y1 - 120, LICON_PITCH)


class Plan(NamedTuple):
    """Heights of the floor plan (nm)."""
    vrail_tap: int
    p_bottom: int
    p_comb: int
    bar: int
    n_comb: int
    n_top: int
    vss_tap: int
    booster_n: int
    pad: int
    booster_p: int
    vdd_tap: int
    top: int
    n_height: int
    p_height: int
    booster_n_height: int


def plan(units, n_fingers, stages):
    p_height = max(fingers(unit.w_p)[1] for unit in units)
    n_height = max(fingers(unit.w_n, n_fingers)[1] for unit in units)
    booster_n_height = max(snap(stage.w_n) for stage in stages)
    booster_p_height = max(snap(stage.w_p) for stage in stages)
    vrail_tap = 300
    p_bottom = vrail_tap + TAP_HEIGHT + DIFF_TO_TAP
    p_comb = p_bottom + p_height + COMB_GAP
    bar = p_comb + COMB + BAR_GAP
    n_comb = bar + BAR + BAR_GAP
    n_top = n_comb + COMB + COMB_GAP + n_height
    vss_tap = n_top + DIFF_TO_TAP
    booster_n = vss_tap + TAP_HEIGHT + DIFF_TO_TAP
    pad = booster_n + booster_n_height + BOOSTER_GAP // 2
    booster_p = booster_n + booster_n_height + BOOSTER_GAP + booster_p_height
    vdd_tap = booster_p + DIFF_TO_TAP
    top = vdd_tap + TAP_HEIGHT + 500
    return Plan(vrail_tap, p_bottom, p_comb, bar, n_comb, n_top, vss_tap, booster_n, pad, booster_p, vdd_tap, top,
                n_height, p_height, booster_n_height)


def column_a(unit, n_fingers, stages):
    """x of the unit's net-a wire, from the unit's left edge."""
    first_n = DEVICES + device_width(n_fingers, snap(unit.l_n))
    first_p = DEVICES + device_width(fingers(unit.w_p)[0], snap(unit.l_p))
    booster = LEFT_CONTACT + sum(device_width(1, snap(stage.l_n)) + INVERTER_GAP for stage in stages) + 200
    return max(first_n, first_p, booster) + 400


def riser(unit, n_fingers, h):
    """x of the riser that takes net a from the top of the NMOS drain column to the booster, or None.

    A unit has one where that column spans at least half of the NMOS band, which
    leaves a shorter wire than a column of its own from the PMOS comb.
    """
    count, finger = fingers(unit.w_n, n_fingers)
    if 2 * finger < h.n_height:
        return None
    return DEVICES + 40 + (count - 1) * (snap(unit.l_n) + SOURCE_DRAIN)


def a_wire(unit, n_fingers, h, offset_a):
    """x band of the unit's net-a wire where it crosses the vss tap, from the unit's left edge."""
    x = riser(unit, n_fingers, h)
    x = offset_a if x is None else x
    return x - 75, x + CONTACT + 75


def draw_unit(canvas, x0, unit, n_fingers, stages, h, offset_a):
    """One comparator; returns the x band of its t wire."""
    tap_vrail = (h.vrail_tap, h.vrail_tap + TAP_HEIGHT)
    tap_vss = (h.vss_tap, h.vss_tap + TAP_HEIGHT)
    tap_vdd = (h.vdd_tap, h.vdd_tap + TAP_HEIGHT)
    p_comb = (h.p_comb, h.p_comb + COMB)
    n_comb = (h.n_comb, h.n_comb + COMB)
    bar = (h.bar, h.bar + BAR)
    pad_row = (h.pad - CONTACT // 2, h.pad + CONTACT // 2)
    a = x0 + offset_a

    # Net a runs on li over each drain column, with one mcon down to its comb,
    # because a metal 1 strap there couples to the source straps beside it.
    # A tall NMOS also takes net a up to the booster from the top of its drain
    # column. Every other unit takes it up a column of its own, at a.
    count, finger = fingers(unit.w_n, n_fingers)
    n_bottom = h.n_top - h.n_height
    up = riser(unit, n_fingers, h)
    up = None if up is None else x0 + up
    link = a if up is None else up

    # First-stage PMOS, on vrail
    count_p, finger_p = fingers(unit.w_p)
    length = snap(unit.l_p)
    p_bottom = h.p_bottom + h.p_height - finger_p
    columns, gates, _ = canvas.device(x0 + DEVICES, p_bottom, finger_p, count_p, length, alternate(count_p),
                                      (p_bottom - ENDCAP, bar[1]), li_reach={"drain": p_comb},
                                      metal_reach={"source": tap_vrail}, landing={"drain": [p_comb]})
    drains = [column for column, role in zip(columns, alternate(count_p)) if role == "drain"]
    canvas.box("met1", min(drains[0], link) - 75, p_comb[0], max(drains[-1], link) + CONTACT + 75, p_comb[1])
    canvas.tap_column(x0 + TAP_COLUMN[0], x0 + TAP_COLUMN[1], tap_vrail[1] - 10, h.p_bottom + h.p_height)
    right_gate = gates[-1] + length

    # First-stage NMOS, on vss
    length = snap(unit.l_n)
    landing = [n_comb] if up is None else [n_comb, "top"]
    columns, gates, n_right = canvas.device(x0 + DEVICES, n_bottom, finger, count, length, alternate(count),
                                            (bar[0], n_bottom + finger + ENDCAP), li_reach={"drain": n_comb},
                                            metal_reach={"source": tap_vss}, landing={"drain": landing})
    drains = [column for column, role in zip(columns, alternate(count)) if role == "drain"]
    canvas.box("met1", min(drains[0], link) - 75, n_comb[0], max(drains[-1], link) + CONTACT + 75, n_comb[1])
    canvas.box("met1", link - 75, p_comb[0], link + CONTACT + 75, n_comb[1])
    canvas.tap_column(x0 + TAP_COLUMN[0], x0 + TAP_COLUMN[1], n_bottom, tap_vss[0] + 10)
    right_gate = max(right_gate, gates[-1] + length)
    if up is not None:
        top = n_bottom + finger - LICON_END - LICON_PITCH - CONTACT - 60
        canvas.box("met1", up - 75, top, up + CONTACT + 75, h.pad + 130)

    # Gate bar and its contact
    contact_x = x0 + LEFT_CONTACT
    contact_y = (bar[0] + bar[1]) // 2 - CONTACT // 2
    canvas.box("poly", contact_x - LI_OVER, bar[0], right_gate, bar[1])
    canvas.square("licon", contact_x, contact_y, CONTACT)
    canvas.box("npc", contact_x - 100, contact_y - 100, contact_x + CONTACT + 100, contact_y + CONTACT + 100)
    canvas.box("li", contact_x - LI_OVER, contact_y - 30, contact_x + CONTACT + LI_OVER, contact_y + CONTACT + 30)
    on_vh = unit.gate == "vh"
    canvas.contact_stack(contact_x, contact_y, via=on_vh)
    if on_vh:
        canvas.box("met1", contact_x - 75, contact_y - 75, contact_x + CONTACT + 75, contact_y + CONTACT + 75)
    else:
        # A dummy's gate goes up to the vss tap, under the vh rail without a via.
        canvas.box("met1", contact_x - 75, contact_y - 75, contact_x + CONTACT + 75, tap_vss[1] - 100)

    # Booster, last stage on the left
    x = x0 + LEFT_CONTACT
    placed = []
    for stage in reversed(stages):
        length = snap(stage.l_n)
        if snap(stage.l_p) != length:
            sys.exit("error: a booster stage with unequal NMOS and PMOS lengths is not drawn")
        gate_span = (h.booster_n - ENDCAP, h.booster_p + ENDCAP)
        columns, gates, right = canvas.device(x, h.booster_n, snap(stage.w_n), 1, length, ["drain", "source"],
                                              gate_span, li_reach={"source": tap_vss, "drain": pad_row})
        width_p = snap(stage.w_p)
        canvas.device(x, h.booster_p - width_p, width_p, 1, length, ["drain", "source"],
                      gate_span, li_reach={"source": tap_vdd, "drain": pad_row})
        if stage.lvt:
            canvas.box("lvtn", gates[0] - 200, h.booster_n - 200, gates[0] + length + 200,
                       h.booster_n + snap(stage.w_n) + 200)
        placed.insert(0, (columns[0], gates[0]))
        x = right + INVERTER_GAP

    # Booster inputs: a poly tab right of each gate, fed from the stage before
    for index, (drain, gate) in enumerate(placed):
        contact = gate + 215
        canvas.box("poly", gate, h.pad - CONTACT // 2 - LI_OVER, contact + CONTACT + 50,
                   h.pad + CONTACT // 2 + LI_OVER)
        canvas.square("licon", contact, pad_row[0], CONTACT)
        canvas.box("npc", contact - 100, pad_row[0] - 100, contact + CONTACT + 100, pad_row[1] + 100)
        canvas.box("li", contact - LI_OVER, pad_row[0] - 30, contact + CONTACT + LI_OVER, pad_row[1] + 30)
        if index == 0:
            canvas.contact_stack(contact, pad_row[0], via=False)
            canvas.box("met1", min(contact - 60, link - 75), h.pad - 130,
                       max(contact + CONTACT + 60, link + CONTACT + 75), h.pad + 130)
        else:
            canvas.box("li", contact, pad_row[0], placed[index - 1][0] + CONTACT, pad_row[1])

    # Net a up to the first booster input, for a unit whose NMOS is short
    if up is None:
        canvas.box("met1", a - 75, p_comb[0], a + CONTACT + 75, h.pad + 130)

    # Output t up to the top edge
    drain = placed[-1][0]
    canvas.contact_stack(drain, pad_row[0], via=False)
    canvas.box("met1", drain - 45, pad_row[0] - 60, drain + CONTACT + 45, h.top)

    # Low threshold implant over the first-stage NMOS
    canvas.box("lvtn", x0 + DEVICES - 200, n_bottom - 200, n_right + 200, n_bottom + finger + 200)
    return drain - 45, drain + CONTACT + 45


def implants(cell, h, length, pitch, count):
    """Select implants in strips along the row, with the tap columns cut out."""
    left, right = -FRAME, length + FRAME
    low, high = TAP_COLUMN[0] - 130, TAP_COLUMN[1] + 130
    p_band = (h.vrail_tap + TAP_HEIGHT + 150, h.p_bottom + h.p_height + 200)
    n_band = (h.n_top - h.n_height - 200, h.n_top + 150)

    def strip(y0, y1):
        return [gdstk.rectangle((left / 1000, y0 / 1000), (right / 1000, y1 / 1000))]

    def columns(y0, y1):
        return [gdstk.rectangle(((index * pitch + low) / 1000, y0 / 1000), ((index * pitch + high) / 1000, y1 / 1000))
                for index in range(count)]

    regions = {
        "nsdm": [
            *strip(h.vrail_tap - 200, p_band[0]),
            *columns(*p_band),
            *gdstk.boolean(strip(*n_band), columns(*n_band), "not"),
            *strip(h.vss_tap + TAP_HEIGHT + 150, h.booster_n + h.booster_n_height + 200),
            *strip(h.vdd_tap - 150, h.vdd_tap + TAP_HEIGHT + 200),
        ],
        "psdm": [
            *gdstk.boolean(strip(*p_band), columns(*p_band), "not"),
            *columns(*n_band),
            *strip(n_band[1], h.vss_tap + TAP_HEIGHT + 150),
            *strip(h.booster_n + h.booster_n_height + BOOSTER_GAP - 200, h.vdd_tap - 150),
        ],
    }
    for layer, shapes in regions.items():
        number, kind = LAYERS[layer]
        cell.add(*gdstk.boolean(shapes, [], "or", layer=number, datatype=kind))


def main():
    units = read_units()
    models, n_fingers, stages = read_unit_devices()
    if "lvt" not in models["n"] or "lvt" in models["p"]:
        sys.exit("error: the floor plan draws an lvt first-stage NMOS and a standard first-stage PMOS only")
    heights = plan(units, n_fingers, stages)
    offset_a = max(column_a(unit, n_fingers, stages) for unit in units)
    pitch = offset_a + CONTACT + 75 + UNIT_SPACE
    length = pitch * len(units)

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("tiq_array")
    canvas = Canvas(cell)

    # Units
    t_wires = [draw_unit(canvas, index * pitch, unit, n_fingers, stages, heights, offset_a)
               for index, unit in enumerate(units)]
    a_wires = [tuple(index * pitch + edge for edge in a_wire(unit, n_fingers, heights, offset_a))
               for index, unit in enumerate(units)]

    # Taps, wells and implants
    h = heights
    canvas.tap(h.vrail_tap, 0, length)
    canvas.tap(h.vss_tap, 0, length, keep_out=[(low - 160, high + 160) for low, high in a_wires])
    canvas.tap(h.vdd_tap, 0, length, keep_out=[(low - 160, high + 160) for low, high in t_wires])
    canvas.box("nwell", -FRAME, 0, length + FRAME, h.p_bottom + h.p_height + 250)
    canvas.box("nwell", -FRAME, h.booster_n + h.booster_n_height + BOOSTER_GAP // 2, length + FRAME,
               h.vdd_tap + TAP_HEIGHT + 250)
    implants(cell, h, length, pitch, len(units))

    # Rails on metal 2
    rails = {
        "vrail": h.vrail_tap + TAP_HEIGHT // 2,
        "vh":    h.bar + BAR // 2,
        "vss":   h.vss_tap + TAP_HEIGHT // 2,
        "vdd":   h.vdd_tap + TAP_HEIGHT // 2,
    }
    for name, middle in rails.items():
        half = 300 if name == "vh" else 400
        canvas.box("met2", 0, middle - half, length, middle + half)
        canvas.label("met2", name, 200, middle - 200, 600, middle + 200)

    # Output pins
    for (low, high), unit in zip(t_wires, units):
        if re.fullmatch(r"t\d+", unit.output):
            canvas.label("met1", unit.output, low, h.top - 400, high, h.top)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    print(f"tiq_array: {len(units)} units at {pitch / 1000:.3f} um pitch, "
          f"{length / 1000:.3f} x {h.top / 1000:.3f} um, {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
