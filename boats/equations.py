from __future__ import annotations

import math
from dataclasses import dataclass, field

import sympy as sp

from boats.devices import Currents, Measured
from boats.noise import integrate
from boats.spec import Corner, Spec

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# symbols of the relations
A, B, N = sp.symbols("A B N", positive=True)
I, C, s = sp.symbols("I C s", positive=True)
T_r, t_b, f_s, f = sp.symbols("T_r t_b f_s f", positive=True)
kT, gamma, g_m, r_b = sp.symbols("kT gamma g_m r_b", positive=True)
g_mf, R_L, S_f, B_n = sp.symbols("g_mf R_L S_f B_n", positive=True)
V_reset, t_d, t_low = sp.symbols("V_reset t_d t_low", positive=True)
v_share, c_area, u = sp.symbols("v_share c_area u", positive=True)
V_DD, V_BE, I_s, R_s = sp.symbols("V_DD V_BE I_s R_s", positive=True)
V_SG, V_th, V_clamp, V_floor = sp.symbols("V_SG V_th V_clamp V_floor", positive=True)
I_fold, V_dsat, V_dsat2, V_SG2 = sp.symbols("I_fold V_dsat V_dsat2 V_SG2", positive=True)
delta, x = sp.symbols("delta x", positive=True)
I_limit = sp.symbols("I_limit", positive=True)


@dataclass(frozen=True)
class Relation:
    name: str
    expression: sp.Expr
    unit: str
    about: str


def _relations() -> dict[str, Relation]:
    items = [
        # ramp and converter
        Relation("slope", I / C, "V/s", "ramp slope, the ramp law"),
        Relation("window_time", (B - A) / s, "s", "time to cross the window"),
        Relation("ramp_time", (B - V_reset) / s, "s", "reset level to the latest crossing, at B"),
        Relation("time_lsb", (B - A) / (s * 2 ** N), "s", "time LSB"),
        Relation("voltage_lsb", (B - A) / 2 ** N, "V", "voltage LSB"),
        Relation("resolution", sp.log((B - A) / (s * t_b), 2), "bits", "resolution"),
        Relation("tdc_range", 1 / (4 * f_s), "s", "longest window the TDC takes, (B - A)/s below it"),
        Relation("lead_in", (B - V_reset) / s + t_d, "s", "reset level to B plus delay, within the RST-low time"),
        Relation("nyquist", 1 / (2 * t_b), "Hz", "top of the noise band"),

        # ramp capacitor from the kT/C share
        Relation("ktc", kT / C, "V^2", "kT/C of the reset"),
        Relation("capacitor_least", kT / v_share ** 2, "F", "ramp capacitor whose kT/C fills its share"),
        Relation("current_least", C * s, "A", "ramp current at the least capacitor and the slowest slope"),
        Relation("capacitor_area", C / c_area, "m^2", "cap_cmim area at the kit's density"),
        Relation("reset_fall", (I_limit - I) / C, "V/s", "RAMP's fall in reset, the limit's current less the source's"),

        # ramp source, Naraghi (4.10): current noise integrated from reset to the crossing
        Relation("ramp_kernel", sp.sin(sp.pi * f * T_r) ** 2 / (sp.pi * f * C) ** 2, "s^2/F^2",
                 "weight of the current noise density at f after T_r of integration"),
        Relation("ramp_thermal", 2 * kT * gamma * g_m * T_r / C ** 2, "V^2",
                 "white part of the source alone"),

        # comparator, Naraghi (4.9) and its HBT form, the pair counted twice
        Relation("comparator_mos", 2 * 4 * kT * gamma / g_m, "V^2/Hz", "hv-PMOS pair at the pair current"),
        Relation("comparator_hbt", 2 * (2 * kT / g_m + 4 * kT * r_b), "V^2/Hz", "npn13G2 pair"),
        Relation("comparator_fold", 2 * S_f / g_m ** 2, "V^2/Hz", "folding sources, referred by the pair"),
        Relation("comparator_load", 2 * 4 * kT / (R_L * g_m ** 2), "V^2/Hz", "loads, referred by the pair"),
        Relation("fold_density", 4 * kT * gamma * g_mf, "A^2/Hz", "one folding source's drain current noise"),

        # headroom of the plan at each corner
        Relation("collector", I_s * R_s, "V", "collectors over E, the bootstrap offset"),
        Relation("fold_at_b", V_DD - (B - V_BE + I_s * R_s), "V", "folding source, VIN = B"),
        Relation("fold_at_clamp", V_DD - (V_clamp - V_BE + I_s * R_s), "V", "folding source, RAMP at the clamp"),
        Relation("gate_at_a", A - V_BE + I_s * R_s - V_SG, "V", "cascode gate, VIN = A"),
        Relation("vce_at_a", sp.Max(I_s * R_s, V_floor + V_SG - (A - V_BE)), "V",
                 "pair VCE at VIN = A, the gate clipped at its sink's floor"),
        Relation("cascode_drain", sp.Max(A - V_BE + I_s * R_s - V_SG, V_floor) + V_th - I_fold * R_L, "V",
                 "cascode saturated with the whole folding current in its load"),
        Relation("tail_at_a", A - V_BE, "V", "tail, VIN = A"),
        Relation("ramp_source_at_b", V_DD - B - V_dsat - V_dsat2, "V", "ramp source and cascode, RAMP = B"),
        Relation("second_stage", V_DD - (I_fold * R_L + V_SG2) - V_dsat, "V", "second-stage tail"),

        # Ramp source without its cascode. A current that falls by delta over the window bends the ramp into a
        # parabola of depth delta/2, whose largest residual from its least-squares line is line_fit() of that.
        Relation("no_cascode", 100 * delta / 2 * line_fit(), "% of swing", "largest deviation from the line"),
    ]
    return {item.name: item for item in items}


