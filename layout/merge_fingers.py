# ==============================================================================
# merge_fingers.py - join extracted MOS fingers into multi-finger devices
# ==============================================================================
import argparse
import re
import sys

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]?)$")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def value(text):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def parse_mos(line):
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        if "=" not in field:
            raise ValueError(f"unexpected field {field!r} in: {line.strip()}")
        key, text = field.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in params:
            raise ValueError(f"{key} missing in: {line.strip()}")
    if params.get("ng", "1") not in ("1", "1.0") or "m" in params:
        raise ValueError(f"already a multi-finger device: {line.strip()}")
    drain, gate, source, bulk = fields[1:5]
    return dict(drain=drain, gate=gate, source=source, bulk=bulk, model=fields[5], params=params)


def merge(lines):
    """Return the lines with parallel single fingers of one width and length
    joined into one device per group, in the place of the group's first."""
    groups, order, out = {}, [], []
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        params = mos["params"]
        ends = sorted((mos["drain"], mos["source"]))
        swapped = ends[0] != mos["drain"]
        rest = tuple(sorted((k, v) for k, v in params.items()
                            if k not in ("w", "l", "ad", "as", "pd", "ps")))
        key = (mos["model"], mos["gate"], mos["bulk"], tuple(ends),
               round(value(params["w"]), 12), round(value(params["l"]), 12), rest)
        if key not in groups:
            groups[key] = dict(count=0, ad=0.0, as_=0.0, pd=0.0, ps=0.0, rest=rest)
            order.append(key)
            out.append(key)
        group = groups[key]
        group["count"] += 1
        drain_area, source_area = value(params["ad"]), value(params["as"])
        drain_perimeter, source_perimeter = value(params["pd"]), value(params["ps"])
        if swapped:
            drain_area, source_area = source_area, drain_area
            drain_perimeter, source_perimeter = source_perimeter, drain_perimeter
        group["ad"] += drain_area
        group["as_"] += source_area
        group["pd"] += drain_perimeter
        group["ps"] += source_perimeter

    result = []
    for index, item in enumerate(out):
        if isinstance(item, str):
            result.append(item)
            continue
        model, gate, bulk, (drain, source), width, length, rest = item
        group = groups[item]
        count = group["count"]
        extra = "".join(f" {k}={v}" for k, v in rest)
        result.append(
            f"XM{index} {drain} {gate} {source} {bulk} {model} w={width * count * 1e6:.6g}u "
            f"l={length * 1e6:.6g}u ng={count} ad={group['ad'] * 1e12:.6g}p "
            f"as={group['as_'] * 1e12:.6g}p pd={group['pd'] * 1e6:.6g}u "
            f"ps={group['ps'] * 1e6:.6g}u{extra}\n")
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist")
    parser.add_argument("out")
    args = parser.parse_args()
    with open(args.netlist) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        sys.exit(f"{args.netlist}: no subcircuit")
    merged = merge(lines)
    with open(args.out, "w") as handle:
        handle.write(f"* {args.out}: written by merge_fingers.py from {args.netlist}\n")
        handle.writelines(merged)
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos_merged(line))
    print(f"{args.out}: {before} fingers in {after} devices")


def parse_mos_merged(line):
    fields = line.split()
    return len(fields) > 5 and fields[0][:1] in "Xx" and fields[5] in MOS_MODELS


if __name__ == "__main__":
    main()
