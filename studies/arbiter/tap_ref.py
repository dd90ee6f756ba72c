import argparse
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "studies" / "arbiter"))
sys.path.insert(0, str(ROOT / "studies" / "ci_budget"))
sys.path.insert(0, str(ROOT / "studies" / "ci_budget" / "arbiter"))
import arbiter_budget as budget  # noqa: E402
import arbiter_study as study  # noqa: E402
import standin  # noqa: E402

VDD = study.VDD
SPICEINIT = standin.spiceinit()
LSB_PS = {"tt": 51.0, "ss_cold": 61.0, "ss_hot": 64.0, "ff_cold": 41.0, "ff_hot": 43.0}
LAP_PS = 460.0
TAPS = 9

NODE_RAMPS = {"rise": "0 1.2 100p 1.2 160p 0", "fall": "0 0 100p 0 160p 1.2"}
STOP_EDGE_PS = study.STOP_EDGE_PS
FREE_STOP_PS = 10000.0
FREE_RUN_PS = 420.0
GRID_PS = 0.125
WIDE_BELOW_PS = 176.0
WIDE_ABOVE_PS = 16.0
HALF_WINDOW_PS = 8.0

# q is read 10 ps before the end and again 200 ps earlier, and a transient whose two reads differ is
# counted as unsettled. ss_cold takes up to 900 ps near the flip, so its transients are longer
SETTLE_PS = {"tt": 1200.0, "ss_cold": 2400.0, "ss_hot": 1600.0, "ff_cold": 1000.0, "ff_hot": 1000.0}
EARLY_READ_PS = 200.0


@dataclass(frozen=True)
class Candidate:
    lever: str
    clock: tuple = (1.2, 1.8)
    placement: str = "output"
    latch: tuple = (0.3, 0.45, 0.13)
    hold_widths: tuple = (1.2, 1.8)
    clocks: str = "chain"
    skew_gate: tuple = (0.5, 1.0)
    gating: float = 0.3
    share: int = 1
    drive: int = 1


CANDIDATES = {
    "frozen_latch": Candidate("the study's frozen_latch, CKB from STOP and CK from CKB"),
    "matched_clocks": Candidate("CK through two inverters, CKB through a pass gate and one inverter",
                                clocks="matched"),
    "shared_clocks": Candidate("matched_clocks with the clock generator sized for nine arbiters and loaded by them",
                               clocks="matched", share=9, drive=2),
    "rail_clock": Candidate("matched clocks, clock devices of 4.8 um and 7.2 um at the rails of the frozen tap, "
                            "0.15 um gating into the SR latch",
                            clock=(4.8, 7.2), placement="rails", clocks="matched", gating=0.15),
    "ratioed_hold": Candidate("rail_clock with REF held through a gate whose NMOS is narrowed until it takes the "
                              "tap's charge at tt, clocks sized for nine arbiters",
                              clock=(4.8, 7.2), placement="rails", clocks="matched", gating=0.15,
                              hold_widths=(0.6, 1.8), share=9, drive=2),
}

TAP_STAGES = {
    "output": """\
XTN tap_n node vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTNC tap ckb tap_n vss sg13_lv_nmos w={n}u l=0.13u ng=2
XTP tap_p node vddt vddt sg13_lv_pmos w=0.9u l=0.13u ng=2
XTPC tap ck tap_p vddt sg13_lv_pmos w={p}u l=0.13u ng=2""",
    "rails": """\
XTNC tap_n ckb vss vss sg13_lv_nmos w={n}u l=0.13u ng=2
XTN tap node tap_n vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTPC tap_p ck vddt vddt sg13_lv_pmos w={p}u l=0.13u ng=2
XTP tap node tap_p vddt sg13_lv_pmos w=0.9u l=0.13u ng=2""",
    "plain": """\
XTN tap node vss vss sg13_lv_nmos w=0.6u l=0.13u ng=2
XTP tap node vddt vddt sg13_lv_pmos w=0.9u l=0.13u ng=2""",
}

