import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

HERE = Path(__file__).resolve().parent
VDD = 1.2
HALF = VDD / 2
STAGES = 9
START_AT = 100e-12
PARALLEL_RUNS = 2
SLOW_LIMIT = 72e-12
FAST_LIMIT = 30e-12

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
NGSPICE_DIR = KIT / "libs.tech" / "ngspice"
MODEL_LIB = NGSPICE_DIR / "models" / "cornerMOSlv.lib"

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_hot": ("mos_ss", 125),
    "ff_cold": ("mos_ff", -40),
}

# arbiter input stand-ins: an inverter with an open output, or bare gates with source,
# drain and bulk on the supplies
ARBITER_INPUTS = {
    "inverter": """\
.subckt arbiter_input VDD VSS IN
XN OUT IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XP OUT IN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
.ends arbiter_input""",
    "gates": """\
.subckt arbiter_input VDD VSS IN
XN VSS IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=2
XP VDD IN VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=2
.ends arbiter_input""",
    "none": "",
}


DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    corner: str
    cap: float
    coupled: float
    arbiter: str
    pre_layout: int

    @property
    def label(self):
        return f"{self.corner}_c{self.cap:g}f_k{self.coupled:g}_{self.arbiter}_p{self.pre_layout}"


@dataclass
class Result:
    slowest: float
    slowest_at: str
    fastest: float
    fastest_at: str
    mean: float
    supply: float


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def set_pre_layout(text, value):
    """The netlist with the kit's pre_layout switch set on every device that leaves it open."""
    lines = []
    for line in logical_lines(text):
        tokens = line.split()
        if not any(token.lower() in DEVICES for token in tokens[1:]):
            lines.append(line)
            continue
        given = [token.split("=", 1)[1] for token in tokens if token.lower().startswith("pre_layout=")]
        if not given:
            lines.append(f"{line} pre_layout={value}")
        elif any(number != str(value) for number in given):
            raise StudyError(f"{tokens[0]} sets pre_layout={given[0]}, against --pre-layout {value}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def ring_body(netlist, cell, nodes, taps):
    """Ports and element lines of the ring cell, to be placed at the top level of the deck."""
    if not netlist.is_file():
        raise StudyError(f"{netlist} is missing")
    lines = logical_lines(netlist.read_text())
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(cell)}\s", line, re.IGNORECASE)), None)
    if start is None:
        raise StudyError(f"{netlist} has no .subckt {cell}")
    ports = lines[start].split()[2:]
    if len(ports) != 4:
        raise StudyError(f"{cell} in {netlist} has ports {' '.join(ports)}, expected VDD VSS START LAP")
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.IGNORECASE):
            break
        if line.strip() and not line.startswith("*"):
            body.append(line)
    else:
        raise StudyError(f"{cell} in {netlist} has no .ends")
    nets = {token.lower() for line in body for token in line.split()[1:] if "=" not in token}
    missing = [net for net in nodes + taps if net.lower() not in nets]
    if missing:
        raise StudyError(f"{cell} in {netlist} has no net {', '.join(missing)}")
    return ports, body


def deck(case, netlist, cell, nodes, taps, stop, step):
    section, temperature = CORNERS[case.corner]
    ports, body = ring_body(netlist, cell, nodes, taps)
    supply, ground, start, _ = ports
    lines = [
        f"ring_tdc stage budget {case.label}",
        f".lib {MODEL_LIB} {section}",
        f".temp {temperature}",
        f".include {netlist.resolve()}",
        "",
        set_pre_layout(ARBITER_INPUTS[case.arbiter], case.pre_layout),
        "",
        f"vdd {supply} 0 {VDD}",
        f"vss {ground} 0 0",
        f"varbiter arbiter_supply 0 {VDD}",
        f"vstart {start} 0 pulse(0 {VDD} {START_AT * 1e12:g}p 20p 20p 1u 2u)",
        "",
        *body,
        "",
    ]

    # the stand-ins draw from a source of their own, because an open inverter output
    # switches and a latch input would not
    if case.arbiter != "none":
        for tap in taps:
            lines.append(f"xarb_{tap} arbiter_supply {ground} {tap} arbiter_input")

    # wiring, to ground and to the next ring node
    grounded = case.cap * (1 - case.coupled)
    coupling = case.cap * case.coupled / 2
    for index, node in enumerate(nodes):
        if grounded > 0:
            lines.append(f"cwire_{node} {node} {ground} {grounded:g}f")
        if coupling > 0:
            after = nodes[(index + 1) % len(nodes)]
            lines.append(f"cpair_{node} {node} {after} {coupling:g}f")

    probes = " ".join(f"v({node})" for node in nodes)
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step * 1e12:g}p {stop * 1e9:g}n",
        f"wrdata {case.label}.dat {probes} i(vdd)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def crossings(times, values):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - HALF, values[index] - HALF
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            edge = "rise" if after > before else "fall"
            found.append((times[index - 1] + fraction * (times[index] - times[index - 1]), edge))
    return found


