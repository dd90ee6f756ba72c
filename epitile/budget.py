import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from .spice import SpiceError, logical_lines, number

class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Capacitor:
    name: str
    terminals: tuple
    farads: float


def farads(text):
    """A SPICE capacitance value such as 1.2f, 1.2e-15 or 1.2fF."""
    try:
        return number(text, unit="f")
    except SpiceError as error:
        raise BudgetError(f"cannot read value: {error}") from None


def read_netlist(path, cell=None):
    """Capacitors and net names of one subcircuit (or of the top level when there is none)."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path} is missing")

    # group element lines by subcircuit
    scopes = {None: ([], [])}
    names = {}
    current = None
    for count, line in logical_lines(path):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BudgetError(f"{path}:{count}: .subckt inside .subckt {names[current]}")
            if len(tokens) < 2:
                raise BudgetError(f"{path}:{count}: .subckt without a name")
            current = tokens[1].lower()
            names[current] = tokens[1]
            scopes[current] = ([], [token for token in tokens[2:] if "=" not in token])
        elif keyword == ".ends":
            if current is None:
                raise BudgetError(f"{path}:{count}: .ends outside a .subckt")
            current = None
        elif not keyword.startswith("."):
            scopes[current][0].append((count, tokens))
    if current is not None:
        raise BudgetError(f"{path}: .subckt {names[current]} has no .ends")

    # pick the scope
    if cell is not None:
        if cell.lower() not in names:
            raise BudgetError(f"{path} has no .subckt {cell}")
        scope = cell.lower()
    elif len(names) > 1:
        raise BudgetError(f"{path} holds subcircuits {', '.join(names.values())}, name one with --cell")
    else:
        scope = next(iter(names), None)
    if scope is not None and any(tokens[0][0] in "cC" for _, tokens in scopes[None][0]):
        raise BudgetError(f"{path} has capacitors outside .subckt {names[scope]}")
    elements, ports = scopes[scope]

    capacitors = []
    nets = set(ports)
    for count, tokens in elements:
        nets.update(token for token in tokens[1:] if "=" not in token)
        if tokens[0][0] not in "cC":
            continue
        if len(tokens) != 4:
            raise BudgetError(f"{path}:{count}: cannot read capacitor line {' '.join(tokens)!r}, "
                              "expected name, two nets and a value")
        try:
            value = farads(tokens[3])
        except BudgetError as error:
            raise BudgetError(f"{path}:{count}: {error}") from None
        capacitors.append(Capacitor(tokens[0], (tokens[1], tokens[2]), value))
    if not capacitors:
        raise BudgetError(f"{path} holds no capacitor, so it was not extracted with parasitics")
    return capacitors, nets


def belongs(net, node):
    """True for the node itself and for the pieces (NODE__*) that RC extraction splits it into."""
    net, node = net.lower(), node.lower()
    return net == node or net.startswith(node + "__")


def node_totals(capacitors, nets, nodes):
    """Capacitance on every node, counting each capacitor once for every node it touches."""
    absent = [node for node in nodes if not any(belongs(net, node) for net in nets)]
    if absent:
        raise BudgetError(f"no net {', '.join(absent)} in the netlist")
    totals = {}
    for node in nodes:
        touching = [c.farads for c in capacitors if any(belongs(net, node) for net in c.terminals)]
        if not touching:
            raise BudgetError(f"no capacitor touches {node}")
        totals[node] = sum(touching)
    return totals


def report(totals, budget, least=0.0):
    """The printed lines and the nodes outside the budget, which runs from least to budget in fF."""
    width = max(len("node"), *(len(node) for node in totals))
    lines = [f"{'node':{width}}  {'fF':>8}  {'budget':>8}"]
    over, under = [], []
    for node, total in totals.items():
        femto = total * 1e15
        flag = ""
        # rounded so that a node summing exactly to a bound is not failed on the last bit
        if round(femto, 9) > budget:
            over.append(node)
            flag = "  over"
        elif round(femto, 9) < least:
            under.append(node)
            flag = "  under"
        lines.append(f"{node:{width}}  {femto:8.3f}  {budget:8.3f}{flag}")
    largest = max(totals, key=totals.get)
    smallest = min(totals, key=totals.get)
    lines.append(f"largest {largest} {totals[largest] * 1e15:.3f} fF, smallest {smallest} "
                 f"{totals[smallest] * 1e15:.3f} fF, spread {(totals[largest] - totals[smallest]) * 1e15:.3f} fF")
    if over:
        lines.append(f"FAIL: {', '.join(over)} over {budget:g} fF")
    if under:
        lines.append(f"FAIL: {', '.join(under)} under {least:g} fF")
    if not over and not under:
        lines.append(f"PASS: every node within {least:g} to {budget:g} fF" if least else
                     f"PASS: every node within {budget:g} fF")
    return lines, over + under


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epitile.budget",
                                     description="capacitance per named node of an extracted netlist against a budget")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--nodes", nargs="+", required=True)
    parser.add_argument("--max-ff", type=float, required=True, help="budget per node in fF")
    parser.add_argument("--min-ff", type=float, default=0.0, help="least capacitance per node in fF")
    parser.add_argument("--cell", help="subcircuit to read when the netlist holds several")
    args = parser.parse_args(argv)
    if not math.isfinite(args.max_ff) or args.max_ff <= 0:
        parser.error(f"--max-ff {args.max_ff} is not a positive number")
    if not math.isfinite(args.min_ff) or not 0 <= args.min_ff < args.max_ff:
        parser.error(f"--min-ff {args.min_ff} is not a number from 0 up to --max-ff")
    folded = [node.lower() for node in args.nodes]
    repeated = sorted({node for node in args.nodes if folded.count(node.lower()) > 1})
    if repeated:
        parser.error(f"--nodes names {', '.join(repeated)} more than once")

    try:
        capacitors, nets = read_netlist(args.netlist, args.cell)
        totals = node_totals(capacitors, nets, args.nodes)
    except BudgetError as error:
        print(f"budget: {error}", file=sys.stderr)
        return 2
    lines, outside = report(totals, args.max_ff, args.min_ff)
    print("\n".join(lines))
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