def line_fit() -> sp.Expr:
    """Largest residual of x^2 from its least-squares line on [0, 1]."""
    c0, c1 = sp.symbols("c0 c1")
    error = sp.integrate((x ** 2 - c0 - c1 * x) ** 2, (x, 0, 1))
    best = sp.solve([sp.diff(error, c0), sp.diff(error, c1)], [c0, c1])
    residual = x ** 2 - best[c0] - best[c1] * x
    return sp.Max(*[abs(residual.subs(x, point)) for point in (0, sp.Rational(1, 2), 1)])


RELATIONS = _relations()


def derive_white_ramp() -> sp.Expr:
    """The ramp_kernel over a white density 4 kT gamma g_m, which gives Naraghi (4.10)."""
    white = 4 * kT * gamma * g_m
    return sp.simplify(sp.integrate(white * RELATIONS["ramp_kernel"].expression, (f, 0, sp.oo)))


def value(name: str, bindings: dict) -> float:
    result = RELATIONS[name].expression.subs(bindings)
    number = complex(sp.N(result))
    if number.imag or not math.isfinite(number.real):
        raise ValueError(f"relation {name} has no finite value at {bindings}")
    return number.real


@dataclass
class Figure:
    name: str
    formula: str
    value: float
    unit: str
    limit: str = ""
    margin: float | None = None


@dataclass
class CornerNumbers:
    corner: Corner
    figures: dict[str, Figure] = field(default_factory=dict)

    def add(self, name: str, value: float, unit: str = "", formula: str = "", limit: str = "",
            margin: float | None = None) -> None:
        relation = RELATIONS.get(name)
        self.figures[name] = Figure(name, formula or (str(relation.expression) if relation else ""), value,
                                    unit or (relation.unit if relation else ""), limit, margin)

    def __getitem__(self, name: str) -> float:
        return self.figures[name].value


