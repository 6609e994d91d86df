# ============================================================================
# merge_fingers.py    fold identical extracted MOS fingers into one instance
# ============================================================================
"""Magic writes one device a finger, so the extracted core holds about 800 MOS
instances where the schematic holds about 100, and ngspice spends its time
evaluating them. Fingers that are identical in nets, model, size and junctions
are written as one instance with m fingers, which the kit's model multiplies
exactly (its mismatch sigma scales with the square root of m w l). Every
capacitor and resistor is kept as extracted."""
import argparse
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(Exception):
    pass


def parse_device(line):
    """(name, [d, g, s, b], model, {parameter: text}) of one MOS line, or None."""
    words = line.split()
    if len(words) < 6 or not words[0][:1] in "xX" or words[5] not in MOS_MODELS:
        return None
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed parameter {word} in {words[0]}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"{words[0]} has no {key}")
    if parameters.get("m", "1") != "1" or parameters.get("ng", "1") != "1":
        raise NetlistError(f"{words[0]} is not a single finger")
    return words[0], words[1:5], words[5], parameters


def canonical(nets, parameters):
    """Drain and source in name order, with the junctions swapped to follow them."""
    drain, gate, source, bulk = nets
    if source < drain:
        drain, source = source, drain
        parameters = {SWAPPED.get(key, key): text for key, text in parameters.items()}
    return (drain, gate, source, bulk), parameters


def merge(lines):
    """The netlist lines with identical MOS fingers written once with m, order kept."""
    groups = {}
    order = []
    for line in lines:
        device = parse_device(line)
        if device is None:
            order.append(("line", line))
            continue
        name, nets, model, parameters = device
        nets, parameters = canonical(nets, parameters)
        key = (tuple(nets), model, tuple(sorted(parameters.items())))
        if key not in groups:
            groups[key] = {"name": name, "count": 0}
            order.append(("device", key))
        groups[key]["count"] += 1

    merged = []
    for kind, item in order:
        if kind == "line":
            merged.append(item)
            continue
        nets, model, parameters = item
        group = groups[item]
        words = [group["name"], *nets, model]
        words += [f"{key}={text}" for key, text in parameters]
        words.append(f"m={group['count']}")
        merged.append(" ".join(words))
    return merged


def count_devices(lines):
    return sum(1 for line in lines if line.split()[:1] and line.split()[0][:1] in "xX"
               and len(line.split()) > 5 and line.split()[5] in MOS_MODELS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="fold identical extracted MOS fingers")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.source) as handle:
            lines = handle.read().splitlines()
        if any(line.startswith("+") for line in lines):
            raise NetlistError("continuation lines are not read")
        if not any(parse_device(line) for line in lines):
            raise NetlistError(f"no MOS device in {arguments.source}")
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(arguments.target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {arguments.source}\n")
        handle.write("\n".join(merged) + "\n")
    print(f"mos_fingers = {count_devices(lines)}")
    print(f"mos_instances = {count_devices(merged)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
