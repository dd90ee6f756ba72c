import csv
import hashlib
import json
import math
import re
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class HandCheckError(Exception):
    pass


def read_rows(path, row):
    """(where, value) of every figure of one row in signoff's spec/values.csv, in the order of the file."""
    path = Path(path)
    if not path.is_file():
        raise HandCheckError(f"{path} is missing: run signoff first")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise HandCheckError(f"{path} has no row, where and value columns")
        found = []
        for line in reader:
            if line["row"] != row:
                continue
            try:
                found.append((line["where"], float(line["value"])))
            except (TypeError, ValueError) as error:
                raise HandCheckError(f"{path}: {row} at {line['where']} reads {line['value']!r}") from error
    return found


def read_series(path, row, corner):
    """Every figure of one row at one corner from signoff's spec/values.csv, in the order the bench printed them."""
    return [value for where, value in read_rows(path, row) if where == corner]


def read_values(path, row, corner):
    """One figure from signoff's spec/values.csv."""
    found = read_series(path, row, corner)
    if len(found) != 1:
        raise HandCheckError(f"{path}: expected one {row} at {corner}, found {len(found)}")
    return found[0]


def read_prints(text, names):
    """Values that ngspice printed as 'name = number'."""
    values = {}
    for name in names:
        matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(matches) != 1:
            raise HandCheckError(f"ngspice printed {name} {len(matches)} times, expected once")
        if not re.fullmatch(NUMBER, matches[0]):
            raise HandCheckError(f"ngspice printed {name} = {matches[0]}, which is no number")
        values[name] = float(matches[0])
    return values


def hand_delay(capacitance, swing, currents):
    """Time to move the node by the swing at the mean of the given currents."""
    if capacitance <= 0 or not math.isfinite(capacitance):
        raise HandCheckError(f"node capacitance {capacitance} F is not positive")
    if not currents or any(c <= 0 or not math.isfinite(c) for c in currents):
        raise HandCheckError(f"device currents {currents} A are not all positive")
    return capacitance * swing / (sum(currents) / len(currents))


def judge(simulated, hand, low, high):
    """The ratio of simulated to hand delay, which must lie within [low, high]."""
    if hand <= 0 or simulated <= 0:
        raise HandCheckError(f"delays must be positive: simulated {simulated}, hand {hand}")
    ratio = simulated / hand
    if not low <= ratio <= high:
        raise HandCheckError(f"simulated {simulated:.4g} over hand {hand:.4g} is {ratio:.3f}, outside {low} to {high}")
    return ratio


def read_report(folder, first="run signoff first"):
    """signoff's report.json in folder, with its checks table, from a run that ran the spec check."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise HandCheckError(f"{path} is missing: {first}")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise HandCheckError(f"{path} is not JSON: {error}") from error
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict):
        raise HandCheckError(f"{path} has no checks table")
    if "spec" not in report["checks"]:
        raise HandCheckError(f"{path}: signoff did not run the spec check")
    if not isinstance(report.get("inputs", {}), dict):
        raise HandCheckError(f"{path}: inputs is no table of files")
    return report


def same_as_judged(inputs, name, data):
    """Refuse a file that differs from the one signoff judged, or that it did not judge, so that no figure
    mixes two builds."""
    if name not in inputs:
        raise HandCheckError(f"signoff judged no {name}")
    if hashlib.sha256(data).hexdigest() != inputs[name]:
        raise HandCheckError(f"{name} has changed since signoff judged it: run signoff again")
