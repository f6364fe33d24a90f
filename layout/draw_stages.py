"""Drawn signal stages of the lane, from the kit's SG13_dev PCells (`make layout`)."""

import os

import klayout.db as db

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


def sink_row(stage, fingers, origins, row_y, collector_bus_bottom, vss_bus_top):
    """Current sinks on one row: collectors to a Metal1 bus above, emitters to their rppd below."""
    for origin in origins:
        q = npn(stage, fingers, origin, row_y)
        centre = (q["e"].left + q["e"].right) / 2

        # one narrow collector riser to the bus, since a full-width one adds 3 fF to the
        # follower's sink node, which outp sees through only 100 Ohm
        stage.rect(METAL1, centre - 1.0, q["c"].bottom, centre + 1.0, collector_bus_bottom)

        # emitter degeneration, 2 kOhm / 10
        resistor_y = row_y - 12.45
        r = rppd(stage, 10, 7.51, centre - 5.0, resistor_y)
        stage.rect(METAL2, centre - 2.0, r["high"].bottom, centre + 2.0, q["e"].top)
        stage.via1_row(centre - 1.9, centre + 1.9, r["high"].center().y)
        stage.rect(METAL1, r["low"].left, vss_bus_top, r["low"].right, r["low"].top)

        # base to vbn on Metal3
        stage.rect(METAL1, q["b"].left - 1.4, q["b"].bottom, q["b"].left + 0.4, q["b"].top)
        stage.stack(q["b"].left - 1.2, q["b"].center().y, 1, 3)
    return q["b"].center().y


def vss_frame(stage, half_width, bottom, top):
    """Metal1 ring of vss with substrate ties every 6 um."""
    stage.rect(METAL1, -half_width, bottom, half_width, bottom + 1.2)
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
    frame_bottom = -26.2
    frame_top = 10.6

    # the pair runs xqn1 xqp1 xqp2 xqn2, so col, op and emp take the short inner wiring
    for side in (1, -1):
        stage.half(side)
        qn = npn(stage, 1, -outer, 0.0)
        qp = npn(stage, 1, -inner, 0.0)

        # op joins the inner collectors on Metal1, on the outer ones above it
        stage.rect(METAL1, -inner - 0.4, qp["c"].bottom, -inner + 0.4, 3.0)
        stage.rect(METAL1, -inner - 0.4, 2.6, 0.0, 3.0)
        stage.rect(METAL1, -outer - 0.4, qn["c"].bottom, -outer + 0.4, 4.8)
        stage.rect(METAL1, -outer - 0.4, 4.4, 0.0, 4.8)

        # emitters on Metal3
        stage.stack(-inner, -0.4, 2, 3)
        stage.rect(METAL3, -inner - 0.2, -0.6, 0.0, -0.2)
        stage.stack(-outer, 0.4, 2, 3)
        stage.rect(METAL3, -outer - 0.2, 0.2, 0.0, 0.6)

        # col joins the inner bases on Metal1, ref the outer ones on Metal3
        stage.rect(METAL1, -inner - 0.975, qp["b"].bottom, 0.0, qp["b"].top)
        stage.rect(METAL1, -outer - 0.4, -2.3, -outer + 0.4, qn["b"].top)
        stage.stack(-outer, -2.1, 1, 3)
        stage.rect(METAL3, -outer - 0.2, -2.3, 0.0, -1.9)

        # degeneration, 42 Ohm a side, emp on the left and emn on the right
        degeneration = rppd(stage, 4.75, 0.5, -resistor_centre - 2.375, -5.44)
        drop_top = -0.2 if side > 0 else 0.6
        stage.rect(METAL2, -resistor_centre - 0.4, degeneration["high"].bottom, -resistor_centre + 0.4, drop_top)
        stage.stack(-resistor_centre, drop_top - 0.2, 2, 3)
        stage.via1_row(-resistor_centre - 0.35, -resistor_centre + 0.35, degeneration["high"].center().y)
        stage.rect(METAL1, degeneration["low"].left, -6.5, 0.0, degeneration["low"].top)

        # link to the degeneration capacitor
        stage.rect(METAL2, -resistor_centre, -4.9, -3.78, -4.5)
        stage.stack(-3.98, -4.7, 2, 5)

        # load, 120 Ohm a side
        load = rppd(stage, 4, 1.59, -resistor_centre - 2.0, 6.2)
        stage.rect(METAL1, -resistor_centre - 2.0, load["high"].bottom, 0.0, load["high"].top + 0.5)

        # clamp on each side, en_hvb across on Metal4
        clamped = clamp(stage, -16.0, -1.5, 4, frame_top - 1.0)
        stage.rect(METAL4, clamped["gate_x"] - 0.2, clamped["gate_y"] - 0.225, 0.0, clamped["gate_y"] + 0.225)

        # tail sinks, 4 x 10 fingers
        vbn_y = sink_row(stage, 10, sink_origins, sink_y, -6.8, frame_bottom + 1.2)
        stage.rect(METAL1, -48.0, -7.1, 0.0, -6.5)
        stage.rect(METAL3, -half_width + 2.0, vbn_y - 0.2, 0.0, vbn_y + 0.2)

    stage.half(1)
    drain = clamped["drain"]

    # emp over to its drop on the left
    stage.rect(METAL3, -resistor_centre - 0.2, -0.6, 0.0, -0.2)

    # op up to its load on the left, over on on Metal2
    stage.rect(METAL1, -resistor_centre - 0.4, 2.6, 0.0, 3.0)
    stage.rect(METAL2, -resistor_centre - 0.4, 2.6, -resistor_centre + 0.4, 6.07)
    stage.via1_row(-resistor_centre - 0.35, -resistor_centre + 0.35, 2.8)
    stage.via1_row(-resistor_centre - 0.35, -resistor_centre + 0.35, 5.92)

    # on up to its load on the right
    stage.rect(METAL1, resistor_centre - 0.4, 4.4, resistor_centre + 0.4, 6.07)

    # col down and out to the left clamp on Metal1, under the outer base
    stage.rect(METAL1, -inner - 0.9, -3.14, -inner - 0.66, qp["b"].top)
    stage.rect(METAL1, drain.right - 0.06, -3.14, -inner - 0.66, -2.9)
    stage.rect(METAL1, drain.right - 0.06, -3.14, drain.right + 0.18, drain.top)
    stage.rect(METAL1, drain.left, drain.bottom, drain.right + 0.18, drain.top)

    # ref out to the right clamp
    stage.rect(METAL1, outer, qn["b"].bottom, -drain.left, qn["b"].top)

    stage.label(METAL1, "col", 0.0, qp["b"].center().y)
    stage.label(METAL1, "ref", 13.0, qn["b"].center().y)
    stage.label(METAL1, "op", -2.0, 2.8)
    stage.label(METAL1, "on", 9.0, 4.6)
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

    vss_frame(stage, half_width, frame_bottom, frame_top)
    return stage


