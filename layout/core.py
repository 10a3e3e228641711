# ------------------------------------------------------------------
# core.py    drawn core of lestia, stages 1 and 2 with feedback
# ------------------------------------------------------------------
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------
# Stage 2 is still being resized, so its devices are drawn from this
# table alone. Fingers are counted per side, and each side of the pair,
# the escape devices and the tails is split over two rows as a cross quad.
STAGE2 = dict(
    pair_finger_w    = 5.0,    # um, nfet_01v8, l = 0.15
    pair_fingers     = 30,
    escape_finger_w  = 5.0,    # um, nfet_01v8_lvt, l = 0.15
    escape_fingers   = 32,
    tail_finger_w    = 5.0,    # um, nfet_01v8
    tail_l           = 0.25,
    tail_fingers     = 40,
    degen_w          = 5.73,   # res_high_po units between sa and sb
    degen_l          = 1.18,
    degen_units      = 6,
    bypass_w         = 20.0,   # cap_mim_m3_1, sa on top
    bypass_l         = 20.0,
    load_w           = 5.73,   # res_high_po, vdd to each output
    load_l           = 0.51,
)

STAGE1 = dict(
    pair_finger_w    = 5.0,    # um, nfet_01v8_lvt, l = 0.15
    gate_res_w       = 5.73,   # res_high_po, inp to ga and inn to gb
    gate_res_l       = 0.51,
    gate_res_units   = 4,
    tail_finger_w    = 4.0,    # um, nfet_01v8, the bias reference unit
    tail_l           = 0.5,
    tail_fingers     = 320,
    tail_rows        = 5,
    degen_w          = 5.73,   # res_high_po, ts to vss
    degen_l          = 0.97,
    degen_units      = 20,
    degen_per_row    = 5,
    well_res_w       = 0.69,   # res_high_po, pwell to tail
    well_res_l       = 19.5,
    well_cap         = 22.0,   # cap_mim_m3_1 side, pwell on top
    tail_bypass      = 50.0,   # cap_mim_m3_1 side, ntail on top
    load_w           = 5.73,   # res_high_po, vdd to each output
    load_l           = 2.15,
    switch_finger_w  = 2.0,    # pfet_01v8, l = 0.15
    switch_w         = (32, 50, 78),   # ld0, ld1, ld2, per side
)

FEEDBACK = dict(
    res_w            = 1.41,   # res_high_po, a to b
    res_l            = 5.08,
    cap              = 2.2,    # cap_mim_m3_1 side, a on top
    unit_res_w       = 2.85,   # res_high_po, x to b
    unit_res_l       = 2.84,
    unit_cap         = (6.25, 6.75, 7.5),   # cap_mim_m3_1 side, bits 0, 1 and 2
    switch_finger_w  = 2.0,    # nfet_01v8_lvt, l = 0.15
    switch_fingers   = 4,
)

# ------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------
LAYERS = dict(
    nwell=(64, 20), dnwell=(64, 18), diff=(65, 20), tap=(65, 44),
    poly=(66, 20), licon=(66, 44), li=(67, 20), mcon=(67, 44),
    met1=(68, 20), via1=(68, 44), met2=(69, 20), via2=(69, 44),
    met3=(70, 20), via3=(70, 44), met4=(71, 20), capm=(89, 44),
    nsdm=(93, 44), psdm=(94, 20), lvtn=(125, 44), npc=(95, 20),
    rpm=(86, 20), polyres=(66, 13),
    met3_pin=(70, 16),
)

METALS = ["li", "met1", "met2", "met3", "met4"]
# cut, size, space, lower enclosure, upper enclosure
CUTS = {
    "li":   ("mcon", 0.17, 0.19, 0.0,   0.06),
    "met1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "met2": ("via2", 0.20, 0.20, 0.085, 0.085),
    "met3": ("via3", 0.20, 0.20, 0.09,  0.09),
}

