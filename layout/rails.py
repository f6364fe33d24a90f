"""High-current routes of the drawn stages, each with the current it is sized for."""

from dataclasses import dataclass

MARGIN = 1.25

# SG13G2 Process Specification, section 2.15 (Maximum Current Densities), 11 years at 105 C.
# mA per um of width, and the fixed limit that applies up to a narrow width
DENSITY = {
    "Metal1": (1.0, 0.36, 0.36),
    "Metal2": (2.0, 0.3, 0.6),
    "Metal3": (2.0, 0.3, 0.6),
    "Metal4": (2.0, 0.3, 0.6),
    "Metal5": (2.0, 0.3, 0.6),
    "TopMetal1": (15.0, 0.0, 0.0),
}

# mA per cut
CUT = {
    "Cont": 0.3,
    "Via1": 0.4,
    "Via2": 0.4,
    "Via3": 0.4,
    "Via4": 0.4,
    "TopVia1": 1.4,
}


@dataclass(frozen=True)
class Route:
    stage: str
    name: str
    current_ma: float
    layer: str
    width_um: float
    via: str = ""
    cuts: int = 0


def width_limit(layer, width):
    """Largest DC current in mA that a wire of this width may carry."""
    if layer not in DENSITY:
        raise KeyError(f"no current density for {layer}")
    density, narrow_width, narrow_limit = DENSITY[layer]
    if width <= 0:
        return 0.0
    if width <= narrow_width:
        return narrow_limit
    return density * width


def cut_limit(via, cuts):
    if via not in CUT:
        raise KeyError(f"no current per cut for {via}")
    return CUT[via] * cuts


def faults(route):
    """What a route lacks, in words; empty when it holds its current with the margin."""
    need = route.current_ma * MARGIN
    found = []
    if width_limit(route.layer, route.width_um) < need:
        found.append(f"{route.layer} {route.width_um} um carries {width_limit(route.layer, route.width_um):.2f} mA, needs {need:.2f}")
    if route.via:
        if cut_limit(route.via, route.cuts) < need:
            found.append(f"{route.cuts} x {route.via} carry {cut_limit(route.via, route.cuts):.2f} mA, needs {need:.2f}")
    return found


def cuts_for(current_ma, via):
    """Fewest cuts that hold a current with the margin."""
    cuts = 1
    while cut_limit(via, cuts) < current_ma * MARGIN:
        cuts += 1
    return cuts


