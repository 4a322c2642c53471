import os
import sys

import klayout.db as db

# LAYERS
# GDS numbers from the kit's KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp).
LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
}
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
LABEL = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PIN = {"li": (67, 16), "met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# RULES
CONTACT = 0.17          # licon and mcon
NAND_GAP = 0.36
DIFF_END = 0.29         # outer source or drain, contacted
DIFF_GAP = 0.30         # inner source or drain, contacted
GATE_EXT = 0.13
STRIP = 0.26            # met1 over a source or drain column, wide enough for via1
IMPLANT = 0.13
GATE_CONTACT = 0.37     # poly contact centre above the diffusion edge
GRID = 0.005
CUTS = ("licon", "mcon", "via1", "via2", "via3")


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.shapes = {key: db.Region() for key in LAYER}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        if layer in CUTS:
            lift = self.lift((y1 + y2) / 2)
            y1, y2 = y1 + lift, y2 + lift
        else:
            y1, y2 = y1 + self.lift(y1), y2 + self.lift(y2)
        self.shapes[layer].insert(db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x, y, text):
        self.labels.append((layer, snap(x), snap(y + self.lift(y)), text))

    @staticmethod
    def lift(y):
        """How far a drawn level moves up when the tail and the pair rows are stretched."""
        return sum(rise for level, rise in STRETCH if y > level + 1e-6)

    # Wires
    # Wires on met3 and met4 get square ends, so that two of them meet at a corner without a notch.
    def hwire(self, layer, x1, x2, y, width):
        x1, x2 = sorted((x1, x2))
        end = width / 2 if layer in ("met3", "met4") else 0
        self.box(layer, x1 - end, y - width / 2, x2 + end, y + width / 2)

    def vwire(self, layer, x, y1, y2, width):
        y1, y2 = sorted((y1, y2))
        end = width / 2 if layer in ("met3", "met4") else 0
        self.box(layer, x - width / 2, y1 - end, x + width / 2, y2 + end)

    # Vias, each with its landing pads
    def via1(self, x, y):
        self.square("via1", x, y, 0.15)
        self.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        self.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.square("via2", x, y, 0.2)
        self.box("met2", x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.box("met3", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def via3(self, x, y):
        self.square("via3", x, y, 0.2)
        self.box("met3", x - 0.165, y - 0.19, x + 0.165, y + 0.19)
        self.box("met4", x - 0.165, y - 0.165, x + 0.165, y + 0.165)

    def mcon_column(self, x, y1, y2):
        """mcons along an li column from y1 to y2, with the met1 cover."""
        start, span = self.contact_run("mcon", x, y1, y2, 0.36)
        return start - 0.06, start + span + 0.06

    def licon_column(self, x, y1, y2):
        """licons on diffusion or tap from y1 to y2 (the diffusion edges); returns the li extent."""
        start, span = self.contact_run("licon", x, y1 + 0.06, y2 - 0.06, 0.34)
        return start - 0.08, start + span + 0.08

    def contact_run(self, layer, x, y1, y2, pitch):
        """Contacts at pitch, centred between y1 and y2; returns the first one's bottom and the run's length."""
        spacing = pitch - CONTACT
        count = max(1, int((y2 - y1 + spacing + 1e-6) // pitch))
        span = count * pitch - spacing
        start = snap((y1 + y2) / 2 - span / 2)
        for index in range(count):
            self.box(layer, x - 0.085, start + index * pitch, x + 0.085, start + index * pitch + CONTACT)
        return start, span

    def contact_stack(self, x, y1, y2, span=None):
        """Diffusion column to met1: licons, li, mcons, met1 strip of STRIP width.

        span limits the met1 to part of the column, to keep it off its neighbours."""
        li1, li2 = self.licon_column(x, y1, y2)
        self.box("li", x - 0.085, li1, x + 0.085, li2)
        if span:
            m1, m2 = self.mcon_column(x, max(li1, span[0]), min(li2, span[1]))
            self.box("met1", x - STRIP / 2, min(m1, span[0]), x + STRIP / 2, max(m2, span[1]))
            return
        m1, m2 = self.mcon_column(x, li1, li2)
        self.box("met1", x - STRIP / 2, min(m1, y1), x + STRIP / 2, max(m2, y2))

    def poly_contact(self, x, y):
        """Poly licon at (x, y) with its li pad, mcon and met1 pad."""
        self.square("licon", x, y, CONTACT)
        self.box("poly", x - 0.135, y - 0.165, x + 0.135, y + 0.165)
        self.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
        self.box("li", x - 0.085, y - 0.165, x + 0.085, y + 0.165)
        self.square("mcon", x, y, CONTACT)
        self.box("met1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)

    def mos(self, x, y, kind, w, l, strips, gates, lvt=False, gate_side=None, contact_y=None,
            shift=None, contacts=True, spans=None, gap=DIFF_GAP):
        """A row of fingers on one diffusion from (x, y), lower left.

        strips lists the source or drain nets (one more than gates), gates the gate nets. Runs of one
        gate net are joined by a poly bar. gate_side gives 'top' or 'bottom' for each gate.
        Returns the met1 pins: {'strips': [(net, x, y1, y2)], 'gates': [(net, x, y)]}.
        """
        count = len(gates)
        assert len(strips) == count + 1
        gate_side = gate_side or ["top"] * count
        length = 2 * DIFF_END + count * l + (count - 1) * gap
        self.box("diff", x, y, x + length, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        self.box(implant, x - IMPLANT, y - IMPLANT, x + length + IMPLANT, y + w + IMPLANT)
        if lvt:
            self.box("lvtn", x - 0.18, y - 0.18, x + length + 0.18, y + w + 0.18)
        if kind == "p":
            self.box("nwell", x - 0.2, y - 0.2, x + length + 0.2, y + w + 0.2)

        gate_left = [x + DIFF_END + index * (l + gap) for index in range(count)]
        strip_x = [x + DIFF_END - 0.145]
        strip_x += [left + l + gap / 2 for left in gate_left[:-1]]
        strip_x += [gate_left[-1] + l + 0.145]
        pins = {"strips": [], "gates": []}
        for index, (net, sx) in enumerate(zip(strips, strip_x)):
            if net is None:
                continue
            self.contact_stack(sx, y, y + w, spans[index] if spans else None)
            pins["strips"].append((net, sx, y, y + w))

        for index, left in enumerate(gate_left):
            self.box("poly", left, y - GATE_EXT, left + l, y + w + GATE_EXT)
        groups = []
        for index, net in enumerate(gates):
            side = gate_side[index]
            if groups and groups[-1][0] == net and groups[-1][1] == side and groups[-1][2][-1] == index - 1:
                groups[-1][2].append(index)
            else:
                groups.append((net, side, [index]))
        for net, side, members in groups:
            cy = y + w + GATE_CONTACT if side == "top" else y - GATE_CONTACT
            if contact_y is not None:
                cy = contact_y[members[0]] if isinstance(contact_y, (list, tuple)) else contact_y
            first, last = gate_left[members[0]], gate_left[members[-1]] + l
            edge = y + w if side == "top" else y
            for member in members:
                self.box("poly", gate_left[member], edge, gate_left[member] + l, cy)
            if not contacts:
                continue
            if len(members) > 1 or l < 0.27:
                widen = 0.135 - l / 2 if l < 0.27 else 0
                self.box("poly", first - widen, cy - 0.165, last + widen, cy + 0.165)
            middle = members[len(members) // 2]
            gx = gate_left[middle] + l / 2
            if len(members) % 2 == 0:
                gx = (gate_left[members[len(members) // 2 - 1]] + gate_left[middle] + l) / 2
            if shift and members[0] in shift:
                gx += shift[members[0]]
            self.poly_contact(gx, cy)
            pins["gates"].append((net, gx, cy))
        levels = {}
        for net, gx, cy in pins["gates"]:
            levels.setdefault(cy, []).append(gx)
        for cy, xs in levels.items():
            self.box("npc", min(xs) - 0.185, cy - 0.185, max(xs) + 0.185, cy + 0.185)
        return pins

    def tap(self, x1, x2, y, kind, height=0.34):
        """Substrate (kind 'p') or well (kind 'n') tap strip with li and met1 along it."""
        self.box("tap", x1, y, x2, y + height)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x1 - IMPLANT, y - IMPLANT, x2 + IMPLANT, y + height + IMPLANT)
        if kind == "n":
            self.box("nwell", x1 - 0.25, y - 0.25, x2 + 0.25, y + height + 0.25)
        count = max(1, int((x2 - x1 - 0.26 + 0.17 + 1e-6) // 0.34))
        span = count * 0.34 - 0.17
        start = snap((x1 + x2) / 2 - span / 2)
        cy = y + height / 2
        for index in range(count):
            self.box("licon", start + index * 0.34, cy - 0.085, start + index * 0.34 + CONTACT, cy + 0.085)
        self.box("li", start - 0.08, cy - 0.085, start + span + 0.08, cy + 0.085)
        count = max(1, int((span + 0.16 + 0.19 + 1e-6) // 0.36))
        mspan = count * 0.36 - 0.19
        mstart = snap((x1 + x2) / 2 - mspan / 2)
        for index in range(count):
            self.box("mcon", mstart + index * 0.36, cy - 0.085, mstart + index * 0.36 + CONTACT, cy + 0.085)
        self.box("met1", min(x1, mstart - 0.06), cy - 0.145, max(x2, mstart + mspan + 0.06), cy + 0.145)
        return cy

    def tap_column(self, x, y1, y2, kind="p"):
        """Vertical substrate tap from y1 to y2, 0.34 wide from x, met1 over it."""
        self.box("tap", x, y1, x + 0.34, y2)
        implant = "psdm" if kind == "p" else "nsdm"
        self.box(implant, x - IMPLANT, y1 - IMPLANT, x + 0.34 + IMPLANT, y2 + IMPLANT)
        if kind == "n":
            self.box("nwell", x - 0.25, y1 - 0.25, x + 0.59, y2 + 0.25)
        cx = x + 0.17
        count = max(1, int((y2 - y1 - 0.26 + 0.17 + 1e-6) // 0.34))
        span = count * 0.34 - 0.17
        start = snap((y1 + y2) / 2 - span / 2)
        for index in range(count):
            self.box("licon", cx - 0.085, start + index * 0.34, cx + 0.085, start + index * 0.34 + CONTACT)
        self.box("li", cx - 0.085, start - 0.08, cx + 0.085, start + span + 0.08)
        low, high = self.mcon_column(cx, start - 0.08, start + span + 0.08)
        self.box("met1", cx - 0.145, min(low, y1) - 0.17, cx + 0.145, max(high, y2) + 0.17)
        return cx

    def mim(self, x, y, w, l):
        """cap_mim_m3_1 with capm w by l from (x, y); top plate reached on met4, bottom on met3."""
        self.box("capm", x, y, x + w, y + l)
        self.box("met3", x - 0.2, y - 0.2, x + w + 0.2, y + l + 0.2)
        self.square("via3", x + w / 2, y + l / 2, 0.2)
        self.box("met4", x - 0.0, y - 0.0, x + w, y + l)

    def mirror(self):
        """Adds the mirror image about x = 0 of everything drawn so far."""
        flip = db.Trans(db.Trans.M90)
        for key in self.shapes:
            self.shapes[key] = self.shapes[key] + self.shapes[key].transformed(flip)

    def stack(self, x, y, top, side=1):
        """Via stack from met1 up to met2, met3 or met4 at (x, y).

        A met3 landing that carries no wire is stretched toward side to reach the minimum area."""
        self.via1(x, y)
        if top in ("met3", "met4"):
            self.via2(x, y)
        if top == "met4":
            self.up3(x, y, side)

    def up3(self, x, y, side=1):
        """via3 on a met3 landing stretched toward side."""
        self.box("met3", x - 0.165 * side, y - 0.165, x + 0.6 * side, y + 0.165)
        self.via3(x, y)

    def write(self, path):
        merge = {"nsdm": 0.19, "psdm": 0.19, "lvtn": 0.19, "npc": 0.135, "nwell": 0.64}
        for key, region in self.shapes.items():
            region = region.merged()
            if key in merge:
                size = round(merge[key] * 1000)
                region = region.sized(size).sized(-size)
            layer = self.layout.layer(*LAYER[key])
            self.top.shapes(layer).insert(region)
        for layer, x, y, text in self.labels:
            index = self.layout.layer(*LABEL[layer])
            self.top.shapes(index).insert(db.Text(text, round(x * 1000), round(y * 1000)))
        self.layout.write(path)



# DIGITAL ROWS
# Each row has the substrate tap at its base, NMOS, the shared gate contacts, PMOS and the well tap.
class Row:
    def __init__(self, base, wn, stagger=False):
        self.base = base
        self.nbot = base + 0.64
        self.cy = self.nbot + wn + GATE_CONTACT
        self.cy2 = self.cy + 0.56 if stagger else self.cy
        self.pbot = self.cy2 + GATE_CONTACT
        self.ntap = self.pbot + 0.64 + 0.30

    def rails(self, d, x1, x2):
        d.tap(x1, x2, self.base, "p")
        d.tap(x1, x2, self.ntap, "n")
        return self.base + 0.17, self.ntap + 0.17


def inverter(d, x, row, wn, wp, flip=False):
    """Inverter with its output on the right, or with flip on the left."""
    rail, out = (x + 0.585, x + 0.145) if flip else (x + 0.145, x + 0.585)
    nets = ["out", "VSS"] if flip else ["VSS", "out"]
    d.mos(x, row.nbot, "n", wn, 0.15, nets, ["in"], contact_y=row.cy)
    d.mos(x, row.pbot, "p", wp, 0.15, [net.replace("VSS", "VDD") for net in nets], ["in"],
          gate_side=["bottom"], contact_y=row.cy)
    d.vwire("met1", rail, row.base + 0.17, row.nbot + 0.1, STRIP)
    d.vwire("met1", rail, row.pbot + wp - 0.1, row.ntap + 0.17, STRIP)
    if flip:
        d.box("met1", x - 0.06, row.nbot + 0.05, x + 0.08, row.pbot + wp - 0.05)
    else:
        d.box("met1", x + 0.66, row.nbot + 0.05, x + 0.80, row.pbot + wp - 0.05)
    return {"in": (x + 0.365, row.cy), "out_n": (out, row.nbot + wn / 2),
            "out_p": (out, row.pbot + wp / 2), "edge": x - 0.06 if flip else x + 0.80}


def nand3(d, x, row, third_to_vdd):
    """Three-input NAND of the output latch; the third gate is the clear input or tied high.

    The inner gaps are widened to 0.36 um, so that the three gate contacts fit in one row."""
    gates = ["a", "b", "c"]
    n = d.mos(x, row.nbot, "n", 0.64, 0.15, ["out", None, None, "VSS"], gates, contact_y=row.cy,
              gap=NAND_GAP)
    p = d.mos(x, row.pbot, "p", 0.64, 0.15, ["out", "VDD", "out", "VDD"], gates,
              gate_side=["bottom"] * 3, contact_y=row.cy, gap=NAND_GAP)
    strip = [sx for _, sx, _, _ in p["strips"]]
    pads = {net: (gx, gy) for net, gx, gy in p["gates"]}
    pmid = row.pbot + 0.32
    d.vwire("met1", strip[3], row.base + 0.17, row.nbot + 0.1, STRIP)
    d.vwire("met1", strip[1], row.pbot + 0.54, row.ntap + 0.17, STRIP)
    d.vwire("met1", strip[3], row.pbot + 0.54, row.ntap + 0.17, STRIP)
    if third_to_vdd:
        d.box("met1", strip[3] - 0.13, row.cy - 0.16, strip[3] + 0.13, row.pbot + 0.1)
    d.box("met1", x - 0.06, row.nbot + 0.05, x + 0.08, row.pbot + 0.59)
    d.via1(strip[0], pmid)
    d.via1(strip[2], pmid)
    d.hwire("met2", strip[0], strip[2], pmid, 0.2)
    return {"a": pads["a"], "b": pads["b"], "c": pads["c"], "out": (strip[0], pmid),
            "out_far": (strip[2], pmid), "vdd": strip[3]}


# FLOORPLAN
# The P side is drawn at x < 0 and mirrored. The input pair, the tail, the crossings of the latch,
# the output latch and the control inverters are drawn afterwards across the axis.
PAIR_LOW, PAIR_HIGH = 6.0, 12.80       # diffusion bottoms of the two pair rows
PLACED_TAIL_W, PLACED_PAIR_W = 1.0, 5.5
TAIL_W, PAIR_W = 2.0, 9.0
# The tail and the pair rows are placed at their old finger widths and then stretched. Every level
# above a cut line moves up, so only the devices that cross it grow, and contacts and vias keep
# their size. No other device crosses a cut line.
STRETCH = [(4.8, TAIL_W - PLACED_TAIL_W), (11.15, PAIR_W - PLACED_PAIR_W),
           (13.5, PAIR_W - PLACED_PAIR_W)]
GAP_LOW, GAP_HIGH = 11.87, 12.43       # gate contact levels between the rows
TRIM_Y = 19.2                          # trim units and latch NMOS
DP_Y = 18.83                           # dp track
TRIM_BAR = 19.0                        # poly bar of the trim unit gates
TRIM_TRACK = 18.4
D1 = Row(14.6, 0.64)
D2 = Row(24.8, 0.64)
NEUTRAL_SIDE = 2.3                     # kickback capacitor, grown down and outward
INNER = -3.6                           # inner end of the trim array
RAIL_END = -20.0
VSS_TRUNK, VDD_TRUNK = -19.0, -19.8
CLKC_TRUNK = -3.5
# Each bit is drawn as fingers of one width, so that dp carries little gate wiring: bit 0 is one
# unit (TRIM_UNIT wide), bit 1 one finger of two units, bits 2 to 4 one, two and four fingers of four.
TRIM_UNIT = 0.5
TRIM_BITS = [(1, TRIM_UNIT), (1, 2 * TRIM_UNIT), (1, 4 * TRIM_UNIT), (2, 4 * TRIM_UNIT), (4, 4 * TRIM_UNIT)]
LATCH_X = -5.2
CMPP_Y, CMPN_Y = D2.ntap + 0.85, D2.ntap + 1.55     # output latch crossings


def draw_half(d, labels):
    # SUBSTRATE TAPS AROUND THE PAIR
    d.tap_column(-3.28, PAIR_LOW - 2.66, 18.0)
    d.vwire("met3", CLKC_TRUNK, 3.93, 24.5, 0.3)
    d.via2(CLKC_TRUNK, 3.93)
    d.via3(CLKC_TRUNK, 24.5)

    # CALIBRATION MULTIPLEXER
    d.mos(-8.6, 6.0, "p", 5.0, 0.35, ["inp", "TOPP"], ["CAL"], lvt=True,
          spans=[(8.4, 9.0), (6.0, 6.5)])
    d.tap_column(-9.24, 6.0, 11.0, "n")
    d.mos(-7.0, 6.0, "n", 5.0, 0.35, ["TOPP", "inp", "VCM"], ["calb", "CAL"], lvt=True,
          spans=[(6.0, 6.5), (8.4, 9.0), (6.0, 6.5)])
    d.vwire("met1", -7.815, 5.5, 6.1, STRIP)
    d.vwire("met1", -6.855, 5.5, 6.1, STRIP)
    d.box("met1", -7.945, 5.5, -6.725, 5.8)
    labels.append(("met1", -7.3, 5.65, "TOPP", "TOPN"))
    d.via1(-6.205, 8.7)
    d.hwire("met2", -8.455, -4.7, 8.7, 0.2)
    d.via2(-4.7, 8.7)
    d.vwire("met3", -4.7, 8.7, 12.6, 0.3)
    d.vwire("met1", -5.565, 0.85, 6.1, STRIP)
    d.stack(-5.565, 1.0, "met4")
    d.via1(-8.135, 11.37)
    d.via1(-5.885, 11.37)
    d.hwire("met2", -8.135, -5.885, 11.37, 0.2)
    d.via2(-7.3, 11.37)
    d.up3(-7.3, 11.37)
    d.vwire("met1", -6.535, 11.37, 12.1, STRIP)
    d.stack(-6.535, 12.1, "met4")
    d.stack(-9.07, 10.8, "met3")
    d.vwire("met3", -9.07, 10.8, D1.ntap - 0.5, 0.3)
    d.hwire("met3", -9.9, -9.07, D1.ntap - 0.5, 0.3)
    d.vwire("met3", -9.9, D1.ntap - 0.5, D1.ntap + 0.17, 0.3)
    d.stack(-9.9, D1.ntap + 0.17, "met3")

    # KICKBACK CAPACITOR
    # The bottom plate is reached on met2 because other met3 must keep 1.2 um from it.
    left = -10.2 - NEUTRAL_SIDE
    d.mim(left, 9.4 - NEUTRAL_SIDE, NEUTRAL_SIDE, NEUTRAL_SIDE)
    d.box("met3", left - 0.7, 7.8, -10.0, 9.6)
    d.hwire("met4", -10.9, -8.455, 8.7, 0.4)
    d.stack(-8.455, 8.7, "met4", side=1)
    d.via2(left - 0.4, 8.7)
    d.hwire("met2", -15.015, left - 0.4, 8.7, 0.2)
    d.via2(-15.015, 8.7)

    # INPUT PAIR TRUNKS
    d.vwire("met3", -2.2, 10.4, 19.36, 0.3)

    # LATCH NMOS
    # The cascode has dp on both outer strips, so that yp keeps its trunk via in the middle.
    d.mos(-2.795, TRIM_Y, "n", 0.6, 0.15, ["dp", "yp", "dp"], ["VDD", "VDD"], contact_y=20.17)
    d.box("met1", -2.78, DP_Y - 0.15, -2.52, TRIM_Y + 0.1)
    d.via1(-2.65, DP_Y)
    d.mos(-1.30, TRIM_Y, "n", 0.5, 0.35, ["dp", "xp"], ["xn"], lvt=True, contact_y=20.17)
    d.via1(-2.2, 19.36)
    d.via2(-2.2, 19.36)
    d.box("met1", -1.76, 19.3, -1.155, 19.62)

    # LATCH PMOS AND RESET
    d.mos(-1.30, 20.54, "p", 0.7, 0.35, ["VDD", "xp"], ["xn"], lvt=True, gate_side=["bottom"],
          contact_y=20.17)
    d.mos(-1.54, 21.9, "p", 0.42, 0.15, ["dp", "VDD", "xp"], ["CLKC", "CLKC"], contact_y=22.69)
    d.box("met1", -0.50, 19.45, -0.36, 21.0)
    d.box("met1", -0.645, 21.1, -0.385, 22.0)
    d.tap_column(-2.2, 20.54, 22.32, "n")
    d.vwire("met1", -2.03, 20.1, 20.6, 0.29)
    d.box("met1", -2.175, 21.4, -0.825, 21.7)
    d.vwire("met1", -0.955, 21.4, 22.0, STRIP)
    d.box("met1", -2.73, 22.05, -1.9, 22.35)
    d.stack(-2.6, 22.2, "met3")
    d.vwire("met3", -2.6, 22.2, D2.ntap + 0.17, 0.3)
    d.stack(-2.6, D2.ntap + 0.17, "met3")
    d.box("met1", -1.285, 21.1, -1.025, 21.7)
    d.vwire("met2", -1.395, DP_Y, 22.11, 0.2)
    d.via1(-1.395, 19.46)
    d.via1(-1.395, 22.11)
    d.via1(-0.955, 22.69)
    d.hwire("met2", CLKC_TRUNK, -0.955, 22.69, 0.2)
    d.via2(CLKC_TRUNK, 22.69)

    # TRIM ARRAY AND ITS CONTROL
    # One poly bar joins every unit gate and is contacted once, next to the largest bit.
    right = INNER
    for bit in reversed(range(len(TRIM_BITS))):
        fingers, width = TRIM_BITS[bit]
        length = 0.28 + 0.9 * fingers
        left = right - length
        pins = d.mos(left, TRIM_Y, "n", width, 0.6, ["ctp%d" % bit] * (fingers + 1), ["dp"] * fingers,
                     lvt=True, gate_side=["bottom"] * fingers, contact_y=TRIM_BAR, contacts=False,
                     spans=[(TRIM_Y, TRIM_Y + 0.42)] * (fingers + 1))
        for net, x, y1, y2 in pins["strips"]:
            d.vwire("met1", x, TRIM_TRACK, y1 + 0.1, STRIP)
            d.via1(x, TRIM_TRACK)
        strips = [x for _, x, _, _ in pins["strips"]]
        d.hwire("met2", strips[0], strips[-1], TRIM_TRACK, 0.2)
        centre = (left + right) / 2
        cell = inverter(d, centre - 0.55, D1, 0.64, 0.42)
        d.via1(*cell["out_p"])
        d.vwire("met2", cell["out_p"][0], cell["out_p"][1], TRIM_TRACK, 0.2)
        d.via1(*cell["in"])
        d.vwire("met2", cell["in"][0], D1.base - 0.45, cell["in"][1], 0.2)
        d.box("met2", cell["in"][0] - 0.13, D1.base - 0.45, cell["in"][0] + 0.13, D1.base - 0.29)
        labels.append(("met2", cell["in"][0], D1.base - 0.37, "TRIMP%d" % bit, "TRIMN%d" % bit))
        outer = left
        right = left - 0.3
    d.box("poly", outer + DIFF_END, TRIM_BAR - 0.125, INNER + 0.3, TRIM_BAR + 0.125)
    d.poly_contact(INNER + 0.35, TRIM_BAR)
    d.via1(INNER + 0.35, TRIM_BAR)
    d.box("met2", INNER + 0.25, DP_Y - 0.1, INNER + 0.45, TRIM_BAR)
    d.hwire("met2", INNER + 0.25, -1.395, DP_Y, 0.2)
    D1.rails(d, RAIL_END, -3.7)
    d.hwire("met1", -3.8, -3.0, D1.base + 0.17, 0.29)

    # OUTPUT BUFFERS
    # The first buffer sits straight above the latch output, so that xp rises on one via stack.
    first = inverter(d, -0.88, D2, 0.42, 0.64, flip=True)
    second = inverter(d, -2.0, D2, 0.42, 0.64, flip=True)
    d.box("met1", second["in"][0], D2.cy - 0.145, first["edge"] + 0.14, D2.cy + 0.145)
    d.via1(*first["in"])
    d.via2(*first["in"])
    d.stack(-0.515, 22.11, "met3")
    d.vwire("met3", -0.515, 22.11, D2.cy, 0.3)
    latch = nand3(d, LATCH_X, D2, False)
    d.via1(*second["out_n"])
    d.hwire("met2", latch["a"][0], second["out_n"][0], second["out_n"][1], 0.2)
    d.vwire("met2", latch["a"][0], second["out_n"][1], latch["a"][1], 0.2)
    d.via1(*latch["a"])
    d.via1(*latch["b"])

    # SUPPLY TRUNKS
    for y in (D1.base + 0.17, D2.base + 0.17):
        d.stack(VSS_TRUNK, y, "met3")
    d.vwire("met3", VSS_TRUNK, D1.base + 0.17, D2.base + 0.17, 0.3)
    for y in (D1.ntap + 0.17, D2.ntap + 0.17):
        d.stack(VDD_TRUNK, y, "met3")
    d.vwire("met3", VDD_TRUNK, D1.ntap + 0.17, D2.ntap + 0.17, 0.3)


def draw_centre(d):
    # TAIL
    d.tap(-3.28, 3.28, PAIR_LOW - 3.0, "p")
    d.mos(-1.04, 4.3, "n", PLACED_TAIL_W, 0.15, ["tail", "VSS", "tail", "VSS", "tail"], ["CLKC"] * 4,
          gate_side=["bottom"] * 4)
    for x in (-0.45, 0.45):
        d.vwire("met1", x, PAIR_LOW - 2.83, 4.4, STRIP)
    for x in (-0.895, 0.0, 0.895):
        d.box("met1", x - 0.13, 5.2, x + 0.13, 5.85)
    d.box("met1", -1.025, 5.55, 1.025, 5.85)
    d.via1(0.0, 3.93)
    d.hwire("met2", CLKC_TRUNK, -CLKC_TRUNK, 3.93, 0.2)
    d.label("met3", CLKC_TRUNK, 5.0, "CLKC")

    # INPUT PAIR
    # Common centroid: A B B A over B A A B, each row between dummies tied to VSS.
    row1 = d.mos(-1.44, PAIR_LOW, "n", PLACED_PAIR_W, 0.35, ["yp", "tail", "yn", "tail", "yp"],
                 ["inp", "inn", "inn", "inp"], lvt=True, contact_y=GAP_LOW, shift={1: -0.25},
                 spans=[(10.1, 10.7), (6.0, 7.3), (10.6, 11.2), (6.0, 7.3), (10.1, 10.7)])
    row2 = d.mos(-1.44, PAIR_HIGH, "n", PLACED_PAIR_W, 0.35, ["yn", "tail", "yp", "tail", "yn"],
                 ["inn", "inp", "inp", "inn"], lvt=True, gate_side=["bottom"] * 4, contact_y=GAP_HIGH,
                 shift={1: 0.25},
                 spans=[(16.2, 16.8), (14.2, 14.8), (17.2, 17.8), (14.2, 14.8), (16.2, 16.8)])
    for x in (-0.65, 0.65):
        d.box("met1", x - 0.13, 5.55, x + 0.13, PAIR_LOW + 0.1)
    for sign in (-1, 1):
        for low, level in ((PAIR_LOW, GAP_LOW), (PAIR_HIGH, GAP_HIGH)):
            left = -2.64 if sign < 0 else 1.71
            d.mos(left, low, "n", PLACED_PAIR_W, 0.35, ["VSS", "VSS"], ["VSS"], lvt=True,
                  gate_side=["top" if level == GAP_LOW else "bottom"], contact_y=level)
            tap_x = sign * 3.11
            gate_x = left + 0.465
            d.box("met1", min(tap_x, gate_x), level - 0.145, max(tap_x, gate_x), level + 0.145)
            bar = low if level == GAP_LOW else low + PLACED_PAIR_W - 0.3
            d.box("met1", min(tap_x, left + 0.015), bar, max(tap_x, left + 0.915), bar + 0.3)

    # Gate wiring between the rows
    d.vwire("met1", -0.25, GAP_LOW, GAP_HIGH, STRIP)
    d.vwire("met1", 0.25, GAP_LOW, GAP_HIGH, STRIP)
    for x in (-0.975, 0.975, 0.25):
        d.via1(x, GAP_LOW)
    for x in (-0.975, 0.975, -0.25):
        d.via1(x, GAP_HIGH)
    d.hwire("met2", -4.7, 0.975, GAP_LOW, 0.2)
    d.hwire("met2", -0.975, 4.7, GAP_HIGH, 0.2)
    d.via2(-4.7, GAP_LOW)
    d.via2(4.7, GAP_HIGH)

    # Drains and sources
    for x in (-1.295, 1.295):
        d.via1(x, 10.4)
        d.via1(x, 16.5)
    d.via1(0.0, 10.9)
    d.via1(0.0, 17.5)
    d.hwire("met2", -2.2, 1.295, 10.4, 0.2)
    d.hwire("met2", 0.0, 2.2, 10.9, 0.2)
    d.hwire("met2", -1.295, 2.2, 16.5, 0.2)
    d.hwire("met2", -2.2, 0.0, 17.5, 0.2)
    d.via2(-2.2, 10.4)
    d.via2(-2.2, 17.5)
    d.via2(2.2, 10.9)
    d.via2(2.2, 16.5)
    for x in (-0.65, 0.65):
        d.stack(x, 7.0, "met3")
        d.stack(x, 14.5, "met3")
        d.vwire("met3", x, 7.0, 14.5, 0.3)

    # LATCH CROSSINGS
    d.via1(-0.515, 19.45)
    d.hwire("met2", -0.515, 0.835, 19.45, 0.2)
    d.vwire("met2", 0.835, 19.45, 20.17, 0.2)
    d.via1(0.835, 20.17)
    d.via1(0.515, 20.9)
    d.hwire("met2", -0.835, 0.515, 20.9, 0.2)
    d.vwire("met2", -0.835, 20.17, 20.9, 0.2)
    d.via1(-0.835, 20.17)

    # GLOBAL CONTROLS ON MET4
    d.hwire("met4", -5.565, 5.565, 1.0, 0.3)
    d.label("met4", 0.0, 1.0, "VCM")
    d.hwire("met4", -17.8, 7.3, 11.37, 0.3)
    d.hwire("met4", -16.815, 6.535, 12.1, 0.3)
    d.hwire("met4", -15.015, 15.015, 2.2, 0.3)

    # OUTPUT LATCH
    vss, vdd = D2.rails(d, RAIL_END, -RAIL_END)
    d.label("met1", 0.0, vss, "VSS")
    d.label("met1", 0.0, vdd, "VDD")
    for sign in (-1, 1):
        d.hwire("met1", sign * -RAIL_END, sign * -(VDD_TRUNK - 0.2), vdd, 0.29)
    out, cross = -(LATCH_X + 0.145), -(LATCH_X + 0.29 + 0.15 + NAND_GAP + 0.075)
    tie = LATCH_X + 0.29 + 2 * (0.15 + NAND_GAP) + 0.15 + 0.145
    d.box("met1", tie - 0.13, D2.cy - 0.16, tie + 0.13, D2.pbot + 0.1)
    # CMPP crosses on met4 and CMPN on met3
    d.stack(-out, D2.pbot + 0.32, "met3")
    d.vwire("met3", -out, D2.pbot + 0.32, CMPP_Y, 0.3)
    d.via3(-out, CMPP_Y)
    d.hwire("met4", -out, cross, CMPP_Y, 0.3)
    d.via3(cross, CMPP_Y)
    d.vwire("met3", cross, D2.cy2, CMPP_Y, 0.3)
    d.via2(cross, D2.cy2)
    d.label("met4", 0.0, CMPP_Y, "CMPP")
    d.via2(out, D2.pbot + 0.32)
    d.vwire("met3", out, D2.pbot + 0.32, CMPN_Y, 0.3)
    d.hwire("met3", -cross, out, CMPN_Y, 0.3)
    d.vwire("met3", -cross, D2.cy2, CMPN_Y, 0.3)
    d.via2(-cross, D2.cy2)
    d.label("met3", 0.0, CMPN_Y, "CMPN")

    # CONTROL INVERTERS
    calb = inverter(d, -17.4, D2, 0.42, 0.42)
    late2 = inverter(d, -15.6, D2, 0.42, 0.42)
    late1 = inverter(d, -14.2, D2, 0.42, 0.42)
    clear = inverter(d, 2.35, D2, 0.42, 0.42)
    d.stack(*late1["in"], "met3")
    d.vwire("met3", late1["in"][0], 24.5, late1["in"][1], 0.3)
    d.via3(late1["in"][0], 24.5)
    d.hwire("met4", late1["in"][0], -CLKC_TRUNK, 24.5, 0.3)
    d.via1(*late1["out_n"])
    d.hwire("met2", late2["in"][0], late1["out_n"][0], late1["out_n"][1], 0.2)
    d.vwire("met2", late2["in"][0], late1["out_n"][1], late2["in"][1], 0.2)
    d.via1(*late2["in"])
    # clk_late runs to both kickback capacitors
    d.stack(*late2["out_p"], "met3")
    d.vwire("met3", late2["out_p"][0], 2.2, late2["out_p"][1], 0.3)
    d.via3(-15.015, 2.2)
    d.via3(15.015, 2.2)
    d.vwire("met3", 15.015, 2.2, 8.7, 0.3)
    d.via2(15.015, 8.7)
    d.hwire("met2", 10.6 + NEUTRAL_SIDE, 15.015, 8.7, 0.2)
    d.vwire("met3", -15.015, 2.2, 8.7, 0.3)
    # CAL and its complement
    d.via1(*calb["in"])
    d.hwire("met2", -17.8, calb["in"][0], calb["in"][1], 0.2)
    d.stack(-17.8, calb["in"][1], "met3")
    d.vwire("met3", -17.8, 11.37, calb["in"][1], 0.3)
    d.via3(-17.8, 11.37)
    d.via2(-17.8, 11.37)
    d.label("met2", calb["in"][0], calb["in"][1], "CAL")
    d.stack(*calb["out_p"], "met3")
    d.vwire("met3", calb["out_p"][0], 12.1, calb["out_p"][1], 0.3)
    d.via3(calb["out_p"][0], 12.1)
    d.via2(calb["out_p"][0], 12.1)
    # Clear
    d.via1(*clear["in"])
    d.label("met2", clear["in"][0], clear["in"][1], "CLR")
    d.box("met1", clear["edge"] - 0.14, D2.cy - 0.145, -(LATCH_X + 0.29 + 2 * (0.15 + NAND_GAP) + 0.075),
          D2.cy + 0.145)


def render(gds, png):
    """Writes a picture of the drawn layout (run under klayout -zz)."""
    import pya
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1600, 720)


def main(path):
    d = Drawing("sar_comp")
    labels = []
    draw_half(d, labels)
    d.mirror()
    for layer, x, y, left, right in labels:
        d.label(layer, x, y, left)
        d.label(layer, -x, y, right)
    draw_centre(d)
    d.write(path)


if __name__ == "__main__":
    # klayout -zz -rd gds=... -rd png=... passes its variables as globals
    if "png" in globals():
        render(globals()["gds"], globals()["png"])
    else:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/sar_comp.gds")
