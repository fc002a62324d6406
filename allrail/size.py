import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from allrail import gmid

ROOT = Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "netlist"


@dataclass(frozen=True)
class Sized:
    netlist: str
    instance: str
    kind: str
    current_ua: float
    gm_id: float
    length_um: float
    fingers: int
    reason: str
    scale: dict = field(default_factory=dict)


@dataclass(frozen=True)
class Fixed:
    netlist: str
    instance: str
    kind: str
    width_um: float
    length_um: float
    fingers: int
    reason: str


@dataclass(frozen=True)
class Chain:
    input_device: str
    cc1_pf: float
    cc2_pf: float
    cgd_output_ff: float


# device table, fast mode currents at tt in the input region that loads each device most
DEVICES = (
    Sized("allrail_input.spice", "xmp1", "pmos", 18, 18.5, 0.8, 30,
          "pmos pair, near weak inversion so gm follows the steered current, 0.8 um for a smaller takeover bulge and gate load"),
    Sized("allrail_input.spice", "xmp2", "pmos", 18, 18.5, 0.8, 30,
          "matched to xmp1"),
    Sized("allrail_input.spice", "xmpc", "pmos", 36, 15.5, 0.8, 30,
          "comparison transistor, one pair device wide"),
    Sized("allrail_input.spice", "xmn1", "nmos", 14.2, 22, 1.5, 24,
          "nmos pair, near weak inversion, wide for the gm of the pmos pair"),
    Sized("allrail_input.spice", "xmn2", "nmos", 14.2, 22, 1.5, 24,
          "matched to xmn1"),
    Sized("allrail_input.spice", "xmpt", "pmos", 36, 5.2, 2, 4,
          "pmos tail, strong inversion for output resistance"),
    Sized("allrail_input.spice", "xmptd", "pmos", 7.6, 5.2, 2, 1,
          "tail line diode"),
    Sized("allrail_input.spice", "xmncd", "nmos", 36, 4.6, 8, 4,
          "steered-current diode, long for the mirror ratio"),
    Sized("allrail_input.spice", "xmnt", "nmos", 28.4, 4.6, 8, 4,
          "nmos tail at 0.79 of the steered current"),
    Sized("allrail_summing.spice", "xmptd", "pmos", 7.6, 8, 1.5, 2,
          "top line diode"),
    Sized("allrail_summing.spice", "xmp3", "pmos", 44.9, 8, 1.5, 10,
          "top source, low gm/ID for offset and noise"),
    Sized("allrail_summing.spice", "xmp4", "pmos", 44.9, 8, 1.5, 10,
          "matched to xmp3"),
    Sized("allrail_summing.spice", "xmp5", "pmos", 44.9, 10.5, 1, 15,
          "pmos cascode, short for its node pole, wide for its saturation voltage at ff_hot"),
    Sized("allrail_summing.spice", "xmp6", "pmos", 44.9, 10.5, 1, 15,
          "matched to xmp5"),
    Sized("allrail_summing.spice", "xmn3", "nmos", 62.5, 7, 2, 6,
          "bottom mirror, 2 um for offset and noise at VCM 0.1 V, wide for its saturation voltage at ff_hot"),
    Sized("allrail_summing.spice", "xmn4", "nmos", 62.5, 7, 2, 6,
          "matched to xmn3"),
    Sized("allrail_summing.spice", "xmn5", "nmos", 44.9, 14, 1.5, 16,
          "nmos cascode, 1.5 um for gain at 125 C, wide for its saturation voltage at ff_hot"),
    Sized("allrail_summing.spice", "xmn6", "nmos", 44.9, 14, 1.5, 16,
          "matched to xmn5"),
    Sized("allrail_summing.spice", "xmp8", "pmos", 26.7, 8.5, 0.5, 2,
          "class-ab pmos at its share of the branch current"),
    Sized("allrail_summing.spice", "xmn8", "nmos", 18.2, 11, 0.6, 1,
          "class-ab nmos at its share of the branch current"),
    Sized("allrail_summing.spice", "xmp9", "pmos", 7.6, 8.2, 0.5, 1,
          "output pmos replica in the class-ab stack"),
    Sized("allrail_summing.spice", "xmp10", "pmos", 7.6, 11.5, 0.5, 2,
          "xmp8 replica in the class-ab stack"),
    Sized("allrail_summing.spice", "xmn9", "nmos", 7.6, 9, 0.6, 1,
          "output nmos replica in the class-ab stack"),
    Sized("allrail_summing.spice", "xmn10", "nmos", 7.6, 13, 0.6, 1,
          "xmn8 replica in the class-ab stack"),
    Sized("allrail_output.spice", "xmpo", "pmos", 188, 10, 0.5, 25,
          "output pmos at the quiescent current"),
    Sized("allrail_output.spice", "xmno", "nmos", 188, 11, 0.6, 10,
          "output nmos at the quiescent current"),
    Sized("allrail_bias.spice", "xmn1", "nmos", 5.04, 17.5, 1.5, 3,
          "reference diode near weak inversion"),
    Sized("allrail_bias.spice", "xmn2", "nmos", 5.03, 26, 1.5, 24,
          "eight times xmn1"),
    Sized("allrail_bias.spice", "xmp1", "pmos", 5.04, 9.5, 3, 4,
          "reference mirror, four units"),
    Sized("allrail_bias.spice", "xmp2", "pmos", 5.04, 9.5, 3, 4,
          "matched to xmp1"),
    Sized("allrail_bias.spice", "xmtu", "nmos", 1.51, 10, 3, 1,
          "tail line unit, 1.2 line units"),
    Sized("allrail_bias.spice", "xmtf", "nmos", 6.05, 10, 3, 5,
          "tail line, 4.8 line units"),
    Sized("allrail_bias.spice", "xmnbm", "nmos", 1.26, 10, 3, 1,
          "line mirror input"),
    Sized("allrail_bias.spice", "xmnc", "pmos", 1.26, 9.5, 3, 1,
          "source unit"),
    Sized("allrail_bias.spice", "xmbu", "pmos", 1.26, 9.5, 3, 1,
          "source line unit"),
    Sized("allrail_bias.spice", "xmbf", "pmos", 6.3, 9.5, 3, 5,
          "five source line units"),

    # sized by ratio to a row above, or carrying no signal (switches, start-up, logic)
    Fixed("allrail_summing.spice", "xmp7", "pmos", 20, 0.5, 2,
          "copy of xmp8"),
    Fixed("allrail_summing.spice", "xmn7", "nmos", 2, 0.6, 1,
          "quarter of xmn8, so xmp7 keeps current and al stays fast in low power at 125 C"),
    Fixed("allrail_bias.spice", "xmrp", "pmos", 50, 0.8, 5,
          "pmos input device replica, scaled from an earlier cut's 15 uA, about 17% denser than the pair"),
    Fixed("allrail_bias.spice", "xmrn", "nmos", 51.6, 1.5, 6,
          "nmos input device replica, scaled from an earlier cut's 12 uA, about 17% denser than the pair"),
    Fixed("allrail_summing.spice", "xmpmr", "pmos", 22.5, 1.5, 3,
          "top source replica, 1.5 times the top line diode, inside triode"),
    Fixed("allrail_summing.spice", "xmpcr", "pmos", 3.2, 1, 1,
          "pmos cascode replica at six times the cascodes' density"),
    Fixed("allrail_summing.spice", "xmnmd", "nmos", 4.3, 2, 1,
          "mirror replica diode on the cascode line"),
    Fixed("allrail_summing.spice", "xmpnf", "pmos", 15, 1.5, 2,
          "copy of the top line diode"),
    Fixed("allrail_summing.spice", "xmncr", "nmos", 2, 1.5, 1,
          "nmos cascode replica at ten times the cascodes' density"),
    Fixed("allrail_summing.spice", "xmnmr", "nmos", 6.45, 2, 1,
          "mirror replica, 1.5 times the replica diode, inside triode"),
    Fixed("allrail_summing.spice", "xmn7d", "nmos", 8, 0.6, 2,
          "copy of xmn8d"),
    Fixed("allrail_summing.spice", "xmn8d", "nmos", 8, 0.6, 2,
          "drain diode of xmn8, takes about 1 V of gp - gn"),
    Fixed("allrail_bias.spice", "xmp1c", "pmos", 40, 1, 4,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmp2c", "pmos", 40, 1, 4,
          "matched to xmp1c"),
    Fixed("allrail_bias.spice", "xmsw", "pmos", 0.3, 80, 1,
          "weak pull-up, about 0.4 uA"),
    Fixed("allrail_bias.spice", "xmss", "nmos", 7.5, 1.5, 1,
          "quarter of xmn1, outweighs the pull-up once the loop conducts"),
    Fixed("allrail_bias.spice", "xmsi", "nmos", 0.3, 1, 1,
          "minimum injector, off once start falls"),
    Fixed("allrail_bias.spice", "xmsc", "nmos", 0.3, 1, 1,
          "minimum injector, off once start falls"),
    Fixed("allrail_bias.spice", "xmpc", "nmos", 7.5, 1.5, 1,
          "quarter of xmn1"),
    Fixed("allrail_bias.spice", "xmpcd", "pmos", 1, 3, 1,
          "narrow diode, about 0.3 V across the pmos mirror devices"),
    Fixed("allrail_bias.spice", "xmncc", "pmos", 10, 1, 1,
          "unit cascode"),
    Fixed("allrail_bias.spice", "xmncd", "nmos", 1, 6, 1,
          "long diode, about 0.3 V across the nmos mirror devices"),
    Fixed("allrail_bias.spice", "xmnb", "pmos", 8, 3, 1,
          "1.25 uA unit"),
    Fixed("allrail_bias.spice", "xmnbc", "pmos", 10, 1, 1,
          "unit cascode"),
    Fixed("allrail_bias.spice", "xmnbd", "nmos", 8, 1, 1,
          "same cascode as the sink lines"),
    Fixed("allrail_bias.spice", "xmfd", "nmos", 0.3, 10, 1,
          "open pin reads low, a 0.03 copy of the line unit, about 40 nA"),
    Fixed("allrail_bias.spice", "xmf1n", "nmos", 0.3, 5, 1,
          "long and narrow for little current at vil and vih"),
    Fixed("allrail_bias.spice", "xmf1p", "pmos", 1.2, 5, 1,
          "trip point near vdd/2"),
    Fixed("allrail_bias.spice", "xmf2n", "nmos", 0.3, 1, 1,
          "small, full-swing input"),
    Fixed("allrail_bias.spice", "xmf2p", "pmos", 0.9, 1, 1,
          "small, full-swing input"),
    Fixed("allrail_bias.spice", "xmsn", "nmos", 1, 0.6, 1,
          "pass device, no dc current"),
    Fixed("allrail_bias.spice", "xmsp", "pmos", 1, 0.5, 1,
          "pass device, no dc current"),
    Fixed("allrail_bias.spice", "xmsno", "nmos", 0.3, 0.6, 1,
          "minimum clamp for low-power mode"),
    Fixed("allrail_bias.spice", "xmspo", "pmos", 0.3, 0.5, 1,
          "minimum clamp for low-power mode"),
    Fixed("allrail_bias.spice", "xmtuc", "nmos", 9.6, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmtfc", "nmos", 38.4, 1, 5,
          "five cascodes"),
    Fixed("allrail_bias.spice", "xmou", "nmos", 3, 3, 1,
          "1.25 uA unit, long for matching"),
    Fixed("allrail_bias.spice", "xmouc", "nmos", 8, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmof", "nmos", 15, 3, 5,
          "five units"),
    Fixed("allrail_bias.spice", "xmofc", "nmos", 40, 1, 5,
          "five cascodes"),
    Fixed("allrail_bias.spice", "xmqu", "nmos", 3, 3, 1,
          "1.25 uA unit, long for matching"),
    Fixed("allrail_bias.spice", "xmquc", "nmos", 8, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmqf", "nmos", 15, 3, 5,
          "five switched units"),
    Fixed("allrail_bias.spice", "xmqfc", "nmos", 40, 1, 5,
          "their cascodes"),
    Fixed("allrail_bias.spice", "xmau", "nmos", 3, 3, 1,
          "1.25 uA unit, long for matching"),
    Fixed("allrail_bias.spice", "xmauc", "nmos", 8, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmaf", "nmos", 15, 3, 5,
          "five units"),
    Fixed("allrail_bias.spice", "xmafc", "nmos", 40, 1, 5,
          "five cascodes"),
    Fixed("allrail_bias.spice", "xmnu", "pmos", 8, 3, 1,
          "1.25 uA unit, long for matching"),
    Fixed("allrail_bias.spice", "xmnuc", "pmos", 10, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmnf", "pmos", 40, 3, 5,
          "five switched units"),
    Fixed("allrail_bias.spice", "xmnfc", "pmos", 50, 1, 5,
          "their cascodes"),
    Fixed("allrail_bias.spice", "xmbuc", "pmos", 10, 1, 1,
          "wide cascode for a small saturation voltage"),
    Fixed("allrail_bias.spice", "xmbfc", "pmos", 50, 1, 5,
          "five cascodes"),
    Fixed("allrail_bias.spice", "xmrps", "nmos", 6, 3, 2,
          "two units"),
    Fixed("allrail_bias.spice", "xmrpc", "nmos", 16, 1, 2,
          "two cascodes"),
    Fixed("allrail_bias.spice", "xmrns", "pmos", 16, 3, 2,
          "two units"),
    Fixed("allrail_bias.spice", "xmrnc", "pmos", 20, 1, 2,
          "two cascodes"),    Fixed("allrail_chop_in.spice", "xmns1", "nmos", 20, 0.6, 4,
          "input chopper, at most 440 ohm with its pmos over the range at ss_hot"),
    Fixed("allrail_chop_in.spice", "xmns2", "nmos", 20, 0.6, 4,
          "input chopper, at most 440 ohm with its pmos over the range at ss_hot"),
    Fixed("allrail_chop_in.spice", "xmnc1", "nmos", 20, 0.6, 4,
          "input chopper, at most 440 ohm with its pmos over the range at ss_hot"),
    Fixed("allrail_chop_in.spice", "xmnc2", "nmos", 20, 0.6, 4,
          "input chopper, at most 440 ohm with its pmos over the range at ss_hot"),
    Fixed("allrail_chop_in.spice", "xmps1", "pmos", 40, 0.5, 8,
          "input chopper, carries the top of the range"),
    Fixed("allrail_chop_in.spice", "xmps2", "pmos", 40, 0.5, 8,
          "input chopper, carries the top of the range"),
    Fixed("allrail_chop_in.spice", "xmpc1", "pmos", 40, 0.5, 8,
          "input chopper, carries the top of the range"),
    Fixed("allrail_chop_in.spice", "xmpc2", "pmos", 40, 0.5, 8,
          "input chopper, carries the top of the range"),
    Fixed("allrail_chop_sum.spice", "xmps1", "pmos", 40, 0.5, 8,
          "summing chopper at the top sources, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmps2", "pmos", 40, 0.5, 8,
          "summing chopper at the top sources, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmpc1", "pmos", 40, 0.5, 8,
          "summing chopper at the top sources, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmpc2", "pmos", 40, 0.5, 8,
          "summing chopper at the top sources, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmns1", "nmos", 20, 0.6, 4,
          "summing chopper at the mirror, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmns2", "nmos", 20, 0.6, 4,
          "summing chopper at the mirror, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmnc1", "nmos", 20, 0.6, 4,
          "summing chopper at the mirror, sized by the folding-node pole at ff_cold"),
    Fixed("allrail_chop_sum.spice", "xmnc2", "nmos", 20, 0.6, 4,
          "summing chopper at the mirror, sized by the folding-node pole at ff_cold"),
)

