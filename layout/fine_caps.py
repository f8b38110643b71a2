# ------------------------------------------------------------------------------
# fine_caps.py : wiring capacitance per net of the extracted fine unit
# ------------------------------------------------------------------------------

import sys

SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CODE_LINES = [f"f{unit}" for unit in range(31)]


class CapsError(Exception):
    pass


def spice_number(text):
    lowered = text.lower()
    for suffix, scale in SUFFIXES.items():
        if lowered.endswith(suffix):
            return float(lowered[:-1]) * scale
    return float(lowered)


def net_capacitance(netlist):
    """Total capacitance on each net from the C lines of a netlist, in F."""
    totals = {}
    for number, line in enumerate(netlist.splitlines(), 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CapsError(f"line {number}: capacitor without two nodes and a value: {line!r}")
        first, second = fields[1], fields[2]
        try:
            value = spice_number(fields[3])
        except ValueError:
            raise CapsError(f"line {number}: unreadable value {fields[3]!r}") from None
        if value < 0:
            raise CapsError(f"line {number}: negative capacitance {fields[3]!r}")
        if first == second:
            continue
        totals[first] = totals.get(first, 0.0) + value
        totals[second] = totals.get(second, 0.0) + value
    if not totals:
        raise CapsError("no capacitor in the netlist")
    return totals


def figures(netlist):
    totals = net_capacitance(netlist)
    missing = [net for net in ["in", "out"] + CODE_LINES if net not in totals]
    if missing:
        raise CapsError(f"no capacitance on {', '.join(missing)}")
    code = {net: totals[net] for net in CODE_LINES}
    result = {
        "in_fF": totals["in"] * 1e15,
        "out_fF": totals["out"] * 1e15,
        "code_min_fF": min(code.values()) * 1e15,
        "code_max_fF": max(code.values()) * 1e15,
    }
    result.update({f"{net}_fF": value * 1e15 for net, value in code.items()})
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: fine_caps.py EXTRACTED_NETLIST", file=sys.stderr)
        return 2
    try:
        with open(arguments[0]) as handle:
            result = figures(handle.read())
    except (OSError, CapsError) as error:
        print(f"fine_caps: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
