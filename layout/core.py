#!/usr/bin/env python3
"""Pandrop core (bias bank and error amplifier) drawn in gdstk.

Devices sit in rows. Each row holds diffusion islands side by side, all with
their tops on one line. Source and drain strips leave the row downwards as
li1 stubs into the row's own channel below; gate contacts leave it upwards
into its own channel above. A channel packs its nets' horizontal met1
tracks into lanes, and a net found in more than one channel is joined by
one vertical met2 trunk near the middle of its pins. The capacitors and the
level resistor form the bottom row; their terminals come up into their
channel as via stacks. Every coordinate is in um on the 5 nm grid.

    python3 layout/core.py --out build/gds/core.gds
"""

import argparse
import os
import sys

import gdstk

GRID = 0.005
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "met1_label": (68, 5), "met2_label": (69, 5),
}

# design rules used below (sky130, um)
LICON = 0.17          # contact square
LICON_PITCH = 0.34
END_STRIP = 0.29      # outer source or drain: 0.06 enclosure, licon, 0.06 to gate
INNER_STRIP = 0.28    # shared contacted strip: 0.055, licon, 0.055
BARE_STRIP = 0.25     # uncontacted node between two gates of a stack
ISLAND_GAP = 0.30     # diffusion to diffusion or tap (0.27)
WELL_GAP = 1.70       # islands in different n-wells: 0.18 + 1.27 + 0.18, rounded up
TAP_W = 0.41
IMPLANT_SIDE = ISLAND_GAP / 2   # implants meet in the middle of each gap (nsdm.1, psdm.1)
TAP_EVERY = 15.0      # no diffusion further than this from a tap of its row
TRACK_W = 0.32        # met1 tracks and met2 trunks
CHANNEL_MARGIN = 0.60


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Drawing:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise ValueError(f"empty {layer} rectangle at ({x0}, {y0})")
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))

    def square(self, layer, xc, yc, size):
        self.rect(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)

    def label(self, layer, text, x, y):
        number, kind = LAYER[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))


# ---------------------------------------------------------------- devices