# unity-gain frequency chain
CHAIN = Chain(input_device="xmp1", cc1_pf=0.53, cc2_pf=2.39, cgd_output_ff=65)

CHAIN_CORNER = "ss_hot"
PTAT_FACTOR = 398 / 300
RPPD_WORST = 1.123
CMIM_WORST = 1.10
DOUBLET_LOSS = 0.05
FOLLOWER_LOSS = 0.13
UGF_MIN_MHZ = 11.5

GRID_UM = 0.005
FINGER_WIDTH_UM = (0.3, 10.0)
WIDTH_TOLERANCE = 0.05
MODELS = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "mil": 25.4e-6}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[fpnumkgt])?[a-z]*", re.IGNORECASE)


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    subckt: str
    model: str
    parameters: dict
    line: int


def spice_value(text):
    match = NUMBER.fullmatch(text.strip())
    if match is None:
        raise ValueError(f"cannot read {text!r} as a number")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";", 1)[0]
        line = re.split(r"(?:^|\s)\$", line, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number} continues nothing")
            lines[-1][1] += " " + stripped[1:]
        else:
            lines.append([number, stripped])
    return lines


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} is missing")
    instances = {}
    subckt = ""
    control = False
    for number, line in logical_lines(path.read_text()):
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        head = tokens[0].lower()
        if head in (".control", ".endc"):
            control = head == ".control"
            continue
        if control:
            continue
        if head == ".subckt":
            subckt = tokens[1].lower() if len(tokens) > 1 else ""
            continue
        if head == ".ends":
            subckt = ""
            continue
        if not head.startswith("x"):
            continue
        positional = [token for token in tokens if "=" not in token]
        parameters = {}
        for token in tokens:
            if "=" in token:
                key, value = token.split("=", 1)
                parameters[key.lower()] = value
        instance = Instance(head, subckt, positional[-1].lower(), parameters, number)
        instances.setdefault(head, []).append(instance)
    return instances