def evaluate(spec: Spec, flow: Currents, measured: Measured) -> CornerNumbers:
    corner, targets, device = measured.corner, spec.targets, measured.figures
    numbers = CornerNumbers(corner)
    bindings = {A: targets.window_low_v, B: targets.window_high_v, N: targets.bits,
                kT: BOLTZMANN * (corner.temp + KELVIN)}

    # ramp law at this corner
    current, capacitor = device["ramp_mid_a"], device["cap_f"]
    numbers.add("slope", value("slope", {I: current, C: capacitor}))
    slope = numbers["slope"]
    bindings[s] = slope
    numbers.add("window_time", value("window_time", bindings))
    numbers.add("time_lsb", value("time_lsb", bindings))
    numbers.add("voltage_lsb", value("voltage_lsb", bindings))
    numbers.add("resolution", value("resolution", {**bindings, t_b: numbers["time_lsb"]}))
    tdc = value("tdc_range", {f_s: targets.frequency_hz})
    numbers.add("tdc_range", tdc)
    numbers.figures["window_time"].limit = f"< {tdc * 1e9:.0f} ns, tdc_range"
    numbers.figures["window_time"].margin = tdc - numbers["window_time"]
    lead = value("lead_in", {**bindings, V_reset: device["reset_level_v"], t_d: targets.comparator_delay_s})
    numbers.add("lead_in", lead, limit=f"<= {targets.reset_low_s * 1e9:.0f} ns", margin=targets.reset_low_s - lead)
    band_high = value("nyquist", {t_b: numbers["time_lsb"]})
    numbers.add("nyquist", band_high)
    numbers.add("ramp_time", value("ramp_time", {**bindings, V_reset: device["reset_level_v"]}))
    band_low = targets.band_low_hz

    # kT/C
    numbers.add("ktc", value("ktc", {**bindings, C: capacitor}))

    # ramp source: integrate the measured current density with the kernel
    kernel = sp.lambdify(f, RELATIONS["ramp_kernel"].expression.subs({T_r: numbers["ramp_time"], C: capacitor}),
                         "math")
    weighted = [(frequency, density * kernel(frequency)) for frequency, density in measured.ramp_noise]
    ramp_high = min(measured.ramp_noise[-1][0], 1e9)
    numbers.add("ramp", integrate(weighted, band_low, ramp_high), "V^2",
                f"integral of S_I(f) * ({RELATIONS['ramp_kernel'].expression}) df from {band_low:g} Hz")
    source_gamma = device["source_density"] / (4 * bindings[kT] * device["source_alone_gm_s"])
    numbers.add("ramp_thermal", value("ramp_thermal", {**bindings, gamma: source_gamma, g_m: device["source_gm_s"],
                                                      T_r: numbers["ramp_time"], C: capacitor}))
    numbers.add("source_gamma", source_gamma, "", "S_I / (4 kT g_m) of the source alone")

    # comparator: pair, folding sources and loads over the stage's noise bandwidth
    gain = measured.stage_gain
    level = gain[0][1]
    shape = [(frequency, (magnitude / level) ** 2) for frequency, magnitude in gain]
    bandwidth = integrate(shape, band_low, band_high)
    numbers.add("noise_bandwidth", bandwidth, "Hz", "integral of (G(f)/G(0))^2 df of the half circuit")
    fold_gamma = device["fold_density"] / (4 * bindings[kT] * device["fold_gm_s"])
    numbers.add("fold_gamma", fold_gamma, "", "S_I / (4 kT g_m) of one folding source")
    constants = {kT: bindings[kT], gamma: fold_gamma}
    comparator = {**constants, g_m: device["pair_gm_s"], r_b: device["rb_ohm"], R_L: device["load_ohm"],
                  S_f: value("fold_density", {**constants, g_mf: device["fold_gm_s"]})}
    for part in ("comparator_hbt", "comparator_fold", "comparator_load"):
        numbers.add(part, value(part, comparator))
    density = sum(numbers[part] for part in ("comparator_hbt", "comparator_fold", "comparator_load"))
    numbers.add("comparator", density * bandwidth, "V^2", "(hbt + fold + load) * noise_bandwidth")
    mos_gamma = device["mos_density"] / (4 * bindings[kT] * device["mos_gm_s"])
    numbers.add("comparator_mos", value("comparator_mos", {**bindings, gamma: mos_gamma, g_m: device["mos_gm_s"]}))

    # total against the row
    total = math.sqrt(numbers["ktc"] + numbers["ramp"] + numbers["comparator"])
    noise_row = spec.row("input_noise").high * 1e-3
    numbers.add("total", total, "V rms", "sqrt(ktc + ramp + comparator)", f"<= {noise_row * 1e3:g} mV",
                noise_row - total)
    numbers.add("comparator_share", math.sqrt(numbers["comparator"]) / noise_row, "",
                "sqrt(comparator) / input_noise limit")

    # tail cut to a tenth: the pair's gm falls tenfold, the rest stays
    tenth = {**comparator, g_m: device["pair_gm_s"] / 10}
    tenth_density = sum(value(part, tenth) for part in ("comparator_hbt", "comparator_fold", "comparator_load"))
    tenth_total = math.sqrt(numbers["ktc"] + numbers["ramp"] + tenth_density * bandwidth)
    numbers.add("tail_tenth_total", tenth_total, "V rms", "total with g_m / 10", f"> {noise_row * 1e3:g} mV to be caught",
                tenth_total - noise_row)

    # ramp source without its cascode
    drop = (device["bare_low_a"] - device["bare_high_a"]) / device["ramp_mid_a"]
    no_cascode = value("no_cascode", {delta: drop})
    limit = spec.row("ramp_nonlinearity").high
    numbers.add("no_cascode", no_cascode, limit=f"> {limit:g} % to be caught", margin=no_cascode - limit)

    # headroom
    vdd = corner.vdd
    head = {A: targets.window_low_v, B: targets.window_high_v, V_DD: vdd, V_BE: device["vbe_v"],
            I_s: flow.bootstrap_net, R_s: device["rs_ohm"], V_SG: device["replica_vsg_v"],
            V_th: device["cascode_vth_v"], V_clamp: device["clamp_v"], V_floor: targets.gate_floor_v,
            I_fold: device["fold_current_a"], R_L: device["load_ohm"]}
    numbers.add("collector", value("collector", head))
    fold_floor = targets.folding_source_v
    for name in ("fold_at_b", "fold_at_clamp"):
        found = value(name, head)
        numbers.add(name, found, limit=f">= {fold_floor:g} V", margin=found - fold_floor)
    numbers.add("gate_at_a", value("gate_at_a", head), limit=f"clips below {targets.gate_floor_v:g} V")
    vce_row = spec.row("hbt_vce").high
    vce = value("vce_at_a", head)
    numbers.add("vce_at_a", vce, limit=f"<= {vce_row:g} V", margin=vce_row - vce)
    drain = value("cascode_drain", head)
    numbers.add("cascode_drain", drain, limit=">= 0 V", margin=drain)
    tail = value("tail_at_a", head)
    numbers.add("tail_at_a", tail, limit=f">= {targets.tail_v:g} V", margin=tail - targets.tail_v)
    source = value("ramp_source_at_b", {**head, V_dsat: device["source_vdsat_v"],
                                         V_dsat2: device["ramp_cascode_vdsat_v"]})
    numbers.add("ramp_source_at_b", source, limit=">= 0 V", margin=source)
    second = value("second_stage", {**head, V_SG2: device["second_vsg_v"], V_dsat: device["second_tail_vdsat_v"]})
    numbers.add("second_stage", second, limit=">= 0 V", margin=second)
    return numbers


