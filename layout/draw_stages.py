"""Drawn signal stages of the lane, from the kit's SG13_dev PCells (`make layout`)."""

import heapq
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rails import cuts_for, route  # noqa: E402

METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)
GATE_POLY = (5, 0)
CONTACT = (6, 0)
THICK_OXIDE = (44, 0)

LABEL_PURPOSE = 25
VIA_SIZE = 0.19
VIA_PITCH = 0.41
TOP_VIA_SIZE = 0.42
TOP_VIA_PITCH = 0.84
TOP_METAL_WIDTH = 1.64

MIRRORED = db.DTrans(db.DTrans.M90, 0, 0)


class Stage:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        if self.library is None:
            raise RuntimeError("SG13_dev is not loaded: set KLAYOUT_PATH to the kit's libs.tech/klayout")
        self.frame = db.DTrans()

    def half(self, side):
        self.frame = MIRRORED if side < 0 else db.DTrans()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, spec, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(spec)).insert(shape.transformed(self.frame))

    def device(self, pcell, parameters, x, y):
        """Place one PCell and return its pins in the half's own coordinates."""
        variant = self.layout.create_cell(pcell, "SG13_dev", parameters)
        if variant is None:
            raise RuntimeError(f"the kit has no PCell {pcell}")
        place = db.DTrans(x, y)
        self.top.insert(db.DCellInstArray(variant.cell_index(), self.frame * place))

        pins = {}
        for spec in [(8, 2), (10, 2), (5, 2)]:
            index = self.layout.find_layer(*spec)
            if index is None:
                continue
            boxes = [shape.dbbox().transformed(place) for shape in variant.each_shape(index)]
            pins[spec] = sorted(boxes, key=lambda box: (box.bottom, box.left))
        return pins

    def via1_row(self, x1, x2, y):
        count = max(1, int((x2 - x1 - VIA_SIZE) / VIA_PITCH) + 1)
        start = (x1 + x2) / 2 - (count - 1) * VIA_PITCH / 2
        for i in range(count):
            cx = start + i * VIA_PITCH
            self.rect(VIA1, cx - VIA_SIZE / 2, y - VIA_SIZE / 2, cx + VIA_SIZE / 2, y + VIA_SIZE / 2)
        return count

    def sized(self, name, width, cuts=0):
        """Hold a drawn route to its entry in the route table."""
        entry = route(self.top.name, name)
        if width < entry.width_um - 1e-6 or cuts < entry.cuts:
            raise RuntimeError(f"{self.top.name} {name}: drawn {width:.2f} um and {cuts} cuts, listed {entry.width_um} um and {entry.cuts}")

    def via_array(self, spec, x1, y1, x2, y2, enclosure=0.05, avoid=()):
        """As many cuts as fit in a box, clear of the single vias at `avoid`; returns the count."""
        columns = max(1, int((x2 - x1 - 2 * enclosure - VIA_SIZE) / VIA_PITCH + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * enclosure - VIA_SIZE) / VIA_PITCH + 1e-6) + 1)

        # arrays beyond 3 x 3 need 0.29 um between rows
        row_pitch = VIA_PITCH
        if columns > 3 and rows > 3:
            row_pitch = VIA_SIZE + 0.29
            rows = max(1, int((y2 - y1 - 2 * enclosure - VIA_SIZE) / row_pitch + 1e-6) + 1)

        left = on_grid((x1 + x2) / 2 - (columns - 1) * VIA_PITCH / 2)
        bottom = on_grid((y1 + y2) / 2 - (rows - 1) * row_pitch / 2)
        count = 0
        for i in range(columns):
            for j in range(rows):
                cx, cy = left + i * VIA_PITCH, bottom + j * row_pitch
                if any(abs(cx - x) < VIA_PITCH and abs(cy - y) < VIA_PITCH for x, y in avoid):
                    continue
                self.rect(spec, cx - VIA_SIZE / 2, cy - VIA_SIZE / 2, cx + VIA_SIZE / 2, cy + VIA_SIZE / 2)
                count += 1
        return count

    def stack(self, x, y, bottom, top):
        """Single vias from metal `bottom` up to metal `top` at one point, with 0.4 um pads."""
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        for level in range(bottom, top + 1):
            self.rect(metals[level - 1], x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        for level in range(bottom, top):
            self.rect(vias[level - 1], x - VIA_SIZE / 2, y - VIA_SIZE / 2, x + VIA_SIZE / 2, y + VIA_SIZE / 2)

    def label(self, spec, text, x, y):
        index = self.layout.layer(spec[0], LABEL_PURPOSE)
        point = self.frame * db.DPoint(x, y)
        self.top.shapes(index).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def ptap(self, x, y):
        self.device("ptap1", {"w": "1u", "l": "1u"}, x, y)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, self.top.name + ".gds")
        self.layout.write(path)
        return path


def npn(stage, fingers, x, y):
    """npn13G2 with its collector strip on top, base strip below and emitters on Metal2."""
    pins = stage.device("npn13G2", {"Nx": str(fingers)}, x, y)
    base, collector = pins[(8, 2)]
    emitter = pins[(10, 2)][0]
    return {"c": collector, "b": base, "e": emitter}


def rppd(stage, width, length, x, y):
    pins = stage.device("rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"}, x, y)
    low, high = pins[(8, 2)]
    return {"low": low, "high": high}


