import math

from .gp import Mono, Problem, condense

# operating targets
VDD = {"tt": 1.20, "slow": 1.14}
VCM = (0.46, 0.70)
VCM_TT = 0.60
VA = {"tt": 0.58, "slow": 0.64}
CORE_GAIN = 0.9
F_CROSS = 200e3
F_UNITY = F_CROSS / CORE_GAIN
UNITY_BAND = (0.8, 1.25)
P2_RATIO = 4.0
P3_RATIO = 8.0
LP_RATIO = 10.0
GAIN_MIN = 1000.0
FIRST_GAIN_MIN = 30.0
COPY_ERROR = 0.05

# the least relaxation (section IV) stretches the fitted ranges ten times more readily than any target
TARGET_WEIGHT = 0.1
OFFSET_SIGMA = 0.4
PELGROM = {"n": 3.9, "p": 2.2}
LEG_CURRENT = 1.0
DEGENERATION = 0.2
# the kit's rhigh mismatch (5 % um) on a 0.5 um degeneration gave 7 mV of untrimmed VREF sigma
# degeneration is drawn from the core's rhigh unit, twice the first unit's area, so it matches the other core resistors
DEGENERATION_W = 2.8
RHIGH_UNIT_L = 49.0
RHIGH_SLOW = 1700.0 / 1360.0
# twice the mirror gate area of the first core's 2 mV in 600
LEG_SIGMA = 1.4 / 600.0
LOAD = 600.0
# start-up hold of x to the replica, in MOhm
HOLD = 0.24
MARGIN = 0.05
JUNCTION = 1.0

# passives
RHIGH_SHEET, RHIGH_W, RHIGH_DW, RHIGH_CONTACT = 1360.0, 0.5, 0.08, 320.0
RPPD_SHEET, RPPD_W, RPPD_DW, RPPD_CONTACT = 260.0, 0.5, -0.006, 70.0
MIM_AREA, MIM_EDGE = 1.5, 0.04

# estimated wire loads in fF, from route length at about 0.1 fF/um
WIRES = {"x": 10.0, "y": 5.0, "tail": 5.0, "nb": 10.0, "pgf": 5.0, "sb": 2.0, "se": 2.0, "cz": 3.0,
         "hold": 2.0, "xr": 2.0, "pgs": 2.0, "pdb": 2.0}

# device -> polarity, width, length and current variables (current as a monomial of variables)
DEVICES = {
    "pair": "n", "load": "p", "tail": "n", "stage": "p", "sink": "n", "bias": "n", "mirror": "p",
}
KINDS = ("gm", "gds", "vgs", "vdsat", "cgg")

VARIABLES = {
    "w_pair": (0.5, 80), "l_pair": (0.5, 40), "i_half": (0.03, 0.5),
    "w_load": (0.5, 80), "l_load": (0.5, 20),
    "w_tail": (0.5, 40), "l_tail": (0.5, 20),
    "w_stage": (0.5, 40), "l_stage": (0.5, 20), "i_stage": (0.05, 1.5),
    "w_sink": (0.5, 40), "l_sink": (0.5, 20),
    "w_bias": (0.5, 40), "l_bias": (0.5, 20), "i_bias": (0.03, 1.0),
    "w_mirror": (0.5, 40), "l_mirror": (0.5, 20),
    "c_miller": (200, 5000), "r_zero": (5, 150), "r_filter": (0.1, 4), "c_filter": (200, 5000),
}


def v(name):
    return Mono(1.0, {name: 1.0})


def device_terms(name):
    """Width, length and drain current of a device as monomials of the design variables."""
    currents = {
        "pair": v("i_half"), "load": v("i_half"), "tail": 2 * v("i_half"),
        "stage": v("i_stage"), "sink": v("i_stage"), "bias": v("i_bias"), "mirror": Mono(LEG_CURRENT),
    }
    return v(f"w_{name}"), v(f"l_{name}"), currents[name]


def model(fits, device, kind):
    """A fitted device quantity as a monomial that carries its own uncertainty key."""
    fit = fits[device][kind]
    width, length, current = device_terms(device)
    a, b, c = fit.exponents
    return Mono(logc=fit.logc) * width ** a * length ** b * current ** c * Mono(models={(device, kind): 1.0})


