import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import arbiter_offset as bench  # noqa: E402

TABLE = ROOT / "benches" / "arbiter_samples.toml"
FOLDER = ROOT / "build" / "signoff" / "primitives"
BENCH = "arbiter"
LOG = "command.log"
HEADER = "header.spice"
NETLIST = "cells.spice"
CLOCK_DECK = "clocks.sp"

CORNERS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40),
           "ff_hot": ("ff", 125)}
SAMPLES = 40
FIGURES = ("offset_rise_ps", "offset_fall_ps")

# the clock that holds each polarity's tap: a rising tap is held by its clock PMOS on CK, a falling tap by
# its clock NMOS on CKB. Each sample's arrival of CK's rise and CKB's fall after STOP's 50% point comes
# from a run of that sample's own deck with an ideal edge at the STOP pin, since the bench's runs do not
# print it. In the block one generator serves all nine arbiters, so the DNL bench takes each arbiter's
# clock arrival out of its offset and puts one shared generator's in
CLOCKS = {"rise": "ck_ps", "fall": "ckb_ps"}
ENTRIES = FIGURES + tuple(CLOCKS.values())
VDD = 1.2
CLOCK_STOP_PS = 200.0
CLOCK_EDGE_PS = 15.0
CLOCK_RUN_PS = 500.0
CLOCK_RUNS = ROOT / "build" / "arbiter_clocks"
# the check repeats the clock runs of these seeds at every corner
CHECKED_SEEDS = (1,)

# arbiter_offset.py prints six significant digits, and its search holds a flip to 0.25 ps
TOLERANCE_PS = 0.1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SamplesError(Exception):
    pass


def key(seed):
    return f"seed_{seed}"


def shown(path):
    try:
        return Path(path).resolve().relative_to(ROOT)
    except ValueError:
        return Path(path)


# signoff folder

def check_header(path, corner, seed):
    """A run's header must draw mismatch at its corner with its own seed, so that no run lands under the
    wrong name."""
    if not path.is_file():
        raise SamplesError(f"{path} is missing")
    text = path.read_text(errors="replace")
    process, temperature = CORNERS[corner]
    if not re.search(rf"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_{process}_mismatch\s*$", text, re.M):
        raise SamplesError(f"{path} does not draw mos_{process}_mismatch, so it is no {corner} sample")
    seeds = re.findall(r"^\.option\b.*\bseed=(\S+)", text, re.M | re.I)
    if seeds != [str(seed)]:
        raise SamplesError(f"{path} sets seed {', '.join(seeds) or 'none'}, not {seed}")
    temperatures = re.findall(r"^\.temp\s+(\S+)\s*$", text, re.M)
    if len(temperatures) != 1 or not re.fullmatch(NUMBER, temperatures[0]) \
            or float(temperatures[0]) != temperature:
        raise SamplesError(f"{path} sets .temp {' '.join(temperatures) or 'nowhere'}, not {temperature}")