# currents are the largest of ff at 85 C and ss at 0 C, DAC codes 0 and 63, with +200 uA into in
ROUTES = [
    # tia_gain, 3.9 mA from avdd_sw through the loads and the pair to four tail sinks. with
    # +200 uA at in the pair steers up to 3.5 mA to one side, so each side is sized for it
    Route("tia_gain", "avdd_sw bar over the loads", 3.9, "Metal1", 5.0),
    Route("tia_gain", "pair emitter to its emp or emn bar", 1.75, "Metal3", 1.4, "Via2", 6),
    Route("tia_gain", "emp drop to the degeneration", 3.5, "Metal2", 2.4, "Via1", 11),
    Route("tia_gain", "emn drop to the degeneration", 3.5, "Metal2", 2.4, "Via1", 11),
    Route("tia_gain", "emn drop onto its bar", 3.5, "Metal2", 2.4, "Via2", 15),
    Route("tia_gain", "degeneration to the tail bus", 3.5, "Metal1", 4.69),
    Route("tia_gain", "tail bus", 2.0, "Metal1", 3.1),
    Route("tia_gain", "tail sink collector riser", 0.5, "Metal1", 1.0),
    Route("tia_gain", "tail sink emitter to its resistor", 1.0, "Metal2", 4.0, "Via1", 9),
    Route("tia_gain", "tail sink resistor to vss", 1.0, "Metal1", 9.96),
    Route("tia_gain", "vss frame, bottom", 2.0, "Metal1", 3.0),

    # tia_gain outputs, the same steering puts 3.46 mA into one load and up to 1.75 mA into
    # each collector
    Route("tia_gain", "op collector riser", 1.75, "Metal1", 2.2, "Via1", 6),
    Route("tia_gain", "op bar to the load", 3.46, "Metal2", 2.2),
    Route("tia_gain", "op load end", 3.46, "Metal1", 4.4, "Via1", 11),
    Route("tia_gain", "on collector riser", 1.75, "Metal1", 2.2, "Via1", 6),
    Route("tia_gain", "on riser onto its bar", 1.75, "Metal3", 2.2, "Via3", 6),
    Route("tia_gain", "on bar", 1.75, "Metal4", 1.2),
    Route("tia_gain", "on load end", 3.46, "Metal1", 4.4, "Via1", 11),
    Route("tia_gain", "on bar onto the load", 3.46, "Metal3", 4.4, "Via3", 11),

    # tia_output, 2.9 mA a side from avdd through the followers to three sinks
    Route("tia_output", "avdd bar to the follower collectors", 3.0, "Metal1", 5.0),
    Route("tia_output", "follower collector riser", 3.0, "Metal1", 5.55),
    Route("tia_output", "follower emitter to the isolation resistor", 3.0, "Metal2", 2.0, "Via1", 10),
    Route("tia_output", "isolation resistor to the sink bus", 3.0, "Metal1", 5.96),
    Route("tia_output", "sink bus by the isolation resistor", 3.0, "Metal1", 3.9),
    Route("tia_output", "sink bus beyond the first sink", 2.0, "Metal1", 2.6),
    Route("tia_output", "sink bus beyond the second sink", 1.0, "Metal1", 1.3),
    Route("tia_output", "sink collector riser", 0.5, "Metal1", 1.0),
    Route("tia_output", "sink emitter to its resistor", 1.0, "Metal2", 4.0, "Via1", 9),
    Route("tia_output", "sink resistor to vss", 1.0, "Metal1", 9.96),
    Route("tia_output", "vss frame, bottom", 3.0, "Metal1", 4.0),

    # tia_input, towers from each supply pin up to the TopMetal1 rails. widths are the pins'
    Route("tia_input", "xq1 vss tower", 7.85, "Metal3", 7.04, "Via2", 25),
    Route("tia_input", "xq1 vss top vias", 7.85, "TopMetal1", 1.64, "TopVia1", 8),
    Route("tia_input", "xq1r vss tower", 1.31, "Metal3", 1.49, "Via2", 5),
    Route("tia_input", "xq1r vss top vias", 1.31, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xreg vss tower", 3.52, "Metal2", 15.96, "Via1", 11),
    Route("tia_input", "xreg vss top vias", 3.52, "TopMetal1", 1.64, "TopVia1", 4),
    Route("tia_input", "xref vss tower", 1.96, "Metal2", 3.96, "Via1", 7),
    Route("tia_input", "xref vss top vias", 1.96, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xregr vss tower", 0.88, "Metal2", 3.96, "Via1", 3),
    Route("tia_input", "xregr vss top vias", 0.88, "TopMetal1", 1.64, "TopVia1", 1),
    Route("tia_input", "xrefr vss tower", 0.49, "Metal2", 0.96, "Via1", 2),
    Route("tia_input", "xrefr vss top vias", 0.49, "TopMetal1", 1.64, "TopVia1", 1),
    Route("tia_input", "xrfol vss tower", 1.2, "Metal2", 1.96, "Via1", 4),
    Route("tia_input", "xrfol vss top vias", 1.2, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xrc avdd_sw tower", 7.85, "Metal2", 7.96, "Via1", 25),
    Route("tia_input", "xrc avdd_sw top vias", 7.85, "TopMetal1", 1.64, "TopVia1", 8),
    Route("tia_input", "xrc3 avdd_sw tower", 5.9, "Metal2", 19.96, "Via1", 19),
    Route("tia_input", "xrc3 avdd_sw top vias", 5.9, "TopMetal1", 1.64, "TopVia1", 6),
    Route("tia_input", "xrcr avdd_sw tower", 1.31, "Metal2", 1.96, "Via1", 5),
    Route("tia_input", "xrcr avdd_sw top vias", 1.31, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xrc3r avdd_sw tower", 1.37, "Metal2", 4.96, "Via1", 5),
    Route("tia_input", "xrc3r avdd_sw top vias", 1.37, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xpsrc avdd_sw tower", 1.2, "Metal2", 15.76, "Via1", 4),
    Route("tia_input", "xpsrc avdd_sw top vias", 1.2, "TopMetal1", 1.64, "TopVia1", 2),
    Route("tia_input", "xbleed avdd_sw tower", 0.5, "Metal2", 6.4, "Via1", 2),
    Route("tia_input", "xbleed avdd_sw top vias", 0.5, "TopMetal1", 1.64, "TopVia1", 1),
    Route("tia_input", "tower to its rail", 7.85, "TopMetal1", 1.64),
    Route("tia_input", "c3 strap", 5.9, "Metal1", 7.4),
    Route("tia_input", "rc3 strap", 1.37, "Metal1", 1.85),
    Route("tia_input", "eg strap", 3.52, "Metal2", 2.25, "Via1", 11),
    Route("tia_input", "ef strap to its resistor", 1.96, "Metal2", 1.6, "Via1", 7),
    Route("tia_input", "ef strap between the sinks", 0.98, "Metal2", 2.0),
    Route("tia_input", "egr strap", 0.88, "Metal2", 0.895, "Via1", 3),
    Route("tia_input", "efr strap", 0.49, "Metal2", 0.945, "Via1", 2),

    # tia_input signal routes that carry the bias, q2e, q2c and load with the photocurrent on top
    Route("tia_input", "q2e strap", 7.85, "Metal2", 5.2, "Via1", 25),
    Route("tia_input", "rq2e strap", 1.31, "Metal2", 1.2, "Via1", 5),
    Route("tia_input", "xq2 q2c tower", 7.8, "Metal2", 7.4, "Via1", 25),
    Route("tia_input", "xq2 q2c top vias", 7.8, "TopMetal1", 7.4, "TopVia1", 7),
    Route("tia_input", "xrc load tower", 7.4, "Metal2", 7.96, "Via1", 24),
    Route("tia_input", "xrc load top vias", 7.4, "TopMetal1", 7.96, "TopVia1", 7),
    Route("tia_input", "xq3 f tower", 5.9, "Metal2", 4.0, "Via2", 19),
    Route("tia_input", "xq3 f top vias", 5.9, "TopMetal1", 4.0, "TopVia1", 6),
    Route("tia_input", "xrls f tower", 3.52, "Metal2", 3.96, "Via1", 11),
    Route("tia_input", "xrls f top vias", 3.52, "TopMetal1", 3.96, "TopVia1", 4),
    Route("tia_input", "xqfa f tower", 0.98, "Metal2", 2.0, "Via1", 4),
    Route("tia_input", "xqfa f top vias", 0.98, "TopMetal1", 2.0, "TopVia1", 1),
    Route("tia_input", "xqfb f tower", 0.98, "Metal2", 2.0, "Via1", 4),
    Route("tia_input", "xqfb f top vias", 0.98, "TopMetal1", 2.0, "TopVia1", 1),
    Route("tia_input", "f sink collector strip", 0.49, "Metal1", 0.94),
    Route("tia_input", "f trunk", 5.9, "TopMetal1", 1.64),
    Route("tia_input", "f branch to rls", 3.52, "TopMetal1", 1.64),
    Route("tia_input", "g strap", 3.52, "Metal1", 9.56),
    Route("tia_input", "g collector strip", 1.37, "Metal1", 1.75),
    Route("tia_input", "rcol strap", 1.31, "Metal1", 1.96),
    Route("tia_input", "rcol collector strip", 0.39, "Metal1", 0.74),
    Route("tia_input", "rg strap", 0.88, "Metal1", 2.96),
    Route("tia_input", "xq3r rfol tower", 1.38, "Metal2", 1.49, "Via2", 5),
    Route("tia_input", "xq3r rfol top vias", 1.38, "TopMetal1", 1.49, "TopVia1", 2),
    Route("tia_input", "xrlsr rfol tower", 0.88, "Metal2", 1.8, "Via1", 3),
    Route("tia_input", "xrlsr rfol top vias", 0.88, "TopMetal1", 1.8, "TopVia1", 1),
    Route("tia_input", "xqfr rfol tower", 0.5, "Metal2", 2.0, "Via1", 2),
    Route("tia_input", "xqfr rfol top vias", 0.5, "TopMetal1", 2.0, "TopVia1", 1),
    Route("tia_input", "damping resistor strap", 0.4, "Metal1", 1.0),
    Route("tia_input", "xbleed col tower", 0.4, "Metal2", 1.2, "Via1", 2),
    Route("tia_input", "xrdamp col tower", 0.4, "Metal2", 1.96, "Via1", 2),
    Route("tia_input", "col strap", 0.4, "Metal5", 0.3),
    Route("tia_input", "rfol trunk", 1.38, "TopMetal1", 1.64),
    Route("tia_input", "rfol branch to its sink", 0.5, "TopMetal1", 1.64),

    # tia_input, the ref buffer's 1.0 mA (1.0 V across rfol at ff and ss) on Metal5
    Route("tia_input", "xpsrc ref tower", 1.2, "Metal2", 14.2, "Via1", 4),
    Route("tia_input", "xpfol ref tower", 1.2, "Metal2", 17.76, "Via1", 4),
    Route("tia_input", "xpfol dfol tower", 1.2, "Metal2", 16.0, "Via1", 4),
    Route("tia_input", "xrfol dfol tower", 1.2, "Metal2", 1.96, "Via1", 4),
    Route("tia_input", "ref strap", 1.2, "Metal5", 1.6),
    Route("tia_input", "dfol strap", 1.2, "Metal5", 1.6),
    Route("tia_input", "avdd_sw rail", 18.1, "TopMetal1", 2.0),
    Route("tia_input", "vss rail", 17.2, "TopMetal1", 2.0),
]


def route(stage, name):
    for entry in ROUTES:
        if entry.stage == stage and entry.name == name:
            return entry
    raise KeyError(f"{stage} has no route {name!r}")
