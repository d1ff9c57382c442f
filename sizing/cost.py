import json
import math
from pathlib import Path

from . import genes as chromosome
from . import kit

PELGROM = Path(__file__).resolve().parent / "pelgrom.json"
COMPARATOR = Path(__file__).resolve().parent.parent / "ip" / "hostrim_comp.spice"

POWER_SCALE_UW = 40.0
AREA_SCALE_UM2 = 200.0
STEEP_SLOPE = 10.0  # beyond the acceptable bound, relative to the linear part

# (kind, feasible, acceptable)
DELAY_NS = ("max", 200.0, 300.0)
HEADROOM_V = ("min", 0.10, 0.05)
OFFSET_MV = ("max", 1.0, 1.5)
# Share of the tail taken by the end code's injected current; above 0.6 the load
# mirror starves and the falling edge slows.
INJECTION = ("max", 0.5, 0.6)


def penalty(value, kind, feasible, acceptable):
    """Zero inside the feasible bound, 1 at the acceptable bound, steep beyond it."""
    if not all(math.isfinite(number) for number in (value, feasible, acceptable)):
        raise ValueError(f"penalty needs finite numbers, got {value}, {feasible}, {acceptable}")
    if kind == "max":
        if not acceptable > feasible:
            raise ValueError(f"max-type penalty needs acceptable > feasible, got {feasible}, {acceptable}")
        excess = (value - feasible) / (acceptable - feasible)
    elif kind == "min":
        if not acceptable < feasible:
            raise ValueError(f"min-type penalty needs acceptable < feasible, got {feasible}, {acceptable}")
        excess = (feasible - value) / (feasible - acceptable)
    else:
        raise ValueError(f"penalty kind must be min or max, got {kind!r}")

    if excess <= 0.0:
        return 0.0
    if excess <= 1.0:
        return excess
    return 1.0 + STEEP_SLOPE * (excess - 1.0)


def offset_sigma_mv(genes, gm1_us, gm3_us, an_mv_um, ap_mv_um):
    """Input-referred offset sigma of the pair and its mirror load."""
    if not (gm1_us > 0.0 and gm3_us >= 0.0):
        raise ValueError(f"gm1 {gm1_us} uS and gm3 {gm3_us} uS give no offset")
    written = chromosome.params(genes)
    input_pair = an_mv_um ** 2 / (written["comp_w1"] * written["comp_l1"])
    load = ap_mv_um ** 2 / (written["comp_w3"] * written["comp_l3"]) * (gm3_us / gm1_us) ** 2
    return math.sqrt(2.0) * math.sqrt(input_pair + load)


LOAD_COEFFICIENTS = {  # model of M3, field of the Pelgrom record
    "sky130_fd_pr__pfet_01v8": "ap_mv_um",
    "sky130_fd_pr__pfet_01v8_lvt": "ap_lvt_mv_um",
}


def load_model(netlist=COMPARATOR):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[0].lower() == "xm3":
            return words[5]
    raise ValueError(f"no xm3 line in {netlist}")


def load_coefficients(path=PELGROM, netlist=COMPARATOR):
    """Pelgrom coefficients of the input pair and of the model used for the load mirror."""
    model = load_model(netlist)
    if model not in LOAD_COEFFICIENTS:
        raise ValueError(f"no Pelgrom coefficient is measured for the load model {model}")
    try:
        record = json.loads(Path(path).read_text())
        an, ap = float(record["an_mv_um"]), float(record[LOAD_COEFFICIENTS[model]])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ValueError(f"no Pelgrom coefficients in {path}: {error}") from None
    if not (an > 0.0 and ap > 0.0 and math.isfinite(an) and math.isfinite(ap)):
        raise ValueError(f"Pelgrom coefficients in {path} are not positive: {an}, {ap}")
    return an, ap


def score(genes, figures, coefficients):
    """Cost of one simulated candidate and its terms. figures maps corner to values."""
    if set(figures) != set(kit.CORNERS):
        raise ValueError(f"figures for {sorted(figures)}, expected {sorted(kit.CORNERS)}")
    an, ap = coefficients

    power_uw = max(figures[name]["idd_ua"] * kit.CORNERS[name].vdd for name in figures)
    area_um2 = chromosome.gate_area(genes)
    delay_ns = max(max(values["tpd_rise_ns"], values["tpd_fall_ns"]) for values in figures.values())
    headroom_v = figures["ss_cold"]["headroom_min_v"]
    injection = max(values["inj_ratio"] for values in figures.values())
    sigma_mv = max(offset_sigma_mv(genes, values["gm1_us"], values["gm3_us"], an, ap)
                   for values in figures.values())

    terms = {
        "power": power_uw / POWER_SCALE_UW,
        "area": area_um2 / AREA_SCALE_UM2,
        "delay": penalty(delay_ns, *DELAY_NS),
        "headroom": penalty(headroom_v, *HEADROOM_V),
        "offset": penalty(sigma_mv, *OFFSET_MV),
        "injection": penalty(injection, *INJECTION),
    }
    measures = {"power_uw": power_uw, "area_um2": area_um2, "delay_ns": delay_ns,
                "headroom_v": headroom_v, "sigma_mv": sigma_mv, "injection": injection}
    total = sum(terms.values())
    if not math.isfinite(total):
        raise ValueError(f"cost is not finite: {terms}")
    return total, terms, measures