def clamp(stage, x, y, gate_metal, rail_top):
    """hv nmos that pulls a base to vss in power-down, its gate brought up to en_hvb's metal."""
    pins = stage.device("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, x, y)
    source, drain = sorted(pins[(8, 2)], key=lambda box: box.left)
    gate = pins[(5, 2)][0]

    # gate contact below the device
    contact_y = gate.bottom - 0.62
    stage.rect(GATE_POLY, gate.left, contact_y - 0.15, gate.right, gate.bottom)
    stage.rect(CONTACT, gate.center().x - 0.08, contact_y - 0.08, gate.center().x + 0.08, contact_y + 0.08)
    stage.rect(THICK_OXIDE, x - 0.27, contact_y - 0.4, x + 1.4, y + 1.52)
    stage.rect(METAL1, gate.left, contact_y - 0.225, gate.right, contact_y + 0.225)
    stage.stack(gate.center().x, contact_y, 1, gate_metal)

    # source to a vss rail on the left, with the body tie under the rail
    stage.rect(METAL1, x - 2.0, source.bottom, source.right, source.top)
    stage.rect(METAL1, x - 2.0, y - 1.5, x - 1.0, rail_top)
    stage.ptap(x - 2.0, y - 1.5)
    return {"drain": drain, "gate_y": contact_y, "gate_x": gate.center().x}


def sink_row(stage, fingers, origins, row_y, collector_bus_bottom, vss_bus_top, riser_name, emitter_name, resistor_name):
    """Current sinks on one row: collectors to a Metal1 bus above, emitters to their rppd below."""
    for origin in origins:
        q = npn(stage, fingers, origin, row_y)
        centre = (q["e"].left + q["e"].right) / 2

        # two narrow collector risers at the quarter points, so the kit's 0.44 um strip carries a
        # quarter of the sink's current. a full-width riser adds 3 fF to the follower's sink
        # node, which outp sees through only 100 Ohm
        quarter = (q["c"].right - q["c"].left) / 4
        for x in (q["c"].left + quarter, q["c"].right - quarter):
            stage.rect(METAL1, x - 0.5, q["c"].bottom, x + 0.5, collector_bus_bottom)
        stage.sized(riser_name, 1.0)

        # emitter degeneration, 2 kOhm / 10
        resistor_y = row_y - 12.45
        r = rppd(stage, 10, 7.51, centre - 5.0, resistor_y)
        stage.rect(METAL2, centre - 2.0, r["high"].bottom, centre + 2.0, q["e"].top)
        stage.sized(emitter_name, 4.0, stage.via1_row(centre - 1.9, centre + 1.9, r["high"].center().y))
        stage.rect(METAL1, r["low"].left, vss_bus_top, r["low"].right, r["low"].top)
        stage.sized(resistor_name, r["low"].right - r["low"].left)

        # base to vbn on Metal3
        stage.rect(METAL1, q["b"].left - 1.4, q["b"].bottom, q["b"].left + 0.4, q["b"].top)
        stage.stack(q["b"].left - 1.2, q["b"].center().y, 1, 3)
    return q["b"].center().y


def vss_frame(stage, half_width, bottom, top, bottom_height):
    """Metal1 ring of vss with substrate ties every 6 um, its bottom side wide for the sinks' return."""
    stage.rect(METAL1, -half_width, bottom, half_width, bottom + bottom_height)
    stage.sized("vss frame, bottom", bottom_height)
    stage.rect(METAL1, -half_width, top - 1.2, half_width, top)
    for side in (1, -1):
        stage.half(side)
        stage.rect(METAL1, -half_width, bottom, -half_width + 1.2, top)
        y = bottom + 0.1
        while y < top - 1.1:
            stage.ptap(-half_width + 0.1, y)
            y += 6.0
        x = -half_width + 3.0
        while x < -1.5:
            stage.ptap(x, bottom + 0.1)
            stage.ptap(x, top - 1.1)
            x += 6.0
    stage.half(1)


def draw_gain():
    stage = Stage("tia_gain")
    inner = 3.6
    outer = 10.8
    resistor_centre = 7.2
    sink_origins = [-20.75, -45.6]
    sink_y = -11.48
    half_width = 52.0
    frame_bottom = -28.0
    frame_top = 14.4
    op_bar = (1.85, 4.05)
    on_bar = (4.5, 5.7)
    riser = 1.1

    # the pair runs xqn1 xqp1 xqp2 xqn2, so col, op and emp take the short inner wiring
    for side in (1, -1):
        stage.half(side)
        qn = npn(stage, 1, -outer, 0.0)
        qp = npn(stage, 1, -inner, 0.0)

        # collector risers wider than the kit's 1.85 um strip. op lands on a Metal2 bar and on
        # climbs to a Metal4 bar above it, so the two outputs only cross at a load and far apart
        stage.rect(METAL1, -inner - riser, qp["c"].bottom, -inner + riser, op_bar[1])
        stage.sized("op collector riser", 2 * riser, stage.via_array(VIA1, -inner - riser, op_bar[0], -inner + riser, op_bar[1]))
        stage.rect(METAL1, -outer - riser, qn["c"].bottom, -outer + riser, on_bar[1])
        stage.rect(METAL2, -outer - riser, on_bar[0], -outer + riser, on_bar[1])
        riser_cuts = stage.via_array(VIA1, -outer - riser, on_bar[0], -outer + riser, on_bar[1])
        stage.sized("on collector riser", 2 * riser, riser_cuts)
        stage.rect(METAL3, -outer - riser, on_bar[0], -outer + riser, on_bar[1])
        stage.sized("on riser onto its bar", 2 * riser, stage.via_array(VIA2, -outer - riser, on_bar[0], -outer + riser, on_bar[1]))
        stage.sized("on riser onto its bar", 2 * riser, stage.via_array(VIA3, -outer - riser, on_bar[0], -outer + riser, on_bar[1]))

        # emitters on Metal3 bars wide enough for the whole tail on one side, since a large
        # input steers it there
        stage.rect(METAL3, -inner - 0.745, -1.45, 0.0, -0.05)
        inner_cuts = stage.via_array(VIA2, -inner - 0.745, -0.785, -inner + 0.745, -0.05)
        stage.rect(METAL2, -outer - 0.745, 0.2, -outer + 0.745, 1.6)
        stage.rect(METAL3, -outer - 0.745, 0.2, 0.0, 1.6)
        outer_cuts = stage.via_array(VIA2, -outer - 0.745, 0.2, -outer + 0.745, 1.6)
        stage.sized("pair emitter to its emp or emn bar", 1.4, min(inner_cuts, outer_cuts))

        # col joins the inner bases on Metal1, ref the outer ones on Metal3
        stage.rect(METAL1, -inner - 0.975, qp["b"].bottom, 0.0, qp["b"].top)
        stage.rect(METAL1, -outer - 0.4, -2.3, -outer + 0.4, qn["b"].top)
        stage.stack(-outer, -2.1, 1, 3)
        stage.rect(METAL3, -outer - 0.2, -2.3, 0.0, -1.9)

        # degeneration, 42 Ohm a side, emp on the left and emn on the right
        degeneration = rppd(stage, 4.75, 0.5, -resistor_centre - 2.375, -5.44)
        high = degeneration["high"]
        stage.rect(METAL2, high.left, high.bottom - 0.09, high.right, high.top + 0.11)
        resistor_cuts = stage.via1_row(high.left + 0.05, high.right - 0.05, high.center().y)

        # emp's drop runs into the inner emitter's Metal2. emn's stays clear of it and lands
        # on the emn bar; both are wider than 0.39 um along 1.56 um of the emitter, so the
        # gap is 0.275 um against the kit's 0.24 um for wide Metal2 (Mn.e)
        if side > 0:
            stage.rect(METAL2, -6.4, high.bottom - 0.09, -4.0, 0.77)
            stage.sized("emp drop to the degeneration", 2.4, resistor_cuts)
        else:
            stage.rect(METAL2, -7.2, high.bottom - 0.09, -4.8, 1.6)
            stage.sized("emn drop to the degeneration", 2.4, resistor_cuts)
            stage.sized("emn drop onto its bar", 2.4, stage.via_array(VIA2, -7.2, 0.2, -4.8, 1.6))
        stage.rect(METAL1, degeneration["low"].left, -6.5, 0.0, degeneration["low"].top)
        stage.sized("degeneration to the tail bus", degeneration["low"].right - degeneration["low"].left)

        # link to the degeneration capacitor
        stage.rect(METAL2, -resistor_centre, -4.9, -3.78, -4.5)
        stage.stack(-3.98, -4.7, 2, 5)

        # load, 120 Ohm a side
        load = rppd(stage, 4, 1.59, -resistor_centre - 2.0, 6.2)
        stage.rect(METAL1, -resistor_centre - 2.0, load["high"].bottom, 0.0, load["high"].bottom + 5.0)
        stage.sized("avdd_sw bar over the loads", 5.0)

        # clamp on each side, en_hvb across on Metal4
        clamped = clamp(stage, -16.0, -1.5, 4, frame_top - 1.0)
        stage.rect(METAL4, clamped["gate_x"] - 0.2, clamped["gate_y"] - 0.225, 0.0, clamped["gate_y"] + 0.225)

        # tail sinks, 4 x 10 fingers
        vbn_y = sink_row(
            stage, 10, sink_origins, sink_y, -9.6, -25.0,
            "tail sink collector riser", "tail sink emitter to its resistor", "tail sink resistor to vss",
        )
        stage.rect(METAL1, -48.0, -9.6, 0.0, -6.5)
        stage.sized("tail bus", 3.1)
        stage.rect(METAL3, -half_width + 2.0, vbn_y - 0.2, 0.0, vbn_y + 0.2)

    stage.half(1)
    drain = clamped["drain"]

    # op bar from the inner risers to the left load, its end pulled down under the bar
    # the load ends grow 0.22 um past the pin on each side, because the pin alone is too
    # narrow for a whole side's current
    left, right = load["low"].left - 0.22, load["low"].right + 0.22
    stage.rect(METAL2, left, op_bar[0], inner + riser, op_bar[1])
    stage.sized("op bar to the load", op_bar[1] - op_bar[0])
    stage.rect(METAL1, left, op_bar[0], right, load["low"].top)
    stage.sized("op load end", right - left, stage.via_array(VIA1, left, op_bar[0], right, op_bar[1]))

    # on bar across both halves, down to the right load
    stage.rect(METAL4, -outer - riser, on_bar[0], outer + riser, on_bar[1])
    stage.sized("on bar", on_bar[1] - on_bar[0])
    left, right = -right, -left
    stage.rect(METAL1, left, on_bar[0], right, load["low"].top)
    stage.rect(METAL2, left, on_bar[0], right, on_bar[1])
    load_cuts = stage.via_array(VIA1, left, on_bar[0], right, on_bar[1])
    stage.sized("on load end", right - left, load_cuts)
    stage.rect(METAL3, left, on_bar[0], right, on_bar[1])
    stage.sized("on bar onto the load", right - left, stage.via_array(VIA2, left, on_bar[0], right, on_bar[1]))
    stage.sized("on bar onto the load", right - left, stage.via_array(VIA3, left, on_bar[0], right, on_bar[1]))

    # col down and out to the left clamp on Metal1, under the outer base
    stage.rect(METAL1, -inner - 0.9, -3.14, -inner - 0.66, qp["b"].top)
    stage.rect(METAL1, drain.right - 0.06, -3.14, -inner - 0.66, -2.9)
    stage.rect(METAL1, drain.right - 0.06, -3.14, drain.right + 0.18, drain.top)
    stage.rect(METAL1, drain.left, drain.bottom, drain.right + 0.18, drain.top)

    # ref out to the right clamp
    stage.rect(METAL1, outer, qn["b"].bottom, -drain.left, qn["b"].top)

    stage.label(METAL1, "col", 0.0, qp["b"].center().y)
    stage.label(METAL1, "ref", 13.0, qn["b"].center().y)
    stage.label(METAL2, "op", -2.0, 3.0)
    stage.label(METAL4, "on", 9.0, 5.1)
    stage.label(METAL3, "emp", -2.0, -0.4)
    stage.label(METAL3, "emn", 9.0, 0.4)
    stage.label(METAL4, "en_hvb", -13.0, clamped["gate_y"])
    stage.label(METAL3, "vbn", -half_width + 2.4, vbn_y)
    stage.label(METAL1, "avdd_sw", 0.0, load["high"].top + 0.2)
    stage.label(METAL1, "vss", 0.0, frame_bottom + 0.6)

    # degeneration capacitor, 38 fF, top plate on emp
    stage.device("cmim", {"w": "5u", "l": "5u"}, -2.5, -7.2)
    stage.rect(TOP_METAL1, -4.8, -5.52, -2.5, -3.88)
    stage.rect(TOP_VIA1, -4.19, -4.91, -3.77, -4.49)
    stage.rect(METAL5, -4.29, -5.01, -3.67, -4.39)
    stage.rect(METAL5, 3.1, -5.0, 4.18, -4.4)

    vss_frame(stage, half_width, frame_bottom, frame_top, 3.0)
    return stage


def draw_output():
    stage = Stage("tia_output")
    follower_centre = 7.5
    sink_origins = [-20.75, -45.6, -70.45]
    sink_y = -12.98
    half_width = 77.0
    bus_bottom = -11.3
    frame_bottom = -30.5
    frame_top = 11.1

    for side in (1, -1):
        stage.half(side)
        base_net, emitter_net = ("op", "outp") if side > 0 else ("on", "outn")

        # follower, collector to avdd
        q = npn(stage, 4, -follower_centre - 2.775, 0.0)
        stage.rect(METAL1, q["c"].left + 0.925, q["c"].bottom, q["c"].right - 0.925, 9.6)
        stage.sized("follower collector riser", q["c"].right - q["c"].left - 1.85)
        stage.rect(METAL1, -11.0, 4.6, 0.0, 9.6)
        stage.sized("avdd bar to the follower collectors", 5.0)
        stage.label(METAL2, emitter_net, -follower_centre, 0.0)

        # isolation resistor, 100 Ohm
        isolation = rppd(stage, 6, 2.04, -follower_centre - 3.0, -6.98)
        high, low = isolation["high"], isolation["low"]
        stage.rect(METAL2, -follower_centre - 1.0, high.bottom - 0.09, -follower_centre + 1.0, q["e"].top)
        stage.rect(METAL2, high.left, high.bottom - 0.09, high.right, high.top + 0.11)
        emitter_cuts = stage.via1_row(high.left + 0.05, high.right - 0.05, high.center().y)
        stage.sized("follower emitter to the isolation resistor", 2.0, emitter_cuts)
        stage.rect(METAL1, low.left, bus_bottom, low.right, low.top)
        stage.sized("isolation resistor to the sink bus", low.right - low.left)

        # base line out to the clamp
        clamped = clamp(stage, -16.0, -1.5, 3, frame_top - 1.0)
        stage.rect(METAL1, clamped["drain"].left, q["b"].bottom, q["b"].right, q["b"].top)
        stage.label(METAL1, base_net, -14.0, q["b"].center().y)
        stage.rect(METAL3, clamped["gate_x"] - 0.2, clamped["gate_y"] - 0.225, 0.0, clamped["gate_y"] + 0.225)

        # sinks, 3 x 10 fingers a side
        vbn_y = sink_row(
            stage, 10, sink_origins, sink_y, bus_bottom, -26.5,
            "sink collector riser", "sink emitter to its resistor", "sink resistor to vss",
        )

        # sink bus narrowing past each sink, to keep the follower's sink node light
        for name, left, right in [
            ("sink bus by the isolation resistor", -17.6, -0.5),
            ("sink bus beyond the first sink", -42.4, -17.6),
            ("sink bus beyond the second sink", -67.3, -42.4),
        ]:
            height = route("tia_output", name).width_um
            stage.rect(METAL1, left, bus_bottom, right, bus_bottom + height)
        stage.rect(METAL3, -half_width + 2.0, vbn_y - 0.2, 0.0, vbn_y + 0.2)

    stage.half(1)
    stage.label(METAL3, "en_hvb", -13.0, clamped["gate_y"])
    stage.label(METAL3, "vbn", -half_width + 2.4, vbn_y)
    stage.label(METAL1, "avdd", 0.0, 5.1)
    stage.label(METAL1, "vss", 0.0, frame_bottom + 0.6)

    vss_frame(stage, half_width, frame_bottom, frame_top, 4.0)
    return stage



GRID = 0.8
WIRE = 0.3
INPUT_MODELS = {"npn13G2", "rppd", "cap_cmim", "sg13_hv_pmos", "sg13_hv_nmos"}
INPUT_SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "tia_input.spice")
FAST_NETS = ["q2e", "rq2e", "in", "rin", "col", "rcol", "f", "rfol", "g", "rg", "q2c", "c3", "rc3"]
SUPPLIES = ["avdd_sw", "avdd", "vss"]