def node_x(fits):
    wp, _, _ = device_terms("pair")
    wl, _, _ = device_terms("load")
    return model(fits, "stage", "cgg") + JUNCTION * (wp + wl) + WIRES["x"]


def node_out():
    ws, _, _ = device_terms("stage")
    wk, _, _ = device_terms("sink")
    return JUNCTION * (ws + wk) + LOAD


def build(fits, boxes, point, targets):
    """The robust GP of the amplifier and the core mirror legs. `point` holds log values used to
    condense the few posynomials that sit on the large side of a constraint."""
    bounds = dict(VARIABLES)
    problem = Problem(list(VARIABLES), bounds)
    m = lambda device, kind: model(fits, device, kind)

    # current, with a small area term so that unconstrained sizes settle
    gate_area = sum((v(f"w_{d}") * v(f"l_{d}") for d in DEVICES if d != "mirror"), Mono(0.0, logc=-80))
    passive = 1e-5 * (v("c_miller") + v("c_filter")) + 0.02 * (v("r_filter") + DEGENERATION / v("i_bias")) \
        + 1e-4 * v("r_zero")
    problem.minimise(2 * v("i_half") + v("i_stage") + v("i_bias") + 1e-4 * gate_area
                     + 3e-4 * v("w_mirror") * v("l_mirror") + passive)

    # matched current densities
    problem.equal("stage density", v("w_stage") * v("i_half") / (v("w_load") * v("i_stage")))
    problem.equal("stage length", v("l_stage") / v("l_load"))
    problem.equal("tail ratio", v("w_tail") * v("i_bias") / (v("w_bias") * 2 * v("i_half")))
    problem.equal("sink ratio", v("w_sink") * v("i_bias") / (v("w_bias") * v("i_stage")))
    problem.equal("tail length", v("l_tail") / v("l_bias"))
    problem.equal("sink length", v("l_sink") / v("l_bias"))

    # gain and offset
    gain = targets["gain"]
    problem.require("gain", gain * (m("pair", "gds") + m("load", "gds")) * (m("stage", "gds") + m("sink", "gds"))
                    / (m("pair", "gm") * m("stage", "gm")), relax=TARGET_WEIGHT / 2)
    sigma = targets["offset_sigma"]
    an, ap = PELGROM["n"], PELGROM["p"]
    first = (m("pair", "gds") + m("load", "gds")) / m("pair", "gm")
    problem.require("first gain", targets["first_gain"] * first, relax=TARGET_WEIGHT / 2)
    second = (ap ** 2 / (v("w_stage") * v("l_stage")) + ap ** 2 / (v("w_load") * v("l_load"))
              + (an ** 2 / (v("w_sink") * v("l_sink")) + an ** 2 / (v("w_bias") * v("l_bias")))
              * (m("sink", "gm") / m("stage", "gm")) ** 2)
    problem.require("offset", (2 * an ** 2 / (v("w_pair") * v("l_pair"))
                               + 2 * ap ** 2 / (v("w_load") * v("l_load"))
                               * (m("load", "gm") / m("pair", "gm")) ** 2
                               + second * first * first) / sigma ** 2, relax=TARGET_WEIGHT / 2)

    # tail and sink copies hold their ratio although their drains sit away from the bias diode
    problem.require("tail copy", m("tail", "gds") * 0.3 / (2 * v("i_half") * COPY_ERROR), relax=TARGET_WEIGHT)
    problem.require("sink copy", m("sink", "gds") * 0.4 / (v("i_stage") * COPY_ERROR), relax=TARGET_WEIGHT)

    # bandwidth, second pole, zero, bias low-pass (gm in uS, C in fF, R in kOhm or MOhm)
    low, high = targets["unity_low"], targets["unity_high"]
    problem.require("unity low", 2 * math.pi * low * v("c_miller") / (1e9 * m("pair", "gm")), relax=TARGET_WEIGHT)
    problem.require("unity high", 1e9 * m("pair", "gm") / (2 * math.pi * high * v("c_miller")), relax=TARGET_WEIGHT)
    cx, cl = node_x(fits), node_out()
    p2 = targets["second_pole"]
    problem.require("second pole", 2 * math.pi * p2 * (cl + cx + cl * cx / v("c_miller"))
                    / (1e9 * m("stage", "gm")), relax=TARGET_WEIGHT)
    # the load's mirror pole, which long loads for low offset pull down into the crossover
    cy = 2 * m("load", "cgg") + JUNCTION * (v("w_pair") + v("w_load")) + WIRES["y"]
    problem.require("mirror pole", 2 * math.pi * targets["mirror_pole"] * cy / (1e9 * m("load", "gm")),
                    relax=TARGET_WEIGHT)
    problem.require("zero", 1e3 / (v("r_zero") * m("stage", "gm")), relax=TARGET_WEIGHT)
    problem.require("bias low-pass", 1e9 / (2 * math.pi * targets["bias_pole"] * v("r_filter") * v("c_filter")),
                    relax=TARGET_WEIGHT)

    # core mirror legs
    resistance = DEGENERATION / LEG_CURRENT
    spread = condense(1 / m("mirror", "gm") + resistance, point)
    problem.require("leg mismatch", math.sqrt(2) * PELGROM["p"] * 1e-3
                    / ((v("w_mirror") * v("l_mirror")) ** 0.5 * targets["leg_sigma"] * LEG_CURRENT * spread),
                    relax=TARGET_WEIGHT / 2)

    # headroom at the slow corner
    vdd, drop = VDD["slow"], DEGENERATION * RHIGH_SLOW
    problem.require("tail headroom", (m("pair", "vgs") + m("tail", "vdsat") + MARGIN) / VCM[0], kind="headroom")
    problem.require("pair headroom", (m("load", "vgs") + m("pair", "vdsat") + MARGIN + VCM[1])
                    / condense(vdd + m("pair", "vgs"), point), kind="headroom")
    problem.require("stage headroom", (m("stage", "vdsat") + MARGIN) / condense(drop + m("mirror", "vgs"), point),
                    kind="headroom")
    problem.require("sink headroom", (m("mirror", "vgs") + m("sink", "vdsat") + MARGIN + drop) / vdd,
                    kind="headroom")
    problem.require("leg headroom", (m("mirror", "vdsat") + MARGIN) / (vdd - drop - VA["slow"]), kind="headroom")
    problem.require("copy headroom", (m("bias", "vgs") + m("mirror", "vdsat") + MARGIN + drop) / vdd,
                    kind="headroom")

    # passive budgets and the bias copy of a leg
    problem.require("copy width", 1.0 / (v("w_mirror") * v("i_bias") / LEG_CURRENT), kind="structure")
    problem.require("rhigh budget", (v("r_filter") + DEGENERATION / v("i_bias")) / 4.0, kind="structure")
    problem.require("mim budget", (v("c_miller") + v("c_filter")) / 6000.0, kind="structure")

    # every device inside its fitted range
    for device in DEVICES:
        width, length, current = device_terms(device)
        box = boxes[device]
        for term, key in ((width, "w"), (length, "l"), (current, "id")):
            if not term.exps:
                continue
            low_edge, high_edge = box[key]
            problem.require(f"{device} {key} range", low_edge / term, relax=1.0, kind="range")
            problem.require(f"{device} {key} range", term / high_edge, relax=1.0, kind="range")
    return problem


