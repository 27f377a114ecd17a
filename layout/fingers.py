# ==============================================================================
# fingers.py   Merge extracted MOS fingers back into multi-finger devices
# ==============================================================================
#
# Magic extracts every finger of a multi-finger MOS as a device of its own, so
# the drawn core has 224 sg13_lv_nmos instances where the schematic has 20.
# The kit's PSP model gives a single-finger device more than 1/n of the
# capacitance of an n-finger one, so the split core oscillates about 6 % lower
# than the same layout with its fingers together, and its benches run about
# 1.6 times as long a time point (note on the core layout, section 4.6). This
# script reads the core that signoff extracts (build/extracted/hq_core.spice)
# and writes each group of fingers that share gate, bulk, width, length and
# the pair of channel nets as one device with ng fingers, the way the
# schematic writes it. Drain and source areas and perimeters are summed on
# the net that each finger's terminal is on, which keeps every junction where
# the layout put it. Capacitors, resistors, bipolars and every other line are
# copied unchanged.
#
# usage: python3 layout/fingers.py build/extracted/hq_core.spice build/pex/hq_core.spice

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"unparsed value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """Name, nets (d g s b), model and parameters of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"unparsed field {field!r} in {line.strip()!r}")
        params[key.lower()] = value
    for key in ("w", "l", *SUMMED):
        if key not in params:
            raise NetlistError(f"no {key} in {line.strip()!r}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"a finger with ng or m already set: {line.strip()!r}")
    return fields[0], fields[1:5], fields[5], params


def merge(lines):
    """The lines with each group of parallel fingers written as one device."""
    groups = {}
    out = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = mos
        key = (model, gate, bulk, frozenset((drain, source)), params["w"], params["l"],
               params.get("pre_layout", ""))
        if key not in groups:
            groups[key] = {"name": name, "ends": (drain, source), "count": 0, "area": {}}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            totals = group["area"].setdefault(net, [0.0, 0.0])
            totals[0] += number(params[area])
            totals[1] += number(params[perimeter])
    written = []
    for item in out:
        if not isinstance(item, tuple):
            written.append(item)
            continue
        model, gate, bulk, _, width, length, pre_layout = item
        group = groups[item]
        drain, source = group["ends"]
        count = group["count"]
        drain_area, drain_perimeter = group["area"].get(drain, [0.0, 0.0])
        source_area, source_perimeter = group["area"].get(source, [0.0, 0.0])
        if drain == source:
            # a finger with both ends on one net (a varactor): split the sum
            drain_area = source_area = drain_area / 2
            drain_perimeter = source_perimeter = drain_perimeter / 2
        fields = [group["name"], drain, gate, source, bulk, model,
                  f"w={number(width) * count * 1e6:.4g}u", f"l={length}", f"ng={count}",
                  f"ad={drain_area * 1e12:.5g}p", f"as={source_area * 1e12:.5g}p",
                  f"pd={drain_perimeter * 1e6:.5g}u", f"ps={source_perimeter * 1e6:.5g}u"]
        if pre_layout:
            fields.append(f"pre_layout={pre_layout}")
        written.append(" ".join(fields) + "\n")
    return written, sum(group["count"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        raise NetlistError("usage: fingers.py EXTRACTED.spice MERGED.spice")
    source, target = Path(argv[1]), Path(argv[2])
    try:
        lines = source.read_text().splitlines(keepends=True)
    except OSError as error:
        raise NetlistError(f"{source}: cannot read ({error.strerror})") from error
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError(f"{source}: no subcircuit")
    merged, fingers, devices = merge(lines)
    if not devices:
        raise NetlistError(f"{source}: no MOS devices")
    header = [f"* {target.name}: written by layout/fingers.py from {source}; do not edit\n",
              f"* {fingers} MOS fingers merged into {devices} devices, other lines unchanged\n"]
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("".join(header + merged))
    print(f"wrote {target}: {fingers} MOS fingers as {devices} devices")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except NetlistError as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