# devices whose supply pin carries more than 0.3 mA, each with a via tower to its rail. the
# avdd_sw rail runs just above the loads, so the two pmos come last
TOWERS = {
    "vss": ["xq1", "xq1r", "xreg", "xref", "xregr", "xrefr", "xrfol"],
    "avdd_sw": ["xrc3r", "xrcr", "xrc", "xrc3", "xbleed", "xpsrc"],
}


def schematic_devices(path, subcircuit):
    """Instance lines of one subcircuit, by name: nets, model and sizes in um."""
    devices = {}
    inside = False
    with open(path) as handle:
        for line in handle:
            text = line.split("$")[0].strip()
            words = text.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == subcircuit
                continue
            if words[0].lower().startswith(".ends"):
                inside = False
                continue
            if not inside or not words[0].lower().startswith("x"):
                continue
            model_at = next(i for i, word in enumerate(words) if word in INPUT_MODELS)
            sizes = {}
            for word in words[model_at + 1:]:
                key, value = word.lower().split("=")
                number = float(value[:-1]) if value.endswith("u") else float(value)
                if key in ("w", "l") and not value.endswith("u"):
                    number *= 1e6
                sizes[key] = number
            devices[words[0]] = {"nets": words[1:model_at], "model": words[model_at], "sizes": sizes}
    if not devices:
        raise RuntimeError(f"no devices of {subcircuit} in {path}")
    return devices


