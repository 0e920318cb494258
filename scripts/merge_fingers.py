"""Merge the parallel fingers of a Magic extraction into the kit's multi-finger device form.

Magic writes every finger of a transistor as a device of its own. Where fingers share all four
nets, the same length and the same finger width, this script writes them as one device of the
kit's own form: w is the sum of the fingers' widths, ng their count, and as, ad, ps and pd the sums
of the fingers' areas and perimeters on each side (a finger drawn with drain and source the other
way round adds its source area to the drain and so on). The kit's model gives such a device ng
fingers of w/ng each, so the currents and charges are those of the separate fingers; only the
number of devices that ngspice evaluates at each iteration falls. Every capacitor, resistor and
other element is written as it stands.

    python3 scripts/merge_fingers.py build/extracted/squef_sldrv.spice build/merged/squef_sldrv.spice
"""
import os
import re
import sys

MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SUM = ("as", "ad", "ps", "pd")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class Bad(Exception):
    pass


def number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.lower())
    if not match:
        raise Bad(f"{where}: '{text}' is not a number")
    return float(match.group(1)) * UNITS[match.group(2)]


def lines_of(text):
    """The netlist's lines with continuation lines joined."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not joined:
                raise Bad("the netlist starts with a continuation line")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def device(line, where):
    """(name, d, g, s, b, model, params) of a kit MOS line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise Bad(f"{where}: '{word}' in a transistor line is not NAME=VALUE")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l", *SUM):
        if key not in params:
            raise Bad(f"{where}: the transistor {words[0]} has no {key}")
    return words[0], *words[1:5], words[5], params


def merge(text):
    """The netlist with parallel fingers merged, and the number of devices before and after."""
    out, groups, order, before = [], {}, [], 0
    in_subckt = False
    for index, line in enumerate(lines_of(text), 1):
        where = f"line {index}"
        low = line.strip().lower()
        if low.startswith(".subckt"):
            in_subckt, groups, order = True, {}, []
            out.append(line)
            continue
        if low.startswith(".ends"):
            if not in_subckt:
                raise Bad(f"{where}: .ends without .subckt")
            out.extend(write(groups[key]) if isinstance(key, tuple) else key for key in order)
            out.append(line)
            in_subckt = False
            continue
        found = device(line, where) if in_subckt else None
        if not found:
            (order if in_subckt else out).append(line)
            continue
        before += 1
        name, d, g, s, b, model, params = found
        ng = int(round(number(params.get("ng", "1"), where)))
        finger = number(params["w"], where) / ng
        rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ng", *SUM)))
        key = (model, g, b, frozenset((d, s)), number(params["l"], where), round(finger * 1e9), rest)
        if key not in groups:
            groups[key] = {"name": name, "d": d, "g": g, "s": s, "b": b, "model": model, "params": params,
                           "w": 0.0, "ng": 0, **{k: 0.0 for k in SUM}}
            order.append(key)
        group = groups[key]
        same = d == group["d"]
        group["w"] += number(params["w"], where)
        group["ng"] += ng
        group["as" if same else "ad"] += number(params["as"], where)
        group["ad" if same else "as"] += number(params["ad"], where)
        group["ps" if same else "pd"] += number(params["ps"], where)
        group["pd" if same else "ps"] += number(params["pd"], where)
    if in_subckt:
        raise Bad("the last .subckt has no .ends")
    after = sum(1 for line in out if device(line, "") is not None)
    return "\n".join(out) + "\n", before, after


def write(group):
    params = dict(group["params"])
    params["w"] = f"{group['w'] * 1e6:.6g}u"
    params["ng"] = str(group["ng"])
    for key in SUM:
        scale, unit = (1e12, "p") if key in ("as", "ad") else (1e6, "u")
        params[key] = f"{group[key] * scale:.6g}{unit}"
    words = [group["name"], group["d"], group["g"], group["s"], group["b"], group["model"]]
    return " ".join(words + [f"{k}={v}" for k, v in params.items()])


def main(argv):
    if len(argv) != 3:
        raise Bad("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    source, target = argv[1], argv[2]
    if not os.path.isfile(source):
        raise Bad(f"{source}: no such file (run signoff extract on the block's configuration first)")
    with open(source) as handle:
        text = handle.read()
    if ".subckt" not in text.lower():
        raise Bad(f"{source}: no .subckt in the file")
    merged, before, after = merge(text)
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    header = f"* written by scripts/merge_fingers.py from {source}: {before} transistors as {after}\n"
    partial = target + ".partial"
    with open(partial, "w") as handle:
        handle.write(header + merged)
    os.replace(partial, target)
    print(f"{target}: {before} transistors as {after}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except Bad as error:
        sys.exit(f"merge_fingers: {error}")