class Island:
    """One diffusion island: n gates between n + 1 strips.

    strips: the net of each source or drain strip, None for the bare node
    inside a series stack; gates: the net of each gate. Consecutive gates on
    one net share a poly bar above the diffusion; a lone gate on another
    net (a dummy, or the other half of an interleaved pair) gets its own
    contact, which needs l >= 0.27 so that the contact fits on the finger.
    """

    def __init__(self, kind, w, l, strips, gates, well="VIN", name=""):
        if len(strips) != len(gates) + 1:
            raise ValueError(f"{name}: {len(gates)} gates need {len(gates) + 1} strips")
        if strips[0] is None or strips[-1] is None:
            raise ValueError(f"{name}: an outer strip has no net")
        self.kind, self.w, self.l, self.strips, self.gates = kind, w, l, strips, gates
        self.well, self.name = (well if kind == "p" else None), name
        widths = []
        for index, net in enumerate(strips):
            if index in (0, len(strips) - 1):
                widths.append(END_STRIP)
            else:
                widths.append(INNER_STRIP if net is not None else BARE_STRIP)
        self.strip_widths = widths
        self.width = snap(sum(widths) + len(gates) * l)

    def draw(self, d, x0, top, pins):
        """Draw at x0 with the diffusion's top on the row's top.

        A narrower island hangs from the top, so that its gate fingers stay
        short and its source and drain strips reach the row's bottom on li1.
        """
        w, l = self.w, self.l
        base = top - w
        d.rect("diff", x0, base, x0 + self.width, top)
        implant = "nsdm" if self.kind == "n" else "psdm"
        d.rect(implant, x0 - IMPLANT_SIDE, base - 0.125, x0 + self.width + IMPLANT_SIDE, top + 0.125)
        x = x0
        gate_x = []
        for index, net in enumerate(self.strips):
            sw = self.strip_widths[index]
            if net is not None:
                if index == 0:
                    cx = x + 0.06 + LICON / 2
                elif index == len(self.strips) - 1:
                    cx = x + sw - 0.06 - LICON / 2
                else:
                    cx = x + sw / 2
                ys = contact_column(base, w)
                for y in ys:
                    d.square("licon", cx, y, LICON)
                d.rect("li", cx - LICON / 2, 0, cx + LICON / 2, ys[-1] + LICON / 2 + 0.08)
                pins.append(("sd", snap(cx), net))
            x += sw
            if index < len(self.gates):
                gate_x.append(x)
                x += l
        # gates: runs of one net share a bar
        runs = []
        for index, net in enumerate(self.gates):
            if runs and runs[-1][2] == net:
                runs[-1][1] = index
            else:
                runs.append([index, index, net])
        for first, last, net in runs:
            if first == last and l < 0.27 and len(self.gates) > 1:
                raise ValueError(f"{self.name}: lone gate on {net} at l = {l} has no room for a contact")
            for index in range(first, last + 1):
                d.rect("poly", gate_x[index], base - 0.13, gate_x[index] + l, top + 0.17)
            bx0, bx1 = gate_x[first], gate_x[last] + l
            if bx1 - bx0 < 0.27:
                middle = (bx0 + bx1) / 2
                bx0, bx1 = middle - 0.135, middle + 0.135
            d.rect("poly", bx0, top + 0.17, bx1, top + 0.50)
            # contacts 0.135 inside the bar ends, at most 2 um apart
            c0, c1 = bx0 + 0.135, bx1 - 0.135
            count = max(1, int((c1 - c0) / 2.0) + 1) if c1 - c0 >= 0.34 else 1
            if count == 1:
                chosen = [snap((c0 + c1) / 2)]
            else:
                chosen = [snap(c0 + i * (c1 - c0) / (count - 1)) for i in range(count)]
            for c in chosen:
                d.square("licon", c, top + 0.335, LICON)
            d.rect("li", chosen[0] - 0.165, top + 0.25, chosen[-1] + 0.165, top + 0.42)
            pins.append(("gate", snap(chosen[len(chosen) // 2]), net))


class Tap:
    """A substrate (n row) or n-well (p row) tap strip, tied to its net."""

    def __init__(self, kind, net):
        self.kind, self.net, self.width, self.name = kind, net, TAP_W, f"tap {net}"
        self.well = net if kind == "p" else None

    def draw(self, d, x0, top, pins):
        h = max(top, 0.42)
        d.rect("tap", x0, 0, x0 + TAP_W, h)
        implant = "psdm" if self.kind == "n" else "nsdm"
        d.rect(implant, x0 - IMPLANT_SIDE, -0.125, x0 + TAP_W + IMPLANT_SIDE, h + 0.125)
        cx = x0 + TAP_W / 2
        ys = contact_column(0, h)
        for y in ys:
            d.square("licon", cx, y, LICON)
        d.rect("li", cx - LICON / 2, 0, cx + LICON / 2, ys[-1] + LICON / 2 + 0.08)
        pins.append(("sd", snap(cx), self.net))


def contact_column(y0, height):
    """Centres of a column of licons inside [y0, y0 + height], 0.06 from each end."""
    count = max(1, int((height - 0.12 + 0.17) / LICON_PITCH + 1e-9))
    span = count * LICON_PITCH - 0.17
    first = y0 + (height - span) / 2 + LICON / 2
    return [snap(first + i * LICON_PITCH) for i in range(count)]


class Row:
    """Islands of one type placed left to right, with taps and n-wells."""

    def __init__(self, kind, items):
        self.kind, self.items = kind, items

    def build(self, d, x_start):
        placed = []  # (x0, item)
        x = x_start
        last_well = "none"
        since_tap = 0.0
        for item in self.items:
            well = getattr(item, "well", None)
            if self.kind == "p" and well != last_well:
                if placed:
                    if since_tap > 0:
                        tap = Tap("p", last_well)
                        placed.append((x, tap))
                        x += tap.width + ISLAND_GAP
                    x += WELL_GAP - ISLAND_GAP
                tap = Tap("p", well)
                placed.append((x, tap))
                x += tap.width + ISLAND_GAP
                since_tap = 0.0
                last_well = well
            elif self.kind == "n" and not placed:
                tap = Tap("n", "VSS")
                placed.append((x, tap))
                x += tap.width + ISLAND_GAP
                since_tap = 0.0
            if since_tap + item.width > TAP_EVERY and since_tap > 0:
                tap = Tap(self.kind, well if self.kind == "p" else "VSS")
                placed.append((x, tap))
                x += tap.width + ISLAND_GAP
                since_tap = 0.0
            placed.append((x, item))
            x += item.width + ISLAND_GAP
            since_tap += item.width + ISLAND_GAP
        tap = Tap(self.kind, last_well if self.kind == "p" else "VSS")
        placed.append((x, tap))
        x += tap.width
        self.top = snap(max(getattr(item, "w", 0.42) for _, item in placed))
        pins = []
        for x0, item in placed:
            item.draw(d, x0, self.top, pins)
        if self.kind == "p":
            groups = []
            for x0, item in placed:
                if groups and groups[-1][2] == item.well:
                    groups[-1][1] = x0 + item.width
                else:
                    groups.append([x0, x0 + item.width, item.well])
            for gx0, gx1, _ in groups:
                d.rect("nwell", gx0 - 0.18, -0.18, gx1 + 0.18, max(self.top + 0.18, 0.84 - 0.18))
        # nitride cut over every gate contact of the row
        d.rect("npc", x_start, self.top + 0.15, x, self.top + 0.52)
        self.bottom = -0.18
        self.ceiling = self.top + 0.52
        return pins


# ------------------------------------------------------------- passives

MIM_PAD = 0.2   # met3 bottom plate past capm


class Passives:
    """Bottom row: MIM capacitors and the serpentine level resistor.

    Everything sits on y = 0 and its terminals leave upwards. Pins are
    (kind, x, net, y): 'm3' for a bottom plate stub, 'm4' for a top plate
    stub, 'li' for a resistor end.
    """

    def __init__(self, caps, resistor):
        self.caps, self.resistor = caps, resistor

    def build(self, d, x_start):
        pins = []

        # level resistor first, at the left under the gate floor
        net_a, net_b, segments, seg_l = self.resistor
        pitch = 1.2
        rx0 = x_start + 0.3
        total = seg_l + 4.16
        for i in range(segments):
            sx = rx0 + i * pitch
            d.rect("poly", sx, 0, sx + 0.69, total)
            d.rect("polyres", sx, 2.08, sx + 0.69, 2.08 + seg_l)
            for y0 in (0.08, 2.08 + seg_l):
                d.rect("licon", sx + 0.25, y0, sx + 0.44, y0 + 2.0)
            d.rect("li", sx, 0, sx + 0.69, 2.16)
            d.rect("li", sx, seg_l + 2.0, sx + 0.69, total)
            if i < segments - 1:
                y0 = 0 if i % 2 == 0 else seg_l + 2.0
                d.rect("li", sx, y0, sx + pitch + 0.69, y0 + 2.16)
        rx1 = rx0 + (segments - 1) * pitch + 0.69
        d.rect("rpm", rx0 - 0.29, -0.2, rx1 + 0.29, total + 0.2)
        d.rect("psdm", rx0 - 0.11, -0.11, rx1 + 0.11, total + 0.11)
        d.rect("npc", rx0 - 0.095, -0.095, rx1 + 0.095, total + 0.095)
        pins.append(("li", snap(rx1 - 0.345), net_a, total))
        pins.append(("li", snap(rx0 + 0.345), net_b, total))

        # capacitors, each with its bottom plate stub at the left and top plate stub at the right
        x = rx1 + 1.5
        for top_net, bottom_net, size in self.caps:
            d.rect("capm", x, 0, x + size, size)
            d.rect("met3", x - MIM_PAD, -MIM_PAD, x + size + MIM_PAD, size + MIM_PAD)
            d.rect("met4", x + 0.2, 0.2, x + size - 0.2, size - 0.2)
            n = int((size - 1.0) / 1.0) + 1
            step = (size - 1.0) / (n - 1)
            for i in range(n):
                for j in range(n):
                    d.square("via3", x + 0.5 + i * step, 0.5 + j * step, 0.2)
            pins.append(("m3", snap(x + 0.3), bottom_net, size + MIM_PAD))
            pins.append(("m4", snap(x + size - 0.6), top_net, size - 0.2))
            x += size + 2 * MIM_PAD + 1.4   # bottom plates 1.2 apart (capm.2b), capm 1.34 from other met3
        self.top = max(total, max(size for _, _, size in self.caps) + MIM_PAD)
        self.ceiling = self.top
        self.bottom = -MIM_PAD
        return pins


# ----------------------------------------------------------------- core

def pairs(pattern, source, drain, gate, dummy=True):
    """Fingers in pairs that share a drain, in the order of the letters."""
    strips, gates = [source], []
    for letter in pattern:
        gates += [gate[letter], gate[letter]]
        strips += [drain[letter], source]
    if dummy:
        strips = [source] + strips + [source]
        gates = [source] + gates + [source]
    return strips, gates


def fingers(count, source, drain, gate, start="s"):
    """count fingers of one device, alternating source and drain strips."""
    order = [source, drain] if start == "s" else [drain, source]
    strips = [order[i % 2] for i in range(count + 1)]
    return strips, [gate] * count


def stack(count, top, bottom, gate):
    """count series units on one gate, bare nodes between them."""
    return [top] + [None] * (count - 1) + [bottom], [gate] * count


def N(w, l, strips, gates, name=""):
    return Island("n", w, l, strips, gates, name=name)


def P(w, l, strips, gates, well="VIN", name=""):
    return Island("p", w, l, strips, gates, well=well, name=name)


def rows():
    """The core's devices, row by row from the top (names from cells/*.spice)."""
    passives = Passives(
        caps=[("LEVEL", "GATE_FAST", 22.0),    # XCF, gate floor feedback, bottom plate on the driven side
              ("FAST_ON", "VSS", 24.0),        # XFC, fast path enable edge
              ("RET_ON", "VSS", 24.0),         # XRCC, retention path enable edge
              ("RAMP", "VSS", 15.0),           # XRC, enable ramp
              ("mode_slow", "VSS", 32.0),      # XDC, MODE delay
              ("KEEP", "VIN", 50.0)],          # XKC, keeper pole, bottom plate on VIN
        resistor=("LEVEL", "VSS", 24, 28.115))  # XRL: 24 x 28.115 um has the resistance of one 700 um strip (tt, 0 C to 85 C, within 0.1 %), each extra pair of heads adding about 0.5 kOhm

    # P1: bias bank logic
    p1 = Row("p", [
        P(1, 0.5, ["PBIAS", "VIN"], ["EN"], name="XPUB"),
        P(1, 0.5, ["VIN", "PFOL", "VIN"], ["EN", "mode_bias"], name="XPUF XPUM"),
        P(1, 0.5, ["PRET", "VIN"], ["EN"], name="XPUR"),
        P(1, 0.5, ["mode_inv", "VIN"], ["MODE"], name="XDIP"),
        P(0.42, 8, ["mode_slow", "VIN"], ["mode_inv"], name="XDSP"),
        P(1, 0.5, ["mode_bias_n", None, "VIN"], ["mode_slow", "MODE"], name="XBN2 XBN5"),
        P(1, 0.5, ["mode_bias", "VIN"], ["mode_bias_n"], name="XBI1"),
        P(1, 0.5, ["VIN", "path_n", "VIN"], ["MODE", "mode_slow"], name="XPN1 XPN2"),
        P(1, 0.5, ["path", "VIN"], ["path_n"], name="XPI1"),
        P(1, 0.5, ["en_n", "VIN"], ["EN"], name="XEP"),
        P(0.42, 2, ["ready_n", "VIN"], ["RAMP"], name="XYP"),
        P(1, 0.5, ["READY", "VIN"], ["ready_n"], name="XYIP"),
        P(1, 0.5, ["VIN", "fast_on_n", "VIN"], ["path", "READY"], name="XFN1 XFN2"),
        P(0.42, 4, ["FAST_ON", "VIN"], ["fast_on_n"], name="XFI1"),
        P(1, 0.5, ["VIN", "ret_on_n", "VIN"], ["path_n", "READY"], name="XRN1 XRN2"),
        P(0.42, 4, ["RET_ON", "VIN"], ["ret_on_n"], name="XRI1"),
        P(1, 0.5, ["keep_fast_n", "VIN"], ["FAST_ON"], name="XKI1"),
        P(1, 0.5, ["VIN", None, "keep_on"], ["keep_fast_n", "RET_ON"], name="XKN1 XKN2"),
        P(1, 0.5, ["KEEP", "VIN"], ["keep_on"], name="XKU"),
    ])

    # N1: bias bank switches, logic and delay stacks, and the load switch
    n1 = Row("n", [
        N(1, 0.5, ["PBIAS", "pbias_on"], ["EN"], name="XSBE"),
        N(1, 0.5, ["pbias_fast", "pbias_on", "pbias_retention"], ["mode_bias", "mode_bias_n"], name="XSBF XSBR"),
        N(1, 0.5, ["PFOL", None, "pfol_fast"], ["EN", "mode_bias"], name="XSFE XSFF"),
        N(1, 0.5, ["PRET", "pret_on"], ["EN"], name="XSRE"),
        N(1, 0.5, ["pret_on", None, "pret_boost"], ["mode_inv", "mode_slow"], name="XSRB1 XSRB2"),
        N(1, 0.5, ["mode_inv", "VSS"], ["MODE"], name="XDIN"),
        N(1, 0.5, ["VSS", "mode_bias_n", "VSS"], ["MODE", "mode_slow"], name="XBN3 XBN4"),
        N(1, 0.5, ["mode_bias", "VSS"], ["mode_bias_n"], name="XBI2"),
        N(1, 0.5, ["path_n", None, "VSS"], ["MODE", "mode_slow"], name="XPN3 XPN4"),
        N(1, 0.5, ["path", "VSS"], ["path_n"], name="XPI2"),
        N(1, 0.5, ["RAMP", "VSS"], ["en_n"], name="XRR"),
        N(1, 0.5, ["en_n", "VSS"], ["EN"], name="XEN"),
        N(2, 0.5, ["ready_n", "VSS"], ["RAMP"], name="XYN"),
        N(1, 0.5, ["READY", "VSS"], ["ready_n"], name="XYIN"),
        N(1, 0.5, ["fast_on_n", None, "VSS"], ["path", "READY"], name="XFN3 XFN4"),
        N(1, 0.5, ["ret_on_n", None, "VSS"], ["path_n", "READY"], name="XRN3 XRN4"),
        N(4, 0.5, ["NS", "VSS"], ["RAMP"], name="XMS"),
        N(0.42, 8, *stack(2, "mode_slow", "ds2", "mode_inv"), name="XDSN1 XDSN2"),
        N(0.42, 8, *stack(2, "ds2", "VSS", "mode_inv"), name="XDSN3 XDSN4"),
        N(0.42, 8, *stack(2, "FAST_ON", "VSS", "fast_on_n"), name="XFI2 XFI3"),
        N(0.42, 8, *stack(2, "RET_ON", "VSS", "ret_on_n"), name="XRI2 XRI3"),
        N(1, 0.5, ["keep_fast_n", "VSS"], ["FAST_ON"], name="XKI2"),
        N(1, 0.5, ["VSS", "keep_on", "VSS"], ["keep_fast_n", "RET_ON"], name="XKN3 XKN4"),
        N(1, 0.5, ["KEEP", "keep_ref"], ["keep_on"], name="XKSW"),
    ])

    # N3: IBIAS mirror, diode pairs (D) around the outputs, dummies at the
    # two ends, in five pieces so that a tap is never 15 um away (LU.2)
    mirror_drain = {"D": "IBIAS", "P": "pfol_fast"}
    mirror_gate = {"D": "IBIAS", "P": "IBIAS"}

    def mirror(pattern, left=False, right=False):
        strips, gates = pairs(pattern, "VSS", mirror_drain, mirror_gate, dummy=False)
        if left:
            strips, gates = ["VSS"] + strips, ["VSS"] + gates
        if right:
            strips, gates = strips + ["VSS"], gates + ["VSS"]
        return N(2, 4, strips, gates, name=f"IBIAS mirror {pattern}")

    n3 = Row("n", [mirror("DDD", left=True), mirror("DPD"),
                   N(2, 4, ["VSS", "pbias_fast"], ["IBIAS"], name="XMBF1"),
                   mirror("DPD"), mirror("DDD", right=True)])

    # N4, N5: the retention strings, folded into pieces of at most six units
    def string(first, last, top, bottom, name):
        return N(2, 4, *stack(last - first + 1, top, bottom, "IBIAS"), name=f"{name}{first}-{last}")

    n4 = Row("n", [
        string(1, 6, "pbias_retention", "pbias_retention_6", "XMBR"),
        string(7, 11, "pbias_retention_6", "pbias_retention_11", "XMBR"),
        string(12, 16, "pbias_retention_11", "pbias_retention_16", "XMBR"),
    ])
    n5 = Row("n", [
        string(17, 19, "pbias_retention_16", "VSS", "XMBR"),
        string(1, 5, "pret_on", "pret_seg_5", "XMRR"),
        string(6, 9, "pret_seg_5", "VSS", "XMRR"),
        string(1, 6, "pret_boost", "VSS", "XMRB"),
        string(1, 2, "keep_ref", "VSS", "XKR"),
        string(1, 2, "boost_n", "VSS", "XSZ"),
    ])

    # P5, P6: the input pair, common centroid over two rows and two halves
    # (A = INN side), dummies at the outer ends of each half; the tail
    # mirror with its diode between its halves beside the first row, so
    # that SENSE stays short, and the output clamp's tail in three pieces
    # beside the second, near the clamp pair
    def half(count, drain, gate, left):
        strips, gates = fingers(count, "VIN", drain, gate)
        if left:
            return ["VIN"] + strips, ["VIN"] + gates
        return strips[::-1] + ["VIN"], gates + ["VIN"]

    pair_drain = {"A": "D1", "B": "X"}
    pair_gate = {"A": "INN", "B": "INP"}
    tail = pairs("A" * 10, "OV", {"A": "OCS"}, {"A": "PRET"}, dummy=False)
    p5 = Row("p", [
        P(5.87, 0.48, *pairs("ABBAABBAAB", "SENSE", pair_drain, pair_gate), name="pair 1"),
        P(5.87, 0.48, *pairs("BAABBAABBA", "SENSE", pair_drain, pair_gate), name="pair 2"),
        P(2, 1, *half(3, "SENSE", "PBIAS", True), name="XMT left"),
        P(2, 1, ["PBIAS", "VIN"], ["PBIAS"], name="XMPB"),
        P(2, 1, *half(3, "SENSE", "PBIAS", False), name="XMT right"),
        P(2, 1, *fingers(2, "VIN", "RAMP", "PBIAS"), name="XRU"),
        P(2, 1, ["boost_s", "VIN"], ["PBIAS"], name="XST"),
        P(2, 0.5, ["boost_n", "boost_s", "VSS", "boost_s", "VSS"], ["INN", "INP", "INP", "INP"], name="XSA XSB"),
        P(2, 1, *fingers(2, "tail_boost", "SENSE", "PFOL"), name="XHT"),
        P(4, 0.5, ["tail_boost", "VIN"], ["x_high_n"], name="XHS"),
        P(1, 4, ["x_high_n", "VIN"], ["PFOL"], name="XHU"),
    ])
    p6 = Row("p", [
        P(5.87, 0.48, *pairs("BAABBAABBA", "SENSE", pair_drain, pair_gate), name="pair 3"),
        P(5.87, 0.48, *pairs("ABBAABBAAB", "SENSE", pair_drain, pair_gate), name="pair 4"),
        P(2, 1, ["OV"] + tail[0], ["OV"] + tail[1], name="XOT 1"),
        P(2, 1, *tail, name="XOT 2"),
        P(2, 1, tail[0] + ["OV"], tail[1] + ["OV"], name="XOT 3"),
        P(1, 0.5, ["ret_off", "VIN"], ["RET_ON"], name="XOI"),
        P(2, 0.15, ["OV", "VIN"], ["ret_off"], name="XOE"),
    ])

    # N6: mirror load, ABBA in two halves with dummies at the outer ends, the
    # followers' drain switches, and the clamp's mirror and switches, next
    # to the clamp pair
    load_drain = {"A": "D1", "B": "X"}
    load_gate = {"A": "D1", "B": "D1"}
    left = pairs("AB", "NS", load_drain, load_gate, dummy=False)
    right = pairs("BA", "NS", load_drain, load_gate, dummy=False)
    n6 = Row("n", [
        N(6.92, 4.65, ["NS"] + left[0], ["NS"] + left[1], name="XML 1"),
        N(6.92, 4.65, right[0] + ["NS"], right[1] + ["NS"], name="XML 2"),
        N(5, 0.15, *fingers(4, "VSS", "DF", "FAST_ON"), name="XMM"),
        N(4, 0.15, ["DR", "VSS"], ["RET_ON"], name="XMMR"),
        N(2, 2, ["OA", "OS", "OVR"], ["OA", "OA"], name="XOLA XOLB"),
        N(1, 0.5, ["ret_off", "VSS"], ["RET_ON"], name="XOJ"),
        N(1, 0.15, ["OS", "VSS"], ["READY"], name="XOS"),
        N(1, 0.15, ["OVR", "VSS"], ["OVR"], name="XOC"),
        N(1, 1, ["boost_n", "VSS"], ["boost_n"], name="XSD"),
        N(4, 1, *fingers(10, "VSS", "X", "boost_n"), name="XSK"),
        N(1, 1, ["x_high_n", "x_high_s", "VSS"], ["X", "x_high_s"], name="XHN XHD"),
    ])

    # P7: followers in their own wells, the clamp pair and, beside it so that
    # OVR stays short, the keeper's copy into OVR
    p7 = Row("p", [
        P(8.45, 0.15, *fingers(40, "GATE_FAST", "DF", "X"), well="GATE_FAST", name="XFF"),
        P(16, 0.25, *fingers(30, "GATE_RET", "DR", "X"), well="GATE_RET", name="XFR"),
        P(10, 0.5, ["OVR", "OCS", "OA", "OCS", "OVR", "OCS", "OA", "OCS", "OA"],
          ["INP", "INN", "INN", "INP", "INP", "INN", "INN", "INN"], name="XOR XOF"),
        P(2, 0.5, *fingers(5, "VIN", "OVR", "KEEP"), name="XKO"),
        P(1, 0.5, ["X", "VIN"], ["READY"], name="XPX"),
        P(0.42, 1, ["KEEP", "VIN"], ["KEEP"], name="XKP"),
    ])

    # P8: the followers' sources, each diode between the quarters or halves
    # of its outputs, and the pull-ups that park the unused gate. The gate
    # floor sits at the left of P8 and N7, above its capacitor, so that its
    # mirror node DA stays short: 34 fF of wiring on DA took 16 degrees off
    # the 5 mA margin at ss_cold.
    ret_a = fingers(13, "VIN", "GATE_RET", "PRET")
    ret_b = fingers(12, "VIN", "GATE_RET", "PRET", start="d")
    ret_c = fingers(12, "VIN", "GATE_RET", "PRET")
    ret_d = fingers(13, "VIN", "GATE_RET", "PRET", start="d")
    p8 = Row("p", [
        P(4, 0.25, ["DA", "S"], ["X"], well="S", name="XPA"),
        P(4, 0.25, ["S", "VSS"], ["LEVEL"], well="S", name="XPB"),
        P(2, 1, *fingers(3, "SUP", "S", "PFOL"), name="XT"),
        P(1, 2, ["LEVEL", "SUP"], ["PFOL"], name="XL"),
        P(1, 4, ["DZ", "SUP"], ["PFOL"], name="XDP"),
        P(4, 0.15, ["SUP", "VIN"], ["OFF"], name="XSW"),
        P(1, 0.15, ["OFF", "VIN"], ["FAST_ON"], name="XNP"),
        P(2, 1, *half(21, "GATE_FAST", "PFOL", True), name="XMF left"),
        P(2, 1, ["PFOL", "VIN"], ["PFOL"], name="XMPF"),
        P(2, 1, *half(21, "GATE_FAST", "PFOL", False), name="XMF right"),
        P(4, 0.5, ["GATE_FAST", "VIN"], ["FAST_ON"], name="XPG"),
        P(4, 0.5, ["GATE_RET", "VIN"], ["RET_ON"], name="XPGR"),
        P(2, 1, ["VIN"] + ret_a[0], ["VIN"] + ret_a[1], name="XMR 1"),
        P(2, 1, *ret_b, name="XMR 2"),
        P(2, 1, ["PRET", "VIN"], ["PRET"], name="XMPR"),
        P(2, 1, *ret_c, name="XMR 3"),
        P(2, 1, ret_d[0] + ["VIN"], ret_d[1] + ["VIN"], name="XMR 4"),
    ])

    # N7: the gate floor's mirror and sinks, kept low so that the sinks'
    # gate fingers are short, and the level clamp at the end, off DA's path
    n7 = Row("n", [
        N(0.42, 0.15, ["DA", "VSS"], ["OFF"], name="XNO"),
        N(1, 1, ["DA", "VSS", "DZ"], ["DZ", "DZ"], name="XDC XDN"),
        N(0.42, 0.5, ["DA", "VSS"], ["DA"], name="XND"),
        N(0.84, 0.3, *fingers(14, "VSS", "GATE_FAST", "DA"), name="XSINK1-14"),
        N(1, 0.15, ["OFF", "VSS"], ["FAST_ON"], name="XNN"),
        N(1, 1, ["SUP", "LEVEL"], ["DZ"], name="XLC"),
    ])
    return [p1, n1, n3, n4, n5, p5, p6, n6, p7, p8, n7, passives]


PORTS = ["VIN", "VSS", "IBIAS", "EN", "MODE", "INP", "INN", "X", "GATE_FAST",
         "GATE_RET", "OVR", "SENSE", "READY", "KEEP"]


# wider tracks and trunks for the pass gates, x and the supplies
WIDTH = {"GATE_FAST": 0.8, "GATE_RET": 0.8, "X": 0.6, "VIN": 0.6, "VSS": 0.6}
MET_SPACE = 0.2
PIN_CLEAR = 1.6   # capm to the met3 of a top-plate stack, 1.34 (capm.11), with room


def width(net):
    return WIDTH.get(net, TRACK_W)


def build():
    top = Drawing("core")

    # rows in their own cells; channels in order from the top
    parts, channels = [], []
    for row in rows():
        part = Drawing(f"row{len(parts)}")
        pins = row.build(part, 0.0)
        if isinstance(row, Row):
            above = [(x, net, "li", row.top + 0.42) for kind, x, net in pins if kind == "gate"]
            below = [(x, net, "li", 0.0) for kind, x, net in pins if kind == "sd"]
        else:
            above = [(x, net, kind, y0) for kind, x, net, y0 in pins]
            below = []
        if above:
            channels.append({"pins": above, "row": len(parts), "side": "above",
                             "margin": PIN_CLEAR if not isinstance(row, Row) else CHANNEL_MARGIN})
        parts.append((part, row))
        if below:
            channels.append({"pins": below, "row": len(parts) - 1, "side": "below", "margin": CHANNEL_MARGIN})

    # trunks for nets in more than one channel, near the middle of their pins;
    # two trunks clash when they are too close and share a channel range
    where = {}
    for index, ch in enumerate(channels):
        for _, net, _, _ in ch["pins"]:
            if index not in where.setdefault(net, []):
                where[net].append(index)
    taken = []  # (x, half width, first channel, last channel)
    for index, ch in enumerate(channels):
        for x, net, kind, _ in ch["pins"]:
            if kind in ("m3", "m4"):
                taken.append((x, 0.185, index, index))
    trunks = {}
    for net in sorted(where, key=lambda n: (-len(where[n]), n)):
        if len(where[net]) < 2:
            continue
        first, last = min(where[net]), max(where[net])
        half = width(net) / 2

        def free(c):
            return c >= 0 and all(abs(c - tx) >= half + th + MET_SPACE + 0.1 or tl < first or tf > last
                                  for tx, th, tf, tl in taken)
        xs = sorted(x for i in where[net] for x, n, _, _ in channels[i]["pins"] if n == net)
        want = snap(round(xs[len(xs) // 2] / 0.05) * 0.05)
        x_trunk = snap(next(c for step in range(100000)
                            for c in (want + step * 0.05, want - step * 0.05) if free(c)))
        taken.append((x_trunk, half, first, last))
        trunks[net] = x_trunk

    # tracks: left-edge packing of each channel's nets
    for index, ch in enumerate(channels):
        spans = {}
        for x, net, _, _ in ch["pins"]:
            spans.setdefault(net, [x, x])
            spans[net] = [min(spans[net][0], x), max(spans[net][1], x)]
        for net in spans:
            if net in trunks:
                spans[net] = [min(spans[net][0], trunks[net]), max(spans[net][1], trunks[net])]
            spans[net] = [spans[net][0] - 0.25 - width(net) / 2, spans[net][1] + 0.25 + width(net) / 2]
        lanes = []   # [right end, height, nets]
        for net in sorted(spans, key=lambda n: (spans[n][0], n)):
            for lane in lanes:
                if lane[0] + MET_SPACE + 0.1 <= spans[net][0]:
                    lane[0] = spans[net][1]
                    lane[1] = max(lane[1], width(net))
                    lane[2].append(net)
                    break
            else:
                lanes.append([spans[net][1], width(net), [net]])
        ch["spans"], ch["lanes"] = spans, lanes
        ch["height"] = 2 * ch["margin"] + sum(lane[1] for lane in lanes) + MET_SPACE * (len(lanes) - 1)

    # stack from the top: channel above a row, the row, channel below
    y = 0.0
    row_y = {}
    by_row = {}
    for ch in channels:
        by_row.setdefault((ch["row"], ch["side"]), ch)
    for number, (part, row) in enumerate(parts):
        ch = by_row.get((number, "above"))
        if ch:
            place_lanes(ch, y)
            y -= ch["height"]
        row_y[number] = y - row.ceiling
        y = row_y[number] + row.bottom
        ch = by_row.get((number, "below"))
        if ch:
            place_lanes(ch, y)
            y -= ch["height"]
        top.cell.add(gdstk.Reference(part.cell, (0, snap(row_y[number]))))

    # stubs from pins to tracks
    for ch in channels:
        base = row_y[ch["row"]]
        for x, net, kind, y_from in ch["pins"]:
            ty = ch["tracks"][net]
            y_pin = base + y_from
            if kind == "li":
                if ch["side"] == "below":
                    top.rect("li", x - 0.085, ty - 0.165, x + 0.085, y_pin)
                else:
                    top.rect("li", x - 0.085, y_pin, x + 0.085, ty + 0.165)
                top.square("mcon", x, ty, LICON)
            elif kind == "m3":
                top.rect("met3", x - 0.2, y_pin - 0.1, x + 0.2, ty + 0.2)
                via_down_from_m3(top, x, ty)
            elif kind == "m4":
                top.rect("met4", x - 0.2, y_pin - 0.1, x + 0.2, ty + 0.2)
                top.square("via3", x, ty, 0.2)
                top.square("met3", x, ty, 0.5)   # 0.24 um2 at least (met3.6)
                via_down_from_m3(top, x, ty)

    # tracks and trunks
    for ch in channels:
        for net, ty in ch["tracks"].items():
            x0, x1 = ch["spans"][net]
            top.rect("met1", x0 + 0.25, ty - width(net) / 2, x1 - 0.25, ty + width(net) / 2)
    for net, x_trunk in trunks.items():
        ys = [channels[i]["tracks"][net] for i in where[net]]
        half = width(net) / 2
        top.rect("met2", x_trunk - half, min(ys) - half, x_trunk + half, max(ys) + half)
        for ty in ys:
            via_array(top, x_trunk, ty, width(net))

    # port labels: on the trunk, else on the track
    for port in PORTS:
        if port not in where:
            raise ValueError(f"port {port} has no connection in the layout")
        ch = channels[where[port][0]]
        ty = ch["tracks"][port]
        if port in trunks:
            top.label("met2_label", port, trunks[port], ty)
        else:
            top.label("met1_label", port, ch["spans"][port][0] + 0.3, ty)
    top.cell.flatten()
    return top.cell


def place_lanes(ch, y_top):
    """Give each lane of a channel its y, from the top down."""
    ch["tracks"] = {}
    y = y_top - ch["margin"]
    for _, height, nets in ch["lanes"]:
        for net in nets:
            ch["tracks"][net] = snap(y - height / 2)
        y -= height + MET_SPACE


def via_array(d, x, y, size):
    """met1 to met2 where a track meets its trunk, as many vias as fit."""
    count = int((size - 0.32) / 0.32 + 1e-9) + 1
    offsets = [(i - (count - 1) / 2) * 0.32 for i in range(count)]
    for dx in offsets:
        for dy in offsets:
            d.square("via1", x + dx, y + dy, 0.15)


def via_down_from_m3(d, x, y):
    d.square("via2", x, y, 0.2)
    d.square("met2", x, y, 0.37)
    d.square("via1", x, y, 0.15)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/gds/core.gds")
    args = parser.parse_args(argv)
    cell = build()
    library = gdstk.Library("pandrop", unit=1e-6, precision=1e-9)
    library.add(cell)
    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    library.write_gds(args.out)
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"core: {x1 - x0:.1f} um x {y1 - y0:.1f} um, {len(cell.polygons)} shapes -> {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
