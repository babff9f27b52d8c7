import math
import os

import pya

# DEVICE SIZES, as in circuits/*.spice (um)
BUFFER = {
    "bias_res": (1.0, 6.0),             # w, l
    "bias": (6.0, 0.5, 1),              # w, l, fingers
    "tail1": (126.0, 0.5, 21),
    "tail2": (294.0, 0.5, 49),
    "pair1": (130.0, 0.13, 13),
    "pair2": (70.0, 0.13, 7),
    "load1": (2.7, 1.0),
    "load2": (4.0, 1.85),
    "feedback": (2.0, 34.0),
}
SWITCH = {
    "pair": (120.0, 0.13, 10),
    "cascode": (160.0, 0.45, 10),
    "dummy_load": (16.0, 12.3),
}
SINK = {
    "unit": (20.0, 2.0),                # one finger of the mirror
    "sink_fingers": 105,
    "ref_fingers": 2,
    "rows": 5,
    "amp_bias": (4.0, 2.0, 4),
    "amp_tail": (1.0, 2.0, 1),
    "amp_input": (12.0, 3.0, 1),
    "amp_load": (4.0, 4.0, 1),
    "start": (1.0, 2.0, 1),
    "hold_follower": (1.0, 0.45, 1),    # hv
    "hold_follower_sink": (0.5, 40.0, 1),
    "hold_flag": (4.0, 0.45, 1),        # hv
    "hold_pullup": (0.5, 40.0, 1),
    "hold": (2.0, 0.13, 1),
    "sense_res": (0.5, 192.0, 8),       # w, l, segments
    "bias_res": (0.5, 230.0, 8),
    "zero_res": (2.0, 1.28),
    "sense_cap": (26.0, 26.0),
}

# CURRENT DENSITY
# SG13G2 Process Specification, section 2.15 (11 years at 105 C): Metal1 1 mA/um (0.36 mA below
# 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA up to 0.3 um), TopMetal1 15 mA/um, Via1 to Via4 0.4 mA
# and TopVia1 1.4 mA a cut.
OUTPUT_MA = 7.2
MA_PER_UM = 2.0

OUT_DIR = "build/layout"
PICTURE_DIR = "doc"
PICTURE_PX = 900

# LAYERS
ACTIV, POLY, CONT, M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1 = (
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
    (125, 0), (126, 0))
NWELL, TGO = (31, 0), (44, 0)
METALS = [M1, M2, M3, M4, M5]
VIAS = [V1, V2, V3, V4]

CUT, CUT_SPACE = 0.19, 0.29            # the wider space of large via arrays, used everywhere
STRIP_GAP = 0.23
ELEMENT_GAP = 1.0
TRACK_GAP = 0.8
SIDE = (0.045, 0.05)                   # via enclosure in a column, side and end
PAD, PAD_PITCH = 0.55, 1.6             # Metal2 landing pads of the Metal1 to Metal3 vias
M1_STRIP = 0.21
GATE_SHIFT = 0.3
EDGE_M1 = 0.55                         # outward widening of an outer Metal1 strip, for 0.7 mA
EDGE_PADS, EDGE_PAD_PITCH = 3, 0.8
FULL_STRIP = 0.4                       # an inner strip on Metal2 and Metal3 together
BAR = 2.2                              # height of a short shared track


def snap(value):
    return round(value * 200) / 200


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layout.layer(*layer)).insert(pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1)))

    def cuts(self, layer, x0, y0, x1, y1, size=CUT, space=CUT_SPACE, enclosure=0.05):
        """An array of cuts inside the box, kept enclosure away from its edges."""
        pitch = size + space
        spans = []
        ex, ey = enclosure if isinstance(enclosure, tuple) else (enclosure, enclosure)
        for low, high in ((x0 + ex, x1 - ex), (y0 + ey, y1 - ey)):
            # on the 5 nm grid, rounded inwards
            low, high = math.ceil(low * 200 - 1e-6) / 200, math.floor(high * 200 + 1e-6) / 200
            if high - low < size - 1e-6:
                raise ValueError(f"{self.name}: no room for a cut in {x0, y0, x1, y1}")
            count = int((high - low - size) / pitch + 1e-6) + 1
            slack = high - low - ((count - 1) * pitch + size)
            start = low + math.floor(slack * 100 + 1e-6) / 200
            spans.append([start + n * pitch for n in range(count)])
        for x in spans[0]:
            for y in spans[1]:
                self.box(layer, x, y, x + size, y + size)

    def stack(self, bottom, top, x0, y0, x1, y1):
        """Metal from layer index bottom to top over one box, with every via between."""
        for level in range(bottom, top + 1):
            self.box(METALS[level], x0, y0, x1, y1)
        for level in range(bottom, top):
            self.cuts(VIAS[level], x0, y0, x1, y1)

    def pcell(self, name, x, y, **params):
        values = {key: (f"{value}u" if isinstance(value, float) else value) for key, value in params.items()}
        device = self.layout.create_cell(name, "SG13_dev", values)
        if device is None:
            raise RuntimeError(f"SG13_dev has no PCell {name}")
        self.cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(snap(x), snap(y))))
        return device

    def label(self, text, layer, x, y):
        self.cell.shapes(self.layout.layer(layer[0], 25)).insert(pya.DText(text, snap(x), snap(y)))