def on_grid(value):
    return round(value / 0.005) * 0.005


def microns(value):
    return f"{round(on_grid(value), 3):g}u"


def snap(value):
    return round(value / GRID) * GRID


class Router:
    """Maze router on a Metal3 (vertical) and Metal4 (horizontal) grid."""

    def __init__(self, stage, box):
        self.stage = stage
        self.x0 = snap(box.left) - GRID
        self.y0 = snap(box.bottom) - GRID
        self.columns = int(round((box.right - self.x0) / GRID)) + 3
        self.rows = int(round((box.top - self.y0) / GRID)) + 3
        self.owner = {}
        self.terminals = {}
        self.solid = set()

    def node(self, layer, x, y):
        return (layer, int(round((x - self.x0) / GRID)), int(round((y - self.y0) / GRID)))

    def point(self, node):
        return self.x0 + node[1] * GRID, self.y0 + node[2] * GRID

    def block(self, layer, box):
        """Keep routes from under a capacitor plate."""
        for i in range(self.columns):
            for j in range(self.rows):
                x, y = self.point((layer, i, j))
                if box.left - 0.45 < x < box.right + 0.45 and box.bottom - 0.45 < y < box.top + 0.45:
                    self.owner.setdefault((layer, i, j), None)

    def reserve(self, net, box):
        """Keep other nets' wires clear of a tower's Metal3 and Metal4 pads."""
        grown = box.enlarged(0.4, 0.4)
        first = self.node(3, grown.left, grown.bottom)
        last = self.node(3, grown.right, grown.top)
        for layer in (3, 4):
            for i in range(max(0, first[1]), min(self.columns, last[1] + 1)):
                for j in range(max(0, first[2]), min(self.rows, last[2] + 1)):
                    x, y = self.point((layer, i, j))
                    if not grown.contains(db.DPoint(x, y)):
                        continue
                    holder = self.owner.get((layer, i, j), net)
                    if holder is not None and holder != net:
                        raise RuntimeError(f"{holder} has an access point under the {net} tower at {x:.2f}, {y:.2f}")
                    self.owner[(layer, i, j)] = net
                    self.solid.add((i, j))

    def terminal(self, net, layer, x, y):
        node = self.node(layer, x, y)
        holder = self.owner.get(node, net)
        if holder != net:
            raise RuntimeError(f"{net} and {holder} share the access point at {x:.2f}, {y:.2f}")
        self.owner[node] = net
        self.terminals.setdefault(net, []).append(node)

    def neighbours(self, node):
        layer, i, j = node
        steps = [(0, 1), (0, -1)] if layer == 3 else [(1, 0), (-1, 0)]
        for di, dj in steps:
            if 0 <= i + di < self.columns and 0 <= j + dj < self.rows:
                yield (layer, i + di, j + dj), 1.0
        for di, dj in ([(1, 0), (-1, 0)] if layer == 3 else [(0, 1), (0, -1)]):
            if 0 <= i + di < self.columns and 0 <= j + dj < self.rows:
                yield (layer, i + di, j + dj), 3.0
        # a tower already joins Metal3 to Metal4, and a router via inside it would crowd its cuts
        if (i, j) not in self.solid:
            yield (7 - layer, i, j), 2.0

    def crowding(self, node, net):
        """Extra cost beside another net's wire on the same metal, to keep coupling down."""
        layer, i, j = node
        penalty = 0.0
        for di, dj in [(1, 0), (-1, 0), (0, 1), (0, -1)]:
            holder = self.owner.get((layer, i + di, j + dj), net)
            if holder is not None and holder != net:
                penalty += 1.5
        return penalty

    def route(self, net):
        pending = list(dict.fromkeys(self.terminals.get(net, [])))
        if len(pending) < 2:
            return []
        tree = {pending.pop(0)}
        paths = []
        while pending:
            targets = set(pending)
            tx = [node[1] for node in targets]
            ty = [node[2] for node in targets]

            def guess(node):
                return max(0, min(tx) - node[1], node[1] - max(tx)) + max(0, min(ty) - node[2], node[2] - max(ty))

            cost = {node: 0.0 for node in tree}
            parent = {}
            queue = [(guess(node), 0.0, node) for node in tree]
            heapq.heapify(queue)
            found = None
            while queue:
                _, spent, node = heapq.heappop(queue)
                if spent > cost.get(node, 1e18):
                    continue
                if node in targets:
                    found = node
                    break
                for step, weight in self.neighbours(node):
                    holder = self.owner.get(step, net)
                    if holder != net:
                        continue
                    total = spent + weight + self.crowding(step, net)
                    if total < cost.get(step, 1e18):
                        cost[step] = total
                        parent[step] = node
                        heapq.heappush(queue, (total + guess(step), total, step))
            if found is None:
                raise RuntimeError(f"no route for {net} to {self.point(pending[0])}")
            path = [found]
            while path[-1] not in tree:
                path.append(parent[path[-1]])
            for node in path:
                self.owner[node] = net
                tree.add(node)
            paths.append(path)
            pending.remove(found)
        return paths

    def draw(self, paths, width=WIRE):
        half = width / 2
        metals = {3: METAL3, 4: METAL4}
        for path in paths:
            for node in path:
                x, y = self.point(node)
                self.stage.rect(metals[node[0]], x - half, y - half, x + half, y + half)
            for a, b in zip(path, path[1:]):
                (xa, ya), (xb, yb) = self.point(a), self.point(b)
                if a[0] == b[0]:
                    self.stage.rect(metals[a[0]], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)
                else:
                    self.stage.rect(VIA3, xa - VIA_SIZE / 2, ya - VIA_SIZE / 2, xa + VIA_SIZE / 2, ya + VIA_SIZE / 2)
                    self.stage.rect(METAL3, xa - half, ya - half, xa + half, ya + half)
                    self.stage.rect(METAL4, xa - half, ya - half, xa + half, ya + half)