HOLD = """\
XHN ref_held ckb ref vss sg13_lv_nmos w={n}u l=0.13u ng=2
XHP ref_held ck ref vdd sg13_lv_pmos w={p}u l=0.13u ng=2"""

CLOCK_GENERATORS = {
    "chain": """\
XCKBN ckb stop vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XCKBP ckb stop vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XCKN ck ckb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XCKP ck ckb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2""",
    # CK through two inverters and CKB through an open pass gate and one inverter of the same size, so the
    # two phases leave equal inverters into matched loads
    "matched": """\
XSTOPBN stop_b stop vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XSTOPBP stop_b stop vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XCKN ck stop_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XCKP ck stop_b vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2
XPASSN stop_d vdd stop vss sg13_lv_nmos w={pass_n}u l=0.13u ng=1
XPASSP stop_d vss stop vdd sg13_lv_pmos w={pass_p}u l=0.13u ng=1
XCKBN ckb stop_d vss vss sg13_lv_nmos w=1.2u l=0.13u ng=2
XCKBP ckb stop_d vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=2""",
}

# the held REF carries the gates of a LAP-buffer input as the tap does, but with its channels tied to
# the rails, since an inverter at mid-rail would draw 5.6 uA on every arbiter at tt
LOAD_COPY = """\
XHLN vss ref_held vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XHLP vdd ref_held vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2"""

# the latch is enabled one and two inverter delays after CKB falls
ENABLE = """\
XE1N late ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XE1P late ckb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XE2N late_b late vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XE2P late_b late vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1"""


def pulse(start_ps):
    return f"0 {VDD} {start_ps}p {STOP_EDGE_PS}p {STOP_EDGE_PS}p 20n 40n"


def frozen_latch(candidate):
    """study.frozen_latch with the width of the NAND gates into the SR latch as a parameter."""
    nmos, pmos, length = candidate.latch
    cell = study.Netlist()
    cell.nmos("in", "ref", "foot", nmos, length)
    cell.nmos("ref", "in", "foot", nmos, length)
    cell.pmos("in", "ref", "head", pmos, length)
    cell.pmos("ref", "in", "head", pmos, length)
    cell.nmos("foot", "late", "vss", 0.6)
    cell.pmos("head", "late_b", "vdd", 0.9)
    cell.nand("set_low", "in", "late", candidate.gating)
    cell.nand("reset_low", "ref", "late", candidate.gating)
    study.sr_latch(cell, "set_low", "reset_low")
    return cell.subckt("arbiter", "vdd vss in ref stop ck ckb late late_b q qb")


def shared(text, share, drive):
    """Scale the clock generator as if it drove share arbiters, and its last stages by drive more."""
    lines = []
    for line in text.splitlines():
        scale = share * (drive if line.startswith(("XCKN", "XCKP", "XCKBN", "XCKBP")) else 1)
        lines.append(re.sub(r"w=(\S+)u l=0.13u ng=(\d+)",
                            lambda found: f"w={float(found.group(1)) * scale:.3g}u l=0.13u ng={int(found.group(2)) * scale}",
                            line))
    return "\n".join(lines)


def clock_load(candidate):
    """Gates of the other arbiters on CK and CKB, lumped into one device of each kind per phase."""
    if candidate.share == 1:
        return ""
    others = candidate.share - 1
    ck = candidate.clock[1] + candidate.hold_widths[1]
    ckb = candidate.clock[0] + candidate.hold_widths[0] + 0.6
    return f"""\
XCKLOAD vdd ck vdd vdd sg13_lv_pmos w={ck * others:.3g}u l=0.13u ng={2 * others}
XCKBLOAD vss ckb vss vss sg13_lv_nmos w={ckb * others:.3g}u l=0.13u ng={2 * others}
XCKBLOADP vdd ckb vdd vdd sg13_lv_pmos w={1.2 * others:.3g}u l=0.13u ng={others}"""