class Row:
    """Devices side by side, their strips carried on Metal1 to Metal3 to Metal4 tracks above and below."""

    def __init__(self, drawing, y, tap=None, well=None, shared=None, tap_left=0.0, tap_end_only=False,
                 top_tie=False):
        self.drawing = drawing
        self.y = y                      # bottom of the tracks below
        self.tap = tap                  # net of the tie strip under the row
        self.well = well                # net of the NWell around the row
        self.tap_left = tap_left        # the tie strip starts this far left of the devices
        self.tap_end_only = tap_end_only  # the tie strip is Metal1 but for its left end
        self.top_tie = top_tie          # a second Metal1 tie strip over the gate bars
        self.elements = []
        self.columns = []               # (net, x0, x1, side, y0, y1 of the device end)
        self.gates = []                 # (net, x0, x1, y)
        self.tracks = dict(shared or {})  # (net, side): [(x0, x1, y0, y1)]
        self.x = 0.0

    # Elements are placed at a device origin of 0 and moved up once the tracks below are known.
    def skip(self, space):
        self.x += space

    @staticmethod
    def mos_width(kind, l, ng):
        return 0.3 + ng * (l + 0.38)

    def mos(self, kind, w, l, ng, up, down, gate, at=None, **extra):
        if at is not None:
            self.x = at
        self.elements.append(("mos", self.x, dict(kind=kind, w=w, l=l, ng=ng, up=up, down=down, gate=gate, **extra)))
        self.x += self.mos_width(kind, l, ng) + ELEMENT_GAP + (1.0 if kind.startswith("p") else 0.0)

    def res(self, w, l, up, down, segments=1, at=None):
        if at is not None:
            self.x = at
        self.elements.append(("res", self.x, dict(w=w, l=l, up=up, down=down, segments=segments)))
        self.x += segments * w + (segments - 1) * 1.0 + 0.4 + ELEMENT_GAP

    def extent(self):
        tops, bottoms = [], []
        for kind, x, spec in self.elements:
            if kind == "mos":
                tops.append(spec["w"] / spec["ng"] + 0.62)
                bottoms.append(-0.3)
            else:
                segment = spec["l"] / spec["segments"]
                tops.append(segment + 0.43)
                bottoms.append(-0.43)
        return min(bottoms), max(tops)

    def finish(self, below, above, bars=(), ends=None):
        """below and above: [(net, current in mA)], from the devices outwards. bars: [(net, x0, x1)],
        short Metal4 tracks above the others, which the row above may share. ends: {net: (x0, x1)}
        for a track shorter than the row."""
        ends = ends or {}
        d = self.drawing
        low, high = self.extent()
        gate_top = high
        if self.top_tie:
            high += 0.4 + 1.0
        heights = {net: max(1.0, snap(ma / MA_PER_UM + 0.3)) for net, ma in below + above}
        depth = sum(heights[net] + TRACK_GAP for net, _ in below) + TRACK_GAP
        self.base = self.y + (1.0 + TRACK_GAP if self.tap else 0.0) + depth - low
        right = self.x - ELEMENT_GAP
        self.right = right

        # TRACKS
        y = self.base + low - TRACK_GAP
        for net, _ in below:
            self.tracks[(net, "below")] = [(*ends.get(net, (-0.5, right + 0.5)), y - heights[net], y)]
            y -= heights[net] + TRACK_GAP
        y = self.base + high + TRACK_GAP
        for net, _ in above:
            self.tracks[(net, "above")] = [(*ends.get(net, (-0.5, right + 0.5)), y, y + heights[net])]
            y += heights[net] + TRACK_GAP
        for key in [(net, "below") for net, _ in below] + [(net, "above") for net, _ in above]:
            for x0, x1, y0, y1 in self.tracks[key]:
                d.box(M4, x0, y0, x1, y1)
        # Bars are drawn on Metal2 and Metal3 too, so that the columns of both rows merge in them.
        for net, x0, x1 in bars:
            self.tracks.setdefault((net, "above"), []).append((x0, x1, y, y + BAR))
            for layer in (M2, M3, M4):
                d.box(layer, x0, y, x1, y + BAR)
        if bars:
            y += BAR + TRACK_GAP
        self.top = y - TRACK_GAP

        # TIE STRIP
        if self.tap:
            kind = "ntap1" if self.well else "ptap1"
            left = -self.tap_left
            d.pcell(kind, left, self.y, w=snap(right - left), l=1.0)
            end = -0.6 if self.tap_end_only else right - 0.08
            d.stack(0, 3, left + 0.08, self.y + 0.08, end, self.y + 0.92)
            self.tracks[(self.tap, "tap")] = [(left, end if self.tap_end_only else right + 0.5,
                                               self.y + 0.08, self.y + 0.92)]
        if self.top_tie:
            left = -self.tap_left
            d.pcell("ptap1", left, self.base + gate_top + 0.4, w=snap(right - left), l=1.0)
            d.box(M1, left + 0.08, self.y + 0.5, left + 0.92, self.base + gate_top + 0.9)

        for kind, x, spec in self.elements:
            if kind == "mos":
                self._mos(x, spec)
            else:
                self._res(x, spec)
        self._columns()

        if self.well:
            d.box(NWELL, -0.8, self.y - 0.3, right + 0.8, self.base + high + 0.3)
        thick = [(x, spec) for kind, x, spec in self.elements if kind == "mos" and "HV" in spec["kind"]]
        if thick:
            x0 = min(x for x, _ in thick)
            x1 = max(x + self.mos_width(spec["kind"], spec["l"], spec["ng"]) for x, spec in thick)
            d.box(TGO, x0 - 0.6, self.base - 0.8, x1 + 0.6, self.base + high + 0.3)
        return self

    def track(self, net, side, x0, x1):
        """The track segment under a column, and whether it is the tie strip."""
        keys = [((net, side), False)] + ([((net, "tap"), True)] if side == "below" and net == self.tap else [])
        for key, on_tap in keys:
            for segment in self.tracks.get(key, []):
                if segment[0] <= x0 + 1e-6 and x1 <= segment[1] + 1e-6:
                    return segment[2:], on_tap
        raise KeyError(f"{self.drawing.name}: no {side} track for {net} at {x0:g} um")

    def _mos(self, x, spec):
        d = self.drawing
        finger = spec["w"] / spec["ng"]
        device = d.pcell(spec["kind"], x, self.base, w=spec["w"], l=spec["l"], ng=spec["ng"])
        pitch = spec["l"] + 0.38
        strip = min(0.5, snap(pitch - STRIP_GAP))
        wide = min(0.6, snap(pitch - STRIP_GAP))   # upper strips, whose neighbours on Metal2 are only pads
        top = self.base + finger
        centres = [x + 0.15 + n * pitch for n in range(spec["ng"] + 1)]
        # Even strips go up unless the device is flipped, which puts the upper net on the inner strips.
        # Metal1 stays narrow inside the device to keep drain and source strips apart.
        # With edge_m1 the outer strips, which must go down, are widened outwards on Metal1 and carry
        # their current on it alone, and the inner strips use Metal2 and Metal3 side by side.
        flip = 1 if spec.get("flip") else 0
        edge = spec.get("edge_m1", False)
        for n, centre in enumerate(centres):
            up = (n + flip) % 2 == 0
            width = (min(FULL_STRIP, wide) if edge else wide) if up else strip
            left = right = M1_STRIP / 2
            style = "full" if edge and up else "plain"
            if edge and not up:
                if n not in (0, spec["ng"]):
                    raise ValueError("edge_m1 needs the lower net on the outer strips only")
                left, right = (left + EDGE_M1, right) if n == 0 else (left, right + EDGE_M1)
                style = "edge"
            d.box(M1, centre - left, self.base, centre + right, top)
            self.columns.append((spec["up"] if up else spec["down"], centre - width / 2, centre + width / 2,
                                 "above" if up else "below", self.base, top, style))

        # GATE BAR
        gates = [x + 0.34 + n * pitch for n in range(spec["ng"])]
        poly0, poly1 = gates[0], gates[-1] + spec["l"]
        if poly1 - poly0 < 0.30:
            middle = (poly0 + poly1) / 2
            poly0, poly1 = middle - 0.15, middle + 0.15
        # A gate column over an outer strip moves outwards, away from the drain column beside it.
        taps = [centre + (GATE_SHIFT if centre == centres[-1] else -GATE_SHIFT if centre == centres[0] else 0.0)
                for centre in centres[1 - flip::2]]
        metal0 = min(poly0, taps[0] - strip / 2 - 0.1)
        metal1 = max(poly1, taps[-1] + strip / 2 + 0.1)
        d.box(POLY, poly0, top + 0.18, poly1, top + 0.62)
        d.cuts(CONT, poly0, top + 0.28, poly1, top + 0.58, size=0.16, space=0.20, enclosure=0.07)
        d.box(M1, metal0, top + 0.30, metal1, top + 0.56)
        for centre in taps:
            self.gates.append((spec["gate"], centre - strip / 2, centre + strip / 2, top + 0.285))
            d.cuts(V1, centre - strip / 2, top + 0.30, centre + strip / 2, top + 0.56, enclosure=0.035)

    def _res(self, x, spec):
        d = self.drawing
        w, segments = spec["w"], spec["segments"]
        length = snap(spec["l"] / segments)
        ends = []
        for n in range(segments):
            left = x + n * (w + 1.0)
            d.pcell("rppd", left, self.base, w=w, l=length)
            ends.append(((left + 0.02, self.base - 0.43, left + w - 0.02, self.base - 0.13),
                         (left + 0.02, self.base + length + 0.13, left + w - 0.02, self.base + length + 0.43)))
        # Segments are joined in series, alternately at the top and at the bottom.
        for n in range(segments - 1):
            side = 1 if n % 2 == 0 else 0
            a, b = ends[n][side], ends[n + 1][side]
            d.box(M1, a[0], a[1], b[2], b[3])
        last_side = 1 if segments % 2 == 1 else 0
        for net, box, side in ((spec["down"], ends[0][0], "below"), (spec["up"], ends[-1][last_side], "above")):
            if side == "above" and last_side == 0:
                side = "below"
            x0, y0, x1, y1 = box
            d.cuts(V1, x0, y0, x1, y1, enclosure=0.055)
            self.columns.append((net, x0, x1, side, y0, y1, "end"))

    def _columns(self):
        # Inside a device the strips going up are carried on Metal2 and those going down on Metal3,
        # so that neighbouring drain and source strips share no layer above Metal1. Both use every
        # layer outside the device.
        d = self.drawing
        for net, x0, x1, side, y0, y1, style in self.columns:
            (t0, t1), on_tap = self.track(net, side, x0, x1)
            strip = style != "end"
            if side == "above":
                m3 = y1 if strip and style != "full" else y0
                d.box(M2, x0, y0, x1, t1)
                d.box(M3, x0, m3, x1, t1)
                d.cuts(V2, x0, m3, x1, t1, enclosure=SIDE)
                d.cuts(V3, x0, t0, x1, t1, enclosure=SIDE)
                if strip:
                    d.cuts(V1, x0, y0, x1, y1, enclosure=SIDE)
                continue
            # The tie strip carries its own vias, so a column that lands on it keeps its cuts clear of it.
            reach = t1 + 0.35 if on_tap else t0
            low = t1 - 0.1 if on_tap else t0
            if not strip:
                d.box(M2, x0, low, x1, y1)
                d.box(M3, x0, low, x1, y1)
                d.cuts(V2, x0, reach, x1, y1, enclosure=SIDE)
            else:
                # An edge strip hands its current down to Metal2 and Metal3 near the end of the device only.
                end = y1
                if style == "edge":
                    end = min(y1, y0 + EDGE_PADS * EDGE_PAD_PITCH) if self.tap_end_only else y0 + 0.3
                pitch = EDGE_PAD_PITCH if style == "edge" else PAD_PITCH
                d.box(M1, x0, y0 if self.tap_end_only else low, x1, y1)
                d.box(M2, x0, low, x1, y0)
                d.box(M3, x0, low, x1, end - 0.3)
                if not self.tap_end_only:
                    d.cuts(V1, x0, reach, x1, y0 - 0.1, enclosure=SIDE)
                d.cuts(V2, x0, reach, x1, y0 - 0.1, enclosure=SIDE)
                pad = y0
                while pad + PAD <= end - 0.3 + 1e-6:
                    d.box(M2, x0, pad, x1, pad + PAD)
                    d.cuts(V1, x0, pad, x1, pad + PAD, enclosure=SIDE)
                    d.cuts(V2, x0, pad, x1, pad + PAD, enclosure=SIDE)
                    pad += pitch
            if not on_tap:
                d.cuts(V3, x0, t0, x1, t1, enclosure=SIDE)
        for net, x0, x1, y0 in self.gates:
            (t0, t1), _ = self.track(net, "above", x0, x1)
            d.box(M2, x0, y0, x1, t1)
            d.box(M3, x0, y0, x1, t1)
            d.cuts(V2, x0, y0, x1, t1, enclosure=SIDE)
            d.cuts(V3, x0, t0, x1, t1, enclosure=SIDE)


