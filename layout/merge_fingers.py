"""Merges the single fingers of Magic's extraction of the core into one device each.

Magic writes every finger as a device of its own, which makes each simulation of the extracted
core about five times slower than the schematic. Fingers that share their model, length, gate,
body and the pair of source and drain nets are one device: their widths and junction areas and
perimeters add up, and ng counts them. Dummies, whose four terminals sit on one net, are dropped.
Every other line, the wiring capacitors among them, is kept as it is.
"""
import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_hv_[np]mos) (.*)$")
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


def merge(text):
    """The netlist text with its fingers merged."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the extracted netlist")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not expected in Magic's netlist")

    groups, order, kept = {}, [], []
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
        key = (model, values["l"], gate, body, frozenset((drain, source)))
        if key not in groups:
            others = " ".join(f"{name}={value}" for name, value in values.items()
                              if name not in SUMMED + ("l", "ng"))
            groups[key] = {"drain": drain, "source": source, "fingers": 0, "others": others,
                           **{name: 0.0 for name in SUMMED}}
            order.append(key)
            kept.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["fingers"] += 1
        group["w"] += number(values["w"])
        group["ad"] += number(values["as" if flipped else "ad"])
        group["as"] += number(values["ad" if flipped else "as"])
        group["pd"] += number(values["ps" if flipped else "pd"])
        group["ps"] += number(values["pd" if flipped else "ps"])

    if not groups:
        raise MergeError("no transistor in the extracted netlist")
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, length, gate, body, _ = item
        group = groups[item]
        out.append(f"XM{order.index(item)} {group['drain']} {gate} {group['source']} {body} {model} "
                   f"w={group['w'] * 1e6:.6g}u l={length} ng={group['fingers']} "
                   f"ad={group['ad'] * 1e12:.6g}p as={group['as'] * 1e12:.6g}p "
                   f"pd={group['pd'] * 1e6:.6g}u ps={group['ps'] * 1e6:.6g}u {group['others']}".rstrip())
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merge the fingers of an extracted netlist")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.extracted.read_text()
        merged = merge(text)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    args.merged.parent.mkdir(parents=True, exist_ok=True)
    args.merged.write_text(merged)
    print(f"{args.merged}: {merged.count(chr(10) + 'XM')} transistors from "
          f"{sum(1 for line in text.splitlines() if MOS.match(line))} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