def instance_geometry(instance, path):
    def number(key, default=None):
        if key not in instance.parameters:
            if default is None:
                raise NetlistError(f"{instance.name} in {path} line {instance.line} has no {key}")
            return default
        try:
            return spice_value(instance.parameters[key])
        except ValueError:
            raise NetlistError(f"{instance.name} in {path} line {instance.line}: "
                               f"{key}={instance.parameters[key]} is not a plain number")

    fingers = number("ng", 1)
    multiplier = number("m", 1)
    if fingers != int(fingers) or fingers < 1:
        raise NetlistError(f"{instance.name} in {path}: ng={fingers:g} is not a whole number")
    if multiplier != 1:
        raise NetlistError(f"{instance.name} in {path}: m={multiplier:g} is not supported, draw it with ng")
    return number("w") * 1e6, number("l") * 1e6, int(fingers)


def find_instance(netlists, device, cache):
    path = Path(netlists) / device.netlist
    if path not in cache:
        cache[path] = read_netlist(path)
    found = cache[path].get(device.instance.lower(), [])
    if not found:
        raise NetlistError(f"{device.instance} is missing from {path}")
    if len(found) > 1:
        places = ", ".join(f"line {item.line}" for item in found)
        raise NetlistError(f"{device.instance} appears more than once in {path} ({places})")
    instance = found[0]
    if instance.model != MODELS[device.kind]:
        raise NetlistError(f"{device.instance} in {path} is a {instance.model}, "
                           f"the table gives {MODELS[device.kind]}")
    return instance_geometry(instance, path)


