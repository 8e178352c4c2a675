# ----------------------------------------------------------------------------
# join_fingers.py    extracted netlist with DC fingers joined
# ----------------------------------------------------------------------------
"""Join the parallel fingers of devices that carry DC alone.

Magic writes each finger as a device. Fingers of one device (same model,
length, finger width, gate, bulk and drain-source pair) become one instance
with w summed, ng the finger count and the junction areas and perimeters
summed on their own nets. A finger with a gate, drain or source on one of
the kept nets stays as extracted, because the kit's PSP gives an ng
instance less gate capacitance than its fingers apart. Every other line,
capacitors and resistors included, is written unchanged.

    join_fingers.py --keep "tank_p tank_n" extracted.spice joined.spice
"""
import argparse
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTIONS = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    name, drain, gate, source, bulk, model = fields[:6]
    params = {}
    for field in fields[6:]:
        key, sign, text = field.partition("=")
        if not sign or not key:
            raise NetlistError(f"unparsed parameter '{field}' in: {line}")
        params[key.lower()] = text
    for key in ("w", "l") + JUNCTIONS:
        if key not in params:
            raise NetlistError(f"no {key} in: {line}")
    return {"name": name, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "model": model, "params": params}


def read(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    heads = [line for line in lines if line.lower().startswith(".subckt")]
    ends = [line for line in lines if line.lower().startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1:
        raise NetlistError(f"{path}: expected one .subckt and one .ends")
    return lines


# ----------------------------------------------------------------------------
# Joining
# ----------------------------------------------------------------------------

def group_key(device):
    params = device["params"]
    fingers = int(value(params.get("ng", "1")))
    finger_width = round(value(params["w"]) / fingers, 12)
    others = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ng") + JUNCTIONS))
    ends = tuple(sorted((device["drain"], device["source"])))
    return (device["model"], device["gate"], device["bulk"], ends, finger_width, others)


def joined_line(members):
    first = members[0]
    drain, source = sorted((first["drain"], first["source"]))
    width = 0.0
    fingers = 0
    area = dict.fromkeys(JUNCTIONS, 0.0)
    for device in members:
        params = device["params"]
        width += value(params["w"])
        fingers += int(value(params.get("ng", "1")))
        swapped = device["drain"] != drain
        for key in JUNCTIONS:
            target = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[key] if swapped else key
            area[target] += value(params[key])
    others = " ".join(f"{k}={v}" for k, v in first["params"].items()
                      if k not in ("w", "l", "ng") + JUNCTIONS)
    junctions = " ".join(f"{key}={area[key]:.6g}" for key in JUNCTIONS)
    text = (f"{first['name']} {drain} {first['gate']} {source} {first['bulk']} {first['model']} "
            f"{junctions} w={width:.6g} l={first['params']['l']} ng={fingers}")
    return f"{text} {others}".rstrip()


def join(lines, keep, only=()):
    """Lines of the joined netlist, and the counts of MOS lines before and after.

    With only, a device is joined only if its drain or source lies on a net
    that begins with one of those prefixes, the inner nets of the blocks
    meant in a flat netlist of several.
    """
    nets = set()
    devices = {}
    for index, line in enumerate(lines):
        if line.startswith(("*", ".")) or not line.strip():
            continue
        fields = line.split()
        device = parse_mos(line)
        if device is None:
            nets.update(fields[1:3])
            continue
        nets.update((device["drain"], device["gate"], device["source"], device["bulk"]))
        devices[index] = device
    missing = sorted(set(keep) - nets)
    if missing:
        raise NetlistError(f"kept nets not in the netlist: {' '.join(missing)}")

    groups = {}
    for index, device in devices.items():
        if keep & {device["drain"], device["gate"], device["source"]}:
            continue
        if only and not any(net.startswith(tuple(only))
                            for net in (device["drain"], device["source"])):
            continue
        groups.setdefault(group_key(device), []).append(index)

    replace = {}
    for members in groups.values():
        replace[members[0]] = joined_line([devices[i] for i in members])
        for index in members[1:]:
            replace[index] = None

    out = []
    for index, line in enumerate(lines):
        if index not in replace:
            out.append(line)
        elif replace[index] is not None:
            out.append(replace[index])
    after = len(devices) - sum(1 for text in replace.values() if text is None)
    return out, len(devices), after


def main(argv=None):
    parser = argparse.ArgumentParser(description="join the fingers of DC-only devices")
    parser.add_argument("--keep", default="", help="nets whose devices stay finger by finger")
    parser.add_argument("--only", default="", help="prefixes of the nets whose devices may be joined")
    parser.add_argument("source")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        lines = read(args.source)
        out, before, after = join(lines, set(args.keep.split()), tuple(args.only.split()))
    except NetlistError as error:
        print(f"join_fingers: {error}", file=sys.stderr)
        return 1
    if before == 0:
        print(f"join_fingers: {args.source} holds no MOS device", file=sys.stderr)
        return 1
    out[0:0] = [f"* Written by ip/join_fingers.py from {args.source}: "
                f"{before} MOS fingers to {after} instances, kept apart on {args.keep or 'no net'}"
                + (f", joined only on nets {args.only}*" if args.only else "")]
    with open(args.target, "w") as handle:
        handle.write("\n".join(out) + "\n")
    print(f"{args.target}: {before} MOS fingers to {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