def arbiter_lines(candidate):
    hold_n, hold_p = candidate.hold_widths
    pass_n, pass_p = candidate.skew_gate
    return "\n".join([
        frozen_latch(candidate),
        study.REFERENCE,
        shared(CLOCK_GENERATORS[candidate.clocks].format(pass_n=pass_n, pass_p=pass_p), candidate.share, candidate.drive),
        clock_load(candidate),
        ENABLE,
        TAP_STAGES[candidate.placement].format(n=candidate.clock[0], p=candidate.clock[1]),
        HOLD.format(n=hold_n, p=hold_p),
        LOAD_COPY,
        "CHW ref_held vss 1f",
        "XA vdd vss tap ref_held stop ck ckb late late_b q qb arbiter",
    ])


def circuit(candidate, corner, seed, direction="rise", stop_ps=FREE_STOP_PS):
    return f"""frozen tap against a held REF, clocks from STOP
{standin.header(corner, bool(seed), f"seed={seed or 1}", every_library=False, supply=False)}
.option klu
{arbiter_lines(candidate)}
VDD vdd 0 {VDD}
VDDT vddt 0 {VDD}
VSS vss 0 0
VNODE node 0 PWL({NODE_RAMPS[direction]})
VSTOP stop 0 PULSE({pulse(stop_ps)})
XLN lap_in tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XLP lap_in tap vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2
CWIRE tap vss 1f
XREF vdd vss ref reference
CREF ref vss 50f
* the SR latch is held reset until 55 ps through a device on q, because .ic on a port node does not take
XRESET q reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
VRESET reset 0 PWL(0 {VDD} 40p {VDD} 55p 0)
"""


def ngspice(text):
    return standin.ngspice(text, SPICEINIT, "tap_ref_")


NoDecision = budget.NoDecision


def search_block(direction, below_ps, above_ps, settle_ps):
    steps = math.ceil(math.log2((below_ps + above_ps) / GRID_PS))
    late_side, early_side = ("late", "early") if direction == "rise" else ("early", "late")
    return f"""\
alter @vnode[pwl] = [ {NODE_RAMPS[direction]} ]
alter @vstop[pulse] = [ {pulse(FREE_STOP_PS)} ]
tran 0.5p {FREE_RUN_PS}p 0 2p
meas tran cross when v(tap)=v(ref) cross=1
let cross_ps = cross * 1e12
set cross_text = "$&cross_ps"
let low = floor(cross_ps / {GRID_PS}) * {GRID_PS} - {below_ps}
let high = low + {below_ps + above_ps}
set early = "$&low"
set late = "$&high"
echo window {direction} $early $late
repeat {steps}
  let middle = ($early + $late) / 2
  let stop_at = middle * 1p
  set middle_text = "$&middle"
  alter @vstop[pulse] = [ 0 {VDD} $&stop_at {STOP_EDGE_PS}p {STOP_EDGE_PS}p 20n 40n ]
  tran 0.5p {settle_ps}p 0 2p
  meas tran decision find v(q) at={settle_ps - 10}p
  meas tran before find v(q) at={settle_ps - 10 - EARLY_READ_PS}p
  if before > {VDD / 2}
    if decision < {VDD / 2}
      echo unsettled {direction} $middle_text
    end
  else
    if decision > {VDD / 2}
      echo unsettled {direction} $middle_text
    end
  end
  if decision > {VDD / 2}
    echo step {direction} $middle_text high
    set {late_side} = "$middle_text"
  else
    echo step {direction} $middle_text low
    set {early_side} = "$middle_text"
  end
end
echo cross {direction} $cross_text
"""


def parse_steps(stdout, direction):
    """The aperture from the halving steps, as the budget study reads them, and the count of unsettled reads."""
    unsettled = len(re.findall(rf"^unsettled {direction} ", stdout, re.M))
    return budget.parse_steps(stdout, direction), unsettled