def grid_width(width_um, fingers):
    finger = round(width_um / fingers / GRID_UM) * GRID_UM
    return round(finger * fingers, 6), round(finger, 6)


def sized_width(device, tables):
    density = gmid.density_for_gmid("tt", device.kind, device.length_um, device.gm_id, tables)
    return density, grid_width(device.current_ua * 1e-6 / density * 1e6, device.fingers)


def compare(device, width_um, netlists, cache, failures):
    try:
        net_width, net_length, net_fingers = find_instance(netlists, device, cache)
    except NetlistError as error:
        failures.append(str(error))
        return None
    if abs(net_width - width_um) > WIDTH_TOLERANCE * width_um:
        failures.append(f"{device.instance}: netlist W {net_width:g} um is "
                        f"{(net_width / width_um - 1):+.1%} from {width_um:g} um")
    if abs(net_length - device.length_um) > GRID_UM / 10:
        failures.append(f"{device.instance}: netlist L {net_length:g} um, table {device.length_um:g} um")
    if net_fingers != device.fingers:
        failures.append(f"{device.instance}: netlist ng {net_fingers}, table {device.fingers}")
    return net_width


def check_finger(device, finger_um, failures):
    low, high = FINGER_WIDTH_UM
    if not low <= finger_um <= high:
        failures.append(f"{device.instance}: {finger_um:g} um per finger is outside "
                        f"{low:g} to {high:g} um, change ng")


