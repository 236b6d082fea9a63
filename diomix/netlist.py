import argparse
import re
import sys
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    """A line of the extraction that the merge does not understand."""


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def parameters(fields):
    values = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {field!r}")
        values[name.lower()] = number(value)
    return values


def merge_fingers(text):
    """Magic's flat extraction with the parallel fingers of each MOS merged into one device.

    Fingers merge where their model, length, gate, bulk and pair of channel nets agree. The merged
    device takes the summed width, nf and the junction areas and perimeters on each of its nets,
    so it simulates as the schematic's multi-finger device, with its source on the bulk's net
    where one channel net is the bulk's. Every other line is kept as it is.
    """
    kept = []
    devices = {}
    body = False
    for line in text.splitlines():
        fields = line.split()
        if line.lower().startswith(".subckt"):
            if body:
                raise NetlistError("a second subcircuit in the netlist")
            body = True
        if not body or not fields or not fields[0].lower().startswith("x") or len(fields) < 6 or not MOS.match(fields[5]):
            kept.append(line)
            continue

        drain, gate, source, bulk, model = fields[1:6]
        values = parameters(fields[6:])
        missing = [name for name in ("w", "l", *AREAS) if name not in values]
        if missing:
            raise NetlistError(f"{fields[0]} has no {', '.join(missing)}")
        if values.get("nf", 1) != 1 or "m" in values:
            raise NetlistError(f"{fields[0]} is not a single finger")
        key = (model, round(values["l"], 9), gate, bulk, frozenset((drain, source)))
        merged = devices.get(key)
        if merged is None:
            merged = devices[key] = {"name": fields[0], "drain": drain, "source": source, "w": 0.0, "nf": 0,
                                     "area": {drain: 0.0, source: 0.0}, "perimeter": {drain: 0.0, source: 0.0}}
            kept.append(key)
        merged["w"] += values["w"]
        merged["nf"] += 1
        if drain == source:
            merged["area"][drain] += values["ad"] + values["as"]
            merged["perimeter"][drain] += values["pd"] + values["ps"]
        else:
            merged["area"][drain] += values["ad"]
            merged["area"][source] += values["as"]
            merged["perimeter"][drain] += values["pd"]
            merged["perimeter"][source] += values["ps"]

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, length, gate, bulk, _ = item
        device = devices[item]
        drain, source = device["drain"], device["source"]
        if drain == bulk:
            drain, source = source, drain
        if drain == source:
            ad = as_ = device["area"][drain] / 2
            pd = ps = device["perimeter"][drain] / 2
        else:
            ad, as_ = device["area"][drain], device["area"][source]
            pd, ps = device["perimeter"][drain], device["perimeter"][source]
        out.append(
            f"{device['name']} {drain} {gate} {source} {bulk} {model} ad={ad:.6g} pd={pd:.6g} as={as_:.6g} "
            f"ps={ps:.6g} w={device['w']:.6g} l={length:.6g} nf={device['nf']}"
        )
    if not body:
        raise NetlistError("no subcircuit in the netlist")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m diomix.netlist",
        description="Merge the parallel MOS fingers of a flat extraction into multi-finger devices.",
    )
    parser.add_argument("extracted", help="netlist that signoff extract wrote")
    parser.add_argument("merged", help="netlist to write")
    args = parser.parse_args(argv)
    try:
        text = merge_fingers(Path(args.extracted).read_text())
    except (OSError, NetlistError) as error:
        print(f"diomix.netlist: {args.extracted}: {error}", file=sys.stderr)
        return 1
    first, _, rest = text.partition("\n")
    note = f"* parallel fingers merged by python3 -m diomix.netlist from {args.extracted}"
    Path(args.merged).write_text(f"{first}\n{note}\n{rest}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
