import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
NGSPICE = KIT / "libs.tech" / "ngspice"
STAGES = 9
FAULT_STAGE = 5
VDD = 1.2
THRESHOLD = 0.6
LAPS = (2, 3)

DECK = """\
* nine-stage nand2 ring with tap inverters
.lib {models} mos_tt
.temp 27

.param lg=0.13u wn=1.48u wp=1.48u wtn=0.3u wtp=0.6u cw=3f

* ring input a drives the transistors next to the output
.subckt nand2 y a b pu vdd vss
xna y a mid vss sg13_lv_nmos w={{wn}} l={{lg}} ng=2
xnb mid b vss vss sg13_lv_nmos w={{wn}} l={{lg}} ng=2
xpa y a pu vdd sg13_lv_pmos w={{wp}} l={{lg}} ng=2
xpb y b vdd vdd sg13_lv_pmos w={{wp}} l={{lg}} ng=2
.ends

.subckt tap y a vdd vss
xn y a vss vss sg13_lv_nmos w={{wtn}} l={{lg}}
xp y a vdd vdd sg13_lv_pmos w={{wtp}} l={{lg}}
.ends

vdd vdd 0 {vdd}
vstart start 0 pwl(0 0 50p 0 70p {vdd})

{ring}

.tran 1p {stop} 0 {step}

{measures}

.control
set num_threads=1
run
quit
.endc
.end
"""


def ring(fault_ohms):
    lines = ["* ring, taps and wire load"]
    for k in range(1, STAGES + 1):
        feed = f"n{k - 1}" if k > 1 else f"n{STAGES}"
        enable = "start" if k == 1 else "vdd"
        pull_up = "vdd"
        if k == FAULT_STAGE and fault_ohms > 0:
            pull_up = f"pu{k}"
            lines.append(f"rfault vdd pu{k} {fault_ohms:g}")
        lines.append(f"xs{k} n{k} {feed} {enable} {pull_up} vdd 0 nand2")
        lines.append(f"xt{k} t{k} n{k} vdd 0 tap")
        lines.append(f"cw{k} n{k} 0 {{cw}}")
    return "\n".join(lines)


def measures():
    lines = ["* crossings per lap"]
    for prefix, level in (("n", VDD / 2), ("t", THRESHOLD)):
        for k in range(1, STAGES + 1):
            for lap in range(1, max(LAPS) + 1):
                lines.append(f".meas tran {prefix}{k}_{lap} when v({prefix}{k})={level} cross={lap}")
    return "\n".join(lines)


def simulate(folder, label, fault_ohms, stop, step):
    deck = folder / f"{label}.cir"
    deck.write_text(DECK.format(
        models=NGSPICE / "models" / "cornerMOSlv.lib", vdd=VDD, stop=stop, step=step,
        ring=ring(fault_ohms), measures=measures()))

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    (folder / f"{label}.log").write_text(result.stdout + result.stderr)

    crossings = {name: float(value) for name, value
                 in re.findall(r"^(\w+_\d)\s+=\s+(\S+)", result.stdout, re.M)}
    expected = 2 * STAGES * max(LAPS)
    if result.returncode or len(crossings) != expected:
        sys.exit(f"{label}: {len(crossings)} of {expected} crossings found, see {label}.log")
    return crossings, cpu


def crossing(crossings, prefix, k, lap):
    if k == 0:
        return crossings[f"{prefix}{STAGES}_{lap - 1}"]
    return crossings[f"{prefix}{k}_{lap}"]


def analyse(crossings):
    report = {}
    for lap in LAPS:
        lsb = (crossings[f"n{STAGES}_{lap}"] - crossings[f"n{STAGES}_{lap - 1}"]) / STAGES
        bins = [crossing(crossings, "t", k, lap) - crossing(crossings, "t", k - 1, lap)
                for k in range(1, STAGES + 1)]
        delays = [crossing(crossings, "n", k, lap) - crossing(crossings, "n", k - 1, lap)
                  for k in range(1, STAGES + 1)]
        taps = [crossing(crossings, "t", k, lap) - crossing(crossings, "n", k, lap)
                for k in range(1, STAGES + 1)]
        report[lap] = {"lsb": lsb, "dnl": [size / lsb - 1 for size in bins],
                       "delay": delays, "tap": taps}
    return report


def worst(report, laps):
    return max((abs(report[lap]["dnl"][k]), k + 1, lap) for lap in laps for k in range(STAGES))


def mean_delay(report, key, rising):
    values = [report[lap][key][k - 1] for lap in LAPS for k in range(1, STAGES + 1)
              if (k + lap) % 2 == rising]
    return sum(values) / len(values)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path)
    parser.add_argument("--fault-ohms", type=float, default=900.0)
    parser.add_argument("--stop", default="1.5n")
    parser.add_argument("--max-step", default="10p")
    options = parser.parse_args()

    folder = options.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(NGSPICE / ".spiceinit", folder / ".spiceinit")

    reports = {}
    for label, ohms in (("nominal", 0.0), ("fault", options.fault_ohms)):
        crossings, cpu = simulate(folder, label, ohms, options.stop, options.max_step)
        reports[label] = analyse(crossings)
        print(f"{label}.cir  {cpu:.2f} s cpu")

    print("\ncase     lap  lsb/ps  dnl of bins 1..9")
    for label, report in reports.items():
        for lap in LAPS:
            print(f"{label:8} {lap:3}  {report[lap]['lsb'] * 1e12:6.2f}  "
                  + " ".join(f"{value:+.3f}" for value in report[lap]["dnl"]))

    print("\ncase     laps  max|dnl|  bin  lap")
    for label, report in reports.items():
        for laps in ((3,), (2,), LAPS):
            size, stage, lap = worst(report, laps)
            print(f"{label:8} {','.join(map(str, laps)):5} {size:8.3f}  {stage:3}  {lap:3}")

    nominal, fault = reports["nominal"], reports["fault"]
    print()
    for key, name in (("delay", "stage"), ("tap", "tap")):
        rising = mean_delay(nominal, key, 1)
        falling = mean_delay(nominal, key, 0)
        print(f"nominal {name} delay, ring node rising {rising * 1e12:.2f} ps,"
              f" falling {falling * 1e12:.2f} ps")
    rising_lap = 2 if FAULT_STAGE % 2 else 3
    index = FAULT_STAGE - 1
    extra = fault[rising_lap]["delay"][index] - nominal[rising_lap]["delay"][index]
    print(f"stage {FAULT_STAGE} rising delay {nominal[rising_lap]['delay'][index] * 1e12:.2f} ps"
          f" -> {fault[rising_lap]['delay'][index] * 1e12:.2f} ps,"
          f" {extra / nominal[rising_lap]['lsb']:+.3f} lsb")


if __name__ == "__main__":
    main()
