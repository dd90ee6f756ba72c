import argparse
import itertools
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

VDD = 1.2
LENGTH = "0.13u"
RING_STAGES = 9
PARALLEL_RUNS = 3

KIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2"
NGSPICE_DIR = KIT / "libs.tech" / "ngspice"
MODEL_LIB = NGSPICE_DIR / "models" / "cornerMOSlv.lib"

CORNERS = {
    "tt": ("mos_tt", 27),
    "ss_cold": ("mos_ss", -40),
    "ss_hot": ("mos_ss", 125),
    "ff_cold": ("mos_ff", -40),
    "ff_hot": ("mos_ff", 125),
}


@dataclass(frozen=True)
class Device:
    width: float
    fingers: int

    @classmethod
    def parse(cls, text):
        width, _, fingers = text.partition("/")
        return cls(float(width), int(fingers or 1))

    def __str__(self):
        return f"{self.width:g}/{self.fingers}"

    def instance(self, name, drain, gate, source, bulk, kind):
        return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind} "
                f"w={self.width:g}u l={LENGTH} ng={self.fingers}")


@dataclass(frozen=True)
class Sizing:
    nmos: Device
    pmos: Device
    tap_nmos: Device
    tap_pmos: Device
    cwire: float
    ctap: float

    @property
    def label(self):
        return (f"n{self.nmos}_p{self.pmos}_tap{self.tap_nmos}-{self.tap_pmos}"
                f"_w{self.cwire:g}f").replace("/", "x")


RECOMMENDED = Sizing(Device(1.48, 2), Device(1.5, 2), Device(0.4, 1), Device(0.65, 1),
                     cwire=3.0, ctap=2.0)


def cells(size):
    return "\n".join([
        ".subckt nand2 out in en vdd vss",
        size.nmos.instance("xn1", "out", "in", "mid", "vss", "nmos"),
        size.nmos.instance("xn2", "mid", "en", "vss", "vss", "nmos"),
        size.pmos.instance("xp1", "out", "in", "vdd", "vdd", "pmos"),
        size.pmos.instance("xp2", "out", "en", "vdd", "vdd", "pmos"),
        ".ends",
        "",
        ".subckt tap out in vdd vss",
        size.tap_nmos.instance("xn", "out", "in", "vss", "vss", "nmos"),
        size.tap_pmos.instance("xp", "out", "in", "vdd", "vdd", "pmos"),
        ".ends",
    ])


def header(title, size, corner):
    section, temperature = CORNERS[corner]
    return "\n".join([
        f"{title} {size.label} {corner}",
        f".lib {MODEL_LIB} {section}",
        f".temp {temperature}",
        "",
        cells(size),
        "",
        f"vdd vdd 0 {VDD}",
    ])


def node_load(size, node, supply="vdd"):
    return "\n".join([
        f"xt_{node} {node}_tap {node} {supply} 0 tap",
        f"ct_{node} {node}_tap 0 {size.ctap:g}f",
        f"cw_{node} {node} 0 {size.cwire:g}f",
    ])


def chain(size, first, last, prefix="n"):
    lines = []
    for stage in range(first, last):
        output = f"{prefix}{stage + 1}"
        lines.append(f"x_{output} {output} {prefix}{stage} vdd vdd 0 nand2")
        lines.append(node_load(size, output))
    return "\n".join(lines)


def stage_deck(size, corner):
    half = VDD / 2
    return "\n".join([
        header("nand2 stage", size, corner),
        f"vin n0 0 pulse(0 {VDD} 100p 40p 40p 1n 2.2n)",
        "",
        "* driver to n2, stage under test to n3, load to n5",
        chain(size, 0, 5),
        "",
        ".control",
        "set num_threads=1",
        "tran 1p 2.2n",
        f"meas tran tphl trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1",
        f"meas tran tplh trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1",
        f"meas tran tap_tphl trig v(n3) val={half} rise=1 targ v(n3_tap) val={half} fall=1",
        f"meas tran tap_tplh trig v(n3) val={half} fall=1 targ v(n3_tap) val={half} rise=1",
        f"meas tran out_fall trig v(n3) val={0.8 * VDD} fall=1 targ v(n3) val={0.2 * VDD} fall=1",
        f"meas tran out_rise trig v(n3) val={0.2 * VDD} rise=1 targ v(n3) val={0.8 * VDD} rise=1",
        "print tphl tplh tap_tphl tap_tplh out_fall out_rise",
        ".endc",
        ".end",
        "",
    ])