def system(spec: Spec) -> list[Figure]:
    """Numbers that follow from the specification and targets alone, at the slowest slope."""
    targets = spec.targets
    hot = max(corner.temp for corner in spec.corners)
    bindings = {A: targets.window_low_v, B: targets.window_high_v, N: targets.bits, s: targets.slope_min_v_per_s,
                kT: BOLTZMANN * (hot + KELVIN), f_s: targets.frequency_hz}
    figures = []
    for name in ("window_time", "time_lsb", "voltage_lsb", "tdc_range"):
        figures.append(Figure(name, str(RELATIONS[name].expression), value(name, bindings), RELATIONS[name].unit))
    least = value("capacitor_least", {**bindings, v_share: targets.ktc_share_v})
    figures.append(Figure("capacitor_least", str(RELATIONS["capacitor_least"].expression), least, "F"))
    figures.append(Figure("current_least", str(RELATIONS["current_least"].expression),
                          value("current_least", {**bindings, C: least}), "A"))
    return figures


def worst(numbers: dict[str, CornerNumbers], name: str, fault: bool = False) -> tuple[str, Figure]:
    """A design limit holds at its worst corner, the least margin; a fault is caught at its best, the most."""
    if not numbers:
        raise ValueError(f"no corners to judge {name}")
    for corner, found in numbers.items():
        if name not in found.figures or found.figures[name].margin is None:
            raise ValueError(f"{corner}: {name} has no limit")
    pick = max if fault else min
    corner = pick(numbers, key=lambda key: numbers[key].figures[name].margin)
    return corner, numbers[corner].figures[name]
