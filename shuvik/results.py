# ============================================================================
# results.py    datasheet table of every row from a sign-off run
# ============================================================================
import csv
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
HEADER = (".. Written by python3 -m shuvik.results from the values.csv of a sign-off run;\n"
          "   do not edit by hand.\n\n")


class ResultsError(Exception):
    pass


# ---- inputs -------------------------------------------------------------------

def read_rows(config):
    """Every [[spec]] row of a configuration and the files it includes, in order."""
    rows, seen = [], set()

    def read(path):
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ResultsError(f"cannot read {path}: {error}") from error
        included = data.get("include", [])
        for name in [included] if isinstance(included, str) else included:
            read(name)
        for row in data.get("spec", []):
            if row["name"] in seen:
                raise ResultsError(f"row {row['name']} is defined twice")
            seen.add(row["name"])
            rows.append(row)

    read(config)
    return rows


def read_values(path):
    """Values of a run as {row: [(where, value)]}."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise ResultsError(f"{path} lacks the columns row, where and value")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError) as error:
                    raise ResultsError(f"{path}: row {line['row']} has no number: {line['value']!r}") from error
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise ResultsError(f"cannot read {path}: {error}") from error
    return values


# ---- worst value a corner ------------------------------------------------------

def margin(row, value):
    """Distance inside the limit, the nearer side of a two-sided row."""
    sides = []
    if "max" in row:
        sides.append(row["max"] - value)
    if "min" in row:
        sides.append(value - row["min"])
    if not sides:
        raise ResultsError(f"row {row['name']} has neither min nor max")
    return min(sides)


def worst(row, values):
    """The value with the least margin to the row's limit."""
    return min(values, key=lambda value: margin(row, value))


def corner_values(row, entries):
    """Worst value of the row at each corner, over samples and swept cases."""
    by_corner = {}
    for where, value in entries:
        corner = where.split()[0]
        if corner not in CORNERS:
            raise ResultsError(f"row {row['name']}: unknown corner in {where!r}")
        by_corner.setdefault(corner, []).append(value)
    return {corner: worst(row, found) for corner, found in by_corner.items()}


# ---- table ---------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def table(rows, values):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 34 12 8 8 8 8 8 10", "",
             "   * - Row", "     - Limit"] + [f"     - {corner}" for corner in CORNERS] + ["     - Margin"]
    for row in rows:
        # a bar in a cell would open a substitution (|Kvco|)
        about = row["about"].replace("|", "\\|") + (" (stretch, gates nothing)" if row.get("stretch") else "")
        entries = values.get(row["name"])
        unit = f" {row['unit']}" if row.get("unit") else ""
        limit = " and ".join(([f"at least {number(row['min'])}"] if "min" in row else []) +
                             ([f"at most {number(row['max'])}"] if "max" in row else []))
        lines += [f"   * - {about}", f"     - {limit}{unit}"]
        if not entries:
            lines += ["     -"] * len(CORNERS) + ["     - not run"]
            continue
        at_corner = corner_values(row, entries)
        worst_value = worst(row, list(at_corner.values()))
        lines += [f"     - {number(at_corner[c])}" if c in at_corner else "     -" for c in CORNERS]
        lines += [f"     - {number(margin(row, worst_value))}{unit}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m shuvik.results CONFIG VALUES_CSV OUT_RST", file=sys.stderr)
        return 2
    config, values_path, out = argv[1:]
    try:
        text = HEADER + table(read_rows(config), read_values(values_path))
    except ResultsError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
