import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from .kit import KitError, kit_root
from .spice import SpiceError, logical_lines, number

SETUP = Path("libs.tech") / "netgen" / "ihp-sg13g2_setup.tcl"
MATCH = "Circuits match uniquely."


class IntentError(Exception):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    calls: list = field(default_factory=list)


@dataclass
class Verdict:
    matched: bool
    line: str
    details: list
    report: str


def spice_number(text, where):
    try:
        return number(text)
    except SpiceError as error:
        raise IntentError(f"{where}: {error}") from None


def read_netlist(path):
    """The subcircuits of a netlist as written by xschem or by epitile, and nothing else."""
    path = Path(path)
    if not path.is_file():
        raise IntentError(f"netlist {path} does not exist")
    subckts = {}
    current = None
    try:
        lines = logical_lines(path)
    except SpiceError as error:
        raise IntentError(str(error)) from None
    for count, line in lines:
        where = f"{path}:{count}"
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            if current or len(words) < 2:
                raise IntentError(f"{where}: .subckt inside {current.name}" if current else f"{where}: .subckt without a name")
            if words[1] in subckts:
                raise IntentError(f"{where}: subcircuit {words[1]} is defined twice")
            current = Subckt(words[1], words[2:])
        elif card == ".ends":
            if not current:
                raise IntentError(f"{where}: .ends without .subckt")
            subckts[current.name] = current
            current = None
        elif card == ".end":
            break
        elif card.startswith("x"):
            if not current:
                raise IntentError(f"{where}: instance {words[0]} outside any subcircuit")
            first = next((index for index, word in enumerate(words) if "=" in word), len(words))
            positional = words[:first]
            if len(positional) < 3:
                raise IntentError(f"{where}: cannot read instance line {line!r}")
            params = {}
            for word in words[first:]:
                key, _, value = word.partition("=")
                if not key or not value:
                    raise IntentError(f"{where}: cannot read parameter {word!r}")
                params[key.lower()] = value
            current.calls.append((positional[0], positional[1:-1], positional[-1], params, where))
        else:
            raise IntentError(f"{where}: unread line {line!r} (only .subckt, .ends, .end and X lines are read)")
    if current:
        raise IntentError(f"{path}: subcircuit {current.name} has no .ends")
    return subckts


def device_counts(subckts, cell, path, parents=()):
    """Every leaf device below a cell, counted by model, w and l in nm, and finger count."""
    if cell in parents:
        raise IntentError(f"{path}: subcircuit {cell} contains itself")
    counts = Counter()
    for name, nodes, target, params, where in subckts[cell].calls:
        if target in subckts:
            if len(nodes) != len(subckts[target].ports):
                raise IntentError(f"{where}: {name} gives {len(nodes)} nodes to {target}, which has {len(subckts[target].ports)} ports")
            counts += device_counts(subckts, target, path, parents + (cell,))
            continue
        for key in ("w", "l"):
            if key not in params:
                raise IntentError(f"{where}: device {name} has no {key}")
        fingers = params.get("ng", "1")
        multiple = params.get("m", "1")
        if not fingers.isdigit() or int(fingers) < 1 or not multiple.isdigit() or int(multiple) < 1:
            raise IntentError(f"{where}: device {name} has ng={fingers} m={multiple}, which are no counts")
        width = round(spice_number(params["w"], where) * 1e9)
        length = round(spice_number(params["l"], where) * 1e9)
        counts[(target, width, length, int(fingers))] += int(multiple)
    return counts


def describe(key):
    model, width, length, fingers = key
    return f"{model} w={width / 1000:g}u l={length / 1000:g}u ng={fingers}"


def device_differences(intent, placement):
    lines = []
    for label, first, second in (("intent", intent, placement), ("placement", placement, intent)):
        for key, count in sorted((first - second).items()):
            lines.append(f"only in {label}: {count} x {describe(key)}")
    return lines


def netgen_result(stdout, report):
    """The lines after netgen's last 'Final result:', which is the one for the top cell."""
    if "errors reading the setup file" in stdout:
        raise IntentError("netgen could not read all of the kit's setup file, so the comparison rules are incomplete")
    if "LVS Done." not in stdout:
        raise IntentError("netgen stopped before its comparison ended")
    _, found, after = report.rpartition("Final result:")
    if not found:
        raise IntentError("netgen's report has no final result")
    lines = [line.strip() for line in after.splitlines()]
    lines = [line for line in lines if line and line != "."]
    if not lines:
        raise IntentError("netgen's final result is empty")
    return lines


