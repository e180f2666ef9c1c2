import re
import sys
from collections import defaultdict

HIGH_NODE_LIMIT_FF = 60.0      # each high drive node, so that the second pole keeps the phase margin
WATCHED = ["high_p", "high_n", "low_p", "low_n", "outp", "outn", "inp", "inn", "vfn", "cmc"]
COUPLINGS = [("outp", "inn"), ("outn", "inp"), ("outp", "inp"), ("outn", "inn")]
SUFFIX = {"f": 1e-15, "a": 1e-18, "p": 1e-12}


class WiringError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([fap]?)", text)
    if not match:
        raise WiringError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def wiring(netlist_text):
    """Extracted wiring capacitance: the total on each net, and each pair's coupling, in fF."""
    total = defaultdict(float)
    pair = defaultdict(float)
    found = False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("cw"):
            continue
        if len(fields) < 4:
            raise WiringError(f"unreadable capacitor line: {line}")
        first, second, value = fields[1], fields[2], farads(fields[3]) * 1e15
        total[first] += value
        total[second] += value
        pair[frozenset((first, second))] += value
        found = True
    if not found:
        raise WiringError("the netlist holds no wiring capacitance")
    return total, pair


def main(argv):
    if len(argv) != 2:
        print("usage: wiring.py EXTRACTED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            total, pair = wiring(handle.read())
    except (OSError, WiringError) as problem:
        print(f"wiring check could not run: {problem}", file=sys.stderr)
        return 2
    missing = [net for net in WATCHED if net not in total]
    if missing:
        print(f"wiring check could not run: no net {', '.join(missing)} in {argv[1]}", file=sys.stderr)
        return 2
    for net in WATCHED:
        print(f"{net}_ff = {total[net]:.2f}")
    for first, second in COUPLINGS:
        print(f"{first}_{second}_ff = {pair.get(frozenset((first, second)), 0.0):.3f}")
    over = [net for net in ("high_p", "high_n") if total[net] > HIGH_NODE_LIMIT_FF]
    for net in over:
        print(f"{net}: {total[net]:.2f} fF of wiring, more than {HIGH_NODE_LIMIT_FF:g} fF")
    return 1 if over else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