class InputStage(Stage):
    """tia_input: devices placed from the schematic's own sizes, then routed on the grid."""

    def __init__(self, devices):
        super().__init__("tia_input")
        self.devices = devices
        self.access = []
        self.caps = []
        self.pins = {}
        self.reserved = []
        self.joined = {}
        self.drawn = {METAL1: [], METAL2: [], METAL5: []}

    def claim(self, spec, net, box):
        self.drawn[spec].append((net, box.dup()))

    def strap(self, spec, net, box):
        """A wide Metal1 or Metal2 route, refused where it would come near another net's shapes."""
        space = 0.18 if spec == METAL1 else 0.21
        grown = box.enlarged(space, space)
        for holder, other in self.drawn[spec]:
            if holder != net and grown.overlaps(other):
                found = ", ".join(f"{value:.3f}" for value in (other.left, other.bottom, other.right, other.top))
                raise RuntimeError(f"{net} strap comes within {space} um of {holder or 'a device'} at {found}")
        self.rect(spec, box.left, box.bottom, box.right, box.top)
        self.claim(spec, net, box)

    def reach(self, net, pin, x, y, direction, level=1):
        """Stub from a pin box towards a grid point, then a stack up to Metal3."""
        gx, gy = snap(x), snap(y)
        metal = METAL1 if level == 1 else METAL2
        if direction in ("up", "down"):
            cx = min(max(gx, pin.left + 0.2), pin.right - 0.2) if pin.width() > 0.4 else pin.center().x
            if direction == "up":
                self.rect(metal, cx - 0.2, pin.bottom, cx + 0.2, gy + 0.2)
            else:
                self.rect(metal, cx - 0.2, gy - 0.2, cx + 0.2, pin.top)
            self.rect(metal, min(cx, gx) - 0.2, gy - 0.2, max(cx, gx) + 0.2, gy + 0.2)
        elif direction in ("left", "right"):
            cy = min(max(gy, pin.bottom + 0.2), pin.top - 0.2) if pin.height() > 0.4 else pin.center().y
            if direction == "left":
                self.rect(metal, gx - 0.2, cy - 0.2, pin.right, cy + 0.2)
            else:
                self.rect(metal, pin.left, cy - 0.2, gx + 0.2, cy + 0.2)
            self.rect(metal, gx - 0.2, min(cy, gy) - 0.2, gx + 0.2, max(cy, gy) + 0.2)
        self.stack(gx, gy, level, 3)
        self.access.append((net, 3, gx, gy))
        pad = db.DBox(gx - 0.2, gy - 0.2, gx + 0.2, gy + 0.2)
        self.claim(metal, net, pad + pin)
        self.claim(METAL2, net, pad)
        return gx, gy

    def npn(self, name, x, y, strapped=(), base_x=None):
        """npn13G2 with its terminals on the grid, except those that a strap joins."""
        nets = self.devices[name]["nets"]
        fingers = int(self.devices[name]["sizes"]["nx"])
        q = npn(self, fingers, x, y)
        centre = (q["e"].left + q["e"].right) / 2
        self.claim(METAL1, nets[0], q["c"])
        self.claim(METAL1, nets[1], q["b"])

        # the kit's emitter Metal2 runs 0.18 um past its pin on either side
        self.claim(METAL2, nets[2], q["e"].enlarged(0.18, 0.0))
        if "c" not in strapped:
            point = self.reach(nets[0], q["c"], centre, q["c"].top + 0.55, "up")
            self.pins[(name, nets[0])] = (q["c"], point, 1)
        self.reach(nets[1], q["b"], centre if base_x is None else x + base_x, q["b"].bottom - 0.55, "down")
        if "e" not in strapped:
            point = self.reach(nets[2], q["e"], centre, q["e"].center().y, "in", level=2)
            self.pins[(name, nets[2])] = (q["e"], point, 2)
        self.substrate_tie(x - 4.8, y)
        return q

    def resistor(self, name, x, y, flipped=False, strap_to=None, strap_width=1.0):
        """rppd, its low end either on the grid or strapped on Metal1 down to a collector strip."""
        device = self.devices[name]
        nets, sizes = device["nets"], device["sizes"]
        if flipped:
            nets = nets[1::-1]
        # lengths go to the 5 nm drawing grid, well inside the 1 % that lvs allows
        r = rppd(self, round(on_grid(sizes["w"]), 3), round(on_grid(sizes["l"]), 3), x, y)
        middle = x + sizes["w"] / 2
        self.claim(METAL1, nets[0], r["high"])
        self.claim(METAL1, nets[1], r["low"])
        point = self.reach(nets[0], r["high"], middle, r["high"].top + 0.45, "up")
        self.pins[(name, nets[0])] = (r["high"], point, 1)
        if strap_to is None:
            point = self.reach(nets[1], r["low"], middle, r["low"].bottom - 0.45, "down")
            self.pins[(name, nets[1])] = (r["low"], point, 1)
        else:
            self.strap(METAL1, nets[1], db.DBox(middle - strap_width / 2, strap_to, middle + strap_width / 2, r["low"].top))
        return r

    def capacitor(self, name, x, middle):
        device = self.devices[name]
        nets, sizes = device["nets"], device["sizes"]
        side = on_grid(sizes["w"])
        y = middle - side / 2
        parameters = {"w": microns(side), "l": microns(sizes["l"])}
        self.device("cmim", parameters, x, y)
        plate = self.layout.create_cell("cmim", "SG13_dev", parameters).dbbox_per_layer(self.layer(TOP_METAL1))

        # top plate out to the left on TopMetal1, down to Metal4. the kit draws a small
        # plate narrower than TopMetal1's 1.64 um, so the stub covers all of it
        island = snap(x - 1.6)
        self.rect(TOP_METAL1, island - 0.82, middle - 0.82, x + max(1.0, plate.right), middle + 0.82)
        self.rect(TOP_VIA1, island - 0.21, middle - 0.21, island + 0.21, middle + 0.21)
        self.rect(METAL5, island - 0.31, middle - 0.31, island + 0.31, middle + 0.31)
        self.claim(METAL5, nets[0], db.DBox(island - 0.31, middle - 0.31, island + 0.31, middle + 0.31))
        self.rect(VIA4, island - VIA_SIZE / 2, middle - VIA_SIZE / 2, island + VIA_SIZE / 2, middle + VIA_SIZE / 2)
        self.rect(METAL4, island - 0.2, middle - 0.2, island + 0.2, middle + 0.2)
        self.access.append((nets[0], 4, island, middle))

        # bottom plate out to the right on Metal5
        edge = snap(x + side + 1.2)
        self.rect(METAL5, x + side, middle - 0.31, edge + 0.31, middle + 0.31)
        self.claim(METAL5, nets[1], db.DBox(x - 0.6, y - 0.6, edge + 0.31, y + side + 0.6))
        self.rect(VIA4, edge - VIA_SIZE / 2, middle - VIA_SIZE / 2, edge + VIA_SIZE / 2, middle + VIA_SIZE / 2)
        self.rect(METAL4, edge - 0.2, middle - 0.2, edge + 0.2, middle + 0.2)
        self.access.append((nets[1], 4, edge, middle))
        self.caps.append(db.DBox(x - 0.6, y - 0.6, x + side + 0.6, y + side + 0.6))

    def mos(self, name, x, y):
        """hv MOS with its sources joined above, drains below and gates on a poly bar below."""
        device = self.devices[name]
        nets, sizes = device["nets"], device["sizes"]
        kind = "pmosHV" if "pmos" in device["model"] else "nmosHV"
        fingers = int(sizes.get("ng", 1))
        parameters = {"w": microns(sizes["w"]), "l": microns(sizes["l"]), "ng": str(fingers)}
        self.device(kind, parameters, x, y)
        height = sizes["w"] / fingers
        variant = self.layout.create_cell(kind, "SG13_dev", parameters)
        strips = sorted(
            (shape.dbbox().moved(db.DVector(x, y)) for shape in variant.each_shape(self.layout.layer(*METAL1))),
            key=lambda box: box.left,
        )
        gates = sorted(
            (shape.dbbox().moved(db.DVector(x, y)) for shape in variant.each_shape(self.layout.layer(*GATE_POLY))),
            key=lambda box: box.left,
        )
        sources, drains = strips[0::2], strips[1::2]

        # sources up to a bar above the fingers
        top = y + height
        for strip in sources:
            self.rect(METAL1, strip.left, top, strip.right, top + 0.65)
        source_bar = db.DBox(sources[0].left, top + 0.35, sources[-1].right, top + 0.65)
        self.rect(METAL1, source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)

        # drains down to a bar below the gate bar
        for strip in drains:
            self.rect(METAL1, strip.left, y - 1.1, strip.right, y)
        drain_bar = db.DBox(drains[0].left, y - 1.1, drains[-1].right, y - 0.8)
        self.rect(METAL1, drain_bar.left, drain_bar.bottom, drain_bar.right, drain_bar.top)

        # gates joined by poly with one contact on the left
        self.rect(GATE_POLY, x - 0.7, y - 0.5, gates[-1].right, y - 0.15)
        self.rect(CONTACT, x - 0.58, y - 0.405, x - 0.42, y - 0.245)
        gate_pin = db.DBox(x - 1.2, y - 0.525, x - 0.3, y - 0.125)
        self.rect(METAL1, gate_pin.left, gate_pin.bottom, gate_pin.right, gate_pin.top)
        self.rect(THICK_OXIDE, x - 1.4, y - 1.3, strips[-1].right + 0.7, top + 0.9)

        middle = (sources[0].left + sources[-1].right) / 2
        point = self.reach(nets[2], source_bar, middle, source_bar.top + 0.5, "up")
        self.pins[(name, nets[2])] = (source_bar, point, 1)
        point = self.reach(nets[0], drain_bar, drain_bar.center().x, drain_bar.bottom - 0.5, "down")
        self.pins[(name, nets[0])] = (drain_bar, point, 1)
        self.reach(nets[1], gate_pin, x - 1.6, y - 0.33, "left")
        outline = db.DBox(x - 1.4, y - 1.3, strips[-1].right + 0.7, top + 0.9)
        self.claim(METAL1, "", outline)
        return outline

    def tower(self, name, net, top=TOP_METAL1):
        """Via arrays from a device's pin up to a TopMetal1 or Metal5 pad, sized for the pin's listed current."""
        pin, (gx, gy), level = self.pins[(name, net)]
        need = route("tia_input", f"{name} {net} tower").current_ma

        # the pads take in the pin's own grid stack too, so the two never sit a notch apart
        box = db.DBox(pin.left, pin.bottom, pin.right, pin.top) + db.DBox(gx - 0.2, gy - 0.2, gx + 0.2, gy + 0.2)
        metals = [METAL1, METAL2, METAL3, METAL4, METAL5]
        vias = [VIA1, VIA2, VIA3, VIA4]
        cuts = []
        for step in range(level - 1, 5):
            self.rect(metals[step], box.left, box.bottom, box.right, box.top)
            if step > level - 1:
                cuts.append(self.via_array(vias[step - 1], box.left, box.bottom, box.right, box.top, avoid=[(gx, gy)]))
        self.reserved.append((net, box))
        self.claim(METAL1, net, box)
        self.claim(METAL2, net, box)
        self.claim(METAL5, net, box)
        if top == METAL5:
            self.sized(f"{name} {net} tower", pin.width(), min(cuts))
            return box

        # top vias in one row across the pin, the Metal5 and TopMetal1 pads grown to hold them
        count = cuts_for(need, "TopVia1")
        row = count * TOP_VIA_PITCH - (TOP_VIA_PITCH - TOP_VIA_SIZE)
        middle = db.DPoint(on_grid(box.center().x), on_grid(box.center().y))
        half_width = max(box.width(), row + 0.2) / 2
        self.rect(METAL5, middle.x - half_width, middle.y - 0.31, middle.x + half_width, middle.y + 0.31)
        self.claim(METAL5, net, db.DBox(middle.x - half_width, middle.y - 0.31, middle.x + half_width, middle.y + 0.31))
        start = on_grid(middle.x - row / 2)
        for i in range(count):
            left = start + i * TOP_VIA_PITCH
            self.rect(TOP_VIA1, left, middle.y - 0.21, left + TOP_VIA_SIZE, middle.y + 0.21)
        half_width = max(box.width(), row + 0.84, TOP_METAL_WIDTH) / 2
        pad = db.DBox(middle.x - half_width, middle.y - 0.82, middle.x + half_width, middle.y + 0.82)
        self.rect(TOP_METAL1, pad.left, pad.bottom, pad.right, pad.top)
        self.sized(f"{name} {net} tower", pin.width(), min(cuts))
        self.sized(f"{name} {net} top vias", pad.width(), count)
        return pad

    def well(self, box, body):
        """One NWell over a group of pmos with an ntap1 at each end."""
        tap_y = snap(box.center().y) - 0.5
        taps = [snap(box.left - 2.0) - 0.5, snap(box.right + 2.0) - 0.5]
        for tap_x in taps:
            self.device("ntap1", {"w": "1u", "l": "1u"}, tap_x, tap_y)
            self.reach(body, db.DBox(tap_x + 0.08, tap_y + 0.03, tap_x + 0.92, tap_y + 0.97), tap_x + 0.5, tap_y + 0.5, "in")
        well = db.DBox(taps[0] - 1.3, min(box.bottom, tap_y - 1.3), taps[1] + 2.3, max(box.top, tap_y + 2.3))
        self.rect((31, 0), well.left, well.bottom, well.right, well.top)
        self.rect(THICK_OXIDE, well.left, well.bottom, well.right, well.top)
        return well

    def substrate_tie(self, x, y):
        self.ptap(x - 0.5, y - 0.5)
        self.reach("vss", db.DBox(x - 0.42, y - 0.42, x + 0.42, y + 0.42), x, y, "in")