def apertures(job):
    """Both polarities in one ngspice process, with alter between transients. Returns the aperture of each
    polarity in ps (STOP's 50 % point at the flip less the free-running tap's crossing of REF)."""
    name, corner, seed, centres = job
    candidate = CANDIDATES[name]
    windows = {}
    for direction in ("rise", "fall"):
        if centres:
            centre = centres[direction] - STOP_EDGE_PS / 2
            windows[direction] = (HALF_WINDOW_PS - centre, HALF_WINDOW_PS + centre)
        else:
            windows[direction] = (WIDE_BELOW_PS, WIDE_ABOVE_PS)
    text = circuit(candidate, corner, seed) + ".control\nset num_threads=1\n"
    text += "".join(search_block(direction, *windows[direction], SETTLE_PS[corner]) for direction in windows)
    try:
        stdout, cpu = ngspice(text + ".endc\n.end\n")
        found = {direction: parse_steps(stdout, direction) for direction in windows}
    except (NoDecision, AttributeError, RuntimeError) as error:
        return job, None, 0.0, str(error)
    return job, found, cpu, ""


def nominal(names, corners, jobs):
    work = [(name, corner, None, None) for name in names for corner in corners]
    with ProcessPoolExecutor(jobs) as pool:
        results = list(pool.map(apertures, work))
    table = {}
    for (name, corner, _, _), found, cpu, error in results:
        if found is None:
            table[name, corner] = {"error": error, "cpu": cpu}
            continue
        table[name, corner] = {direction: value for direction, (value, _) in found.items()}
        table[name, corner]["cpu"] = cpu
    return table


def show_nominal(args):
    print_nominal(nominal(args.candidates, args.corners, args.jobs))


def print_nominal(table):
    print("| candidate | corner | rising (ps) | falling (ps) | A_nom (ps) | (rise - fall)/2 (ps) | CPU (s) |")
    print("|---|---|---|---|---|---|---|")
    for (name, corner), found in table.items():
        if "error" in found:
            print(f"| {name} | {corner} | {found['error']} | | | | |")
            continue
        rise, fall = found["rise"], found["fall"]
        print(f"| {name} | {corner} | {rise:.3f} | {fall:.3f} | {(rise + fall) / 2:.3f} | "
              f"{(rise - fall) / 2:.3f} | {found['cpu']:.1f} |")