def ring_deck(size, corner):
    half = VDD / 2
    lines = [
        header("nand2 ring", size, corner),
        f"vring vring 0 {VDD}",
        f"ven en 0 pulse(0 {VDD} 50p 20p)",
        "",
    ]
    for stage in range(RING_STAGES):
        enable = "en" if stage == 0 else "vring"
        output = (stage + 1) % RING_STAGES
        lines.append(f"x{stage} n{output} n{stage} {enable} vring 0 nand2")
        lines.append(node_load(size, f"n{stage}"))

    # measure after start-up laps
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "tran 2p 20n",
        f"meas tran start when v(n0)={half} rise=3",
        f"meas tran stop when v(n0)={half} rise=9",
        "meas tran ring_current avg i(vring) from=$&start to=$&stop",
        "meas tran tap_current avg i(vdd) from=$&start to=$&stop",
        f"let ring_delay = (stop - start) / {6 * 2 * RING_STAGES}",
        "let ring_supply = -ring_current",
        "let tap_supply = -tap_current",
        "print ring_delay ring_supply tap_supply",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def prepare(run_dir):
    if shutil.which("ngspice") is None:
        sys.exit("ngspice not found on PATH")
    if not MODEL_LIB.is_file():
        sys.exit(f"{MODEL_LIB} not found, set PDK_ROOT to the kit's parent folder")
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE_DIR / ".spiceinit", run_dir / ".spiceinit")


def run(deck_path, names):
    # .spiceinit loads the psp103 osdi models from $PDK_ROOT/$PDK, so both must be set
    environment = dict(os.environ, PDK_ROOT=str(KIT.parent), PDK="ihp-sg13g2")
    log_path = deck_path.with_suffix(".log")
    with open(log_path, "w") as log:
        subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                       env=environment, stdout=log, stderr=subprocess.STDOUT)

    # parse measures
    values = {}
    for line in log_path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match[1] in names:
            try:
                values[match[1]] = float(match[2])
            except ValueError:
                sys.exit(f"cannot read {line.strip()!r} in {log_path}")
    missing = [name for name in names if name not in values]
    if missing:
        sys.exit(f"no value for {', '.join(missing)} in {log_path}")
    return values


def simulate(run_dir, jobs):
    prepare(run_dir)
    paths = []
    for name, text, _ in jobs:
        path = run_dir / f"{name}.cir"
        path.write_text(text)
        paths.append(path)
    with ThreadPoolExecutor(PARALLEL_RUNS) as pool:
        return list(pool.map(run, paths, [names for _, _, names in jobs]))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


STAGE_NAMES = ["tphl", "tplh", "tap_tphl", "tap_tplh", "out_fall", "out_rise"]
RING_NAMES = ["ring_delay", "ring_supply", "tap_supply"]


def main():
    parser = argparse.ArgumentParser(
        description="NAND2 ring stage delay at the MOS corners")
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--nmos", nargs="+", default=[str(RECOMMENDED.nmos)],
                        help="NAND2 NMOS total width in um / fingers, each of the series pair")
    parser.add_argument("--pmos", nargs="+", default=[str(RECOMMENDED.pmos)])
    parser.add_argument("--tap-nmos", nargs="+", default=[str(RECOMMENDED.tap_nmos)])
    parser.add_argument("--tap-pmos", nargs="+", default=[str(RECOMMENDED.tap_pmos)])
    parser.add_argument("--cwire", nargs="+", type=float, default=[RECOMMENDED.cwire],
                        help="fF per ring node")
    parser.add_argument("--ctap", type=float, default=RECOMMENDED.ctap,
                        help="fF on each tap output")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--ring", action="store_true",
                        help="also run the closed nine-stage ring")
    args = parser.parse_args()

    # sizing cases
    sizes = [Sizing(Device.parse(n), Device.parse(p), Device.parse(tn), Device.parse(tp),
                    cwire, args.ctap)
             for n, p, tn, tp, cwire in itertools.product(args.nmos, args.pmos, args.tap_nmos,
                                                          args.tap_pmos, args.cwire)]
    cases = list(itertools.product(sizes, args.corners))
    jobs = [(f"stage_{size.label}_{corner}", stage_deck(size, corner), STAGE_NAMES)
            for size, corner in cases]
    if args.ring:
        jobs += [(f"ring_{size.label}_{corner}", ring_deck(size, corner), RING_NAMES)
                 for size, corner in cases]
    results = simulate(args.run_dir, jobs)
    stage_results = results[:len(cases)]
    ring_results = results[len(cases):] or [{}] * len(cases)

    # results table
    columns = ["sizing", "corner", "tphl", "tplh", "tap_tphl", "tap_tplh",
               "out_fall", "out_rise"]
    if args.ring:
        columns += ["ring_delay", "ring_uA", "taps_uA"]
    rows = []
    for (size, corner), stage, ring in zip(cases, stage_results, ring_results):
        row = [size.label, corner] + [f"{stage[name] * 1e12:.1f}" for name in STAGE_NAMES]
        if ring:
            row += [f"{ring['ring_delay'] * 1e12:.1f}", f"{ring['ring_supply'] * 1e6:.0f}",
                    f"{ring['tap_supply'] * 1e6:.0f}"]
        rows.append(row)
    label_width = max(len(row[0]) for row in rows)
    for row in [columns] + rows:
        print(row[0].ljust(label_width), " ".join(f"{cell:>10}" for cell in row[1:]))
    print("delays and transitions in ps, ring_uA is the nine NAND2s, taps_uA the nine taps")
    print(f"ngspice runs = {len(jobs)}, cpu seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