def default_targets():
    return {
        "gain": GAIN_MIN,
        "offset_sigma": OFFSET_SIGMA,
        "first_gain": FIRST_GAIN_MIN,
        "unity_low": F_UNITY * UNITY_BAND[0],
        "unity_high": F_UNITY * UNITY_BAND[1],
        "second_pole": P2_RATIO * F_CROSS,
        "mirror_pole": P3_RATIO * F_CROSS,
        "bias_pole": F_CROSS / LP_RATIO,
        "leg_sigma": LEG_SIGMA,
    }


def relaxed(targets, problem, relax_log):
    """Targets loosened the way the GP loosened them, so that the oracle judges the same numbers."""
    weight = {c.name: c.relax for c in problem.constraints if c.kind == "internal"}
    factor = lambda name: math.exp(weight[name] * relax_log)
    out = dict(targets)
    out["gain"] = targets["gain"] / factor("gain")
    out["offset_sigma"] = targets["offset_sigma"] * factor("offset") ** 0.5
    out["first_gain"] = targets["first_gain"] / factor("first gain")
    out["unity_low"] = targets["unity_low"] / factor("unity low")
    out["unity_high"] = targets["unity_high"] * factor("unity high")
    out["second_pole"] = targets["second_pole"] / factor("second pole")
    out["mirror_pole"] = targets["mirror_pole"] / factor("mirror pole")
    out["bias_pole"] = targets["bias_pole"] * factor("bias low-pass")
    out["leg_sigma"] = targets["leg_sigma"] * factor("leg mismatch")
    return out