def draw_output():
    stage = Stage("tia_output")
    follower_centre = 7.5
    sink_origins = [-20.75, -45.6, -70.45]
    sink_y = -12.98
    half_width = 77.0
    frame_bottom = -27.7
    frame_top = 8.2

    for side in (1, -1):
        stage.half(side)
        base_net, emitter_net = ("op", "outp") if side > 0 else ("on", "outn")

        # follower, collector to avdd
        q = npn(stage, 4, -follower_centre - 2.775, 0.0)
        stage.rect(METAL1, q["c"].left + 0.925, q["c"].bottom, q["c"].right - 0.925, 5.6)
        stage.rect(METAL1, -11.0, 4.6, 0.0, 5.6)
        stage.label(METAL2, emitter_net, -follower_centre, 0.0)

        # isolation resistor, 100 Ohm
        isolation = rppd(stage, 6, 2.04, -follower_centre - 3.0, -6.98)
        stage.rect(METAL2, -follower_centre - 0.5, isolation["high"].bottom, -follower_centre + 0.5, q["e"].top)
        stage.via1_row(-follower_centre - 0.45, -follower_centre + 0.45, isolation["high"].center().y)
        stage.rect(METAL1, isolation["low"].left, -8.2, isolation["low"].right, isolation["low"].top)

        # base line out to the clamp
        clamped = clamp(stage, -16.0, -1.5, 3, frame_top - 1.0)
        stage.rect(METAL1, clamped["drain"].left, q["b"].bottom, q["b"].right, q["b"].top)
        stage.label(METAL1, base_net, -14.0, q["b"].center().y)
        stage.rect(METAL3, clamped["gate_x"] - 0.2, clamped["gate_y"] - 0.225, 0.0, clamped["gate_y"] + 0.225)

        # sinks, 3 x 10 fingers a side
        vbn_y = sink_row(stage, 10, sink_origins, sink_y, -8.5, frame_bottom + 1.2)
        stage.rect(METAL1, -73.0, -8.8, -0.5, -8.2)
        stage.rect(METAL3, -half_width + 2.0, vbn_y - 0.2, 0.0, vbn_y + 0.2)

    stage.half(1)
    stage.label(METAL3, "en_hvb", -13.0, clamped["gate_y"])
    stage.label(METAL3, "vbn", -half_width + 2.4, vbn_y)
    stage.label(METAL1, "avdd", 0.0, 5.1)
    stage.label(METAL1, "vss", 0.0, frame_bottom + 0.6)

    vss_frame(stage, half_width, frame_bottom, frame_top)
    return stage


# tia_input gets its own draw function and entry here once its redesign is settled
STAGES = {
    "tia_gain": draw_gain,
    "tia_output": draw_output,
}

for draw in STAGES.values():
    print(draw().write(os.environ.get("LAYOUT_OUT", "build/gds")))
