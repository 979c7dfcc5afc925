import math
import re

from . import amp
from .kit import CORNERS, header

SATURATION_MARGIN = 0.02
SYSTEMATIC_OFFSET = 0.3
CHECKED = ("XM1", "XM2", "XM3", "XM5", "XM6", "XM7", "XM9")
POLARITY = {"XM1": "n", "XM2": "n", "XM3": "p", "XM4": "p", "XM5": "n", "XM6": "p", "XM7": "n",
            "XM8": "n", "XM9": "p"}
NUMBER = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


def probe(instance, polarity, quantity):
    return f"@n.{instance}.nsg13_lv_{'nmos' if polarity == 'n' else 'pmos'}[{quantity}]"


def _series(name, top, bottom, units, size):
    nodes = [top] + [f"{name}{index}" for index in range(1, units)] + [bottom]
    return [f"x{name}{index + 1} {nodes[index]} {nodes[index + 1]} 0 rhigh {size}" for index in range(units)]


def _bench(corner, mirror):
    setting = CORNERS[corner]
    vdd = setting["vdd"]
    leg = amp._size(mirror["XM"])
    resistor = amp._size(mirror["XR"])
    return [
        header(corner),
        ".include amp.spice",
        f"vdd vdd 0 {vdd}",
        f"vddr vddr 0 {vdd}",
        "vpd pd 0 0",
        f"ileg pgr 0 {amp.LEG_CURRENT}u",
        f"xmr pgr pgr sr vddr sg13_lv_pmos {leg}",
        *_series("rr", "vddr", "sr", mirror["XR"]["units"], resistor),
        f"xml va pgr sl vddr sg13_lv_pmos {leg}",
        *_series("rl", "vddr", "sl", mirror["XR"]["units"], resistor),
        f"vva va 0 {amp.VA[corner]}",
        "vpgac pg pgr dc 0 ac 0",
        f"vcm cm 0 {amp.VCM_TT}",
        "esrv sv 0 pgr out 1",
        "rsrv sv svf 1e9",
        "csrv svf 0 1",
        "eip ip0 cm svf 0 1",
        "vac inp ip0 dc 0 ac 1",
        "vinn inn cm 0",
        "x1 vdd 0 inp inn out pg pd 0 sorva_amp",
        f"cload out 0 {amp.LOAD}f",
    ]