def report_findings(report):
    """Cells that did not match cleanly, and each property that differed, from netgen's report."""
    findings = []
    cell = "?"
    lines = report.splitlines()
    for index, line in enumerate(lines):
        names = re.match(r"Circuit 1: (\S+)\s*\|Circuit 2: (\S+)", line)
        if names:
            cell = names.group(1) if names.group(1) == names.group(2) else f"{names.group(1)}/{names.group(2)}"
        elif line.strip().startswith("Flattening non-matched subcircuits"):
            findings.append(f"{cell}: no match at its own level, so it was compared flat inside its parents")
        elif re.match(r"Netlists (do not match|match .*property errors)", line):
            findings.append(f"{cell}: {line.strip()}")
        elif re.fullmatch(r"\S+ vs\. \S+:", line.strip()) and index + 1 < len(lines):
            findings.append(f"{cell}: {line.strip()} {' '.join(lines[index + 1].split())}")
    return findings


def run_netgen(intent, placement, cell, setup):
    netgen = shutil.which("netgen")
    if not netgen:
        raise IntentError("netgen is not on PATH")
    with tempfile.TemporaryDirectory(prefix="intent-") as folder:
        work = Path(folder)

        # copies under plain names, because netgen splits its cell arguments at spaces
        shutil.copyfile(intent, work / "intent.spice")
        shutil.copyfile(placement, work / "placement.spice")
        command = [netgen, "-batch", "lvs", f"intent.spice {cell}", f"placement.spice {cell}", str(setup), "comp.out"]
        try:
            done = subprocess.run(command, cwd=work, stdin=subprocess.DEVNULL, capture_output=True, text=True)
        except OSError as error:
            raise IntentError(f"netgen did not start: {error}") from error
        if done.returncode != 0:
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise IntentError(f"netgen exited with {done.returncode}: {last}")
        report = work / "comp.out"
        if not report.is_file():
            last = (done.stderr.strip().splitlines() or ["no message"])[-1]
            raise IntentError(f"netgen wrote no report: {last}")
        return done.stdout, report.read_text()


def compare(intent, placement, cell, pdk_root=None):
    """Match the intent netlist against the placement netlist of one cell."""
    intent, placement = Path(intent), Path(placement)
    netlists = {}
    for label, path in (("intent", intent), ("placement", placement)):
        netlists[label] = read_netlist(path)
        if cell not in netlists[label]:
            raise IntentError(f"cell {cell} is not a subcircuit of {path}")
    try:
        setup = kit_root(pdk_root=pdk_root) / SETUP
    except KitError as error:
        raise IntentError(str(error)) from error
    if not setup.is_file():
        raise IntentError(f"the kit's netgen setup {setup} does not exist")

    stdout, report = run_netgen(intent, placement, cell, setup)
    result = netgen_result(stdout, report)
    details = []
    if result != [MATCH]:
        details.append(f"netgen: {' '.join(result)}")
        details += [f"netgen: {finding}" for finding in report_findings(report)]

    # the kit's setup deletes ng before netgen compares properties, so finger counts are compared here
    paths = {"intent": intent, "placement": placement}
    counts = {label: device_counts(subckts, cell, paths[label]) for label, subckts in netlists.items()}
    details += device_differences(counts["intent"], counts["placement"])

    ports = {label: subckts[cell].ports for label, subckts in netlists.items()}
    if ports["intent"] != ports["placement"]:
        details.append(f"ports of {cell}: intent {' '.join(ports['intent'])}, placement {' '.join(ports['placement'])}")

    devices = sum(counts["intent"].values())
    if details:
        line = f"{cell}: intent and placement differ ({details[0]})"
    else:
        line = f"{cell}: intent matches placement (netgen: circuits match uniquely with w and l compared; all {devices} devices agree exactly in w, l and ng)"
    return Verdict(not details, line, details, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m epitile.intent", description="match a schematic netlist against a placement netlist with netgen")
    parser.add_argument("intent", type=Path, help="netlist from the schematic")
    parser.add_argument("placement", type=Path, help="netlist written by epitile")
    parser.add_argument("cell")
    parser.add_argument("--report", type=Path, help="keep netgen's report here")
    args = parser.parse_args(argv)
    try:
        verdict = compare(args.intent, args.placement, args.cell)
    except (IntentError, OSError) as error:
        print(f"{args.cell}: intent check failed: {error}")
        return 1
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(verdict.report)
    for detail in verdict.details:
        print(detail, file=sys.stderr)
    print(verdict.line)
    return 0 if verdict.matched else 1


if __name__ == "__main__":
    sys.exit(main())