def mismatch(args):
    table = nominal(args.candidates, args.corners, args.jobs)
    print_nominal(table)
    print()
    for (name, corner), found in table.items():
        if "error" in found:
            print(f"{name} {corner} nominal: {found['error']}, left out")
    work = [(name, corner, seed, table[name, corner])
            for name in args.candidates for corner in args.corners for seed in range(1, args.samples + 1)
            if "error" not in table[name, corner]]
    with ProcessPoolExecutor(args.jobs) as pool:
        results = list(pool.map(apertures, work))
    print("| candidate | corner | seed | rising (ps) | falling (ps) | unsettled reads | CPU (s) |")
    print("|---|---|---|---|---|---|---|")
    for (name, corner, seed, _), found, cpu, error in results:
        if found is None:
            print(f"| {name} | {corner} | {seed} | {error} | | | |")
            continue
        print(f"| {name} | {corner} | {seed} | {found['rise'][0]:.3f} | {found['fall'][0]:.3f} | "
              f"{found['rise'][1] + found['fall'][1]} | {cpu:.1f} |")
    print()
    print("| candidate | corner | samples | A_nom (ps) | rise d mean | rise d sigma | fall d mean | fall d sigma | "
          "(rise - fall)/2 mean | sigma | worst abs(mean) + 3 sigma (ps) | (LSB) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for name in args.candidates:
        for corner in args.corners:
            found = [result for (who, where, _, _), result, _, _ in results if (who, where) == (name, corner) and result]
            if "error" in table[name, corner]:
                continue
            centre = table[name, corner]
            aperture = (centre["rise"] + centre["fall"]) / 2
            if len(found) < 2:
                print(f"| {name} | {corner} | {len(found)} | {aperture:.3f} | | | | | | | | |")
                continue
            cells, worst = [], 0.0
            for direction in ("rise", "fall"):
                values = [result[direction][0] - aperture for result in found]
                mean, sigma = statistics.fmean(values), statistics.stdev(values)
                worst = max(worst, abs(mean) + 3 * sigma)
                cells += [f"{mean:.2f}", f"{sigma:.2f}"]
            offsets = [(result["rise"][0] - result["fall"][0]) / 2 for result in found]
            cells += [f"{statistics.fmean(offsets):.2f}", f"{statistics.stdev(offsets):.2f}"]
            print(f"| {name} | {corner} | {len(found)} | {aperture:.2f} | {' | '.join(cells)} | {worst:.2f} | "
                  f"{worst / LSB_PS[corner]:.4f} |")


def load_deck(candidate, corner):
    """The ring node falls at 100 ps and rises at 600 ps with STOP low. The tap stage draws from its own
    supply vddt, so the charge through VDDT over both swings is its load and its crowbar."""
    if candidate is None:
        body = TAP_STAGES["plain"] + "\nXREF vdd vss ref reference"
    else:
        body = arbiter_lines(candidate) + "\nXREF vdd vss ref reference"
        body += f"\nXRESET q reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1\nVRESET reset 0 {VDD}"
    return f"""tap load per full swing
{standin.header(corner, False, None, every_library=False, supply=False)}
.option klu
{study.REFERENCE if candidate is None else ''}
{body}
VDD vdd 0 {VDD}
VDDT vddt 0 {VDD}
VSS vss 0 0
VSTOP stop 0 0
VNODE node 0 PWL(0 1.2 100p 1.2 160p 0 600p 0 660p 1.2)
XLN lap_in tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XLP lap_in tap vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2
CWIRE tap vss 1f
CREF ref vss 50f
.control
set num_threads=1
tran 0.2p 1100p 0 1p
meas tran charge integ i(vddt) from=50p to=1100p
meas tran static find i(vddt) at=50p
meas tran reference_ua find i(vdd) at=50p
meas tran rising trig v(tap) val=0.24 rise=1 targ v(tap) val=0.96 rise=1
meas tran falling trig v(tap) val=0.96 fall=1 targ v(tap) val=0.24 fall=1
.endc
.end
"""


def edges(values):
    return f"{values['rising'] * 1e12:.1f}, {values['falling'] * 1e12:.1f}"


def load(args):
    print("| candidate | corner | tap 20-80 % rise, fall (ps) | charge per cycle (fC) | added load (fF) | "
          "supply on nine taps (uA) | static per arbiter (uA) |")
    print("|---|---|---|---|---|---|---|")
    for corner in args.corners:
        plain, _ = ngspice(load_deck(None, corner))
        values = standin.printed(plain)
        # the static current of the tap stage over the window is taken out, so only switched charge is left
        plain_charge = -(values["charge"] - values["static"] * 1050e-12)
        plain_reference = -values["reference_ua"]
        print(f"| plain tap inverter | {corner} | {edges(values)} | {plain_charge * 1e15:.2f} | | | |")
        for name in args.candidates:
            stdout, _ = ngspice(load_deck(CANDIDATES[name], corner))
            values = standin.printed(stdout)
            charge = -(values["charge"] - values["static"] * 1050e-12)
            added = (charge - plain_charge) / VDD
            static = -values["reference_ua"] - plain_reference
            supply = TAPS * added * VDD / (2 * LAP_PS * 1e-12) * 1e6 + TAPS * static * 1e6
            print(f"| {name} | {corner} | {edges(values)} | {charge * 1e15:.2f} | {added * 1e15:.2f} | {supply:.1f} | "
                  f"{static * 1e6:.3f} |")


def clock_deck(candidate, corner):
    return f"""clock edges from STOP
{standin.header(corner, False, None, every_library=False, supply=False)}
.option klu
{arbiter_lines(candidate)}
VDD vdd 0 {VDD}
VDDT vddt 0 {VDD}
VSS vss 0 0
VNODE node 0 0.6
VSTOP stop 0 PULSE({pulse(100.0)})
XLN lap_in tap vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
XLP lap_in tap vdd vdd sg13_lv_pmos w=0.44u l=0.13u ng=2
CWIRE tap vss 1f
XREF vdd vss ref reference
CREF ref vss 50f
XRESET q reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
VRESET reset 0 0
.control
set num_threads=1
tran 0.2p 400p 0 1p
meas tran stop_half when v(stop)={VDD / 2} rise=1
meas tran ck_half when v(ck)={VDD / 2} rise=1
meas tran ckb_half when v(ckb)={VDD / 2} fall=1
meas tran late_half when v(late)={VDD / 2} rise=1
meas tran ck_edge trig v(ck) val=0.12 rise=1 targ v(ck) val=1.08 rise=1
meas tran ckb_edge trig v(ckb) val=1.08 fall=1 targ v(ckb) val=0.12 fall=1
.endc
.end
"""


def clocks(args):
    print("| candidate | corner | CK after STOP (ps) | CKB after STOP (ps) | CK less CKB (ps) | "
          "latch enable after STOP (ps) | CK 10-90 (ps) | CKB 90-10 (ps) |")
    print("|---|---|---|---|---|---|---|---|")
    for name in args.candidates:
        for corner in args.corners:
            stdout, _ = ngspice(clock_deck(CANDIDATES[name], corner))
            values = {key: value * 1e12 for key, value in standin.printed(stdout).items()}
            ck, ckb = values["ck_half"] - values["stop_half"], values["ckb_half"] - values["stop_half"]
            print(f"| {name} | {corner} | {ck:.1f} | {ckb:.1f} | {ck - ckb:.1f} | "
                  f"{values['late_half'] - values['stop_half']:.1f} | {values['ck_edge']:.1f} | "
                  f"{values['ckb_edge']:.1f} |")


def main():
    parser = argparse.ArgumentParser(
        description="frozen tap against a held REF, clocked from STOP",
        epilog="candidates: " + "; ".join(f"{name}, {candidate.lever}" for name, candidate in CANDIDATES.items()))
    parser.add_argument("--corners", default=",".join(standin.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--set", action="append", default=[], metavar="CANDIDATE.FIELD=VALUES",
                        help="override one field of a candidate, numbers separated by commas")
    commands = parser.add_subparsers(dest="command", required=True)
    for command in ("nominal", "mismatch", "load", "clocks"):
        chosen = commands.add_parser(command)
        chosen.add_argument("candidates", nargs="+", choices=list(CANDIDATES))
        if command == "mismatch":
            chosen.add_argument("--samples", type=int, default=16)
    args = parser.parse_args()
    args.corners = args.corners.split(",")
    unknown = [corner for corner in args.corners if corner not in standin.CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    for setting in args.set:
        target, _, text = setting.partition("=")
        name, _, field = target.partition(".")
        if name not in CANDIDATES or field not in Candidate.__dataclass_fields__:
            parser.error(f"--set {setting}: no such candidate or field")
        default = getattr(CANDIDATES[name], field)
        if isinstance(default, str):
            value = text
        elif isinstance(default, tuple):
            value = tuple(float(number) for number in text.split(","))
        else:
            value = type(default)(text)
        CANDIDATES[name] = replace(CANDIDATES[name], **{field: value})
    if not shutil.which("ngspice"):
        sys.exit("tap_ref: ngspice is not on PATH")
    {"nominal": show_nominal, "mismatch": mismatch, "load": load, "clocks": clocks}[args.command](args)


if __name__ == "__main__":
    main()