def tt_deck(mirror):
    lines = [f"sorva_amp oracle at tt"] + _bench("tt", mirror)
    fc_db = 20 * math.log10(1 / amp.CORE_GAIN)
    lines += [
        ".control",
        "set num_threads=1",
        "set units=degrees",
        "op",
        "let idd = -i(vdd)*1e6",
        "let vos = v(svf)*1e3",
        "let vout = v(out)",
        "let vpg = v(pgr)",
        f"let gm_pair = {probe('x1.xm1', 'n', 'gm')}*1e6",
        f"let gm_load = {probe('x1.xm3', 'p', 'gm')}*1e6",
        f"let gm_stage = {probe('x1.xm6', 'p', 'gm')}*1e6",
        f"let gm_leg = {probe('xmr', 'p', 'gm')}*1e6",
        f"let gm_sink = {probe('x1.xm7', 'n', 'gm')}*1e6",
        f"let gds_pair = {probe('x1.xm1', 'n', 'gds')}*1e6",
        f"let gds_load = {probe('x1.xm3', 'p', 'gds')}*1e6",
        f"let i_stage = abs({probe('x1.xm6', 'p', 'ids')})*1e6",
        f"let i_bias = abs({probe('x1.xm8', 'n', 'ids')})*1e6",
        f"let i_tail = abs({probe('x1.xm5', 'n', 'ids')})*1e6",
        "print idd vos vout vpg gm_pair gm_load gm_stage gm_leg gm_sink gds_pair gds_load i_stage i_bias i_tail",
    ]
    for name in POLARITY:
        pol = POLARITY[name]
        lines.append(f"let vds_{name.lower()} = abs({probe('x1.' + name.lower(), pol, 'vds')})")
        lines.append(f"print vds_{name.lower()}")
    lines += [
        "ac dec 40 0.01 100meg",
        "meas ac gain_db find vdb(out) at=0.01",
        "meas ac unity_hz when vdb(out)=0 fall=1",
        f"meas ac cross_hz when vdb(out)={fc_db:.4f} fall=1",
        "meas ac phase_cross find vp(out) at=cross_hz",
        "if phase_cross > 0",
        "let phase_cross = phase_cross - 360",
        "end",
        "let pm_deg = 180 + phase_cross",
        "print pm_deg",
        "alter vac acmag=0",
        "alter vpgac acmag=1",
        "ac dec 40 0.01 100meg",
        "meas ac bias_pole_hz when vdb(x1.pgf)=-3.0103 fall=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slow_deck(mirror):
    lines = [f"sorva_amp oracle at the slow corner"] + _bench("slow", mirror)
    lines += [".control", "set num_threads=1"]
    for label, vcm in (("lo", amp.VCM[0]), ("hi", amp.VCM[1])):
        lines += [f"alter vcm dc={vcm}", "op"]
        for name in CHECKED:
            pol = POLARITY[name]
            instance = "x1." + name.lower()
            lines.append(f"let sat_{name.lower()}_{label} = abs({probe(instance, pol, 'vds')})"
                         f" - abs({probe(instance, pol, 'vdss')})")
            lines.append(f"print sat_{name.lower()}_{label}")
        lines.append(f"let sat_leg_{label} = abs({probe('xml', 'p', 'vds')}) - abs({probe('xml', 'p', 'vdss')})")
        lines.append(f"print sat_leg_{label}")
        lines.append(f"let idd_{label} = -i(vdd)*1e6")
        lines.append(f"print idd_{label}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(text):
    values = {}
    for line in text.split("\n"):
        found = NUMBER.match(line)
        if found:
            values[found.group(1).lower()] = float(found.group(2))
    return values


def evaluate(simulator, name, devices, mirror, targets):
    """Simulates one sizing at tt and at the slow corner and judges it against the targets."""
    measured = {}
    for corner, deck in (("tt", tt_deck(mirror)), ("slow", slow_deck(mirror))):
        folder = simulator.workdir / f"{name}_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "amp.spice").write_text(amp.netlist(devices))
        _, output = simulator.run(f"{name}_{corner}", deck)
        measured.update(parse(output))
    return measured, judge(measured, devices, mirror, targets)


def offset_sigma(measured, devices):
    an, ap = amp.PELGROM["n"], amp.PELGROM["p"]
    area = {name: devices[name]["w"] * devices[name]["l"] for name in ("XM1", "XM3", "XM6", "XM7", "XM8")}
    first = (measured["gds_pair"] + measured["gds_load"]) / measured["gm_pair"]
    ratio = measured["gm_load"] / measured["gm_pair"]
    second = (ap ** 2 / area["XM6"] + ap ** 2 / area["XM3"]
              + (an ** 2 / area["XM7"] + an ** 2 / area["XM8"]) * (measured["gm_sink"] / measured["gm_stage"]) ** 2)
    return math.sqrt(2 * an ** 2 / area["XM1"] + 2 * ap ** 2 / area["XM3"] * ratio ** 2 + second * first ** 2)


def leg_sigma(measured, mirror):
    leg = mirror["XM"]
    gm = measured["gm_leg"]
    resistance = amp.DEGENERATION / amp.LEG_CURRENT
    return math.sqrt(2) * amp.PELGROM["p"] * 1e-3 / math.sqrt(leg["w"] * leg["l"]) / (amp.LEG_CURRENT * (1 / gm + resistance))


def judge(measured, devices, mirror, targets):
    checks = []

    def check(name, value, low=None, high=None):
        ok = value is not None and (low is None or value >= low) and (high is None or value <= high)
        checks.append({"name": name, "value": value, "min": low, "max": high, "ok": bool(ok)})

    get = measured.get
    check("gain_db", get("gain_db"), low=20 * math.log10(targets["gain"]))
    check("unity_hz", get("unity_hz"), low=targets["unity_low"], high=targets["unity_high"])
    pm_min = 90 - math.degrees(math.atan(amp.F_CROSS / targets["second_pole"])
                               + math.atan(amp.F_CROSS / targets["mirror_pole"]))
    check("pm_deg", get("pm_deg"), low=pm_min)
    have_gm = all(get(k) for k in ("gm_pair", "gm_load", "gm_leg", "gm_stage", "gm_sink", "gds_pair", "gds_load"))
    first_gain = get("gm_pair") / (get("gds_pair") + get("gds_load")) if have_gm else None
    check("first_gain", first_gain, low=targets["first_gain"])
    check("offset_sigma_mv", offset_sigma(measured, devices) if have_gm else None, high=targets["offset_sigma"])
    vos = get("vos")
    check("offset_systematic_mv", abs(vos) if vos is not None else None, high=SYSTEMATIC_OFFSET)
    check("bias_pole_hz", get("bias_pole_hz"), high=targets["bias_pole"])
    check("leg_sigma", leg_sigma(measured, mirror) if have_gm else None, high=targets["leg_sigma"])
    for label in ("lo", "hi"):
        for name in CHECKED:
            check(f"sat_{name.lower()}_{label}", get(f"sat_{name.lower()}_{label}"), low=SATURATION_MARGIN)
        check(f"sat_leg_{label}", get(f"sat_leg_{label}"), low=SATURATION_MARGIN)
    return checks
