# ============================================================================
# rules.py    latch-up tie reach and wide-metal spacing on a GDS
# ============================================================================
import argparse
import os
import sys

import klayout.db as db

# ---- layers -------------------------------------------------------------------
# GDS layer and datatype, from the SG13G2 layer table
LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "IND":         (27, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# ---- rules --------------------------------------------------------------------
# SG13G2 layout rules, sections 5.16, 5.17, 5.25 and 7.2. Lengths in um.
LU_B_REACH = 20.0
LU_B_STEP  = 0.5

#    rule      layer      wider than  run over   min space    exempt
WIDE_METAL_RULES = (
    ("M1.e",   "Metal1",     0.30,       1.0,       0.22,      None),
    ("M1.f",   "Metal1",    10.0,       10.0,       0.60,      None),
    ("M2.e",   "Metal2",     0.39,       1.0,       0.24,      None),
    ("M2.f",   "Metal2",    10.0,       10.0,       0.60,      None),
    ("M3.e",   "Metal3",     0.39,       1.0,       0.24,      None),
    ("M3.f",   "Metal3",    10.0,       10.0,       0.60,      None),
    ("M4.e",   "Metal4",     0.39,       1.0,       0.24,      None),
    ("M4.f",   "Metal4",    10.0,       10.0,       0.60,      None),
    ("M5.e",   "Metal5",     0.39,       1.0,       0.24,      None),
    ("M5.f",   "Metal5",    10.0,       10.0,       0.60,      None),
    ("TM2.bR", "TopMetal2",  5.0,       50.0,       5.00,      "IND"),
)

# sizing mode with octagon corners
OCTAGON = 1


class RuleError(Exception):
    """A check that cannot run."""


# ---- input --------------------------------------------------------------------

def load(path, cell_name=None):
    """The layout and the cell to check."""
    if not os.path.isfile(path):
        raise RuleError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from error

    if cell_name is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one with --cell")
        return layout, tops[0]
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleError(f"no cell {cell_name} in {path}")
    return layout, cell


def regions(layout, cell, needed, optional=()):
    """Flat regions by layer name. Every needed layer must hold shapes under the cell."""
    found = {}
    for name in (*needed, *optional):
        index = layout.find_layer(*LAYERS[name])
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    missing = [f"{name} ({'/'.join(map(str, LAYERS[name]))})"
               for name in needed if found[name].is_empty()]
    if missing:
        raise RuleError(f"no shapes on {', '.join(missing)} in {cell.name}")
    return found


def to_dbu(layout, um):
    return round(um / layout.dbu)


def place(layout, box):
    center = box.center()
    return f"({center.x * layout.dbu:.3f}, {center.y * layout.dbu:.3f})"


# ---- LU.b ---------------------------------------------------------------------

def lu_b_violations(layout, cell):
    """N+ Activ in the p-well beyond LU_B_REACH of a contacted substrate tie."""
    layer = regions(layout, cell, ("Activ", "pSD", "Cont"), ("NWell", "PWell.block", "nSD.block"))
    wells = layer["NWell"] + layer["PWell.block"]

    # N+ and ties outside the wells
    nplus = layer["Activ"] - (layer["pSD"] + layer["nSD.block"]) - wells
    ties = ((layer["Activ"] & layer["pSD"]) - wells).interacting(layer["Cont"])

    # Grow the ties in 0.5 um octagon steps, as the kit's deck does. Octagon corners
    # reach at most 8 % past a true 20 um radius, where square corners reach 41 % past it.
    reach = ties
    for _ in range(round(LU_B_REACH / LU_B_STEP)):
        reach = reach.sized(to_dbu(layout, LU_B_STEP), OCTAGON)

    # The kit's deck passes an N+ shape that touches the reach anywhere. Subtracting
    # the reach also flags the far end of a long N+ shape, which the rule covers.
    found = []
    for piece in (nplus - reach).each_merged():
        area = piece.area() * layout.dbu ** 2
        found.append((area, f"{area:.2f} um2 of N+ beyond {LU_B_REACH:g} um of a tie "
                            f"near {place(layout, piece.bbox())}"))
    return found


# ---- wide-metal spacing -------------------------------------------------------

def wide_metal_violations(layout, cell):
    """Spaces next to wide metal below the M*.e, M*.f and TM2.bR limits."""
    names = sorted({rule[1] for rule in WIDE_METAL_RULES})
    exempt = sorted({rule[5] for rule in WIDE_METAL_RULES if rule[5]})
    layer = regions(layout, cell, names, exempt)

    found = []
    for rule, name, width, run, space, exempt_name in WIDE_METAL_RULES:
        metal = layer[name]
        wide = metal - layer[exempt_name] if exempt_name else metal
        half = to_dbu(layout, width / 2)
        wide = wide.sized(-half).sized(half)

        # Turn shielding off. With it on, the wide copy of a line shields that line's own
        # edge, so two wide lines facing each other go unreported, as in the kit's deck.
        # Unshielded, a space can be measured across a third line, but only where that
        # line is itself too close.
        pairs = metal.separation_check(wide, to_dbu(layout, space),
                                       min_projection=to_dbu(layout, run) + 1, shielded=False)

        # one marker per gap, as both lines of a wide pair report it
        for marker in pairs.polygons().each_merged():
            distance = min(pair.distance() for pair in pairs.interacting(db.Region(marker)).each())
            distance *= layout.dbu
            found.append((space - distance, f"{rule} {distance:.3f} um (min {space:g}) "
                                            f"near {place(layout, marker.bbox())}"))
    return found


# ---- command ------------------------------------------------------------------

CHECKS = (
    ("lu_b_violations",       lu_b_violations),
    ("wide_metal_violations", wide_metal_violations),
)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m layout.rules",
                                     description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = load(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for name, check in CHECKS:
        try:
            found = check(layout, cell)
        except RuleError as error:
            print(f"rules: {name} cannot run: {error}", file=sys.stderr)
            status = 2
            continue

        if not found:
            print(f"{name} = 0")
            continue
        _, worst = max(found, key=lambda item: item[0])
        print(f"{name} = {len(found)}    worst {worst}")
        status = status or 1
    return status


if __name__ == "__main__":
    sys.exit(main())
