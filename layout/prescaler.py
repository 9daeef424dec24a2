"""Layout of the CML 4/5 prescaler: build/layout/prescaler.gds from the kit's PCells."""
import os
import sys
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# LAYERS
ACTIV, GATPOLY, CONT = (1, 0), (5, 0), (6, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
PIN = {1: (8, 2), 2: (10, 2), 3: (30, 2), 6: (126, 2)}
TEXT = {1: (8, 25), 2: (10, 25), 3: (30, 25), 6: (126, 25)}

# DEVICE GRID OF THE KIT'S MOS PCELLS
PITCH = 0.51               # finger pitch
STRIPE = 0.15              # first source/drain stripe centre from the active edge
EDGE = 0.30                # active width beyond ng pitches

# FLOORPLAN
# Six latches in one row, FF1 master to FF3 slave, so the clock buses run
# straight under every clocked tail with the same tap on each. Each tile has
# its track tail on the left and its hold tail on the right, the pairs above
# their own tail and the loads above the middle. Latch outputs cross on Metal3
# tracks above the loads, inputs come down on Metal2 beside their devices.
TILE = 31.0
TRACK_TAIL_X, HOLD_TAIL_X = 1.2, 16.34
PAIR_Y = 2.0               # pair active bottom; tails sit at 0
LOAD_Y = 7.6               # load resistor body bottom
VSS_RAIL = (-1.5, -0.9)
VDD_RAIL = (11.3, 12.3)
CKP_BUS, CKN_BUS = -2.0, -3.6  # 1.3 um apart, to keep their coupling low
P_LINE, N_LINE = 5.75, 6.55  # each latch's own output lines
TRACK_Y0, TRACK_PITCH = 7.2, 0.6
TRACKS = {"m1p": 0, "m2p": 0, "m3p": 0, "m1n": 1, "m2n": 1, "m3n": 1, "outp": 2, "outn": 3,
          "q2p": 4, "q2n": 5, "q3p": 6, "vref": 8, "mcb": 10}
# vref runs between two vdd lines on tracks 7 and 9. Bare, it took about 20 fF
# from q3p and 20 fF from mcb, and a late mc lifted it far enough to slow FF1's
# NOR by 44 ps at ff.
SHIELD_TRACKS = (7, 9)
SHIELD_STITCH = 11.8       # via1 to the vdd rail below
LEFT, RIGHT = -18.0, 6 * TILE + 0.5

# LATCHES: track inputs (gate net, drain side), outputs, clocks of the track and hold tails
LATCHES = [
    ([("q2p", "p"), ("q3p", "p"), ("vref", "n")], ("m1p", "m1n"), ("ckn", "ckp")),  # FF1 master, NOR
    ([("m1p", "n"), ("m1n", "p")], ("outp", "outn"), ("ckp", "ckn")),               # FF1 slave
    ([("outp", "n"), ("outn", "p")], ("m2p", "m2n"), ("ckn", "ckp")),               # FF2 master
    ([("m2p", "n"), ("m2n", "p")], ("q2p", "q2n"), ("ckp", "ckn")),                 # FF2 slave
    ([("q2n", "p"), ("mcb", "p"), ("vref", "n")], ("m3p", "m3n"), ("ckn", "ckp")),  # FF3 master, AND
    ([("m3p", "n"), ("m3n", "p")], ("q3p", "q3n"), ("ckp", "ckn")),                 # FF3 slave
]
USED_ELSEWHERE = {"m1p", "m1n", "outp", "outn", "m2p", "m2n", "q2p", "q2n", "m3p", "m3n", "q3p"}


class Drawing:
    def __init__(self):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("prescaler")
        self.layers = {}
        self.track_points = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, half):
        self.box(spec, x - half, y - half, x + half, y + half)

    def via(self, level, x, y, vertical=True):
        """One cut between Metal level and level+1, with end caps along the wire."""
        self.square(VIA[level], x, y, 0.095)
        for metal in (level, level + 1):
            long, short = 0.145, 0.105
            if vertical:
                self.box(METAL[metal], x - short, y - long, x + short, y + long)
            else:
                self.box(METAL[metal], x - long, y - short, x + long, y + short)

    def stack(self, x, y, low, high):
        for level in range(low, high):
            self.via(level, x, y)
        for metal in range(low + 1, high):
            self.square(METAL[metal], x, y, 0.2)  # area rule on the middle pads

    def wire(self, metal, x1, y1, x2, y2, width=0.3):
        if x1 == x2:
            self.box(METAL[metal], x1 - width / 2, y1, x2 + width / 2, y2)
        else:
            self.box(METAL[metal], x1, y1 - width / 2, x2, y2 + width / 2)

    def label(self, metal, name, x1, y1, x2, y2):
        self.box(PIN[metal], x1, y1, x2, y2)
        for spec in (PIN[metal], TEXT[metal]):
            text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
            self.top.shapes(self.layer(spec)).insert(text)

    def pcell(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"layout: no PCell {name}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))

    def track(self, net, x):
        """Metal2 from a point below up to the net's Metal3 track."""
        self.track_points.setdefault(net, []).append(x)
        return TRACK_Y0 + TRACK_PITCH * TRACKS[net]

    def draw_tracks(self):
        for net, points in self.track_points.items():
            y = TRACK_Y0 + TRACK_PITCH * TRACKS[net]
            self.wire(3, min(points) - 0.15, y, max(points) + 0.15, y)

    def draw_shields(self):
        """vdd lines either side of vref, stitched to the vdd rail clear of the risers that cross them."""
        shielded = self.track_points["vref"] + self.track_points["mcb"]
        left, right = min(shielded) - 0.6, max(shielded) + 0.6
        low, high = (TRACK_Y0 + TRACK_PITCH * k for k in SHIELD_TRACKS)
        for y in (low, high):
            self.wire(3, left, y, right, y)
        x = left + 0.3
        while x <= right - 0.3:
            if all(abs(x - riser) > 0.8 for riser in shielded):
                self.via(1, x, SHIELD_STITCH)
                self.wire(2, x, low - 0.145, x, high + 0.145)
                self.via(2, x, low)
                self.via(2, x, high)
                x += 8.0
            else:
                x += 0.5


class Mos:
    """A kit MOS PCell with its gates joined by a poly bar below the active."""

    def __init__(self, drawing, kind, w, ng, x, y, l=0.13):
        self.drawing, self.ng, self.x, self.y = drawing, ng, x, y
        self.finger = round(w / ng, 3)
        self.x1 = x + PITCH * ng + EDGE
        self.y1 = y + self.finger
        drawing.pcell(kind, {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng, "m": 1}, x, y)

    def stripe(self, k):
        return self.x + STRIPE + PITCH * k

    def sources(self, y_to):
        for k in range(0, self.ng + 1, 2):
            self.drawing.box(METAL[1], self.stripe(k) - 0.08, y_to, self.stripe(k) + 0.08, self.y)

    def drains(self, bar_bottom, bar_top):
        """Drain stripes up to a Metal1 bar; returns the bar's middle."""
        stripes = [self.stripe(k) for k in range(1, self.ng + 1, 2)]
        for x in stripes:
            self.drawing.box(METAL[1], x - 0.08, self.y1, x + 0.08, bar_bottom)
        self.drawing.box(METAL[1], stripes[0] - 0.105, bar_bottom, stripes[-1] + 0.105, bar_top)
        return (stripes[0] + stripes[-1]) / 2

    def gate(self, ends, via=True):
        """Poly bar under the fingers, contacted at the named ends; returns each end's via point."""
        left = self.x - 0.62 if "left" in ends else self.x + 0.34
        right = self.x1 + 0.62 if "right" in ends else self.x1 - 0.34
        d = self.drawing
        d.box(GATPOLY, left, self.y - 0.40, right, self.y - 0.10)
        points = []
        for end in ends:
            inner = self.x - 0.39 if end == "left" else self.x1 + 0.39
            sign = -1 if end == "left" else 1
            d.box(CONT, inner, self.y - 0.33, inner + sign * 0.16, self.y - 0.17)
            d.box(METAL[1], self.x - 1.05 if end == "left" else self.x1 + 0.34, self.y - 0.45,
                  self.x - 0.34 if end == "left" else self.x1 + 1.05, self.y - 0.05)
            x = self.x - 0.90 if end == "left" else self.x1 + 0.90
            if via:
                d.via(1, x, self.y - 0.25)
            points.append(x)
        return points


def pair_device(d, width, fingers, x, drain_line, gate_end):
    """A device of a latch's pair, sources on the tail's bar and drain up to its output line."""
    device = Mos(d, "nmos", width, fingers, x, PAIR_Y)
    device.sources(1.25)
    drain = device.drains(PAIR_Y + 2.85, PAIR_Y + 3.25)
    d.via(1, drain, PAIR_Y + 3.05)
    d.wire(2, drain, PAIR_Y + 2.905, drain, drain_line + 0.145)
    d.via(2, drain, drain_line)
    return device.gate((gate_end,))[0]


def latch(d, index, inputs, outputs, clocks):
    x0 = index * TILE
    p_out, n_out = outputs
    line = {"p": P_LINE, "n": N_LINE}
    line_net = {"p": p_out, "n": n_out}

    # OWN OUTPUT LINES
    d.wire(3, x0 + 0.2, P_LINE, x0 + TILE - 0.2, P_LINE)
    d.wire(3, x0 + 0.2, N_LINE, x0 + TILE - 0.2, N_LINE)

    # CLOCKED TAILS
    for tail_x, clock in ((TRACK_TAIL_X, clocks[0]), (HOLD_TAIL_X, clocks[1])):
        tail = Mos(d, "nmos", 12, 24, x0 + tail_x, 0.0)
        tail.sources(VSS_RAIL[1])
        tail.drains(0.85, 1.25)
        d.box(METAL[1], tail.x + 0.07, 0.85, tail.x1 - 0.07, 1.25)
        bus = CKP_BUS if clock == "ckp" else CKN_BUS
        for x in tail.gate(("left", "right")):
            d.wire(2, x, bus - 0.145, x, -0.105)
            d.via(2, x, bus)

    # TRACK DEVICES ABOVE THE TRACK TAIL
    centre = x0 + TRACK_TAIL_X + 6.27
    if len(inputs) == 2:
        places = [(centre - 2.32, "left"), (centre + 1.0, "right")]
    else:
        places = [(centre - 5.32, "left"), (centre - 2.32, "left"), (centre + 1.0, "right")]
    for (net, side), (x, end) in zip(inputs, places):
        gate_x = pair_device(d, 5, 2, x, line[side], end)
        y = d.track(net, gate_x)
        d.wire(2, gate_x, PAIR_Y - 0.395, gate_x, y + 0.145)
        d.via(2, gate_x, y)

    # HOLD PAIR ABOVE THE HOLD TAIL, CROSS-COUPLED
    centre = x0 + HOLD_TAIL_X + 6.27
    for x, end, gate_side, drain_side in ((centre - 3.34, "left", "p", "n"), (centre + 1.0, "right", "n", "p")):
        gate_x = pair_device(d, 10, 4, x, line[drain_side], end)
        d.wire(2, gate_x, PAIR_Y - 0.395, gate_x, line[gate_side] + 0.145)
        d.via(2, gate_x, line[gate_side])

    # LOADS, SYMMETRIC ABOUT THE TILE'S MIDDLE
    for x, side in ((x0 + 13.5, "p"), (x0 + 16.5, "n")):
        d.pcell("rppd", {"w": "1u", "l": "3.5u", "b": 0}, x, LOAD_Y)
        d.via(1, x + 0.5, LOAD_Y - 0.28)
        d.wire(2, x + 0.5, line[side] - 0.145, x + 0.5, LOAD_Y - 0.135)
        d.via(2, x + 0.5, line[side])

    # OUTPUTS TO THE TRACKS
    for x, side in ((x0 + 12.0, "p"), (x0 + 12.8, "n")):
        net = line_net[side]
        if net in USED_ELSEWHERE:
            y = d.track(net, x)
            d.via(2, x, line[side])
            d.wire(2, x, line[side] - 0.145, x, y + 0.145)
            d.via(2, x, y)


def bias(d):
    # REFERENCE DIODE: FOUR IN SERIES, GATES ON ONE METAL2 COLUMN (ib)
    x = -6.0
    for level in range(4):
        device = Mos(d, "nmos", 2.5, 5, x, 2.0 * level)
        device.sources(VSS_RAIL[1] if level == 0 else 2.0 * level - 0.75)
        device.drains(2.0 * level + 0.85, 2.0 * level + 1.25)
        d.box(METAL[1], device.x + 0.07, 2.0 * level + 0.85, device.x1 - 0.07, 2.0 * level + 1.25)
        device.gate(("left",))
    d.box(METAL[1], x - 1.05, 6.85, x + 0.7, 7.25)
    d.via(1, x - 0.90, 7.05)
    d.wire(2, x - 0.90, -25.78 - 0.145, x - 0.90, 7.195)
    d.label(2, "ib", x - 1.05, 3.0, x - 0.75, 3.5)

    # VREF MIRROR, GATE PAD RUN INTO THE DIODE'S
    mirror = Mos(d, "nmos", 1, 2, -12.0, 0.0)
    mirror.sources(VSS_RAIL[1])
    vref_x = mirror.drains(0.85, 1.25)
    mirror.gate(("right",), via=False)
    d.box(METAL[1], mirror.x1 + 0.34, -0.45, x - 0.34, -0.05)
    d.via(1, vref_x, 1.05)
    d.wire(2, vref_x, -24.5 - 0.145, vref_x, d.track("vref", vref_x) + 0.145)
    d.via(2, vref_x, TRACK_Y0 + TRACK_PITCH * TRACKS["vref"])
    d.via(2, vref_x, -24.5)

    # VREF LOAD, TURNED ALONG THE ROW
    d.pcell("rppd", {"w": "0.5u", "l": "15u", "b": 0}, -2.0, 9.3, rotation=1)
    d.box(METAL[1], -17.43, 9.4, -17.13, VDD_RAIL[0])
    d.via(1, -1.72, 9.55)
    d.wire(2, -1.72, 9.405, -1.72, d.track("vref", -1.72) + 0.145)
    d.via(2, -1.72, TRACK_Y0 + TRACK_PITCH * TRACKS["vref"])

    # MC INVERTER
    low = Mos(d, "nmos", 2, 2, -16.0, 0.0)
    low.sources(VSS_RAIL[1])
    low.gate(("left",))
    high = Mos(d, "pmos", 4, 2, -16.0, 6.0)
    high.gate(("left",))
    for k in (0, 2):
        d.box(METAL[1], high.stripe(k) - 0.08, high.y1, high.stripe(k) + 0.08, VDD_RAIL[0])
    drain = low.stripe(1)
    d.box(METAL[1], drain - 0.08, low.y1, drain + 0.08, high.y)
    d.via(1, drain, 3.0)
    d.wire(2, drain, 2.855, drain, d.track("mcb", drain) + 0.145)
    d.via(2, drain, TRACK_Y0 + TRACK_PITCH * TRACKS["mcb"])
    d.wire(2, -16.9, -0.395, -16.9, 5.895)
    d.label(2, "mc", -17.05, 2.0, -16.75, 2.5)
    d.pcell("ntap1", {"w": "1u", "l": "1u"}, -14.19, 6.5)
    d.box(METAL[1], -13.89, 7.4, -13.49, VDD_RAIL[0])


def coupling(d):
    # CAPACITORS BELOW THE CLOCK BUSES, BOTTOM PLATES ON THE TAIL SIDE
    d.pcell("cmim", {"w": "10u", "l": "10u"}, 2.0, -16.5)      # CB, ib
    d.pcell("cmim", {"w": "10u", "l": "10u"}, 2.0, -29.5)      # CR, vref
    d.pcell("cmim", {"w": "18u", "l": "18u"}, 16.0, -24.5)     # CCP
    d.pcell("cmim", {"w": "18u", "l": "18u"}, 38.0, -24.5)     # CCN
    d.label(6, "clkp", 24.0, -16.5, 26.0, -14.5)
    d.label(6, "clkn", 46.0, -16.5, 48.0, -14.5)

    # BOTTOM PLATES: CCP AND CCN UP TO THEIR BUSES, CB AND CR TO THE VSS RAIL
    for x, y in ((25.0, CKP_BUS), (47.0, CKN_BUS), (7.0, -1.2)):
        d.box(METAL[5], x - 1.0, -6.0, x + 1.0, -4.9)
        d.via(4, x, -5.25)
        d.wire(4, x, -5.25 - 0.145, x, y + 0.145, width=0.4)
    d.via(3, 25.0, CKP_BUS)
    d.via(3, 47.0, CKN_BUS)
    d.stack(7.0, -1.2, 1, 4)
    d.box(METAL[5], 1.4, -18.9, 12.6, -17.1)

    # TOP PLATES OF CB AND CR DOWN TO METAL3
    for y, net_x in ((-11.5, -6.9), (-24.5, -11.34)):
        d.box(METAL[6], -2.6, y - 0.82, 2.2, y + 0.82)
        d.square(TOPVIA1, -1.7, y, 0.21)
        d.square(METAL[5], -1.7, y, 0.36)
        d.stack(-1.7, y, 3, 5)
        d.wire(3, net_x - 0.145, y, -1.555, y)
    d.via(2, -6.9, -11.5)

    # BIAS RESISTORS TO ib
    for x, bus in ((35.0, CKP_BUS), (36.5, CKN_BUS)):
        d.pcell("rppd", {"w": "0.5u", "l": "20u", "b": 0}, x, -25.5)
        d.via(1, x + 0.25, -5.22)
        d.wire(2, x + 0.25, -5.365, x + 0.25, bus + 0.145)
        d.via(2, x + 0.25, bus)
    d.box(METAL[1], 35.02, -25.93, 36.98, -25.63)
    d.stack(36.0, -25.78, 1, 3)
    d.via(2, -6.9, -25.78)
    d.wire(3, -7.045, -25.78, 36.145, -25.78)


def rails(d):
    d.box(METAL[1], LEFT, VSS_RAIL[0], RIGHT, VSS_RAIL[1])
    d.box(METAL[1], LEFT, VDD_RAIL[0], RIGHT, VDD_RAIL[1])
    d.label(1, "vss", LEFT, VSS_RAIL[0], LEFT + 1.0, VSS_RAIL[1])
    d.label(1, "vdd", LEFT, VDD_RAIL[0], LEFT + 1.0, VDD_RAIL[1])
    d.wire(3, 0.0, CKP_BUS, RIGHT - 0.5, CKP_BUS)
    d.wire(3, 0.0, CKN_BUS, RIGHT - 0.5, CKN_BUS)

    # SUBSTRATE TIES UNDER THE VSS RAIL
    x = LEFT + 0.5
    while x < RIGHT - 1.0:
        d.pcell("ptap1", {"w": "0.78u", "l": "0.78u"}, x, -1.59)
        x += 5.0


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/prescaler.gds"
    d = Drawing()
    rails(d)
    for index, (inputs, outputs, clocks) in enumerate(LATCHES):
        latch(d, index, inputs, outputs, clocks)
    bias(d)
    coupling(d)
    d.draw_tracks()
    d.draw_shields()
    outp = TRACK_Y0 + TRACK_PITCH * TRACKS["outp"]
    outn = TRACK_Y0 + TRACK_PITCH * TRACKS["outn"]
    d.label(3, "outp", TILE + 12.0 + 1.0, outp - 0.15, TILE + 12.0 + 1.5, outp + 0.15)
    d.label(3, "outn", TILE + 12.8 + 1.0, outn - 0.15, TILE + 12.8 + 1.5, outn + 0.15)
    out.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(out))
    print(f"layout: wrote {out}")


if __name__ == "__main__":
    main()