def read_run(folder, corner, seed):
    """offset_rise_ps and offset_fall_ps of one sample, from its command.log."""
    run = sample_folder(folder, corner, seed)
    log = run / LOG
    if not log.is_file():
        raise SamplesError(f"{log} is missing: {corner} seed {seed} has no run")
    check_header(run / HEADER, corner, seed)
    text = log.read_text(errors="replace")
    figures = {}
    for figure in FIGURES:
        found = re.findall(rf"^{figure}\s*=\s*(\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise SamplesError(f"{log}: {corner} seed {seed} prints {figure} {len(found)} times, not once")
        if not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise SamplesError(f"{log}: {corner} seed {seed} prints {figure} = {found[0]!r}, which is no number")
        figures[figure] = float(found[0])
    return figures


def read_folder(folder):
    folder = Path(folder)
    if not (folder / "spec" / BENCH).is_dir():
        raise SamplesError(f"{folder / 'spec' / BENCH} is missing: run signoff on signoff/primitives.toml first")
    return {corner: {seed: read_run(folder, corner, seed) for seed in range(1, SAMPLES + 1)}
            for corner in CORNERS}


# clock arrivals

def clock_arrivals(source, run, vdd=VDD):
    """{"ck_ps", "ckb_ps"}: CK's rise and CKB's fall after STOP's 50% point in the arbiter bench's deck for the
    header and netlist in source, with an ideal 15 ps edge at the STOP pin. The kit buffer stays in the deck on
    an open output, so that a mismatch sample draws the same values for every device as the bench's own run."""
    # the deck includes the sample's files by path and ngspice runs in the run folder, so a path given
    # relative to the project's root is made absolute
    source, run = Path(source).resolve(), Path(run).resolve()
    for name in (HEADER, NETLIST):
        if not (source / name).is_file():
            raise SamplesError(f"{source / name} is missing, so the clocks of {source.name} cannot be run")
    run.mkdir(parents=True, exist_ok=True)
    bench.write_run(run, source / HEADER, source / NETLIST, vdd)
    deck = (run / bench.DECK).read_text()
    drivers = [line for line in deck.splitlines() if line.split()[-1:] == [bench.STOP_DRIVER]]
    if len(drivers) != 1 or " stop " not in drivers[0] or not deck.rstrip().endswith(".end"):
        raise SamplesError(f"the arbiter bench's deck drives STOP through {len(drivers)} {bench.STOP_DRIVER}, "
                           "not one, or does not end in .end")
    start = CLOCK_STOP_PS - CLOCK_EDGE_PS / 2
    deck = deck.rstrip()[:-len(".end")].replace(drivers[0], drivers[0].replace(" stop ", " stop_open ", 1))
    deck += "\n".join([
        f"VPIN stop 0 PULSE(0 {vdd} {start:g}p {CLOCK_EDGE_PS:g}p {CLOCK_EDGE_PS:g}p 20n 40n)",
        ".control",
        f"tran 0.2p {CLOCK_RUN_PS:g}p 0 1p",
        f"meas tran ck when v(ck)={vdd / 2:g} rise=1 td={start:g}p",
        f"meas tran ckb when v(ckb)={vdd / 2:g} fall=1 td={start:g}p",
        ".endc",
        ".end",
    ]) + "\n"
    (run / CLOCK_DECK).write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", CLOCK_DECK], cwd=run, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SamplesError(f"the clock run of {source.name} did not finish: {error}") from None
    out = done.stdout + done.stderr
    if done.returncode or bench.ERROR.search(out):
        raise SamplesError(f"the clock run of {source.name} failed; see {run / CLOCK_DECK}")
    arrivals = {}
    for name in CLOCKS.values():
        found = re.findall(rf"^{name[:-3]}\s*=\s*(\S+)", out, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]) or not math.isfinite(float(found[0])):
            raise SamplesError(f"the clock run of {source.name} prints {name[:-3]} {len(found)} times or not as a "
                               f"number; see {run}")
        arrivals[name] = float(found[0]) * 1e12 - CLOCK_STOP_PS
    return arrivals


def sample_folder(folder, corner, seed):
    return Path(folder) / "spec" / BENCH / f"{corner}_sample_{seed}"


def folder_clocks(folder, corner, seed, runs=CLOCK_RUNS):
    return clock_arrivals(sample_folder(folder, corner, seed), Path(runs) / f"{corner}_{seed}")


# table

def commit():
    done = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SamplesError(f"git rev-parse HEAD failed: {done.stderr.strip()}")
    return done.stdout.strip()