# design grid: sizes on the drawn 0.05 um grid, currents in nA, capacitors in fF, the zero resistor in
# 0.1 kOhm and the low-pass resistor in kOhm
GRID = {"w": 0.05, "l": 0.05, "i": 0.001, "c": 1.0, "r_zero": 0.1, "r_filter": 0.001}


def on_grid(values):
    """Design values on the design grid and inside their bounds. The search judges, records and refits
    around these only, so that no step of it turns on a solver's digits below what can be drawn."""
    snapped = {}
    for name, value in values.items():
        step = GRID.get(name) or GRID[name.split("_")[0]]
        low, high = VARIABLES[name]
        snapped[name] = round(min(max(round(value / step) * step, low), high), 6)
    return snapped


# drawn sizes

def snap(value, grid):
    return max(grid, round(value / grid) * grid)


def rhigh_length(megohm, width=RHIGH_W):
    return snap((megohm * 1e6 - RHIGH_CONTACT) * (width - RHIGH_DW) / RHIGH_SHEET, 0.1)


def rppd_length(kilohm):
    return snap((kilohm * 1e3 - RPPD_CONTACT) * (RPPD_W - RPPD_DW) / RPPD_SHEET, 0.1)


def mim_side(femtofarad):
    side = (-4 * MIM_EDGE + math.sqrt(16 * MIM_EDGE ** 2 + 4 * MIM_AREA * femtofarad)) / (2 * MIM_AREA)
    return snap(side, 0.1)


def mos(model_name, w, l, ng=1):
    return {"model": model_name, "w": round(snap(w, 0.05), 2), "l": round(snap(l, 0.05), 2), "ng": ng}


def drawn(values):
    """Design variables rounded to drawn devices (um); the netlist carries exactly these sizes."""
    n, p = "sg13_lv_nmos", "sg13_lv_pmos"
    i_bias = values["i_bias"]
    devices = {
        "XM1": mos(n, values["w_pair"], values["l_pair"]),
        "XM2": mos(n, values["w_pair"], values["l_pair"]),
        "XM3": mos(p, values["w_load"], values["l_load"]),
        "XM4": mos(p, values["w_load"], values["l_load"]),
        "XM5": mos(n, values["w_tail"], values["l_tail"]),
        "XM6": mos(p, values["w_stage"], values["l_stage"]),
        "XM7": mos(n, values["w_sink"], values["l_sink"]),
        "XM8": mos(n, values["w_bias"], values["l_bias"]),
        "XM9": mos(p, values["w_mirror"] * i_bias / LEG_CURRENT, values["l_mirror"]),
        "XM10": mos(p, 1.0, 0.13),
        "XM11": mos(n, 0.5, 0.5),
        "XM17": mos(p, 1.0, 2.0),
        "XM18": mos(n, 1.0, 2.0),
        "XM19": mos(p, 0.15, 1.0),
        "XM20": mos(n, 0.15, 1.0),
        "XM21": mos(n, 0.5, 1.0),
        "XM22": mos(p, 0.5, 0.5),
        "XM25": mos(n, 0.5, 0.5),
        "XM26": mos(p, 0.15, 1.0),
        "XM27": mos(n, 0.15, 1.0),
        "XM28": mos(p, 0.15, 0.5),
        "XR1": {"model": "rhigh", "w": RHIGH_W, "l": round(rhigh_length(DEGENERATION / i_bias), 1)},
        "XR2": {"model": "rhigh", "w": RHIGH_W, "l": round(rhigh_length(values["r_filter"]), 1)},
        "XR3": {"model": "rppd", "w": RPPD_W, "l": round(rppd_length(values["r_zero"]), 1)},
        "XC1": {"model": "cap_cmim", "w": round(mim_side(values["c_miller"]), 1),
                "l": round(mim_side(values["c_miller"]), 1)},
        "XC2": {"model": "cap_cmim", "w": round(mim_side(values["c_filter"]), 1),
                "l": round(mim_side(values["c_filter"]), 1)},
        "XR4": {"model": "rhigh", "w": RHIGH_W, "l": round(rhigh_length(HOLD), 1)},
    }
    # start-up replica of the second stage, half width at the same current density
    for name, stage in (("XM23", "XM6"), ("XM24", "XM7")):
        devices[name] = dict(devices[stage], w=round(devices[stage]["w"] / 2, 2))
    mirror = {
        "XM": mos(p, values["w_mirror"], values["l_mirror"]),
        "XR": {"model": "rhigh", "w": DEGENERATION_W, "l": RHIGH_UNIT_L,
               "units": round(rhigh_length(DEGENERATION / LEG_CURRENT, DEGENERATION_W) / RHIGH_UNIT_L)},
    }
    return devices, mirror