def strap(drawing, rows, net, x0, x1, label=None):
    """A Metal5 strap across the rows, tied to every Metal4 track of its net."""
    spans = [segment for row in rows for (name, side), segments in row.tracks.items() if name == net
             for segment in segments]
    if not spans:
        raise KeyError(f"{drawing.name}: no track for {net}")
    low = min(segment[2] for segment in spans)
    high = max(segment[3] for segment in spans)
    drawing.box(M5, x0, low, x1, high)
    for left, right, y0, y1 in spans:
        if x0 < left or x1 > right:
            raise ValueError(f"{drawing.name}: the {net} strap at {x0:g} um runs past the end of a track")
        drawing.cuts(V4, x0, y0, x1, y1)
    if label:
        drawing.label(net, M5, (x0 + x1) / 2, (low + high) / 2)
    return low, high


def out_track(drawing, row):
    """OUT leaves on a TopMetal1 track over its Metal4 track."""
    x0, x1, y0, y1 = row.tracks[("OUT", "above")][0]
    drawing.stack(3, 4, x0, y0, x1, y1)
    drawing.cuts(TV1, x0, y0, x1, y1, size=0.42, space=0.84, enclosure=0.45)
    drawing.box(TM1, x0, y0, x1, y1)
    drawing.label("OUT", TM1, (x0 + x1) / 2, (y0 + y1) / 2)