SD = 0.29         # source or drain strip between gates
SIGNAL_BUS = 0.6  # met2 over the fingers, signal nets
WIDE = ("vdd", "vss", "tail", "ts", "sa", "sb")
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.buses = []       # (net, x0, y0, x1, y1, reach) on met2, joined to trunks later

    # ------------------------------------------------------------------
    # Primitives
    # ------------------------------------------------------------------
    def rect(self, layer, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index[layer]).insert(box)

    def cuts(self, layer, x0, y0, x1, y1, size, space):
        count_x = max(1, int((x1 - x0 + space) / (size + space) + 1e-6))
        count_y = max(1, int((y1 - y0 + space) / (size + space) + 1e-6))
        start_x = math.floor((x0 + (x1 - x0 - count_x * size - (count_x - 1) * space) / 2) / GRID + 1e-6) * GRID
        start_y = math.floor((y0 + (y1 - y0 - count_y * size - (count_y - 1) * space) / 2) / GRID + 1e-6) * GRID
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, low, high):
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, x0, y0, x1, y1)
        for metal in levels[:-1]:
            cut, size, space, enc_low, enc_high = CUTS[metal]
            enc = max(enc_low, enc_high)
            self.cuts(cut, x0 + enc, y0 + enc, x1 - enc, y1 - enc, size, space)

    def bus(self, net, x0, y0, x1, y1, reach=None):
        """Met2 bus, joined later to every trunk of its net, or to those on one side only
        (reach 'left' or 'right') where another net's bus shares its track."""
        self.rect("met2", x0, y0, x1, y1)
        self.buses.append((net, x0, y0, x1, y1, reach))

    # ------------------------------------------------------------------
    # Taps and wells
    # ------------------------------------------------------------------
    def tap(self, x0, y0, x1, y1, kind):
        self.rect("tap", x0, y0, x1, y1)
        self.rect("psdm" if kind == "p" else "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
        self.cuts("licon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.17)
        self.rect("li", x0, y0, x1, y1)
        self.cuts("mcon", x0 + 0.12, y0 + 0.12, x1 - 0.12, y1 - 0.12, 0.17, 0.19)
        self.rect("met1", x0, y0, x1, y1)

    def ring(self, x0, y0, x1, y1, kind, net, width=0.5):
        """Tap ring with its met1, joined to net by a met2 bus along its bottom side."""
        self.tap(x0, y0, x1, y0 + width, kind)
        self.tap(x0, y1 - width, x1, y1, kind)
        self.tap(x0, y0 + width, x0 + width, y1 - width, kind)
        self.tap(x1 - width, y0 + width, x1, y1 - width, kind)
        self.cuts("via1", x0 + 0.3, y0 + 0.085, x1 - 0.3, y0 + width - 0.085, 0.15, 0.17)
        self.bus(net, x0, y0, x1, y0 + width)

    def deep_well(self, holes, rings):
        """Deep n-well under isolated p-wells, with the n-well ring and its n-tap on vdd."""
        x0 = min(h[0] for h in holes) - 1.1
        y0 = min(h[1] for h in holes) - 1.1
        x1 = max(h[2] for h in holes) + 1.1
        y1 = max(h[3] for h in holes) + 1.1
        self.rect("dnwell", x0, y0, x1, y1)
        well = db.Region(self._box(x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5))
        for hole in holes:
            well -= db.Region(self._box(*hole))
        self.cell.shapes(self.index["nwell"]).insert(well)
        for hole in holes:
            self.ring(hole[0] - 0.75, hole[1] - 0.75, hole[2] + 0.75, hole[3] + 0.75, "n", "vdd")
        for ring in rings:
            self.ring(*ring)
        return x0 - 0.5, y0 - 0.5, x1 + 0.5, y1 + 0.5

    def _box(self, x0, y0, x1, y1):
        return db.Box(round(snap(x0) * 1000), round(snap(y0) * 1000), round(snap(x1) * 1000), round(snap(y1) * 1000))

    # ------------------------------------------------------------------
    # MOSFET row
    # ------------------------------------------------------------------
    def mos_row(self, x0, y0, w, l, strips, gates, kind, sd_nets, x_end=None, gate_order=None, gate_span=None,
                bands=None, trim=(), gate_pitch=0.7, narrow=False, orders=None, wide=WIDE, slots=None):
        """One row of fingers. strips holds the net of every source or drain strip,
        gates holds (net, side) for every gate with side 'top', 'bottom' or 'dummy'.
        Source and drain strips join met2 buses laid over the diffusion in the order
        of bands (default sd_nets); gate heads join met2 buses above or below, on the
        track that slots gives a net where rows with different gate nets share buses."""
        bands = bands or sd_nets
        count = len(gates)
        assert len(strips) == count + 1
        pitch = SD + l
        length = (count + 1) * SD + count * l
        x_end = x0 + length if x_end is None else x_end
        top, bottom = y0 + w, y0

        def strip_x(i):
            return x0 + i * pitch + SD / 2

        def gate_x(j):
            return x0 + SD + j * pitch

        # diffusion and implants
        self.rect("diff", x0, y0, x0 + length, top)
        implant = "psdm" if kind == "p" else "nsdm"
        self.rect(implant, x0 - 0.125, y0 - 0.125, x0 + length + 0.125, top + 0.125)

        # gate nets per side, in bus order
        sides = {"top": [], "bottom": []}
        for net, side in gates:
            for edge in (("top", "bottom") if side == "both" else (side,)):
                if edge in sides and net not in sides[edge]:
                    sides[edge].append(net)
        if gate_order:
            sides = {side: sorted(nets, key=gate_order.index) for side, nets in sides.items()}
        if orders:
            sides = {side: sorted(nets, key=orders[side].index) for side, nets in sides.items()}
        gx0, gx1 = gate_span if gate_span else (x0, x_end)
        bus_y = {}
        for side, nets in sides.items():
            for k, net in enumerate(nets):
                k = slots[net] if slots else k
                if side == "top":
                    ya = top + 0.6 + gate_pitch * k
                else:
                    ya = bottom - 0.6 - gate_pitch * k - 0.4
                bus_y[(side, net)] = (ya, ya + 0.4)
                self.bus(net, gx0, ya, gx1, ya + 0.4)

        # source and drain strips
        band = (w - 0.3 * (len(bands) + 1)) / len(bands)

        def sd_band(net):
            # signal buses stay narrow, because each one crosses every strip of the other nets
            k = bands.index(net)
            ya = bottom + 0.3 + k * (band + 0.3)
            height = band if net in wide else min(band, SIGNAL_BUS)
            ya = snap(ya + (band - height) / 2)
            return ya, ya + height

        def region(k):
            start = bottom + 0.3 + k * (band + 0.3)
            return start, start + band

        def strip_span(net):
            # a trimmed strip keeps met1 from its own band out to the band of the next net of the
            # row, so that it never faces its neighbours on met1; li carries the rest of the finger
            if net not in trim:
                return bottom, top
            k = bands.index(net)
            others = [bands.index(n) for n in sd_nets if n != net]
            below = [j for j in others if j < k]
            above = [j for j in others if j > k]
            low = region(max(below) + 1)[0] if below else bottom
            high = region(min(above) - 1)[1] if above else top
            return snap(low), snap(high)

        for i, net in enumerate(strips):
            c = strip_x(i)
            low, high = strip_span(net)
            self.cuts("licon", c - 0.085, bottom + 0.12, c + 0.085, top - 0.12, 0.17, 0.17)
            self.rect("li", c - 0.085, bottom + 0.04, c + 0.085, top - 0.04)
            self.cuts("mcon", c - 0.085, low + 0.06, c + 0.085, high - 0.06, 0.17, 0.19)
            self.rect("met1", c - 0.13, low, c + 0.13, high)
            if net in sd_nets:
                ya, yb = sd_band(net)
                self.cuts("via1", c - 0.075, ya + 0.085, c + 0.075, yb - 0.085, 0.15, 0.17)
        for net in sd_nets:
            ya, yb = sd_band(net)
            self.bus(net, x0, ya, x_end, yb)

        # gates, grouped by net and side
        groups = []
        for j, (net, side) in enumerate(gates):
            if groups and groups[-1][0] == net and groups[-1][1] == side and side != "dummy":
                groups[-1][3] = j
            else:
                groups.append([net, side, j, j])
        for net, side, first, last in groups:
            if side == "both":
                for j in range(first, last + 1):
                    self.rect("poly", gate_x(j), bottom - 0.16, gate_x(j) + l, top + 0.16)
                heads = (1, -1)
            else:
                heads = (1 if side in ("top", "dummy") else -1,)
                for j in range(first, last + 1):
                    far = bottom - 0.13 if heads[0] > 0 else top + 0.13
                    edge = top if heads[0] > 0 else bottom
                    self.rect("poly", gate_x(j), far, gate_x(j) + l, edge + heads[0] * 0.16)
            for sign in heads:
                self.gate_head(net, side, first, last, sign, top, bottom, x0, length, bus_y, gate_x, strip_x, l,
                               narrow)
        if kind == "nlvt":
            self.rect("lvtn", x0 - 0.18, bottom - 0.18, x0 + length + 0.18, top + 0.18)

    def gate_head(self, net, side, first, last, sign, top, bottom, x0, length, bus_y, gate_x, strip_x, l,
                  narrow=False):
        """Poly head of a group of gates on one edge of a row, contacted and joined to its bus,
        by one riser over the group or, when narrow, one over each contact."""
        edge = top if sign > 0 else bottom

        def yy(offset):
            return edge + sign * offset

        if first == last:
            centres = [gate_x(first) + l / 2]
            px0, px1 = centres[0] - 0.135, centres[0] + 0.135
            mx0, mx1 = centres[0] - 0.13, centres[0] + 0.13
        else:
            centres = [strip_x(i) for i in range(first + 1, last + 1)]
            px0, px1 = gate_x(first), gate_x(last) + l
            mx0, mx1 = px0, px1
        px0 = min(px0, gate_x(first))
        px1 = max(px1, gate_x(last) + l)
        self.rect("poly", px0, yy(0.16), px1, yy(0.49))
        self.rect("npc", x0, yy(0.14), x0 + length, yy(0.51))
        for c in centres:
            self.rect("licon", c - 0.085, yy(0.24), c + 0.085, yy(0.41))
        self.rect("li", centres[0] - 0.085, yy(0.16), centres[-1] + 0.085, yy(0.49))
        if side == "dummy":
            outer = first if first == 0 else first + 1
            oc = strip_x(outer)
            self.rect("li", min(oc, centres[0]) - 0.085, yy(0.16), max(oc, centres[0]) + 0.085, yy(0.49))
            self.rect("li", oc - 0.085, top - 0.3, oc + 0.085, yy(0.49))
            return
        for c in centres:
            self.rect("mcon", c - 0.085, yy(0.24), c + 0.085, yy(0.41))
        ya, yb = bus_y[("top" if sign > 0 else "bottom", net)]
        risers = [(c - 0.13, c + 0.13) for c in centres] if narrow else [(mx0, mx1)]
        for rx0, rx1 in risers:
            if sign > 0:
                self.rect("met1", rx0, yy(0.18), rx1, yb)
            else:
                self.rect("met1", rx0, ya, rx1, yy(0.18))
            self.cuts("via1", rx0 + 0.055, ya + 0.085, rx1 - 0.055, yb - 0.085, 0.15, 0.17)

    # ------------------------------------------------------------------
    # Passives
    # ------------------------------------------------------------------
    def resistor(self, x0, y0, w, l, across=False):
        """res_high_po, body along y, or along x when across. Returns the met1 boxes of the
        lower and upper heads (left and right when across) and the outline."""
        head = 2.08
        y1 = y0 + 2 * head + l

        def turn(box):
            # reflection about the diagonal through (x0, y0) lays the body along x
            if not across:
                return box
            a0, b0, a1, b1 = box
            return (x0 + b0 - y0, y0 + a0 - x0, x0 + b1 - y0, y0 + a1 - x0)

        def put(layer, *box):
            self.rect(layer, *turn(box))

        put("poly", x0, y0, x0 + w, y1)
        put("polyres", x0, y0 + head, x0 + w, y1 - head)
        put("psdm", x0 - 0.11, y0 - 0.11, x0 + w + 0.11, y1 + 0.11)
        put("npc", x0 - 0.095, y0 - 0.095, x0 + w + 0.095, y1 + 0.095)
        # rpm keeps its 1.27 um minimum width around the narrow bodies
        grow = max(0.2, (1.27 - w) / 2)
        put("rpm", x0 - grow, y0 - 0.2, x0 + w + grow, y1 + 0.2)
        slots = max(1, int((w - 0.51 + 0.52) / 0.71 + 1e-6))
        start = snap(x0 + (w - slots * 0.19 - (slots - 1) * 0.52) / 2)
        heads = []
        for ya, yb in ((y0, y0 + head), (y1 - head, y1)):
            for k in range(slots):
                sx = start + k * 0.71
                if ya == y0:
                    put("licon", sx, yb - 2.0, sx + 0.19, yb)
                else:
                    put("licon", sx, ya, sx + 0.19, ya + 2.0)
            lia, lib = (ya, yb + 0.08) if ya == y0 else (ya - 0.08, yb)
            put("li", x0, lia, x0 + w, lib)
            mx0, my0, mx1, my1 = turn((x0 + 0.08, ya + 0.1, x0 + w - 0.08, yb - 0.1))
            self.cuts("mcon", mx0, my0, mx1, my1, 0.17, 0.19)
            box = turn((x0 + 0.02, ya + 0.04, x0 + w - 0.02, yb - 0.04))
            self.rect("met1", *box)
            heads.append(box)
        return heads, turn((x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y1 + 0.2))

    def mim(self, x0, y0, w, l):
        """cap_mim_m3_1 with the top plate on met4 and the bottom plate on met3."""
        self.rect("capm", x0, y0, x0 + w, y0 + l)
        self.rect("met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
        self.cuts("via3", x0 + 0.3, y0 + 0.3, x0 + w - 0.3, y0 + l - 0.3, 0.2, 0.2)
        self.rect("met4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)

    def head_bus(self, net, head, x0, x1, ya, yb, reach=None):
        """Met2 bus from x0 to x1 over the band ya to yb of a resistor head, joined to it."""
        self.bus(net, x0, ya, x1, yb, reach)
        self.cuts("via1", head[0] + 0.1, ya + 0.085, head[2] - 0.1, yb - 0.085, 0.15, 0.17)

    def mim_joined(self, x0, y0, w, l, top_net, bottom_net, side):
        """MIM whose plates reach two met2 buses on one side, the bottom plate through its met3
        and the top plate through a met4 strap and a via stack 1.6 um clear of the plate."""
        self.mim(x0, y0, w, l)
        yc = y0 + l / 2
        if side == "left":
            self.rect("met3", x0 - 1.4, yc - 1.1, x0, yc - 0.1)
            self.cuts("via2", x0 - 1.315, yc - 1.015, x0 - 0.285, yc - 0.185, 0.2, 0.2)
            self.bus(bottom_net, x0 - 1.4, yc - 1.1, x0 - 0.2, yc - 0.1)
            self.rect("met4", x0 - 4.0, yc + 0.3, x0 + 0.5, yc + 1.3)
            self.stack(x0 - 4.0, yc + 0.3, x0 - 3.0, yc + 1.3, "met2", "met4")
            self.bus(top_net, x0 - 4.0, yc + 0.3, x0 - 3.0, yc + 1.3)
        else:
            x1 = x0 + w
            self.rect("met3", x1, yc - 1.1, x1 + 1.4, yc - 0.1)
            self.cuts("via2", x1 + 0.285, yc - 1.015, x1 + 1.315, yc - 0.185, 0.2, 0.2)
            self.bus(bottom_net, x1 + 0.2, yc - 1.1, x1 + 1.4, yc - 0.1)
            self.rect("met4", x1 - 0.5, yc + 0.3, x1 + 4.0, yc + 1.3)
            self.stack(x1 + 3.0, yc + 0.3, x1 + 4.0, yc + 1.3, "met2", "met4")
            self.bus(top_net, x1 + 3.0, yc + 0.3, x1 + 4.0, yc + 1.3)

    def mim_split(self, x0, y0, w, l, top_net, bottom_net, reach=(None, None)):
        """MIM whose top plate reaches a met2 bus on the left through a met4 strap and a
        via stack, and whose bottom plate reaches one on the right through its met3.
        The two buses share a track, so a net with trunks on both sides needs a reach."""
        self.mim(x0, y0, w, l)
        yc = y0 + l / 2
        self.rect("met4", x0 - 4.0, yc - 0.5, x0 + 0.5, yc + 0.5)
        self.stack(x0 - 4.0, yc - 0.5, x0 - 3.0, yc + 0.5, "met2", "met4")
        self.bus(top_net, x0 - 4.0, yc - 0.5, x0 - 3.0, yc + 0.5, reach[0])
        x1 = x0 + w
        self.rect("met3", x1, yc - 0.5, x1 + 1.4, yc + 0.5)
        self.cuts("via2", x1 + 0.285, yc - 0.415, x1 + 1.315, yc + 0.415, 0.2, 0.2)
        self.bus(bottom_net, x1 + 0.2, yc - 0.5, x1 + 1.4, yc + 0.5, reach[1])

    # ------------------------------------------------------------------
    # Trunks and ports
    # ------------------------------------------------------------------
    def route(self, trunks, ports, width=0.6):
        """Joins every met2 bus to each met3 trunk of its net in reach, and labels the ports."""
        for net, places in trunks.items():
            tw = width * 2 if net in ("vdd", "vss") else width
            for tx in places:
                mine = [b for b in self.buses if b[0] == net and self.reaches(b, tx, tw)]
                if not mine:
                    continue
                low = min(b[2] for b in mine)
                high = max(b[4] for b in mine)
                self.rect("met3", tx, low, tx + tw, high)
                for _, x0, y0, x1, y1, _ in mine:
                    if tx + tw < x0:
                        self.rect("met2", tx, y0, x0, y1)
                    elif tx > x1:
                        self.rect("met2", x1, y0, tx + tw, y1)
                    self.cuts("via2", tx + 0.085, y0 + 0.085, tx + tw - 0.085, y1 - 0.085, 0.2, 0.2)
                if net in ports:
                    self.label(net, tx, low, tx + tw, high)

    @staticmethod
    def reaches(bus, tx, tw):
        reach, x0, x1 = bus[5], bus[1], bus[3]
        if reach == "left":
            return tx < x1
        if reach == "right":
            return tx + tw > x0
        return True

    def label(self, net, x0, y0, x1, y1):
        self.rect("met3_pin", x0, y0, x1, y1)
        text = db.DText(net, db.DTrans(db.DVector(snap((x0 + x1) / 2), snap((y0 + y1) / 2))))
        self.cell.shapes(self.index["met3_pin"]).insert(text)

    # ------------------------------------------------------------------
    # Stacked rows
    # ------------------------------------------------------------------
    def rows(self, xc, y, w, l, specs, kind, gap=0.4):
        """Stacks rows upward from y, centred on xc. Each spec is (strips, gates, sd_nets, options).
        Returns the bounding box of the rows with their gate buses."""
        box = [1e9, y, -1e9, y]
        for strips, gates, sd_nets, options in specs:
            count = len(gates)
            length = (count + 1) * SD + count * l
            above_nets = {n for n, s in gates if s in ("top", "both")}
            below_nets = {n for n, s in gates if s in ("bottom", "both")}
            pitch = options.get("gate_pitch", 0.7)
            low = 1.0 + pitch * (len(below_nets) - 1) if below_nets else 0.5
            high = 1.0 + pitch * (len(above_nets) - 1) if above_nets else 0.5
            x0 = snap(xc - length / 2)
            y0 = snap(box[3] + (gap if box[3] > y else 0) + low)
            self.mos_row(x0, y0, w, l, strips, gates, kind, sd_nets, **options)
            box = [min(box[0], x0), box[1], max(box[2], x0 + length), y0 + w + high]
        return box

    def island_rows(self, xc, y, w, l, rows, kind, bands, split=1.0, gap=0.4, trim=(), wide=WIDE):
        """Stacks rows of two islands, left and right of xc with split between them.
        Each island is (strips, gates); every net gets its own band in bands, so that
        the buses of one island cross the other on their way to the trunks."""
        box = [1e9, y, -1e9, y]
        for islands in rows:
            gates = [g for _, island_gates in islands for g in island_gates]
            above = {n for n, s in gates if s in ("top", "both")}
            below = {n for n, s in gates if s in ("bottom", "both")}
            low = 0.3 + 0.7 * len(below) if below else 0.5
            high = 0.3 + 0.7 * len(above) if above else 0.5
            y0 = snap(box[3] + (gap if box[3] > y else 0) + low)
            for k, (strips, island_gates) in enumerate(islands):
                length = (len(island_gates) + 1) * SD + len(island_gates) * l
                x0 = snap(xc - split / 2 - length) if k == 0 else snap(xc + split / 2)
                nets = [n for n in bands if n in strips]
                self.mos_row(x0, y0, w, l, strips, island_gates, kind, nets, bands=bands, trim=trim, wide=wide)
                box = [min(box[0], x0), box[1], max(box[2], x0 + length), y0 + w + high]
        return box

    def resistor_bank(self, xc, y, w, l, ends, space=1.3):
        """Resistors side by side, centred on xc, each with its (lower, upper) head nets.
        Every net of a head row gets a met2 bus across the bank."""
        pitch = w + space
        x_left = xc - (len(ends) * pitch - space) / 2
        placed = []
        for k in range(len(ends)):
            heads, rbox = self.resistor(snap(x_left + k * pitch), y, w, l)
            placed.append(heads)
        for side in (0, 1):
            nets = []
            for pair in ends:
                if pair[side] not in nets:
                    nets.append(pair[side])
            head = placed[0][side]
            for k, net in enumerate(nets):
                ya = head[1] + 0.16 + k * 0.95
                self.bus(net, x_left - 0.5, ya, x_left + len(ends) * pitch - space + 0.5, ya + 0.6)
                for heads, pair in zip(placed, ends):
                    if pair[side] == net:
                        h = heads[side]
                        self.cuts("via1", h[0] + 0.1, ya + 0.085, h[2] - 0.1, ya + 0.515, 0.15, 0.17)
        return rbox

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)


# ------------------------------------------------------------------
# Row patterns
# ------------------------------------------------------------------
def unit_row(pattern, units, source):
    """Two-finger units sharing the source, with a dummy at either end tied to the source."""
    strips, gates = [source, source], [(source, "dummy")]
    for key in pattern:
        gate, side, drain = units[key]
        gates += [(gate, side), (gate, side)]
        strips += [drain, source]
    return strips + [source], gates + [(source, "dummy")]


def finger_row(gate_nets, source, drain):
    strips = [source if i % 2 == 0 else drain for i in range(len(gate_nets) + 1)]
    return strips, [(net, "top") for net in gate_nets]


def island(fingers, source, drain, gate, side, mirror=False):
    """Fingers between alternating source and drain strips, with a shorted dummy
    at either end tied to the end strip."""
    strips = [source if i % 2 == 0 else drain for i in range(fingers + 1)]
    if mirror:
        strips = strips[::-1]
    gates = [(strips[0], "dummy")] + [(gate, side)] * fingers + [(strips[-1], "dummy")]
    return [strips[0]] + strips + [strips[-1]], gates


def quad(fingers, left, right):
    """Cross quad of two rows: left then right side in the first row, swapped in the
    second. Each side is (source, drain, gate, gate side) and is split in half."""
    half = fingers // 2
    assert 2 * half == fingers
    return [[island(half, *left), island(half, *right, mirror=True)],
            [island(half, *right), island(half, *left, mirror=True)]]


def load_pair(d, xc, y, w, length, net_a, net_b):
    """Two load resistors from a shared vdd bus, side by side about xc; returns their top."""
    heads_a, rbox = d.resistor(snap(xc - w - 1.0), y + 0.2, w, length)
    heads_b, _ = d.resistor(snap(xc + 1.0), y + 0.2, w, length)
    d.bus("vdd", xc - w - 2.0, heads_a[0][1] + 0.4, xc + w + 2.0, heads_a[0][3] - 0.4)
    for h in (heads_a[0], heads_b[0]):
        d.cuts("via1", h[0] + 0.1, h[1] + 0.485, h[2] - 0.1, h[3] - 0.485, 0.15, 0.17)
    d.head_bus(net_a, heads_a[1], xc - w - 2.0, heads_a[1][2], heads_a[1][1] + 0.4, heads_a[1][3] - 0.4)
    d.head_bus(net_b, heads_b[1], heads_b[1][0], xc + w + 2.0, heads_b[1][1] + 0.4, heads_b[1][3] - 0.4)
    return rbox[3]


def ringed(d, box, kind, net, margin=0.6):
    x0, y0, x1, y1 = box[0] - margin - 0.5, box[1] - margin - 0.5, box[2] + margin + 0.5, box[3] + margin + 0.5
    d.ring(x0, y0, x1, y1, kind, net)
    return x0, y0, x1, y1


def gate_bank(d, x_near, rows, join_y, sign, outer, inner, w, l, units):
    """Gate resistors in two columns beside the pair rows (their y span), bodies along x,
    sign -1 for the left bank. The inner net's heads of both columns face each other
    under one met1 strap, which its met3 trunk joins at every crossing bus; the outer
    net's straps meet a met2 bus at join_y. Returns the trunk x and the strap."""
    span = 2 * 2.08 + l
    per_column = units // 2
    assert 2 * per_column == units
    height = per_column * w + (per_column - 1) * 1.3
    y0 = snap((rows[0] + rows[1] - height) / 2)
    near = (x_near - span, x_near) if sign < 0 else (x_near, x_near + span)
    far = (near[0] - span - 1.3, near[0] - 1.3) if sign < 0 else (near[1] + 1.3, near[1] + 1.3 + span)
    straps = {}
    for column in (near, far):
        for k in range(per_column):
            heads, _ = d.resistor(snap(column[0]), snap(y0 + k * (w + 1.3)), w, l, across=True)
        # the head nearer the pair takes the outer net in the near column
        toward = 1 if sign < 0 else 0
        for index, head in enumerate(heads):
            net = outer if (index == toward) == (column is near) else inner
            straps.setdefault(net, []).append((head[0], head[2]))
    top = max(y0 + height - 0.04, rows[1])
    bottom = min(y0 + 0.04, rows[0])
    inner_x0 = min(x for x, _ in straps[inner])
    inner_x1 = max(x for _, x in straps[inner])
    d.rect("met1", inner_x0, bottom, inner_x1, top)
    for x0, x1 in straps[outer]:
        d.rect("met1", x0, y0 + 0.04, x1, join_y + 0.6)
        d.cuts("via1", x0 + 0.1, join_y + 0.085, x1 - 0.1, join_y + 0.515, 0.15, 0.17)
    edges = [x for pair in straps[outer] for x in pair]
    d.bus(outer, min(edges), join_y, max(edges), join_y + 0.6)
    return snap((inner_x0 + inner_x1) / 2 - 0.3), (inner_x0, inner_x1)


def strap_vias(d, net, trunk, strap, sign):
    """Via1 from each bus of net, where it runs out to its trunk, down to the met1 strap."""
    for bus in [b for b in d.buses if b[0] == net]:
        y0, y1 = bus[2], bus[4]
        if sign < 0:
            d.cuts("via1", trunk + 0.8, y0 + 0.085, strap[1] - 0.1, y1 - 0.085, 0.15, 0.17)
        else:
            d.cuts("via1", strap[0] + 0.1, y0 + 0.085, trunk - 0.2, y1 - 0.085, 0.15, 0.17)


def unit_array(d, xc, y, sign, out):
    """Unit capacitors in three rows from y up, with the unit resistors in one row above
    them, on one side of the centre line (sign -1 for the left). Returns the unit centres,
    measured outward from the centre line, the foot of the x straps and the top."""
    fb = FEEDBACK
    small0, small, big = fb["unit_cap"]
    w, l = fb["unit_res_w"], fb["unit_res_l"]
    centres = [4.85 + k * (w + 1.3) for k in range(7)]

    def span(u0, u1):
        return sorted((snap(xc + sign * u0), snap(xc + sign * u1)))

    def box(layer, u0, y0, u1, y1):
        x0, x1 = span(u0, u1)
        d.rect(layer, x0, y0, x1, y1)

    # capacitor columns; the units between them send their straps down the gaps
    gap_a, gap_b = centres[2], centres[4]
    left_a = gap_a - 0.5 - big
    left_b = gap_a + 0.5
    left_c = gap_b + 0.5
    right_c = left_c + big
    assert left_b + small - 0.1 + 0.3 <= gap_b - 0.25
    tops = [y + 1.0 + small0 + 2.0 + 2 * big, y + 1.0 + small0 + 1.0 + big, y + 1.0 + small0]
    caps = [(left_a, small0, tops[2]), (left_a, big, tops[0]), (left_a, big, tops[1]),
            (left_b, small, tops[0]), (left_b, small, tops[1]), (left_c, big, tops[0]), (left_c, big, tops[1])]
    # straps of the top row drop straight onto their plates, the others turn in beside them
    straps = [left_a - 0.5, None, gap_a, None, gap_b, None, right_c + 0.5]
    for u0, side, top in caps:
        x0, _ = span(u0, u0 + side)
        d.mim(x0, top - side, side, side)

    # resistors, b below and x above
    yr = tops[0] + 1.2
    heads = []
    for c in centres:
        x0, _ = span(c - w / 2, c + w / 2)
        heads.append(d.resistor(x0, yr, w, l)[0])

    # b on one met3 sheet under every capacitor, fed from the bus on the lower heads
    u0, u1 = centres[0] - w / 2 - 0.5, centres[-1] + w / 2 + 0.5
    x0, x1 = span(u0, u1)
    d.bus(out, x0, yr + 0.3, x1, yr + 1.1)
    for h in heads:
        d.cuts("via1", h[0][0] + 0.1, yr + 0.385, h[0][2] - 0.1, yr + 1.015, 0.15, 0.17)
    d.cuts("via2", x0 + 0.1, yr + 0.385, x1 - 0.1, yr + 1.015, 0.2, 0.2)
    box("met3", u0, y + 0.8, u1, yr + 1.2)

    # x from the upper head to the top plate on met4
    foot = yr + 5.5
    for c, strap, (u, side, top) in zip(centres, straps, caps):
        x0, x1 = span(c - 0.4, c + 0.4)
        d.stack(x0, foot, x1, foot + 0.8, "met1", "met4")
        if strap is None:
            box("met4", c - 0.25, top - 1.0, c + 0.25, foot + 0.8)
            continue
        # narrow, because wide met4 plates need 0.4 um clear on either side of the gap
        middle = top - side / 2
        box("met4", min(strap, c) - 0.15, foot, max(strap, c) + 0.15, foot + 0.8)
        box("met4", strap - 0.15, middle - 0.25, strap + 0.15, foot + 0.8)
        inside = u + 0.5 if strap < u else u + side - 0.5
        box("met4", min(strap, inside), middle - 0.25, max(strap, inside), middle + 0.25)
    return centres, foot, yr + 2 * 2.08 + l + 0.2


# ------------------------------------------------------------------
# Core
# ------------------------------------------------------------------
def draw_core(d, xc):
    s1, s2, fb = STAGE1, STAGE2, FEEDBACK
    y = 0.0

    # feedback units, mirrored, with the unit order and gates counted from the centre line
    gates = ["fb0", "fb2", "fb2", "fb1", "fb1", "fb2", "fb2"]
    sides = ((-1, "inp", "outn", "xp"), (1, "inn", "outp", "xn"))
    for sign, _, out, _ in sides:
        centres, foot, top = unit_array(d, xc, y, sign, out)
    y = top

    # unit switches, isolated p-wells tied to the outputs
    sw, fingers = fb["switch_finger_w"], fb["switch_fingers"]
    length = (fingers + 1) * SD + fingers * 0.15
    inner = 1.4
    hole_y0 = y + 3.0
    row_y0 = hole_y0 + inner + 0.3 + 0.5
    hole_top = row_y0 + sw + 0.3 + 0.7 * 3 + inner
    slots = {"fb0": 0, "fb1": 1, "fb2": 2}
    reach = centres[-1] + length / 2
    span = (snap(xc - reach), snap(xc + reach))
    band = (sw - 0.3 * 3) / 2
    holes, rings = [], []
    for sign, source, out, node in sides:
        for k, (c, gate) in enumerate(zip(centres, gates)):
            x0 = snap(xc + sign * c - length / 2)
            drain = node + str(k)
            strips = [drain, source] * (fingers // 2) + [drain]
            d.mos_row(x0, row_y0, sw, 0.15, strips, [(gate, "top")] * fingers, "nlvt", [drain, source],
                      gate_span=span, slots=slots)
            # x down to its resistor head on met3, across the rings
            cx = snap(xc + sign * c)
            d.cuts("via2", cx - 0.215, row_y0 + 0.385, cx + 0.215, row_y0 + 0.3 + band - 0.085, 0.2, 0.2)
            d.rect("met3", cx - 0.3, foot, cx + 0.3, row_y0 + 0.3 + band)
        edges = sorted((xc + sign * (centres[0] - length / 2), xc + sign * reach))
        hole = (edges[0] - inner, hole_y0, edges[1] + inner, hole_top)
        holes.append(hole)
        rings.append((hole[0] + 0.3, hole[1] + 0.3, hole[2] - 0.3, hole[3] - 0.3, "p", out))
    d.buses = list(dict.fromkeys(d.buses))
    well = d.deep_well(holes, rings)
    y = well[3] + 1.0

    # feedback resistors and capacitors, between the two deep n-wells
    heads, rbox = d.resistor(snap(xc - 9.0 - fb["res_w"]), y + 0.2, fb["res_w"], fb["res_l"])
    d.head_bus("inp", heads[0], xc - 16.0, heads[0][2], heads[0][1] + 0.4, heads[0][1] + 1.2)
    d.head_bus("outn", heads[1], xc - 16.0, heads[1][2], heads[1][1] + 0.4, heads[1][1] + 1.2)
    heads, _ = d.resistor(snap(xc + 9.0), y + 0.2, fb["res_w"], fb["res_l"])
    d.head_bus("inn", heads[0], heads[0][0], xc + 16.0, heads[0][1] + 0.4, heads[0][1] + 1.2)
    d.head_bus("outp", heads[1], heads[1][0], xc + 16.0, heads[1][1] + 0.4, heads[1][1] + 1.2)
    d.mim_joined(snap(xc - fb["cap"] - 0.8), y + 3.3, fb["cap"], fb["cap"], "inp", "outn", "left")
    d.mim_joined(snap(xc + 0.8), y + 3.3, fb["cap"], fb["cap"], "inn", "outp", "right")

    # input pair in its own deep n-well, 6.3 um clear of the switch well
    pair_y = max(rbox[3] + 2.6, well[3] - 0.5 + 6.3 + 1.1)

    # Gates contacted at both ends of every finger, so that each 5 um finger is fed from
    # both heads and the gate resistance drops about fourfold against one-sided contacts.
    units = {"A": ("ga", "both", "dn"), "B": ("gb", "both", "dp")}
    specs = []
    # drains trimmed, tail strips whole, since li along them would degenerate the pair
    # buses nearest the row first; the outer buses facing across each gap between rows
    # carry one net, alternately ga and gb, so that the two gates couple only within a row
    near = [(["ga", "gb"], ["gb", "ga"]), (["gb", "ga"], ["ga", "gb"]), (["ga", "gb"], ["gb", "ga"]), (["gb", "ga"], ["ga", "gb"])]
    for pattern, (below, above) in zip(("ABBA" * 4, "BAAB" * 4, "BAAB" * 4, "ABBA" * 4), near):
        options = {"trim": ("dn", "dp"), "narrow": True, "gate_pitch": 1.0, "orders": {"bottom": below, "top": above}}
        specs.append(unit_row(pattern, units, "tail") + (["dn", "tail", "dp"], options))
    box = d.rows(xc, pair_y + inner, s1["pair_finger_w"], 0.15, specs, "nlvt")
    hole_pair = (box[0] - inner, pair_y, box[2] + inner, box[3] + inner)
    ring = (hole_pair[0] + 0.3, hole_pair[1] + 0.3, hole_pair[2] - 0.3, hole_pair[3] - 0.3, "p", "pwell")
    well = d.deep_well([hole_pair], [ring])

    # gate resistors beside the pair, mirrored
    trunks = {}
    for sign, outer, gate in ((-1, "inp", "ga"), (1, "inn", "gb")):
        x_near = well[0] - 1.5 if sign < 0 else well[2] + 1.5
        tx, strap = gate_bank(d, x_near, (box[1], box[3]), box[3] + 0.4, sign, outer, gate,
                              s1["gate_res_w"], s1["gate_res_l"], s1["gate_res_units"])
        trunks[gate] = [tx]
        strap_vias(d, gate, tx, strap, sign)
    y = well[3] + 1.0

    # pair well tie, on the centre line
    length = 2 * 2.08 + s1["well_res_l"]
    heads, rbox = d.resistor(snap(xc - length / 2), y, s1["well_res_w"], s1["well_res_l"], across=True)
    d.head_bus("pwell", heads[0], heads[0][0], heads[0][2], heads[0][1], heads[0][3], "left")
    d.head_bus("tail", heads[1], heads[1][0], heads[1][2], heads[1][1], heads[1][3], "right")
    y = rbox[3] + 1.5

    # stage-1 tail source, rows of 4 um unit fingers split about the centre line, with a
    # substrate tap between the halves to hold every finger within 15 um of a tap
    per_row = s1["tail_fingers"] // s1["tail_rows"]
    assert per_row * s1["tail_rows"] == s1["tail_fingers"] and per_row % 4 == 0
    half = ("ts", "tail", "ntail", "top")
    rows = [[island(per_row // 2, *half), island(per_row // 2, *half, mirror=True)]] * s1["tail_rows"]
    # the drain bus stays narrow, because its width only adds to the tail capacitance
    box = d.island_rows(xc, y + 1.1, s1["tail_finger_w"], s1["tail_l"], rows, "n", ["tail", "ts"], split=2.6,
                        trim=("tail", "ts"), wide=("ts",))
    ring = ringed(d, box, "p", "vss")
    d.tap(xc - 0.25, ring[1] + 0.5, xc + 0.25, ring[3] - 0.5, "p")
    y = ring[3] + 2.0

    # pair well bypass, pwell on the top plate
    side = s1["well_cap"]
    d.mim_split(snap(xc - side / 2), y, side, side, "pwell", "tail", reach=("left", "right"))
    y += side + 2.5

    # tail degeneration
    per_row = s1["degen_per_row"]
    for row in range(s1["degen_units"] // per_row):
        rbox = d.resistor_bank(xc, y + 0.2, s1["degen_w"], s1["degen_l"], [("ts", "vss")] * per_row)
        y = rbox[3] + 1.0
    y += 1.5

    # tail gate bypass, ntail on the top plate
    side = s1["tail_bypass"]
    d.mim_split(snap(xc - side / 2), y, side, side, "ntail", "vss", reach=("left", "right"))
    y += side + 2.5

    # cascodes, LVT on the substrate
    specs = []
    for source, drain in (("dn", "o1n"), ("dn", "o1n"), ("dp", "o1p"), ("dp", "o1p")):
        specs.append(finger_row(["vdd"] * 32, source, drain) + ([source, drain], {"trim": (source, drain)}))
    box = d.rows(xc, y + 1.1, 5.0, 0.15, specs, "nlvt")
    ring = ringed(d, box, "p", "vss")
    y = ring[3] + 2.0

    # stage-1 loads
    y = load_pair(d, xc, y, s1["load_w"], s1["load_l"], "o1n", "o1p") + 2.0

    # switched PMOS loads in one n-well, strips left whole because their resistance would add
    # to the on-resistance of the load devices
    fingers = [round(width / s1["switch_finger_w"]) for width in s1["switch_w"]]
    assert all(abs(n * s1["switch_finger_w"] - width) < 1e-6 for n, width in zip(fingers, s1["switch_w"]))
    gate_nets = [net for net, count in zip(("ld0", "ld1", "ld2"), fingers) for _ in range(count)]
    specs = [finger_row(gate_nets, "vdd", drain) + (["vdd", drain], {}) for drain in ("o1n", "o1p")]
    box = d.rows(xc, y + 1.4, s1["switch_finger_w"], 0.15, specs, "p")
    ring = ringed(d, box, "n", "vdd")
    d.rect("nwell", ring[0] - 0.3, ring[1] - 0.3, ring[2] + 0.3, ring[3] + 0.3)
    y = ring[3] + 2.5

    # stage-2 pair, cross quad, sources apart
    bands = ["o2n", "sa", "sb", "o2p"]
    rows = quad(s2["pair_fingers"], ("sa", "o2n", "o1p", "top"), ("sb", "o2p", "o1n", "bottom"))
    # drains only, because li along a source strip would add to the degeneration
    box = d.island_rows(xc, y + 1.1, s2["pair_finger_w"], 0.15, rows, "n", bands, trim=("o2n", "o2p"))
    ring = ringed(d, box, "p", "vss")
    y = ring[3] + 1.0

    # escape devices, same quad on LVT, every strip trimmed since they carry no current in operation
    rows = quad(s2["escape_fingers"], ("sa", "o2n", "cmctl", "top"), ("sb", "o2p", "cmctl", "top"))
    box = d.island_rows(xc, y + 1.1, s2["escape_finger_w"], 0.15, rows, "nlvt", bands, trim=bands)
    ring = ringed(d, box, "p", "vss")
    y = ring[3] + 2.0

    # degeneration, alternate units turned round so that sa and sb see the same heads
    units = s2["degen_units"]
    ends = [("sa", "sb") if k % 2 == 0 else ("sb", "sa") for k in range(units)]
    rbox = d.resistor_bank(xc, y + 0.2, s2["degen_w"], s2["degen_l"], ends)
    y = rbox[3] + 2.0

    # tails
    rows = quad(s2["tail_fingers"], ("vss", "sa", "cmctl", "top"), ("vss", "sb", "cmctl", "top"))
    box = d.island_rows(xc, y + 1.1, s2["tail_finger_w"], s2["tail_l"], rows, "n", ["sa", "vss", "sb"])
    ring = ringed(d, box, "p", "vss")
    y = ring[3] + 2.0

    # stage-2 loads to vdd
    y = load_pair(d, xc, y, s2["load_w"], s2["load_l"], "o2n", "o2p") + 3.0

    # degeneration bypass, sa on the top plate
    d.mim_split(snap(xc - s2["bypass_w"] / 2), y, s2["bypass_w"], s2["bypass_l"], "sa", "sb")
    return trunks


PORTS = ["inp", "inn", "o2p", "o2n", "outp", "outn", "ld0", "ld1", "ld2",
         "fb0", "fb1", "fb2", "cmctl", "ntail", "pwell", "vdd", "vss"]
# trunks from the column outward, mirrored for the differential nets; tail lies inside the
# inputs so that its wide buses never cross them. cmctl gets a trunk a side, because its
# buses would otherwise cross only the right-hand nets on their way out
LEFT = ["tail", "inp", "fb0", "dn", "ts", "sa", "o2n", "outn", "cmctl", "fb2", "ld0", "ld1",
        "ntail", "pwell", "vdd", "vss"]
RIGHT = ["tail", "inn", "fb1", "dp", "ts", "sb", "o2p", "outp", "cmctl", "ld2", "vdd", "vss"]
# the stage-1 outputs rise through the column on metal 3, mirrored about the centre, because
# side trunks and the metal-2 runs out to them added about 10 fF a side
INNER = {"o1n": -5.0, "o1p": 4.4}


def main():
    d = Drawing("tia_core")
    xc = 36.0
    trunks = draw_core(d, xc)
    half = max(max(b[3] for b in d.buses) - xc, xc - min(b[1] for b in d.buses)) + 2.0
    left, right = xc - half, xc + half
    trunks.update({net: [snap(xc + offset)] for net, offset in INNER.items()})
    x = left
    for net in LEFT:
        x -= 2.0 if net in ("vdd", "vss") else 1.0
        trunks.setdefault(net, []).append(snap(x))
    x = right + 0.4
    for net in RIGHT:
        trunks.setdefault(net, []).append(snap(x))
        x += 2.0 if net in ("vdd", "vss") else 1.0
    d.route(trunks, PORTS)
    d.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/tia_core.gds")


if __name__ == "__main__":
    main()