def draw_input():
    stage = InputStage(schematic_devices(INPUT_SCHEMATIC, "tia_input"))

    # inputs side by side, replica on the left, cascodes straight above
    q1_replica = stage.npn("xq1r", -15.2, 0.0, strapped=("c",))
    q1 = stage.npn("xq1", 0.0, 0.0, strapped=("c",))
    q2_replica = stage.npn("xq2r", -15.2, 8.8, strapped=("e",), base_x=-1.4)
    q2 = stage.npn("xq2", 0.0, 8.8, strapped=("c", "e"), base_x=-0.4)

    # q2e and rq2e on Metal2 straps from the collectors up to the cascode emitters, past their
    # base strips. each collector strip gets a Metal1 and Metal2 foot with cuts along its whole
    # length, and the main strap keeps clear of q2's base stack at its left end
    for lower, upper, left, net in [(q1, q2, 1.275, "q2e"), (q1_replica, q2_replica, -15.8, "rq2e")]:
        collector = lower["c"]
        right = collector.right if net == "q2e" else -14.6
        foot = db.DBox(collector.left, collector.bottom, collector.right, collector.bottom + 1.58)
        stage.strap(METAL1, net, foot)
        stage.strap(METAL2, net, foot)
        strap = db.DBox(left, collector.bottom, right, upper["e"].bottom + 0.4)
        stage.strap(METAL2, net, strap)
        cuts = stage.via_array(VIA1, foot.left, foot.bottom, foot.right, foot.top)
        stage.sized(f"{net} strap", strap.width(), cuts)

    # main follower and feedback on the right of q1
    q3 = stage.npn("xq3", 15.2, 8.8)
    stage.mos("xcl1", 10.4, -0.8)
    stage.capacitor("xcf", 14.4, 0.8)

    # g on Metal1 straps from both resistors straight down to the level-shift sink
    level_shift = stage.npn("xqg", 14.4, -6.4, strapped=("c",))
    stage.resistor("xrf", 19.2, -1.2, flipped=True, strap_to=level_shift["c"].bottom)
    shift_resistor = stage.resistor("xrls", 24.8, -1.2, strap_to=level_shift["c"].bottom)
    stage.mos("xcl2", 28.0, 8.0)

    # replica follower and feedback on the left
    q3_replica = stage.npn("xq3r", -29.6, 8.8)
    stage.mos("xcl4", -24.0, 8.0)
    stage.mos("xcl3", -24.0, -0.8)
    level_shift_replica = stage.npn("xqgr", -28.4, -6.4, strapped=("c",))
    stage.resistor("xrfr", -27.2, -1.2, flipped=True, strap_to=level_shift_replica["c"].bottom)
    shift_replica = stage.resistor("xrlsr", -29.2, -1.2, strap_to=level_shift_replica["c"].bottom)
    stage.capacitor("xcfr", -33.6, 0.8)
    stage.capacitor("xcin", -42.4, 0.8)

    # loads to avdd_sw
    for name, x in [("xrc3r", -32.0), ("xrc", -8.0), ("xrc3", 12.8)]:
        stage.resistor(name, x, 14.4)

    # rcol's load straight down onto the replica cascode's collector, as wide as the resistor
    stage.resistor("xrcr", -16.8, 14.4, strap_to=q2_replica["c"].bottom, strap_width=1.96)
    stage.sized("rcol strap", 1.96)
    collector = q2_replica["c"]
    stage.strap(METAL1, "rcol", db.DBox(collector.left, collector.bottom, collector.right, collector.top + 0.5))
    stage.sized("rcol collector strip", collector.height() + 0.5)

    # q2c on a Metal1 strap from the damping resistor down to q2's collector, and the coil's
    # current straight down a tower onto the whole collector strip
    stage.resistor("xrdamp", 1.6, 14.4, flipped=True, strap_to=q2["c"].bottom)
    stage.sized("damping resistor strap", 1.0)
    collector = q2["c"]
    stage.pins[("xq2", "q2c")] = (db.DBox(collector.left, collector.bottom, collector.right, collector.bottom + 1.18), (collector.left + 0.2, collector.bottom + 0.6), 1)

    # sinks, the level-shift sink straight under the feedback and the follower's pair below it
    sink_y = -12.0
    stage.npn("xqfr", -40.0, sink_y - 2.4)
    for name, x in [("xqbp", 36.8), ("xqdn", 46.4)]:
        stage.npn(name, x, sink_y)
    stage.npn("xqfa", 10.4, -16.8)
    stage.npn("xqfb", 10.4, -25.6)

    # degeneration and bias resistors
    stage.resistor("xreg", -9.6, sink_y)
    stage.resistor("xref", 0.0, -27.2)
    for name, x in [("xrefr", -40.8), ("xregr", -36.0)]:
        length = stage.devices[name]["sizes"]["l"]
        stage.resistor(name, x, snap(sink_y - 8.0 - length))
    for name, x in [("xrbp", 35.2), ("xrdn", 44.0), ("xrxbp", 49.6), ("xrfil", 53.6), ("xrfol", 57.6)]:
        length = stage.devices[name]["sizes"]["l"]
        stage.resistor(name, x, snap(sink_y - 5.6 - length))

    # pmos in their own wells, the gate stub of each clear of its neighbour's strips
    row_y = 24.0
    groups = [
        ("rcol", ["xpdn"]),
        ("avdd_sw", ["xbleedr", "xpbd", "xbleed", "xpsrc"]),
        ("ref", ["xpfol"]),
        ("avdd", ["xfcp", "xfsw"]),
    ]
    x = -30.4
    for body, members in groups:
        extent = db.DBox()
        for name in members:
            box = stage.mos(name, x, row_y)
            extent += box
            x = snap(box.right + 1.7 + GRID / 2)
        well = stage.well(extent, body)
        x = snap(well.right + 7.2 + GRID / 2)
    stage.mos("xfcn", x, row_y)
    stage.substrate_tie(x + 4.0, row_y + 0.4)

    # filter and cascode capacitors at the edge
    stage.capacitor("xcvc", 96.0, -19.2)
    stage.capacitor("xcfil", 96.0, 11.2)
    stage.capacitor("xcref", 128.0, -13.6)

    # follower collectors straight up to their loads
    for collector, (name, net) in [(q3["c"], ("xrc3", "c3")), (q3_replica["c"], ("xrc3r", "rc3"))]:
        load_end = stage.pins[(name, net)][0]
        stage.strap(METAL1, net, db.DBox(collector.left, collector.bottom, collector.right, load_end.top))
        stage.sized(f"{net} strap", collector.width())

    # level-shift sink emitter to its resistor, kept below the grid pad of the sink's substrate
    # tie, which sits at the emitter's height
    emitter, end = stage.pins[("xqg", "eg")][0], stage.pins[("xreg", "eg")][0]
    top = on_grid(emitter.center().y - 0.45)
    strap = db.DBox(end.right - 4.6, top - 2.25, emitter.left + 4.35, top)
    stage.strap(METAL2, "eg", strap)
    stage.sized("eg strap", strap.height(), stage.via_array(VIA1, strap.left, end.bottom, end.right, end.top))

    # follower sink emitters to their resistor, up and around the sinks' substrate ties
    upper, lower = stage.pins[("xqfa", "ef")][0], stage.pins[("xqfb", "ef")][0]
    end = stage.pins[("xref", "ef")][0]
    stage.strap(METAL2, "ef", db.DBox(end.left, end.bottom, end.right, end.top + 3.1))
    stage.strap(METAL2, "ef", db.DBox(end.left, end.top + 1.5, upper.left + 2.0, end.top + 3.1))
    stage.sized("ef strap to its resistor", 1.6, stage.via_array(VIA1, end.left, end.bottom, end.right, end.top))
    stage.strap(METAL2, "ef", db.DBox(upper.left, lower.bottom, upper.left + 2.0, upper.top))
    stage.sized("ef strap between the sinks", 2.0)

    # replica sinks, the drop at the emitter's right end to clear the base's grid stack
    emitter, end = stage.pins[("xqgr", "egr")][0], stage.pins[("xregr", "egr")][0]
    stage.strap(METAL2, "egr", db.DBox(emitter.right - 0.895, end.bottom, emitter.right, emitter.top))
    stage.strap(METAL2, "egr", db.DBox(end.left, end.bottom, emitter.right, end.top + 0.99))
    stage.sized("egr strap", 0.895, stage.via_array(VIA1, end.left, end.bottom, end.right, end.top))
    emitter, (end, (access_x, _), _) = stage.pins[("xqfr", "efr")][0], stage.pins[("xrefr", "efr")]
    stage.strap(METAL2, "efr", db.DBox(emitter.left, end.bottom, access_x + 0.2, emitter.center().y))
    stage.sized("efr strap", 0.945, stage.via_array(VIA1, emitter.left, end.bottom, end.right, end.top))

    # g on one Metal1 strap under both resistors, which feeds the level-shift sink's collector
    # strip along most of its length
    low = shift_resistor["low"]
    strap = db.DBox(19.22, level_shift["c"].bottom, low.right, low.top)
    stage.strap(METAL1, "g", strap)
    stage.sized("g strap", strap.width())
    collector = level_shift["c"]
    stage.strap(METAL1, "g", db.DBox(collector.left, collector.bottom, strap.left, collector.top + 1.31))
    stage.sized("g collector strip", collector.height() + 1.31)

    # f from the follower's emitter up to TopMetal1 and down to rls and the two sinks. the
    # towers take only part of each pin to keep f light, so the sinks' collector strips are
    # thickened on Metal1 for the current that runs along them to the tower
    emitter, point, level = stage.pins[("xq3", "f")]
    stage.pins[("xq3", "f")] = (db.DBox(point[0] - 2.0, emitter.bottom, point[0] + 2.0, emitter.top), point, level)
    for name in ("xqfa", "xqfb"):
        collector, point, level = stage.pins[(name, "f")]
        stage.strap(METAL1, "f", db.DBox(collector.left, collector.bottom, collector.right, collector.top + 0.5))
        stage.sized("f sink collector strip", collector.height() + 0.5)
        stage.pins[(name, "f")] = (db.DBox(point[0] - 1.0, collector.bottom, point[0] + 1.0, collector.top), point, level)
    follower_pads = {name: stage.tower(name, "f") for name in ("xq3", "xrls", "xqfa", "xqfb")}
    stage.joined["f"] = [stage.pins[(name, "f")][1] for name in ("xrls", "xqfa", "xqfb")]
    top, shift = follower_pads["xq3"], follower_pads["xrls"]
    trunk = db.DBox(top.right - TOP_METAL_WIDTH, follower_pads["xqfb"].bottom, top.right, top.top)
    stage.rect(TOP_METAL1, trunk.left, trunk.bottom, trunk.right, trunk.top)
    stage.sized("f trunk", trunk.width())
    stage.rect(TOP_METAL1, trunk.left, shift.bottom, shift.right, shift.top)
    stage.sized("f branch to rls", shift.height())

    # the replica's rg on one strap under both resistors
    low = shift_replica["low"]
    strap = db.DBox(low.left, level_shift_replica["c"].bottom, low.right + 2.0, low.top)
    stage.strap(METAL1, "rg", strap)
    stage.sized("rg strap", strap.width())

    # rfol like f, its rls end grown past the 1 um pin to make room for the cuts
    end, point, level = stage.pins[("xrlsr", "rfol")]
    grown = db.DBox(end.left - 0.42, end.bottom, end.right + 0.42, end.top + 0.93)
    stage.strap(METAL1, "rfol", grown)
    stage.pins[("xrlsr", "rfol")] = (grown, point, level)
    collector, point, level = stage.pins[("xqfr", "rfol")]
    stage.pins[("xqfr", "rfol")] = (db.DBox(point[0] - 1.0, collector.bottom, point[0] + 1.0, collector.top), point, level)
    replica_pads = {name: stage.tower(name, "rfol") for name in ("xq3r", "xrlsr", "xqfr")}
    stage.joined["rfol"] = [stage.pins[(name, "rfol")][1] for name in ("xrlsr", "xqfr")]
    top, sink = replica_pads["xq3r"], replica_pads["xqfr"]
    trunk = db.DBox(replica_pads["xrlsr"].left - 0.84, sink.bottom, replica_pads["xrlsr"].left + 0.8, top.top)
    stage.rect(TOP_METAL1, trunk.left, trunk.bottom, trunk.right, trunk.top)
    stage.sized("rfol trunk", trunk.width())
    stage.rect(TOP_METAL1, sink.left, sink.bottom, trunk.right, sink.top)
    stage.sized("rfol branch to its sink", sink.height())

    # coil ends, load on the collector resistor and q2c on q2's collector
    for name, net in [("xrc", "load"), ("xq2", "q2c")]:
        pad = stage.tower(name, net)
        stage.label(TOP_METAL1, net, pad.center().x, pad.center().y)

    # ref buffer current on Metal5, psrc's drain to pfol's source and pfol's drain down to rfol
    source_end = stage.tower("xpsrc", "ref", METAL5)
    follower_source = stage.tower("xpfol", "ref", METAL5)
    follower_drain = stage.tower("xpfol", "dfol", METAL5)
    resistor_end = stage.tower("xrfol", "dfol", METAL5)
    width = route("tia_input", "ref strap").width_um
    left, right = source_end.center().x, follower_source.center().x
    level = source_end.top + 2.2
    stage.strap(METAL5, "ref", db.DBox(left - width / 2, source_end.bottom, left + width / 2, level + width))
    stage.strap(METAL5, "ref", db.DBox(left - width / 2, level, right + width / 2, level + width))
    stage.strap(METAL5, "ref", db.DBox(right - width / 2, level, right + width / 2, follower_source.top))
    width = route("tia_input", "dfol strap").width_um
    right = resistor_end.center().x
    stage.strap(METAL5, "dfol", db.DBox(follower_drain.left, follower_drain.bottom, right + width / 2, follower_drain.bottom + width))
    stage.strap(METAL5, "dfol", db.DBox(right - width / 2, resistor_end.bottom, right + width / 2, follower_drain.bottom + width))

    # the bleed current on Metal5 from xbleed's drain to the damping resistor. the router leaves
    # that drain out, so none of the bleed takes its single vias
    drain, point, level = stage.pins[("xbleed", "col")]
    stage.pins[("xbleed", "col")] = (db.DBox(point[0] - 0.6, drain.bottom, point[0] + 0.6, drain.top), point, level)
    bleed_end = stage.tower("xbleed", "col", METAL5)
    damping_end = stage.tower("xrdamp", "col", METAL5)
    stage.joined["col"] = [point]
    width = route("tia_input", "col strap").width_um

    # the strap runs along the top of the damping resistor's tower, clear of xrc's supply tower
    x, y = bleed_end.center().x, damping_end.top - width / 2
    stage.strap(METAL5, "col", db.DBox(x - width / 2, y - width / 2, x + width / 2, bleed_end.top))
    stage.strap(METAL5, "col", db.DBox(x - width / 2, y - width / 2, damping_end.right, y + width / 2))

    # supply towers up to TopMetal1, a rail for each supply
    pads = {net: [stage.tower(name, net) for name in names] for net, names in TOWERS.items()}
    supply_rails = {}
    avdd_top = max(pad.top for pad in pads["avdd_sw"][:-2])
    supply_rails["avdd_sw"] = db.DBox(min(pad.left for pad in pads["avdd_sw"]), avdd_top - 0.82, max(pad.right for pad in pads["avdd_sw"]), avdd_top + 1.18)
    vss_bottom = min(pad.bottom for pad in pads["vss"])
    supply_rails["vss"] = db.DBox(min(pad.left for pad in pads["vss"]), vss_bottom - 2.0, max(pad.right for pad in pads["vss"]), vss_bottom)
    for net, rail in supply_rails.items():
        stage.rect(TOP_METAL1, rail.left, rail.bottom, rail.right, rail.top)
        stage.sized(f"{net} rail", rail.height())
        for pad in pads[net]:
            stage.rect(TOP_METAL1, pad.left, min(pad.bottom, rail.bottom), pad.right, max(pad.top, rail.top))
            stage.sized("tower to its rail", pad.width())
        stage.label(TOP_METAL1, net, rail.center().x, rail.center().y)

    box = db.DBox()
    for _, _, x, y in stage.access:
        box += db.DPoint(x, y)
    router = Router(stage, box.enlarged(4.0, 4.0))
    for net, layer, x, y in stage.access:
        if (x, y) not in stage.joined.get(net, []):
            router.terminal(net, layer, x, y)
    for cap in stage.caps:
        router.block(3, cap)
        router.block(4, cap)
    for net, tower in stage.reserved:
        router.reserve(net, tower)

    # fast nets first, so they take the short paths, supplies last
    nets = sorted(router.terminals, key=lambda net: (net not in FAST_NETS, net in SUPPLIES, net))
    for net in nets:
        router.draw(router.route(net))

    for port in ["in", "col", "ref", "vbn", "vbls", "vcas", "en_hvb", "fc_hv", "avdd"]:
        node = router.terminals[port][0]
        x, y = router.point(node)
        stage.label(METAL3 if node[0] == 3 else METAL4, port, x, y)
    return stage


STAGES = {
    "tia_input": draw_input,
    "tia_gain": draw_gain,
    "tia_output": draw_output,
}

for draw in STAGES.values():
    print(draw().write(os.environ.get("LAYOUT_OUT", "build/gds")))