def check_devices(devices, netlists, tables, corner_names, failures):
    cache = {}
    sized_rows, fixed_rows = [], []
    for device in devices:
        if device.kind not in MODELS:
            failures.append(f"{device.instance}: unknown kind {device.kind!r}")
            continue
        if isinstance(device, Fixed):
            width, finger = grid_width(device.width_um, device.fingers)
            if abs(width - device.width_um) > 1e-6:
                failures.append(f"{device.instance}: W {device.width_um:g} um is off the "
                                f"{GRID_UM * 1000:g} nm grid per finger")
            check_finger(device, finger, failures)
            net_width = compare(device, device.width_um, netlists, cache, failures)
            fixed_rows.append((device, net_width))
            continue

        unknown = set(device.scale) - set(corner_names)
        if unknown:
            failures.append(f"{device.instance}: scale names unknown corners {sorted(unknown)}")
        try:
            density, (width, finger) = sized_width(device, tables)
        except (gmid.TableError, ValueError) as error:
            failures.append(f"{device.instance}: {error}")
            continue
        check_finger(device, finger, failures)
        reached = {}
        for corner in corner_names:
            current = device.current_ua * 1e-6 * device.scale.get(corner, 1.0)
            try:
                reached[corner] = gmid.gmid_at_density(corner, device.kind, device.length_um,
                                                       current / (width * 1e-6), tables)
            except (gmid.TableError, ValueError) as error:
                failures.append(f"{device.instance} at {corner}: {error}")
                reached[corner] = math.nan
        net_width = compare(device, width, netlists, cache, failures)
        sized_rows.append((device, density, width, finger, net_width, reached))
    return sized_rows, fixed_rows


