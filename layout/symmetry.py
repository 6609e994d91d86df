# ============================================================================
# symmetry.py    wiring capacitance balance of the tank nets
# ============================================================================
"""Sums the extracted wiring capacitance of every net (each capacitor counted on
both of its nets) and prints the mismatch of dp against dn and of gp against gn,
with the core's area, as figures for the sign-off bench."""
import argparse
import os
import re
import sys

PAIRS = (("dp", "dn"), ("gp", "gn"))
REPORTED = ("dp", "dn", "gp", "gn", "tap", "vtune")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(Exception):
    pass


# ---- netlist ------------------------------------------------------------------

def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"unreadable value {text}")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def wiring_capacitance(path, cell="shuvik_core"):
    """Capacitance per net in fF, and the total, of the capacitors inside the cell's subcircuit."""
    if not os.path.isfile(path):
        raise NetlistError(f"no netlist {path}")
    per_net, total, inside, found = {}, 0.0, False, False
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            keyword = words[0].lower()
            if keyword == ".subckt":
                inside = len(words) > 1 and words[1] == cell
                found = found or inside
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside or keyword[0] != "c":
                continue
            if len(words) < 4 or "=" in words[3]:
                raise NetlistError(f"line {number}: capacitor without two nets and a value: {line.strip()}")
            try:
                farads = spice_value(words[3])
            except NetlistError as error:
                raise NetlistError(f"line {number}: {error}") from None
            if farads < 0:
                raise NetlistError(f"line {number}: negative capacitance {words[3]}")
            femtofarads = farads * 1e15
            for net in words[1:3]:
                per_net[net] = per_net.get(net, 0.0) + femtofarads
            total += femtofarads
    if not found:
        raise NetlistError(f"no subcircuit {cell} in {path}")
    return per_net, total


def mismatch_pct(first, second):
    mean = (first + second) / 2
    if mean <= 0:
        raise NetlistError("no capacitance on either net of a pair")
    return abs(first - second) / mean * 100


def gds_area(path, cell="shuvik_core"):
    """Area of the cell's bounding box in um2."""
    import klayout.db as db

    if not os.path.isfile(path):
        raise NetlistError(f"no layout {path}")
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    if top is None:
        raise NetlistError(f"no cell {cell} in {path}")
    box = top.dbbox()
    return box.width() * box.height()


# ---- report -------------------------------------------------------------------

def figures(path, cell="shuvik_core", area=None):
    per_net, total = wiring_capacitance(path, cell)
    missing = [net for pair in PAIRS for net in pair if per_net.get(net, 0.0) <= 0]
    if missing:
        raise NetlistError(f"no wiring capacitance on {' '.join(missing)}")
    result = {f"{first}_{second}_mismatch_pct": mismatch_pct(per_net[first], per_net[second])
              for first, second in PAIRS}
    for net in REPORTED:
        result[f"{net}_ff"] = per_net.get(net, 0.0)
    result["wiring_ff"] = total
    if area is not None:
        result["area_um2"] = area
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="extracted netlist with the wiring capacitors")
    parser.add_argument("--cell", default="shuvik_core")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--gds", help="layout whose bounding box gives the area")
    where.add_argument("--area", type=float, help="area in um2")
    args = parser.parse_args(argv)
    try:
        area = gds_area(args.gds, args.cell) if args.gds else args.area
        result = figures(args.netlist, args.cell, area)
    except NetlistError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if "mismatch" in name else f"{name} = {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