def write_table(folder, path=TABLE, revision=None, clocks=folder_clocks):
    """The table from a signoff folder, with each sample's clock arrivals from clocks(folder, corner, seed)."""
    samples = read_folder(folder)
    lines = [f"# generated by python3 benches/arbiter_samples.py {shown(folder)} from the arbiter bench's "
             f"sample runs in that folder and a clock run of each sample's deck, commit {revision or commit()}"]
    for corner, seeds in samples.items():
        lines += ["", f"[{corner}]"]
        for seed, figures in seeds.items():
            figures = figures | clocks(folder, corner, seed)
            values = ", ".join(f"{figure} = {figures[figure]!r}" for figure in ENTRIES)
            lines.append(f"{key(seed)} = {{ {values} }}")
    Path(path).write_text("\n".join(lines) + "\n")
    read_table(path)


def read_table(path=TABLE):
    """{corner: {seed: {figure: ps}}}, complete for every corner, seed and figure."""
    path = Path(path)
    if not path.is_file():
        raise SamplesError(f"{path} is missing: make it with python3 benches/arbiter_samples.py")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SamplesError(f"{path} does not parse: {error}") from None
    extra = sorted(set(table) - set(CORNERS))
    if extra:
        raise SamplesError(f"{path} holds corners {', '.join(extra)}, which signoff does not run")
    samples = {}
    for corner in CORNERS:
        entries = table.get(corner)
        if not isinstance(entries, dict):
            raise SamplesError(f"{path} has no corner {corner}")
        extra = sorted(set(entries) - {key(seed) for seed in range(1, SAMPLES + 1)})
        if extra:
            raise SamplesError(f"{path}: {corner} holds {', '.join(extra)}, which is no seed from 1 to {SAMPLES}")
        samples[corner] = {}
        for seed in range(1, SAMPLES + 1):
            entry = entries.get(key(seed))
            if not isinstance(entry, dict):
                raise SamplesError(f"{path}: {corner} has no seed {seed}")
            if set(entry) != set(ENTRIES):
                raise SamplesError(f"{path}: {corner} seed {seed} holds {', '.join(sorted(entry)) or 'nothing'}, "
                                   f"not {', '.join(ENTRIES)}")
            for figure, value in entry.items():
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise SamplesError(f"{path}: {corner} seed {seed} {figure} reads {value!r}")
            samples[corner][seed] = {figure: float(entry[figure]) for figure in ENTRIES}
    return samples


def check(folder, path=TABLE, clocks=folder_clocks, seeds=CHECKED_SEEDS):
    """Differences of more than the tolerance between the committed table and a signoff folder: every
    sample's offsets, and the clock arrivals of the checked seeds run again."""
    table, fresh = read_table(path), read_folder(folder)
    for corner in CORNERS:
        for seed in seeds:
            fresh[corner][seed] = fresh[corner][seed] | clocks(folder, corner, seed)
    differences = []
    for corner, seeds in fresh.items():
        for seed, figures in seeds.items():
            for figure, value in figures.items():
                committed = table[corner][seed][figure]
                if abs(value - committed) > TOLERANCE_PS:
                    differences.append(f"{corner} seed {seed} {figure}: table {committed:g} ps, "
                                       f"run {value:g} ps")
    return differences


def main(arguments):
    parser = argparse.ArgumentParser(description="the arbiter bench's offsets of every sample, for the DNL bench")
    parser.add_argument("folder", nargs="?", type=Path, default=FOLDER,
                        help="signoff folder that ran signoff/primitives.toml (default build/signoff/primitives)")
    parser.add_argument("--check", action="store_true",
                        help=f"compare benches/arbiter_samples.toml with the folder to {TOLERANCE_PS} ps")
    args = parser.parse_args(arguments)
    if not args.check:
        write_table(args.folder)
        return
    differences = check(args.folder)
    if differences:
        raise SamplesError(f"{TABLE.name} differs from {shown(args.folder)} by more than {TOLERANCE_PS} ps:\n"
                           + "\n".join(differences))
    print(f"{TABLE.name} matches {shown(args.folder)} within {TOLERANCE_PS} ps")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SamplesError as error:
        sys.exit(f"arbiter_samples: {error}")