def ugf_chain(chain, devices, tables):
    device = next((item for item in devices
                   if isinstance(item, Sized) and item.instance == chain.input_device), None)
    if device is None:
        raise gmid.TableError(f"input device {chain.input_device} is not a gm/ID row of the device table")
    _, (width, _) = sized_width(device, tables)
    current = device.current_ua * 1e-6 * PTAT_FACTOR / RPPD_WORST
    density = current / (width * 1e-6)
    gm_id = gmid.gmid_at_density(CHAIN_CORNER, device.kind, device.length_um, density, tables)
    gm = gm_id * current
    cc = (chain.cc1_pf + chain.cc2_pf) * 1e-12 * CMIM_WORST + chain.cgd_output_ff * 1e-15
    ugf = gm / (2 * math.pi * cc)
    after_doublet = ugf * (1 - DOUBLET_LOSS)
    after_follower = after_doublet * (1 - FOLLOWER_LOSS)
    steps = [
        (f"{device.instance} current at {CHAIN_CORNER}", f"{current * 1e6:.3f} uA",
         f"{device.current_ua:g} uA x {PTAT_FACTOR:.4f} / {RPPD_WORST}"),
        (f"{device.instance} density at {CHAIN_CORNER}", f"{density:.4f} A/m", f"W {width:g} um"),
        (f"{device.instance} gm/ID at {CHAIN_CORNER}", f"{gm_id:.3f} 1/V", "from the table"),
        ("gm1", f"{gm * 1e6:.2f} uS", ""),
        ("Cc", f"{cc * 1e12:.4f} pF",
         f"({chain.cc1_pf:g} + {chain.cc2_pf:g}) pF x {CMIM_WORST} + {chain.cgd_output_ff:g} fF"),
        ("gm1 / (2 pi Cc)", f"{ugf / 1e6:.3f} MHz", ""),
        ("bottom-mirror doublet", f"{after_doublet / 1e6:.3f} MHz", f"-{DOUBLET_LOSS:.0%}"),
        ("follower at the input range ends", f"{after_follower / 1e6:.3f} MHz", f"-{FOLLOWER_LOSS:.0%}"),
    ]
    return steps, after_follower / 1e6