def span(row, net, side):
    return row.tracks[(net, side)][0][2:]


def interleave(pattern, count):
    return [pattern[n % len(pattern)] for n in range(count)]


# CURRENT SWITCH
# Each cascode unit stands over the two switch fingers that feed it, and a short Metal4 bar
# between the rows joins them, so that nodes c and d need no long tracks.
PAIR_PITCH = 4.0
SWITCH_OFFSET = 0.92
CASCODE_OFFSET = 0.6
BAR_SPAN = (-0.2, 2.9)
TAP_LEFT = 3.0
LINE = 0.5


def current_switch(layout):
    d = Drawing(layout, "current_switch")
    w, l, ng = SWITCH["pair"]
    cascode_w, cascode_l, cascode_ng = SWITCH["cascode"]
    pairs = cascode_ng // 2
    if 2 * pairs != ng:
        raise ValueError("each cascode unit stands over two switch fingers")
    pattern = interleave("ABBA", 2 * pairs)

    switches = Row(d, 0.0, tap="VSS", tap_left=TAP_LEFT)
    bars = []
    for n, side in enumerate(pattern):
        on = side == "A"
        x = n * PAIR_PITCH
        switches.mos("nmos", 2 * w / ng, l, 2, up="c" if on else "d", down="P", gate="INP" if on else "INN",
                     at=x + SWITCH_OFFSET, flip=True, edge_m1=True)
        bars.append(("c" if on else "d", x + BAR_SPAN[0], x + BAR_SPAN[1]))
    switches.finish(below=[("P", OUTPUT_MA)], above=[("INP", 0.1), ("INN", 0.1)], bars=bars)

    shared = {(net, "below"): switches.tracks[(net, "above")] for net in ("c", "d")}
    # The cascode row's tie strips are Metal1 under the columns and over the gate bars, so that no
    # finger is more than 20 um from a tie.
    cascodes = Row(d, switches.top + TRACK_GAP, tap="VSS", shared=shared, tap_left=TAP_LEFT, tap_end_only=True,
                   top_tie=True)
    for n, side in enumerate(pattern):
        main = side == "A"
        cascodes.mos("nmosHV", cascode_w / pairs, cascode_l, 2, up="OUT" if main else "dummy",
                     down="c" if main else "d", gate="VCAS", flip=True, edge_m1=True,
                     at=n * PAIR_PITCH + CASCODE_OFFSET)
    devices_end = cascodes.x - ELEMENT_GAP + 0.5
    cascodes.skip(2.0)
    w, l = SWITCH["dummy_load"]
    cascodes.res(w, l, up="dummy", down="VDDH")
    # OUT takes the nearest track, so that its columns are short and cross no other track.
    cascodes.finish(below=[("VDDH", OUTPUT_MA)], above=[("OUT", OUTPUT_MA), ("VCAS", 0.1), ("dummy", OUTPUT_MA)],
                    ends={"OUT": (-0.5, devices_end)})

    strap(d, [switches, cascodes], "VSS", -TAP_LEFT + 0.2, -0.8, label=True)

    # The bars of each net are joined along the row on Metal5, c along the lower edge and d along the
    # upper. The lines carry only the mismatch between pairs, so they are narrow and kept apart.
    for net, half in (("c", 0), ("d", 1)):
        segments = switches.tracks[(net, "above")]
        y0 = segments[0][2] + half * (BAR - LINE)
        y1 = y0 + LINE
        d.box(M5, segments[0][0], y0, segments[-1][1], y1)
        for x0, x1, _, _ in segments:
            d.cuts(V4, x0, y0, x1, y1)

    # PORTS
    for net, row, side in (("P", switches, "below"), ("INP", switches, "above"), ("INN", switches, "above"),
                           ("VCAS", cascodes, "above"), ("VDDH", cascodes, "below")):
        y0, y1 = span(row, net, side)
        d.label(net, M4, switches.right - 1.0, (y0 + y1) / 2)
    out_track(d, cascodes)
    return d


