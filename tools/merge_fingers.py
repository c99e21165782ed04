#!/usr/bin/env python3
"""Merge the fingers of each drawn transistor in an extracted netlist back into one device.

Magic extracts every finger of a multi-finger transistor as a transistor of its own: the drawn stage-1
network (spice/s1net.spice, 84 devices) comes out as 334. In the whole-modulator run every PSP instance is
evaluated at every Newton iteration, so those fingers cost about a fifth of the run's time. This script
joins the fingers that share gate, bulk, model, length and the pair of source/drain nets (in either
order: fingers alternate) into one instance with the summed width, ng = the number of fingers, and the
summed junction areas and perimeters of each of its two nets. That is the kit's own form of a
multi-finger device (sg13_lv_nmos/pmos: w is the total width, ng the fingers; given areas are used as
they are). Under the kit's mismatch library its threshold draw scales with the total area as the
fingers' average does, but its width and length draws (4 nm and 2 nm) are made once for the joined
device, where the separate fingers would each have had their own. Every other line (the extracted
capacitances, the MIM capacitors, resistors) is copied unchanged.

A matched device drawn as units (the input pair as interdigitated pieces, each its own instance in the
schematic so that each has its own width and length draw) has all its units on the same nets, so joining
would make it one device again. Given the schematic (--schematic), a group whose subcircuit holds N > 1
instances of the same model, gate, bulk and length on the same source/drain pair is split into N equal
instances instead, each of an equal share of the fingers (in the extracted order), with the areas and
perimeters of its own fingers: the units' count and widths are the schematic's. The fingers must divide
evenly and their total width must equal the schematic's; otherwise the script fails.

Usage: merge_fingers.py EXTRACTED.spice MERGED.spice [--schematic SCHEMATIC.spice]
The output is a generated file (build/, never committed); its first line says so.
"""
import re
import sys

UNITS = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def value(text):
    """A SPICE number with an optional scale suffix (0.76p, 4.38u, 2e-6)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)[a-zA-Z]*", text)
    if not m or m.group(2).lower() not in UNITS:
        raise ValueError(f"unparsed number '{text}'")
    return float(m.group(1)) * UNITS[m.group(2).lower()]


def join_continuations(lines):
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def params_of(tokens):
    out = {}
    for p in tokens:
        k, _, v = p.partition("=")
        out[k.lower()] = v
    return out


def schematic_units(lines):
    """{cell: {key: [width of each instance]}} for every MOS instance of every subcircuit of a schematic,
    key = (gate, bulk, model, length, {source, drain}) as merge() groups fingers."""
    units, cell = {}, None
    for line in join_continuations(lines):
        tok = line.split()
        low = tok[0].lower() if tok else ""
        if low == ".subckt" and len(tok) > 1:
            cell = tok[1]
            units[cell] = {}
        elif low.startswith(".ends"):
            cell = None
        elif cell and low.startswith("x") and len(tok) > 5 and tok[5] in MOS_MODELS:
            d, g, s, b, model = tok[1:6]
            p = params_of(tok[6:])
            key = (g, b, model, value(p["l"]), frozenset((d, s)))
            units[cell].setdefault(key, []).append(value(p["w"]) * value(p.get("m", "1")))
    return units


def merge(lines, schematic=None):
    """Returns the merged lines and the device counts before and after. schematic: the lines of the
    schematic netlist, whose units (several instances on the same nets) are kept as separate devices."""
    out, groups, order = [], {}, []
    units = schematic_units(schematic) if schematic is not None else {}
    cell = None
    before = 0

    def emit(fingers, key):
        g, b, model, l = key[0], key[1], key[2], key[3]
        d, s = fingers[0]["d"], fingers[0]["s"]
        # areas and perimeters belong to the net they touch, whichever side a finger calls drain
        side = {d: {"a": 0.0, "p": 0.0}, s: {"a": 0.0, "p": 0.0}}
        for f in fingers:
            side[f["d"]]["a"] += f["ad"]
            side[f["d"]]["p"] += f["pd"]
            side[f["s"]]["a"] += f["as"]
            side[f["s"]]["p"] += f["ps"]
        w = sum(f["w"] for f in fingers)
        out.append(f"{fingers[0]['name']} {d} {g} {s} {b} {model} w={w:.6g} l={l:.6g} ng={len(fingers)} "
                   f"ad={side[d]['a']:.6g} pd={side[d]['p']:.6g} as={side[s]['a']:.6g} ps={side[s]['p']:.6g}"
                   f" pre_layout=0")

    def flush():
        for key in order:
            fingers = groups[key]
            widths = units.get(cell, {}).get(key, [])
            n = len(widths)
            if n <= 1:
                emit(fingers, key)
                continue
            total = sum(f["w"] for f in fingers)
            if max(widths) - min(widths) > 1e-3 * max(widths):
                raise ValueError(f"{cell}: the schematic's units on {sorted(key[4])} differ in width: {widths}")
            if len(fingers) % n or abs(total - sum(widths)) > 1e-3 * total:
                raise ValueError(f"{cell}: {len(fingers)} fingers of {total:.6g} m on {sorted(key[4])} do not split "
                                 f"into the schematic's {n} units of {widths[0]:.6g} m")
            k = len(fingers) // n
            for i in range(n):
                emit(fingers[i * k:(i + 1) * k], key)
        groups.clear()
        order.clear()

    for line in join_continuations(lines):
        tok = line.split()
        low = tok[0].lower() if tok else ""
        if low == ".subckt" and len(tok) > 1:
            cell = tok[1]
        if low.startswith(".ends"):
            flush()
            out.append(line)
            continue
        if low.startswith("x") and len(tok) > 5 and tok[5] in MOS_MODELS:
            before += 1
            params = params_of(tok[6:])
            if params.get("ng", "1") != "1" or "m" in params:
                raise ValueError(f"a finger with ng or m given: {line}")
            d, g, s, b, model = tok[1:6]
            l = value(params["l"])
            key = (g, b, model, l, frozenset((d, s)))
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append({"name": tok[0], "d": d, "s": s, "w": value(params["w"]),
                                "ad": value(params["ad"]), "as": value(params["as"]),
                                "pd": value(params["pd"]), "ps": value(params["ps"])})
            continue
        out.append(line)
    flush()
    after = sum(1 for line in out if len(line.split()) > 5 and line.split()[5] in MOS_MODELS)
    return out, before, after


def main():
    args = sys.argv[1:]
    schematic = None
    if "--schematic" in args:
        i = args.index("--schematic")
        if i + 1 >= len(args):
            sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [--schematic SCHEMATIC.spice]")
        with open(args[i + 1]) as f:
            schematic = f.readlines()
        del args[i:i + 2]
    if len(args) != 2:
        sys.exit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice [--schematic SCHEMATIC.spice]")
    src, dst = args
    with open(src) as f:
        lines = f.readlines()
    out, before, after = merge(lines, schematic)
    if before == 0:
        sys.exit(f"merge_fingers: no transistor found in {src}")
    with open(dst, "w") as f:
        f.write(f"* generated by tools/merge_fingers.py from {src}: {before} fingers joined into {after} devices\n")
        f.write("\n".join(out) + "\n")
    print(f"wrote {dst}: {before} fingers -> {after} devices")


if __name__ == "__main__":
    main()