def report(sized_rows, fixed_rows, corner_names):
    header = (f"{'device':<6} {'kind':<4} {'I uA':>6} {'gm/ID':>6} {'L um':>5} {'ng':>3} "
              f"{'ID/W A/m':>9} {'W um':>9} {'W/ng':>6} {'net W':>9}  "
              + " ".join(f"{name:>8}" for name in corner_names))
    print("gm/ID devices, fast mode (gm/ID reached per corner at the tt density)")
    print(header)
    for device, density, width, finger, net_width, reached in sized_rows:
        net = f"{net_width:9.3f}" if net_width is not None else f"{'-':>9}"
        print(f"{device.instance:<6} {device.kind:<4} {device.current_ua:6g} {device.gm_id:6g} "
              f"{device.length_um:5g} {device.fingers:3d} {density:9.4f} {width:9.3f} {finger:6.3f} {net}  "
              + " ".join(f"{reached[name]:8.2f}" for name in corner_names))
    for device, *_ in sized_rows:
        print(f"  {device.instance}: {device.reason}")

    print()
    print("fixed devices")
    print(f"{'device':<6} {'kind':<4} {'W um':>9} {'L um':>5} {'ng':>3} {'net W':>9}  reason")
    for device, net_width in fixed_rows:
        net = f"{net_width:9.3f}" if net_width is not None else f"{'-':>9}"
        print(f"{device.instance:<6} {device.kind:<4} {device.width_um:9.3f} {device.length_um:5g} "
              f"{device.fingers:3d} {net}  {device.reason}")


def run(netlists=NETLISTS, tables=gmid.TABLES, devices=DEVICES, chain=CHAIN, limits=gmid.LIMITS):
    failures = []
    corner_names = [corner["name"] for corner in gmid.corners(limits)]
    if CHAIN_CORNER not in corner_names:
        failures.append(f"corner {CHAIN_CORNER} is not in {limits}")
    sized_rows, fixed_rows = check_devices(devices, netlists, tables, corner_names, failures)
    report(sized_rows, fixed_rows, corner_names)

    print()
    print(f"unity-gain frequency at {CHAIN_CORNER}, fast mode")
    ugf_mhz = None
    try:
        steps, ugf_mhz = ugf_chain(chain, devices, tables)
    except (gmid.TableError, ValueError) as error:
        failures.append(f"unity-gain chain: {error}")
    else:
        for label, value, note in steps:
            print(f"  {label:<36} {value:>14}  {note}")
        if not ugf_mhz >= UGF_MIN_MHZ:
            failures.append(f"unity-gain frequency {ugf_mhz:.3f} MHz is below {UGF_MIN_MHZ} MHz")
    return failures, ugf_mhz


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m allrail.size")
    parser.add_argument("--netlists", default=str(NETLISTS))
    parser.add_argument("--tables", default=str(gmid.TABLES))
    arguments = parser.parse_args(argv)
    try:
        failures, _ = run(Path(arguments.netlists), Path(arguments.tables))
    except (OSError, KeyError, gmid.TableError) as error:
        failures = [f"{type(error).__name__}: {error}"]
    print()
    if failures:
        for failure in dict.fromkeys(failures):
            print(f"FAIL {failure}")
        return 1
    print("size check passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
