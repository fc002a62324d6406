"""Merges the single fingers of Magic's extraction of the core into one device each.

Magic writes every finger as a device of its own under a number, which makes each simulation of
the extracted core about five times slower than the schematic and hides which device is which.
Fingers that share their model, length, gate, body and the pair of source and drain nets are one
device: their widths and junction areas and perimeters add up, ng counts them, and the device
takes the name of the schematic device with the same nets (xin.xmp1 becomes Xxin_xmp1), so that
benches can read its operating point. Dummies, whose four terminals sit on one net, are dropped.
Every other line, the wiring capacitors among them, is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S+) (.*) (\S+)$", re.IGNORECASE)
PARAMETER = re.compile(r"(\w+)=(\S+)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SUMMED = ("w", "ad", "as", "pd", "ps")


class MergeError(ValueError):
    """An extracted netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?)([fpnum]?)", text)
    if not match:
        raise MergeError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def key(model, length, drain, gate, source, body):
    return model.lower(), round(number(length) * 1e9), gate, body, frozenset((drain, source))


def subcircuits(paths):
    """Ports and body lines of every .subckt in the files."""
    found = {}
    for path in paths:
        name = None
        for line in Path(path).read_text().splitlines():
            line = line.split("$")[0].strip()
            fields = line.split()
            if fields and fields[0].lower() == ".subckt":
                name = fields[1]
                found[name] = (fields[2:], [])
            elif fields and fields[0].lower() == ".ends":
                name = None
            elif name and fields and not line.startswith("*"):
                found[name][1].append(line)
    return found


def schematic_names(top, paths):
    """Map from a merge key to the flat name of the schematic device, for the cell top."""
    cells = subcircuits(paths)
    if top not in cells:
        raise MergeError(f"no .subckt {top} in the schematic")
    names = {}
    for line in cells[top][1]:
        match = INSTANCE.match(line)
        if not match or match.group(3) not in cells:
            continue
        instance, nets, block = match.group(1), match.group(2).split(), match.group(3)
        ports = dict(zip(cells[block][0], nets))
        for device in cells[block][1]:
            mos = MOS.match(device)
            if not mos:
                continue
            flat = [ports.get(net, f"{instance}_{net}") for net in mos.group(2, 3, 4, 5)]
            values = dict(PARAMETER.findall(mos.group(7)))
            device_key = key(mos.group(6), values["l"], *flat)
            if device_key in names:
                raise MergeError(f"{instance}.{mos.group(1)} and {names[device_key]} share their nets")
            names[device_key] = f"X{instance}_{mos.group(1)}"
    return names


def merge(text, names):
    """The netlist text with its fingers merged and named after the schematic devices in names."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's netlist")

    groups, kept = {}, []
    for line in lines:
        match = MOS.match(line)
        if not match:
            if line.startswith("X") and re.search(r"sg13_hv_[np]mos", line):
                raise MergeError(f"cannot read the device line {line!r}")
            kept.append(line)
            continue
        _, drain, gate, source, body, model, rest = match.groups()
        values = dict(PARAMETER.findall(rest))
        if any(name not in values for name in SUMMED + ("l",)):
            raise MergeError(f"a size is missing in {line!r}")
        if drain == gate == source == body:
            continue
        device_key = key(model, values["l"], drain, gate, source, body)
        if device_key not in names:
            raise MergeError(f"no schematic device has the nets of {line!r}")
        if device_key not in groups:
            others = " ".join(f"{name}={value}" for name, value in values.items()
                              if name not in SUMMED + ("l", "ng"))
            groups[device_key] = {"line": f"{names[device_key]} {drain} {gate} {source} {body} {model}",
                                  "length": values["l"], "drain": drain, "others": others, "fingers": 0,
                                  **{name: 0.0 for name in SUMMED}}
            kept.append(device_key)
        group = groups[device_key]
        flipped = drain != group["drain"]
        group["fingers"] += 1
        group["w"] += number(values["w"])
        group["ad"] += number(values["as" if flipped else "ad"])
        group["as"] += number(values["ad" if flipped else "as"])
        group["pd"] += number(values["ps" if flipped else "pd"])
        group["ps"] += number(values["pd" if flipped else "ps"])

    missing = sorted(name for device_key, name in names.items() if device_key not in groups)
    if missing:
        raise MergeError(f"schematic devices with no finger in the layout: {', '.join(missing)}")
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        group = groups[item]
        out.append(f"{group['line']} w={group['w'] * 1e6:.6g}u l={group['length']} ng={group['fingers']} "
                   f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                   f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {group['others']}".rstrip())
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--top", required=True, help="the extracted cell")
    parser.add_argument("--schematic", type=Path, nargs="+", required=True, help="the cell's schematic files")
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged = merge(text, schematic_names(args.top, args.schematic))
    except (OSError, UnicodeDecodeError, MergeError, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    transistors = sum(1 for line in merged.splitlines() if MOS.match(line))
    fingers = sum(1 for line in text.splitlines() if MOS.match(line))
    print(f"{args.merged}: {transistors} transistors from {fingers} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