def _size(entry):
    text = f"w={entry['w']:g}u l={entry['l']:g}u"
    return text + (f" ng={entry['ng']}" if "ng" in entry else "")


def netlist(devices):
    """Generated copy of the amplifier for the oracle; same topology and names as netlist/sorva_amp.spice."""
    d = {name: _size(entry) for name, entry in devices.items()}
    lines = [
        ".subckt sorva_amp vdd vss inp inn out pg pd start",
        f"XM1 x inp tail vss sg13_lv_nmos {d['XM1']}",
        f"XM2 y inn tail vss sg13_lv_nmos {d['XM2']}",
        f"XM3 x y vdd vdd sg13_lv_pmos {d['XM3']}",
        f"XM4 y y vdd vdd sg13_lv_pmos {d['XM4']}",
        f"XM5 tail nb vss vss sg13_lv_nmos {d['XM5']}",
        f"XM6 out x vdd vdd sg13_lv_pmos {d['XM6']}",
        f"XM7 out nb vss vss sg13_lv_nmos {d['XM7']}",
        f"XR3 x cz vss rppd {d['XR3']}",
        f"XC1 cz out cap_cmim {d['XC1']}",
        f"XM17 pg pd pgs vdd sg13_lv_pmos {d['XM17']}",
        f"XM18 pg pdb pgs vss sg13_lv_nmos {d['XM18']}",
        f"XM19 pdb pd vdd vdd sg13_lv_pmos {d['XM19']}",
        f"XM20 pdb pd vss vss sg13_lv_nmos {d['XM20']}",
        f"XR2 pgs pgf vss rhigh {d['XR2']}",
        f"XC2 pgf vdd cap_cmim {d['XC2']}",
        f"XM10 se pd vdd vdd sg13_lv_pmos {d['XM10']}",
        f"XR1 se sb vss rhigh {d['XR1']}",
        f"XM9 nb pgf sb vdd sg13_lv_pmos {d['XM9']}",
        f"XM8 nb nb vss vss sg13_lv_nmos {d['XM8']}",
        f"XM11 nb pd vss vss sg13_lv_nmos {d['XM11']}",
        f"XM21 pg start pgf vss sg13_lv_nmos {d['XM21']}",
        f"XM22 x startb hold vdd sg13_lv_pmos {d['XM22']}",
        f"XR4 hold xr vss rhigh {d['XR4']}",
        f"XM23 xr xr vdd vdd sg13_lv_pmos {d['XM23']}",
        f"XM25 xr start rs vss sg13_lv_nmos {d['XM25']}",
        f"XM24 rs nb vss vss sg13_lv_nmos {d['XM24']}",
        f"XM28 xr start vdd vdd sg13_lv_pmos {d['XM28']}",
        f"XM26 startb start vdd vdd sg13_lv_pmos {d['XM26']}",
        f"XM27 startb start vss vss sg13_lv_nmos {d['XM27']}",
    ]
    lines += [f"XCw_{net} {net} vss cparasitic c={c:g}f" for net, c in WIRES.items()]
    lines.append(".ends sorva_amp")
    return "\n".join(lines) + "\n"