# INPUT BUFFER
# Track and strap currents are the largest the buffer draws, at ff, 70 C and 1.32 V.
def input_buffer(layout):
    d = Drawing(layout, "input_buffer")
    mirror = Row(d, 0.0, tap="VSS")
    w, l, ng = BUFFER["tail1"]
    mirror.mos("nmos", w, l, ng, up="tail1", down="VSS", gate="nbias")
    w, l, ng = BUFFER["bias"]
    mirror.mos("nmos", w, l, ng, up="nbias", down="VSS", gate="nbias")
    w, l, ng = BUFFER["tail2"]
    mirror.mos("nmos", w, l, ng, up="tail2", down="VSS", gate="nbias")
    mirror.finish(below=[], above=[("nbias", 0.5), ("tail1", 9.0), ("tail2", 11.0)])

    # The pair row's fingers are 10 um long, so it has a second tie strip over its gate bars to keep
    # every part of them within 20 um of a tie.
    pairs = Row(d, mirror.top + 2.0, tap="VSS", tap_left=TAP_LEFT, top_tie=True)
    w, l, ng = BUFFER["pair1"]
    for side in interleave("ABBA", 2 * ng):
        left = side == "A"
        pairs.mos("nmos", w / ng, l, 1, up="xn" if left else "xp", down="tail1", gate="INP" if left else "INN")
    w, l, ng = BUFFER["pair2"]
    for side in interleave("ABBA", 2 * ng):
        left = side == "A"
        pairs.mos("nmos", w / ng, l, 1, up="OUTN" if left else "OUTP", down="tail2", gate="xp" if left else "xn")
    # Each drain track lies below the gate track of its own pair, so that gate and drain columns
    # run side by side no further than the drain track.
    pairs.finish(below=[("tail1", 9.0), ("tail2", 11.0)],
                 above=[("xp", 0.5), ("xn", 0.5), ("INP", 0.1), ("INN", 0.1), ("OUTP", 4.6), ("OUTN", 4.6)])

    loads = Row(d, pairs.top + 2.0, tap="VSS")
    w, l = BUFFER["feedback"]
    loads.res(w, l, up="OUTN", down="xp")
    w, l = BUFFER["load2"]
    loads.res(w, l, up="VDD", down="OUTP")
    w, l = BUFFER["load1"]
    loads.res(w, l, up="VDD", down="xp")
    w, l = BUFFER["bias_res"]
    loads.res(w, l, up="VDD", down="nbias")
    w, l = BUFFER["load1"]
    loads.res(w, l, up="VDD", down="xn")
    w, l = BUFFER["load2"]
    loads.res(w, l, up="VDD", down="OUTN")
    w, l = BUFFER["feedback"]
    loads.res(w, l, up="OUTP", down="xn")
    loads.skip(max(0.0, pairs.right - loads.x))
    loads.finish(below=[("xp", 9.0), ("xn", 9.0), ("OUTP", 11.0), ("OUTN", 11.0), ("nbias", 0.5)],
                 above=[("OUTN", 0.5), ("OUTP", 0.5), ("VDD", 20.5)])

    # STRAPS
    rows = [mirror, pairs, loads]
    x = 1.0
    # Quiet straps stand between the two sides of each differential pair.
    for net, ma in (("VSS", 20.5), ("xp", 9.0), ("tail1", 9.0), ("xn", 9.0), ("tail2", 11.0), ("OUTP", 11.0),
                    ("nbias", 0.5), ("OUTN", 11.0)):
        width = max(1.0, snap(ma / MA_PER_UM + 0.4))
        strap(d, rows, net, x, x + width, label=net in ("VSS", "OUTP", "OUTN"))
        x += width + 1.0

    # PORTS
    for net, row, side in (("INP", pairs, "above"), ("INN", pairs, "above"), ("VDD", loads, "above")):
        y0, y1 = span(row, net, side)
        d.label(net, M4, row.right - 1.0, (y0 + y1) / 2)
    return d


