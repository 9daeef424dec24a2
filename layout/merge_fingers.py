"""Merges the parallel fingers of Magic's extracted netlist into one device each."""
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if found is None:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SCALE[found.group(2)]


def parse(line):
    """A MOS line as (name, nets, model, parameters), or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS:
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise ValueError(f"unparsed parameter {field!r} in: {line}")
        parameters[key] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
        value(parameters[key])
    return fields[0], fields[1:5], fields[5], parameters


def merge(lines):
    """Lines with every group of equal fingers (same gate, bulk, model, w, l, and drain and source
    in either order) replaced by one device of ng fingers with summed width and junctions."""
    groups, order, out = {}, [], []
    for line in lines:
        device = parse(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, parameters = device
        if drain == source:
            out.append(line)
            continue
        extra = tuple(sorted((k, v) for k, v in parameters.items()
                             if k not in ("w", "ad", "as", "pd", "ps", "ng")))
        key = (model, gate, bulk, frozenset((drain, source)), value(parameters["w"]), extra)
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "fingers": 0, "width": 0.0,
                           "junction": {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}}
            order.append(key)
            out.append(key)
        group = groups[key]
        flipped = drain != group["drain"]
        group["fingers"] += int(parameters.get("ng", "1"))
        group["width"] += value(parameters["w"])
        for field in ("ad", "as", "pd", "ps"):
            if field in parameters:
                group["junction"][SWAPPED[field] if flipped else field] += value(parameters[field])

    merged = []
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, _, extra = item
        group = groups[item]
        junction = " ".join(f"{field}={amount:.6g}" for field, amount in group["junction"].items() if amount)
        rest = " ".join(f"{k}={v}" for k, v in extra)
        merged.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"w={group['width']:.6g} ng={group['fingers']} {junction} {rest}".rstrip())
    return merged


def main():
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    lines = source.read_text().splitlines()
    if not any(parse(line) for line in lines):
        raise SystemExit(f"{source}: no MOS devices found")
    merged = merge(lines)
    target.write_text("* merged by layout/merge_fingers.py from " + source.name + "\n" + "\n".join(merged) + "\n")
    before = sum(parse(line) is not None for line in lines)
    after = sum(parse(line) is not None for line in merged)
    print(f"{source}: {before} MOS fingers merged into {after} devices")


if __name__ == "__main__":
    main()