def read_waves(path, count):
    rows = path.read_text().splitlines()
    if len(rows) < 3:
        raise StudyError(f"{path} holds no waveform")
    columns = [[] for _ in range(count + 2)]
    for row in rows[1:]:
        fields = row.split()
        if len(fields) != count + 2:
            raise StudyError(f"{path}: row {row!r} has {len(fields)} columns, expected {count + 2}")
        for column, field in zip(columns, fields):
            column.append(float(field))
    return columns


def measure(path, nodes, laps):
    times, *nodes_and_current = read_waves(path, len(nodes))
    waves, current = nodes_and_current[:-1], nodes_and_current[-1]
    edges = {node: [edge for edge in crossings(times, wave) if edge[0] > START_AT]
             for node, wave in zip(nodes, waves)}
    short = [f"{node} {len(found)}" for node, found in edges.items() if len(found) < laps + 1]
    if short:
        raise StudyError(f"{path}: too few crossings for {laps + 1} laps ({', '.join(short)}), "
                         "the ring stopped or --stop is too short")

    # stage k in lap L runs from N(k-1) in lap L, or N9 in lap L-1 for stage 1
    delays = []
    for lap in range(1, laps + 1):
        for index, node in enumerate(nodes):
            previous = nodes[index - 1]
            source = edges[previous][lap - 1 if index == 0 else lap][0]
            time, edge = edges[node][lap]
            delays.append((time - source, f"{node} {edge} lap {lap + 1}"))
    slowest = max(delays)
    fastest = min(delays)
    if fastest[0] <= 0:
        raise StudyError(f"{path}: stage delay {fastest[0] * 1e12:.2f} ps at {fastest[1]}, the laps are out of step")

    # mean supply over the measured laps, closed by N9
    first, last = edges[nodes[-1]][0][0], edges[nodes[-1]][laps][0]
    charge = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], first), min(times[index], last)
        if high > low:
            charge += (high - low) * (current[index - 1] + current[index]) / 2
    return Result(slowest[0], slowest[1], fastest[0], fastest[1],
                  sum(delay for delay, _ in delays) / len(delays), -charge / (last - first))


def prepare(run_dir):
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice not found on PATH")
    if not MODEL_LIB.is_file():
        raise StudyError(f"{MODEL_LIB} not found, set PDK_ROOT to the folder that holds ihp-sg13g2")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE_DIR / ".spiceinit", run_dir / ".spiceinit")