# MODULATION SINK
HOLD_X = 30.0                          # the hold devices start right of the amplifier straps


def mod_sink(layout):
    d = Drawing(layout, "mod_sink")
    w, l = SINK["unit"]
    count = SINK["rows"]
    per_row = SINK["sink_fingers"] // count
    group = per_row // 3
    if count % 2 == 0 or per_row * count != SINK["sink_fingers"] or group * 3 != per_row or SINK["ref_fingers"] != 2:
        raise ValueError("mod_sink: the array needs an odd row count, rows of three equal groups and two reference fingers")
    rows = []
    y = 0.0
    # The two reference fingers sit a third and two thirds along the middle row, so that their centroid is
    # the array's, and a dummy finger takes the same places in the other rows, so that every sink finger
    # sees the same neighbours.
    for n in range(count):
        row = Row(d, y, tap="VSS")
        middle = "IMOD_REF" if 2 * n + 1 == count else "VSS"
        row.mos("nmos", w, l, 1, up="VSS", down="VSS", gate="VSS")
        for part in range(3):
            row.mos("nmos", w * group, l, group, up="P", down="VSS", gate="gate")
            if part < 2:
                row.mos("nmos", w, l, 1, up=middle, down="VSS", gate="gate" if middle == "IMOD_REF" else "VSS")
        row.mos("nmos", w, l, 1, up="VSS", down="VSS", gate="VSS")
        above = [("gate", 0.1), ("VSS", 0.1)] + ([("IMOD_REF", 0.1)] if middle == "IMOD_REF" else []) + [("P", OUTPUT_MA / count)]
        row.finish(below=[], above=above)
        rows.append(row)
        y = row.top + 1.5
    array = rows[:]

    # AMPLIFIER
    # The amplifier rows are as wide as the array, or as the hold devices where those reach further.
    array_right = array[0].right
    nrow = Row(d, y, tap="VSS")
    w, l, ng = SINK["amp_load"]
    nrow.mos("nmos", w, l, ng, up="n1", down="VSS", gate="n1")
    nrow.mos("nmos", w, l, ng, up="vo", down="VSS", gate="n1")
    w, l, ng = SINK["start"]
    nrow.mos("nmos", w, l, ng, up="IMOD_REF", down="gate", gate="IMOD_REF")

    # HOLD WITHOUT VCAS
    # The two hv devices stand side by side, because the thick oxide marker spans every hv device of a row.
    nrow.skip(max(0.0, HOLD_X - nrow.x))
    w, l, ng = SINK["hold"]
    nrow.mos("nmos", w, l, ng, up="IMOD_REF", down="gate", gate="hold")
    nrow.skip(1.0)
    hv_start = nrow.x
    w, l, ng = SINK["hold_flag"]
    nrow.mos("nmosHV", w, l, ng, up="hold", down="VSS", gate="vshift")
    w, l, ng = SINK["hold_follower"]
    nrow.mos("nmosHV", w, l, ng, up="VDD", down="vshift", gate="VCAS")
    nrow.skip(1.0)
    follower_sink = nrow.x
    w, l, ng = SINK["hold_follower_sink"]
    nrow.mos("nmos", w, l, ng, up="vshift", down="VSS", gate="VDD")
    hold_end = nrow.x
    spare = max(array_right, hold_end + 2.0)
    nrow.skip(max(0.0, spare - nrow.x))
    nrow.finish(below=[("gate", 0.1), ("vshift", 0.1)],
                above=[("n1", 0.1), ("vo", 0.1), ("IMOD_REF", 0.1), ("hold", 0.1), ("vshift", 0.1), ("VCAS", 0.1),
                       ("VDD", 0.1)],
                ends={"hold": (HOLD_X - 0.5, hv_start + 2.0), "vshift": (hv_start - 0.5, follower_sink + 2.5),
                      "VCAS": (hv_start, follower_sink), "VDD": (hv_start, hold_end)})

    prow = Row(d, nrow.top + 2.5, tap="VDD", well="VDD")
    w, l, ng = SINK["amp_bias"]
    prow.mos("pmos", w, l, ng, up="nbias", down="VDD", gate="nbias")
    w, l, ng = SINK["amp_tail"]
    prow.mos("pmos", w, l, ng, up="tail", down="VDD", gate="nbias")
    w, l, ng = SINK["amp_input"]
    prow.mos("pmos", w, l, ng, up="n1", down="tail", gate="IMOD_REF")
    prow.mos("pmos", w, l, ng, up="vo", down="tail", gate="psense")
    w, l, ng = SINK["hold_pullup"]
    prow.mos("pmos", w, l, ng, up="hold", down="VDD", gate="VSS", at=HOLD_X)
    prow.skip(max(0.0, spare - prow.x))
    prow.finish(below=[("tail", 0.1)],
                above=[("nbias", 0.1), ("tail", 0.1), ("n1", 0.1), ("vo", 0.1), ("IMOD_REF", 0.1), ("psense", 0.1),
                       ("hold", 0.1), ("VSS", 0.1)],
                ends={"hold": (HOLD_X - 0.5, hv_start + 2.0)})

    rrow = Row(d, prow.top + 2.5, tap="VSS")
    w, l, segments = SINK["sense_res"]
    rrow.res(w, l, up="psense", down="P", segments=segments)
    w, l, segments = SINK["bias_res"]
    rrow.res(w, l, up="VSS", down="nbias", segments=segments)
    w, l = SINK["zero_res"]
    rrow.res(w, l, up="gate", down="vo")
    rrow.skip(max(0.0, spare - rrow.x))
    rrow.finish(below=[("P", 0.1), ("psense", 0.1), ("nbias", 0.1), ("vo", 0.1)], above=[("gate", 0.1)])
    rows += [nrow, prow, rrow]

    # STRAPS
    width = OUTPUT_MA / MA_PER_UM + 0.4
    strap(d, rows, "VSS", 1.0, 1.0 + width, label=True)
    strap(d, rows, "P", 6.0, 6.0 + width / 2, label=True)
    strap(d, rows, "P", array_right - 2.0 - width / 2, array_right - 2.0)
    x = 10.0
    for net in ("gate", "IMOD_REF", "n1", "vo", "nbias", "tail", "psense"):
        strap(d, rows, net, x, x + 1.0, label=net == "IMOD_REF")
        x += 2.0
    strap(d, [nrow, prow], "hold", hv_start - 0.5, hv_start + 0.5)
    strap(d, [nrow], "vshift", follower_sink - 0.5, follower_sink + 0.5)
    strap(d, [nrow, prow], "VDD", hold_end - 3.0, hold_end - 2.0)

    # CAPACITOR
    # The bottom plate is VSS on Metal5 beside the strap, and the top plate reaches a psense island.
    w, l = SINK["sense_cap"]
    cap_x, cap_y = spare + 4.0, rrow.y
    d.pcell("cmim", cap_x, cap_y, w=w, l=l)
    y0, y1 = span(rrow, "VSS", "tap")
    d.box(M4, rrow.right - 1.0, y0, cap_x + w, y1)
    d.cuts(V4, cap_x, y0, cap_x + w, y1)
    y0, y1 = span(rrow, "psense", "below")
    island = spare - 8.0
    d.stack(3, 4, island, y0, island + 3.0, y1)
    d.cuts(TV1, island, y0, island + 3.0, y1, size=0.42, space=0.42, enclosure=0.1)
    d.box(TM1, island - 0.5, y0 - 0.5, cap_x + 2.0, y1 + 0.5)

    y0, y1 = span(prow, "VDD", "tap")
    d.label("VDD", M4, prow.right / 2, (y0 + y1) / 2)
    y0, y1 = span(nrow, "VCAS", "above")
    d.label("VCAS", M4, (hv_start + follower_sink) / 2, (y0 + y1) / 2)
    return d


# OUTPUT
CELLS = {"input_buffer": input_buffer, "current_switch": current_switch, "mod_sink": mod_sink}


def main():
    os.makedirs(OUT_DIR, exist_ok=True)
    wanted = [name for name in os.environ.get("CELLS", " ".join(CELLS)).split()]
    for name in wanted:
        layout = pya.Layout()
        layout.dbu = 0.001
        CELLS[name](layout)
        path = os.path.join(OUT_DIR, f"{name}.gds")
        layout.write(path)
        print(f"wrote {path}")
        if os.environ.get("PICTURES"):
            picture(path, os.path.join(PICTURE_DIR, f"layout_{name}.png"))


def picture(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, "sg13g2")
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(PICTURE_PX * box.height() / box.width()) if box.width() > box.height() else PICTURE_PX
    width = int(PICTURE_PX * box.width() / box.height()) if box.height() >= box.width() else PICTURE_PX
    view.save_image(png, width, height)
    print(f"wrote {png}")


main()