def simulate(deck_path):
    # the kit's .spiceinit loads the OSDI models from $PDK_ROOT/$PDK
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    log_path = deck_path.with_suffix(".log")
    data_path = deck_path.with_suffix(".dat")
    data_path.unlink(missing_ok=True)
    with open(log_path, "w") as log:
        finished = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                  env=environment, stdout=log, stderr=subprocess.STDOUT)
    failed = [line for line in log_path.read_text().splitlines()
              if re.search(r"\berror\b|simulation\(s\) aborted", line, re.IGNORECASE)]
    if finished.returncode or failed or not data_path.is_file():
        reason = failed[0].strip() if failed else f"exit {finished.returncode}"
        raise StudyError(f"ngspice failed on {deck_path.name}: {reason}, see {log_path}")
    return data_path


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def crossing_cap(points, limit):
    """Wiring capacitance at which a delay that grows with it reaches the limit, by linear interpolation."""
    for (low_cap, low), (high_cap, high) in zip(points, points[1:]):
        if low < limit <= high:
            return low_cap + (limit - low) * (high_cap - low_cap) / (high - low)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="ring_tdc stage delay against wiring capacitance per ring node")
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--netlist", type=Path, default=HERE / "ring_tdc_prelayout.spice")
    parser.add_argument("--cell", default="ring_tdc")
    parser.add_argument("--cap", nargs="+", type=float, default=[0, 1, 2, 3, 4, 5, 6],
                        help="wiring capacitance per ring node in fF")
    parser.add_argument("--corners", nargs="+", choices=list(CORNERS), default=["ss_hot", "ff_cold"])
    parser.add_argument("--coupled", type=float, default=0.0,
                        help="part of the wiring capacitance placed between neighbouring ring nodes")
    parser.add_argument("--arbiter", choices=list(ARBITER_INPUTS), default="inverter",
                        help="stand-in for the arbiter input on every tap output")
    parser.add_argument("--pre-layout", type=int, choices=[0, 1], default=0,
                        help="the kit's pre_layout switch on every device that leaves it open")
    parser.add_argument("--without-wiring", action="store_true",
                        help="drop every capacitor of the netlist, for an extracted one")
    parser.add_argument("--laps", type=int, default=4, help="laps measured, from lap 2 on")
    parser.add_argument("--stop", type=float, default=5.0, help="simulated time in ns")
    parser.add_argument("--step", type=float, default=1.0, help="largest time step in ps")
    args = parser.parse_args(argv)

    nodes = [f"N{k}" for k in range(1, STAGES + 1)]
    taps = [f"T{k}" for k in range(1, STAGES + 1)]
    if not 0 <= args.coupled <= 1:
        parser.error("--coupled must lie between 0 and 1")
    if any(cap < 0 for cap in args.cap):
        parser.error("--cap values must not be negative")
    if args.laps < 1 or args.stop <= 0 or args.step <= 0:
        parser.error("--laps, --stop and --step must be positive")

    cases = [Case(corner, cap, args.coupled, args.arbiter, args.pre_layout)
             for corner in args.corners for cap in sorted(set(args.cap))]
    try:
        prepare(args.run_dir)
        if not args.netlist.is_file():
            raise StudyError(f"{args.netlist} is missing")
        text = set_pre_layout(args.netlist.read_text(), args.pre_layout)
        if args.without_wiring:
            text = "".join(line + "\n" for line in text.splitlines() if line[:1] not in ("c", "C"))
        netlist = args.run_dir / f"ring_p{args.pre_layout}.spice"
        netlist.write_text(text)
        paths = []
        for case in cases:
            path = args.run_dir / f"{case.label}.cir"
            path.write_text(deck(case, netlist, args.cell, nodes, taps,
                                 args.stop * 1e-9, args.step * 1e-12))
            paths.append(path)
        with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
            data = list(pool.map(simulate, paths))
        results = [measure(path, nodes, args.laps) for path in data]
    except StudyError as error:
        print(f"ring_budget: {error}", file=sys.stderr)
        return 1

    # table
    print(f"{'corner':8} {'C (fF)':>7} {'slowest':>8} {'at':16} {'fastest':>8} {'at':16} "
          f"{'mean':>7} {'supply':>7}")
    for case, result in zip(cases, results):
        print(f"{case.corner:8} {case.cap:7g} {result.slowest * 1e12:8.2f} {result.slowest_at:16} "
              f"{result.fastest * 1e12:8.2f} {result.fastest_at:16} {result.mean * 1e12:7.2f} "
              f"{result.supply * 1e6:7.1f}")
    print("delays in ps (50% to 50% of one stage), supply in uA from VDD over the measured laps")

    # verdict on the limits
    by_corner = {}
    for case, result in zip(cases, results):
        by_corner.setdefault(case.corner, []).append((case.cap, result))
    if "ss_hot" in by_corner:
        points = [(cap, result.slowest) for cap, result in by_corner["ss_hot"]]
        within = [cap for cap, slowest in points if slowest < SLOW_LIMIT]
        print(f"ss_hot: largest swept C with the slowest stage below {SLOW_LIMIT * 1e12:g} ps: "
              + (f"{max(within):g} fF" if within else "none"))
        reached = crossing_cap(points, SLOW_LIMIT)
        if reached is not None:
            print(f"ss_hot: the slowest stage reaches {SLOW_LIMIT * 1e12:g} ps at {reached:.2f} fF (interpolated)")
    if "ff_cold" in by_corner:
        for cap, result in by_corner["ff_cold"]:
            if cap == 0:
                verdict = "above" if result.fastest > FAST_LIMIT else "NOT above"
                print(f"ff_cold: fastest stage at 0 fF is {result.fastest * 1e12:.2f} ps, "
                      f"{verdict} {FAST_LIMIT * 1e12:g} ps")
        above = [cap for cap, result in by_corner["ff_cold"] if result.fastest > FAST_LIMIT]
        print(f"ff_cold: smallest swept C with the fastest stage above {FAST_LIMIT * 1e12:g} ps: "
              + (f"{min(above):g} fF" if above else "none"))
        points = [(cap, result.fastest) for cap, result in by_corner["ff_cold"]]
        reached = crossing_cap(points, FAST_LIMIT)
        if reached is not None:
            print(f"ff_cold: the fastest stage reaches {FAST_LIMIT * 1e12:g} ps at {reached:.2f} fF (interpolated)")
    print(f"ngspice runs = {len(cases)}, cpu seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
