import argparse
import math
import re
import shutil
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.dont_write_bytecode = True
sys.path.insert(0, str(ROOT / "studies" / "ci_budget"))
import standin  # noqa: E402

VDD = 1.2
SPICEINIT = standin.spiceinit(numdgt=10)
LSB_PS = {"tt": 51.0, "ss_cold": 61.0, "ss_hot": 64.0, "ff_cold": 41.0, "ff_hot": 43.0}
LAP_PS = 460.0
STAGES = 9

# a rising tap T_k has a falling ring node N_k
NODE_RAMPS = {"rise": f"0 {VDD} 30p {VDD} 90p 0", "fall": f"0 0 30p 0 90p {VDD}"}
STOP_EDGE_PS = 15.0
FREE_STOP_PS = 10000.0
FREE_RUN_PS = 400.0

# halving windows around the crossing of the free-running taps: wide for the nominal corner, then narrow
# around its aperture for the mismatch samples
WIDE_BELOW_PS = 88.0
WIDE_ABOVE_PS = 40.0
WIDE_STEPS = 12
NARROW_HALF_PS = 10.0
NARROW_STEPS = 10

# the read follows STOP by long enough for the latch to settle from a near-balanced start
SETTLE_PS = {"tt": 800.0, "ss_cold": 1400.0, "ss_hot": 1100.0, "ff_cold": 600.0, "ff_hot": 600.0}
RECHECK_PS = 150.0


def parse_pair(text):
    values = tuple(float(value) for value in text.split(","))
    if len(values) != 2 or min(values) <= 0:
        raise argparse.ArgumentTypeError("takes two positive widths in um, NMOS first")
    return values


def parse_size(text):
    values = tuple(float(value) for value in text.split(","))
    if len(values) != 2 or min(values) < 0:
        raise argparse.ArgumentTypeError("takes a width and a length in um")
    return values


def device(name, kind, drain, gate, source, width, length=0.13, fingers=1):
    bulk = "VSS" if kind == "n" else "VDD"
    return f"{name} {drain} {gate} {source} {bulk} sg13_lv_{kind}mos w={width:.4g}u l={length:.4g}u ng={fingers}"


def arbiter(sizes):
    input_n, input_p = sizes.input
    tail_n, tail_p = sizes.tail
    length = sizes.length
    lines = [
        ".subckt arbiter VDD VSS A B CK CKB Q",
        device("XNTA", "n", "tn", "CK", "VSS", tail_n),
        device("XNTB", "n", "tn", "CK", "VSS", tail_n),
        device("XNA", "n", "dna", "A", "tn", input_n, length),
        device("XNB", "n", "dnb", "B", "tn", input_n, length),
        device("XPRA", "p", "dna", "CK", "VDD", 0.3),
        device("XPRB", "p", "dnb", "CK", "VDD", 0.3),
        device("XPTA", "p", "tp", "CKB", "VDD", tail_p),
        device("XPTB", "p", "tp", "CKB", "VDD", tail_p),
        device("XPA", "p", "dpa", "A", "tp", input_p, length),
        device("XPB", "p", "dpb", "B", "tp", input_p, length),
        device("XNRA", "n", "dpa", "CKB", "VSS", 0.3),
        device("XNRB", "n", "dpb", "CKB", "VSS", 0.3),
    ]

    # a starved pair leaves its side's latch devices on against the latch, so weak devices with their gates
    # at the rails finish both nodes of each side whatever the held taps
    if sizes.bleed[0] > 0:
        width, bleed_length = sizes.bleed
        lines += [
            device("XNBA", "n", "dna", "VDD", "tn", width, bleed_length),
            device("XNBB", "n", "dnb", "VDD", "tn", width, bleed_length),
            device("XPBA", "p", "dpa", "VSS", "tp", width, bleed_length),
            device("XPBB", "p", "dpb", "VSS", "tp", width, bleed_length),
        ]
    lines += [
        device("XNF1", "n", "foot", "CK", "VSS", 0.6),
        device("XNF2", "n", "foot", "CK", "VSS", 0.6),
        device("XNL1", "n", "op", "on", "foot", 0.3),
        device("XNL2", "n", "on", "op", "foot", 0.3),
        device("XPL1", "p", "op", "on", "VDD", 0.45),
        device("XPL2", "p", "on", "op", "VDD", 0.45),
        device("XNIA", "n", "on", "dna", "foot", 0.3),
        device("XNIB", "n", "op", "dnb", "foot", 0.3),
        device("XPIA", "p", "on", "dpa", "VDD", 0.45),
        device("XPIB", "p", "op", "dpb", "VDD", 0.45),
    ]

    # NAND SR latch, q rises when op falls
    for out, left, right in (("Q", "op", "qb"), ("qb", "on", "Q")):
        lines += [
            device(f"XP{out}1", "p", out, left, "VDD", 0.3),
            device(f"XP{out}2", "p", out, right, "VDD", 0.3),
            device(f"XN{out}1", "n", out, left, f"{out}_x", 0.3),
            device(f"XN{out}2", "n", f"{out}_x", right, "VSS", 0.3),
        ]
    return "\n".join(lines + [".ends arbiter"])


def frozen_tap(sizes):
    clock_n, clock_p = sizes.clock
    return "\n".join([
        ".subckt frozen_tap VDD VSS N CK CKB T",
        device("XTN", "n", "tap_n", "N", "VSS", 0.6, fingers=2),
        device("XTNC", "n", "T", "CKB", "tap_n", clock_n, fingers=2),
        device("XTP", "p", "tap_p", "N", "VDD", 0.9, fingers=2),
        device("XTPC", "p", "T", "CK", "tap_p", clock_p, fingers=2),
        ".ends frozen_tap",
    ])


def plain_tap():
    return "\n".join([
        ".subckt plain_tap VDD VSS N T",
        device("XTN", "n", "T", "N", "VSS", 0.6, fingers=2),
        device("XTP", "p", "T", "N", "VDD", 0.9, fingers=2),
        ".ends plain_tap",
    ])


def ring_stage():
    # ring input on the stacks' upper devices, the enable (tied high here) below
    return "\n".join([
        ".subckt ring_stage VDD VSS A B Y",
        device("XPA", "p", "Y", "A", "VDD", 1.48, fingers=2),
        device("XPB", "p", "Y", "B", "VDD", 1.48, fingers=2),
        device("XNA1", "n", "Y", "A", "m1", 0.74),
        device("XNB1", "n", "m1", "B", "VSS", 0.74),
        device("XNA2", "n", "Y", "A", "m2", 0.74),
        device("XNB2", "n", "m2", "B", "VSS", 0.74),
        ".ends ring_stage",
    ])


def lap_load(tap, name):
    return "\n".join([
        device(f"XL{name}N", "n", f"lap_{name}", tap, "VSS", 0.3, fingers=2),
        device(f"XL{name}P", "p", f"lap_{name}", tap, "VDD", 0.44, fingers=2),
        f"CT{name} {tap} VSS 1f",
    ])


def clock_lines(sizes):
    """STOP through one inverter to CKB and through a second to CK, with the rest of the row as gate load."""
    buffer_n, buffer_p = sizes.buffer
    tail_n, tail_p = sizes.tail
    clock_n, clock_p = sizes.clock
    arbiters, taps = STAGES - 3, STAGES - 2
    fingers_n = max(1, math.ceil(buffer_n / 1.0))
    fingers_p = max(1, math.ceil(buffer_p / 1.0))
    lines = [
        device("XBCKBN", "n", "CKB", "STOP", "VSS", buffer_n, fingers=fingers_n),
        device("XBCKBP", "p", "CKB", "STOP", "VDD", buffer_p, fingers=fingers_p),
        device("XBCKN", "n", "CK", "CKB", "VSS", buffer_n, fingers=fingers_n),
        device("XBCKP", "p", "CK", "CKB", "VDD", buffer_p, fingers=fingers_p),
    ]

    # the six arbiters and seven frozen taps not in the deck, as gates on the lines
    loads = {
        ("CK", "n"): arbiters * (2 * tail_n + 1.2),
        ("CK", "p"): arbiters * 0.6 + taps * clock_p,
        ("CKB", "p"): arbiters * 2 * tail_p,
        ("CKB", "n"): arbiters * 0.6 + taps * clock_n,
    }
    for (line, kind), width in loads.items():
        rail = "VSS" if kind == "n" else "VDD"
        lines.append(device(f"XG{line}{kind}", kind, rail, line, rail, width, fingers=max(1, math.ceil(width))))
        lines.append(f"CW{line}{kind} {line} VSS {sizes.clock_wire / 2:g}f")
    return "\n".join(lines)


def stop_pulse(start_ps):
    return f"0 {VDD} {start_ps}p {STOP_EDGE_PS}p {STOP_EDGE_PS}p 20n 40n"


def bench(corner, seed, sizes):
    """One arbiter between two adjacent frozen taps, each tap loaded as in the ring."""
    return f"""adjacent-tap arbiter between two real ring stages
{standin.header(corner, bool(seed), f"seed={seed or 1}", every_library=False, supply=False)}
.option klu
{arbiter(sizes)}
{frozen_tap(sizes)}
{ring_stage()}
VDD VDD 0 {VDD}
VSS VSS 0 0
VNODE nk 0 PWL({NODE_RAMPS["rise"]})
VFAR far 0 DC 0
VSTOP STOP 0 PULSE({stop_pulse(FREE_STOP_PS)})
XSTAGE VDD VSS nk VDD nl ring_stage
CWL nl VSS 3f
XNEXT VDD VSS nl VDD nm ring_stage
CWM nm VSS 3f
XFK VDD VSS nk CK CKB tk frozen_tap
XFL VDD VSS nl CK CKB tl frozen_tap
{lap_load("tk", "k")}
{lap_load("tl", "l")}
* arbiter under test, and arbiters k-1 and k+1 on the same taps, whose far inputs hold T_(k-1) and T_(k+2)
XA VDD VSS tk tl CK CKB q arbiter
XBEFORE VDD VSS far tk CK CKB q_before arbiter
XAFTER VDD VSS tl far CK CKB q_after arbiter
{clock_lines(sizes)}
* the SR latch starts reset; q is a port, so its node is the top-level q, and qb is inside XA
.ic v(q)=0 v(xa.qb)={VDD} v(q_before)=0 v(xbefore.qb)={VDD} v(q_after)=0 v(xafter.qb)={VDD}
"""


def free_block(direction):
    return f"""\
alter @vnode[pwl] = [ {NODE_RAMPS[direction]} ]
alter @vfar[dc] = {0 if direction == "rise" else VDD}
alter @vstop[pulse] = [ {stop_pulse(FREE_STOP_PS)} ]
tran 0.5p {FREE_RUN_PS}p 0 2p
meas tran cross when v(tk)=v(tl) cross=1
meas tran level find v(tk) at=cross
let before_at = cross - 1p
let after_at = cross + 1p
let difference = v(tk) - v(tl)
meas tran difference_before find difference at=$&before_at
meas tran difference_after find difference at=$&after_at
let cross_ps = cross * 1e12
let slope = (difference_after - difference_before) / 2
set cross_text = "$&cross_ps"
echo free {direction} $&cross_ps $&level $&slope
"""


def search_block(direction, below_ps, above_ps, steps, settle_ps):
    """Halvings of STOP's 50 % point inside ngspice, kept in shell variables across the transients."""
    high_side = "late" if direction == "rise" else "early"
    low_side = "early" if direction == "rise" else "late"
    return f"""\
let low = cross_ps - {below_ps}
let high = cross_ps + {above_ps}
set early = "$&low"
set late = "$&high"
echo window {direction} $early $late
repeat {steps}
  let middle = ($early + $late) / 2
  let stop_at = (middle - {STOP_EDGE_PS / 2}) * 1e-12
  let end_at = (middle + {settle_ps}) * 1e-12
  let read_at = end_at - 5e-12
  let check_at = end_at - {RECHECK_PS}e-12
  set middle_text = "$&middle"
  set stop_text = "$&stop_at"
  set end_text = "$&end_at"
  set read_text = "$&read_at"
  set check_text = "$&check_at"
  alter @vstop[pulse] = [ 0 {VDD} $stop_text {STOP_EDGE_PS}p {STOP_EDGE_PS}p 20n 40n ]
  tran 0.5p $end_text 0 2p
  meas tran decision find v(q) at=$read_text
  meas tran checked find v(q) at=$check_text
  meas tran start find v(q) at=1p
  let split = abs(v(xa.op) - v(xa.on))
  meas tran split_at when split=0.6 cross=1 from=$stop_text
  meas tran q_at when v(q)=0.6 rise=1
  let split_ps = split_at * 1e12 - $middle_text
  let q_ps = -1
  if decision > {VDD / 2}
    let q_ps = q_at * 1e12 - $middle_text
  end
  let unsettled = 0
  if abs(decision - checked) > 0.2
    let unsettled = 1
  end
  if abs(decision - {VDD / 2}) < 0.4
    let unsettled = 1
  end
  if decision > {VDD / 2}
    echo step {direction} $middle_text high $&split_ps $&q_ps $&unsettled $&start $&decision
    set {high_side} = "$middle_text"
  else
    echo step {direction} $middle_text low $&split_ps $&q_ps $&unsettled $&start $&decision
    set {low_side} = "$middle_text"
  end
end
"""


class NoFlip(Exception):
    pass


def parse(stdout, direction):
    found = re.search(rf"^free {direction} (\S+) (\S+) (\S+)", stdout, re.M)
    if not found:
        raise NoFlip(f"{direction}: the taps never cross in the free run")
    cross, level, slope = (float(value) for value in found.groups())
    low, high = (float(value) for value in re.search(rf"^window {direction} (\S+) (\S+)", stdout, re.M).groups())
    early, late = low, high
    nearest = {}
    unsettled = 0
    for at, decided, split, q, flag, start in re.findall(
            rf"^step {direction} (\S+) (\w+) (\S+) (\S+) (\S+) (\S+)", stdout, re.M):
        at = float(at)
        unsettled += int(float(flag))
        if float(start) > VDD / 2:
            raise NoFlip(f"{direction}: q started high at STOP {at:.3f} ps")
        if (decided == "low") == (direction == "rise"):
            early = at
            nearest["early"] = (float(split), float(q))
        else:
            late = at
            nearest["late"] = (float(split), float(q))
    if early == low or late == high:
        raise NoFlip(f"{direction}: the flip lies outside STOP {low:.3f} to {high:.3f} ps")
    split = max(value[0] for value in nearest.values())
    settle = max([value[1] for value in nearest.values()] + [split])
    return {
        "aperture": (early + late) / 2 - cross,
        "cross": cross,
        "level": level,
        "slope": slope,
        "split": split,
        "settle": settle,
        "unsettled": unsettled,
    }


def free_runs(corner, sizes):
    text = bench(corner, None, sizes) + ".control\n" + free_block("rise") + free_block("fall") + ".endc\n.end\n"
    stdout, _ = standin.ngspice(text, SPICEINIT, "adjacent_free_")
    found = {}
    for direction in ("rise", "fall"):
        cross, level, slope = re.search(rf"^free {direction} (\S+) (\S+) (\S+)", stdout, re.M).groups()
        found[direction] = (float(level), abs(float(slope)))
    return found


def search(corner, seed, sizes, centres=None):
    text = bench(corner, seed, sizes) + ".control\n"
    for direction in ("rise", "fall"):
        text += free_block(direction)
        if centres:
            centre = centres[direction]
            text += search_block(direction, NARROW_HALF_PS - centre, NARROW_HALF_PS + centre, NARROW_STEPS,
                                 SETTLE_PS[corner])
        else:
            text += search_block(direction, WIDE_BELOW_PS, WIDE_ABOVE_PS, WIDE_STEPS, SETTLE_PS[corner])
    stdout, cpu = standin.ngspice(text + ".endc\n.end\n", SPICEINIT, "adjacent_")
    return {direction: parse(stdout, direction) for direction in ("rise", "fall")}, cpu


def search_job(job):
    corner, seed, sizes, centres = job
    try:
        found, cpu = search(corner, seed, sizes, centres)
    except NoFlip as error:
        return job, None, 0.0, str(error)
    return job, found, cpu, ""


def offset(args):
    sizes = args
    print(f"sizes: {describe(sizes)}")
    print()
    print("| corner | seed | polarity | crossing (V) | slope (mV/ps) | aperture (ps) | latch split (ps) | "
          "settle (ps) | unsettled reads | CPU (s) |")
    print("|---|---|---|---|---|---|---|---|---|---|")
    with ProcessPoolExecutor(args.jobs) as pool:
        nominal = {}
        for (corner, _, _, _), found, cpu, error in pool.map(
                search_job, [(corner, None, sizes, None) for corner in args.corners]):
            if found is None:
                print(f"| {corner} | nominal | | {error} | | | | | | |")
                continue
            nominal[corner] = found
            for direction, values in found.items():
                row(corner, "nominal", direction, values, cpu)
        jobs = [(corner, seed, sizes, {direction: nominal[corner][direction]["aperture"]
                                       for direction in ("rise", "fall")})
                for corner in args.corners if corner in nominal for seed in range(1, args.samples + 1)]
        results = {}
        for (corner, seed, _, _), found, cpu, error in pool.map(search_job, jobs):
            results[corner, seed] = found
            if found is None:
                print(f"| {corner} | {seed} | | {error} | | | | | | |")
                continue
            for direction, values in found.items():
                row(corner, seed, direction, values, cpu)

    print()
    print("| corner | A_nom (ps) | rise mean d (ps) | rise sigma (ps) | fall mean d (ps) | fall sigma (ps) | "
          "mean + 3 sigma (ps) | (LSB) | crossing rise, fall (V) | settle (ps) | samples |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in args.corners:
        if corner not in nominal:
            continue
        centre = statistics.fmean(nominal[corner][direction]["aperture"] for direction in ("rise", "fall"))
        found = [results[corner, seed] for seed in range(1, args.samples + 1) if results.get((corner, seed))]
        if len(found) < 2:
            print(f"| {corner} | {centre:.2f} | too few samples | | | | | | | | {len(found)} |")
            continue
        cells, worst = [], 0.0
        for direction in ("rise", "fall"):
            deviations = [sample[direction]["aperture"] - centre for sample in found]
            mean, sigma = statistics.fmean(deviations), statistics.stdev(deviations)
            worst = max(worst, abs(mean) + 3 * sigma)
            cells += [f"{mean:.3f}", f"{sigma:.3f}"]
        settle = max(sample[direction]["settle"] for sample in found for direction in ("rise", "fall"))
        levels = ", ".join(f"{nominal[corner][direction]['level']:.3f}" for direction in ("rise", "fall"))
        print(f"| {corner} | {centre:.2f} | {' | '.join(cells)} | {worst:.3f} | {worst / LSB_PS[corner]:.4f} | "
              f"{levels} | {settle:.0f} | {len(found)} |")


def row(corner, seed, direction, values, cpu):
    print(f"| {corner} | {seed} | {direction} | {values['level']:.3f} | {values['slope'] * 1e3:.2f} | "
          f"{values['aperture']:.3f} | {values['split']:.1f} | {values['settle']:.1f} | {values['unsettled']} | "
          f"{cpu:.1f} |")


def describe(sizes):
    return (f"input {sizes.input[0]:g}/{sizes.input[1]:g} um at L {sizes.length:g} um, "
            f"tail halves {sizes.tail[0]:g}/{sizes.tail[1]:g} um, clock {sizes.clock[0]:g}/{sizes.clock[1]:g} um, "
            f"bleed {sizes.bleed[0]:g}/{sizes.bleed[1]:g} um, buffer {sizes.buffer[0]:g}/{sizes.buffer[1]:g} um, clock wire {sizes.clock_wire:g} fF")


def load_deck(sizes, frozen):
    """One tap at tt, its ring node a square wave of two laps, arbiter inputs on a supply of their own."""
    half = LAP_PS
    edge = 60.0
    node = (f"0 {VDD} {half - edge}p {VDD} {half}p 0 {2 * half - edge}p 0 {2 * half}p {VDD}")
    if frozen:
        tap = "XTAP VDDT VSS nk CK CKB tk frozen_tap\nXA VDDA VSS tk far CK CKB q arbiter\n" \
              "XB VDDA VSS far tk CK CKB q_b arbiter"
    else:
        tap = "XTAP VDDT VSS nk tk plain_tap"
    return f"""tap load of the adjacent-tap arbiter inputs and the frozen tap's clock devices
{standin.header("tt", False, None, every_library=False, supply=False)}
.option klu
{arbiter(sizes)}
{frozen_tap(sizes)}
{plain_tap()}
VDDT VDDT 0 {VDD}
VDDA VDDA 0 {VDD}
VDD VDD 0 {VDD}
VSS VSS 0 0
VCK CK 0 0
VCKB CKB 0 {VDD}
VFAR far 0 {VDD / 2}
VNODE nk 0 PWL({node} r=0)
{tap}
{lap_load("tk", "k")}
.control
tran 0.5p {6 * half}p 0 2p
meas tran charge integ i(vddt) from={2 * half}p to={6 * half}p
let farad = -charge / 2 / {VDD} * 1e15
echo load $&farad
.endc
.end
"""


def gate_deck(sizes):
    """Charge that a 0 to 1.2 V ramp on a bare tap node puts into two arbiter inputs, held as with STOP low."""
    return f"""gate charge of two adjacent-tap arbiter inputs
{standin.header("tt", False, None, every_library=False, supply=False)}
.option klu
{arbiter(sizes)}
VDD VDD 0 {VDD}
VSS VSS 0 0
VCK CK 0 0
VCKB CKB 0 {VDD}
VFAR far 0 {VDD / 2}
VTAP tk 0 PWL(0 0 100p 0 160p {VDD} 400p {VDD})
XA VDD VSS tk far CK CKB q arbiter
XB VDD VSS far tk CK CKB q_b arbiter
.control
tran 0.5p 400p 0 1p
meas tran charge integ i(vtap) from=50p to=400p
let farad = -charge / {VDD} * 1e15
echo gates $&farad
.endc
.end
"""


def tap_load(args):
    values = {}
    for name, text in (("plain", load_deck(args, False)), ("frozen", load_deck(args, True)),
                       ("gates", gate_deck(args))):
        stdout, cpu = standin.ngspice(text, SPICEINIT, "adjacent_load_")
        found = re.search(r"^(?:load|gates) (\S+)", stdout, re.M)
        if not found:
            sys.exit(f"adjacent: the {name} load run printed nothing\n{stdout[-800:]}")
        values[name] = float(found.group(1))
        print(f"{name}: {values[name]:.3f} fF ({cpu:.1f} CPU s)")
    added = values["frozen"] - values["plain"]
    supply = STAGES * added * 1e-15 * VDD / (2 * LAP_PS * 1e-12) * 1e6
    print(f"sizes: {describe(args)}")
    print(f"tap load added: {added:.3f} fF per tap, of which the two arbiter inputs {values['gates']:.3f} fF")
    print(f"supply on nine taps at tt: {supply:.1f} uA")


def lifted_ring(netlist):
    lines = []
    for line in netlist.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    start = next(index for index, line in enumerate(lines) if re.match(r"\.subckt\s+ring_tdc\s", line, re.I))
    ports = lines[start].split()[2:]
    body = []
    for line in lines[start + 1:]:
        if re.match(r"\.ends\b", line, re.I):
            break
        if line.strip() and not line.startswith("*"):
            body.append(line)
    return ports, body


def ring_deck(netlist, sizes, loaded, stop_ps):
    ports, body = lifted_ring(netlist)
    supply, ground, start, _ = ports
    arbiters = []
    if loaded:
        arbiters.append(arbiter(sizes))
        for index in range(1, STAGES + 1):
            after = index % STAGES + 1
            arbiters.append(f"XARB{index} VDDA {ground} t{index} t{after} CK CKB q{index} arbiter")
    probes = " ".join(f"v(n{index})" for index in range(1, STAGES + 1))
    return f"""extracted ring_tdc with adjacent-tap arbiter inputs on every tap
{standin.header("tt", False, None, every_library=False, supply=False)}
.option klu
.param vdd={VDD}
V{supply} {supply} 0 {VDD}
V{ground} {ground} 0 0
VDDA VDDA 0 {VDD}
VCK CK 0 0
VCKB CKB 0 {VDD}
VSTART {start} 0 PULSE(0 {VDD} 100p 20p 20p 1u 2u)
{chr(10).join(body)}
{chr(10).join(arbiters)}
.control
set wr_singlescale
set wr_vecnames
tran 1p {stop_ps}p 0 1p
wrdata ring.dat {probes} i(v{supply.lower()})
.endc
.end
"""


def ring_supply(text):
    rows = text.splitlines()
    columns = list(zip(*(map(float, row.split()) for row in rows[1:])))
    times, node9, current = columns[0], columns[STAGES], columns[-1]
    crossings = []
    for index in range(1, len(times)):
        if times[index] < 100e-12:
            continue
        before, after = node9[index - 1] - VDD / 2, node9[index] - VDD / 2
        if (before < 0) != (after < 0):
            fraction = before / (before - after)
            crossings.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    if len(crossings) < 10:
        raise NoFlip(f"only {len(crossings)} crossings of n9")
    first, last = crossings[1], crossings[9]
    charge = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], first), min(times[index], last)
        if high > low:
            charge += (high - low) * (current[index - 1] + current[index]) / 2
    return -charge / (last - first), (last - first) / 8


def ring_job(job):
    netlist, sizes, loaded, stop_ps = job
    _, cpu, files = standin.run_folder(ring_deck(netlist, sizes, loaded, stop_ps), SPICEINIT,
                                       "adjacent_ring_", ("ring.dat",))
    if "ring.dat" not in files:
        return loaded, None, cpu
    return loaded, ring_supply(files["ring.dat"]), cpu


def ring(args):
    netlist = Path(args.netlist).resolve()
    if not netlist.is_file():
        sys.exit(f"adjacent: {netlist} is missing")
    jobs = [(netlist, args, loaded, args.stop) for loaded in (False, True)]
    with ProcessPoolExecutor(min(args.jobs, 2)) as pool:
        results = {loaded: (found, cpu) for loaded, found, cpu in pool.map(ring_job, jobs)}
    print(f"sizes: {describe(args)}")
    for loaded in (False, True):
        found, cpu = results[loaded]
        label = "two arbiter inputs on every tap" if loaded else "bare"
        if found is None:
            print(f"{label}: no waveform ({cpu:.1f} CPU s)")
            continue
        print(f"{label}: ring supply {found[0] * 1e6:.1f} uA over laps 2 to 9, lap {found[1] * 1e12:.1f} ps "
              f"({cpu:.1f} CPU s)")
    if all(results[loaded][0] for loaded in (False, True)):
        added = (results[True][0][0] - results[False][0][0]) * 1e6
        lap = results[False][0][1]
        print(f"added: {added:.1f} uA, {added * 1e-6 * 2 * lap / (STAGES * VDD) * 1e15:.3f} fF per tap by C V f")


def mismatch_parameters():
    text = (standin.MODELS / "sg13g2_moslv_mismatch.lib").read_text()
    return {name: float(value) for name, value in re.findall(r"\.param\s+sg13g2_lv_(\w+_mm)\s*=\s*(\S+)", text)}


def gm_deck(corner, kind, gate, width, length):
    """Drain current against gate voltage of one input device, for gm over Id at the held input."""
    if kind == "n":
        lines = f"VG g 0 {gate}\nVD d 0 {VDD / 2}\n{device('XM', 'n', 'd', 'g', 'VSS', width, length)}"
        sweep = f"dc VG {gate - 0.01:.4f} {gate + 0.01:.4f} 0.01"
        current = "-i(vd)"
    else:
        lines = f"VG g 0 {gate}\nVD d 0 {VDD / 2}\n{device('XM', 'p', 'd', 'g', 'VDD', width, length)}"
        sweep = f"dc VG {gate - 0.01:.4f} {gate + 0.01:.4f} 0.01"
        current = "i(vd)"
    return f"""gm over Id of one input device
{standin.header(corner, False, None, every_library=False, supply=False)}
VDD VDD 0 {VDD}
VSS VSS 0 0
{lines}
.control
{sweep}
let id = {current}
let ratio = abs(ln(abs(id[2])) - ln(abs(id[0]))) / 0.02
let current_ua = abs(id[1]) * 1e6
echo ratio $&ratio $&current_ua
.endc
.end
"""


def hand(args):
    parameters = mismatch_parameters()
    print("| parameter | NMOS | PMOS |")
    print("|---|---|---|")
    for name in ("delvto_mm", "factuo_mm", "dw_mm", "dl_mm"):
        print(f"| {name} | {parameters['nmos_' + name]:g} | {parameters['pmos_' + name]:g} |")
    print()
    print("| corner | polarity | crossing (V) | slope (mV/ps) | pair | W x L (um) | Id (uA) | gm/Id (1/V) | "
          "sigma Vth (mV) | sigma current (mV) | sigma pair (mV) | sigma aperture (ps) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for corner in args.corners:
        for direction, (level, slope) in free_runs(corner, args).items():
            for kind, width in (("n", args.input[0]), ("p", args.input[1])):
                stdout, _ = standin.ngspice(gm_deck(corner, kind, level, width, args.length), SPICEINIT,
                                            "adjacent_gm_")
                ratio, current = (float(value) for value in re.search(r"^ratio (\S+) (\S+)", stdout, re.M).groups())
                area = width * args.length
                vth = math.sqrt(2) * parameters[f"{kind}mos_delvto_mm"] / math.sqrt(area)
                factor = math.sqrt((parameters[f"{kind}mos_factuo_mm"] / math.sqrt(area)) ** 2
                                   + (parameters[f"{kind}mos_dw_mm"] / (width * 1e-6)) ** 2
                                   + (parameters[f"{kind}mos_dl_mm"] / (args.length * 1e-6)) ** 2)
                current_term = math.sqrt(2) * factor / ratio
                pair = math.hypot(vth, current_term)
                print(f"| {corner} | {direction} | {level:.3f} | {slope * 1e3:.2f} | {kind}MOS | "
                      f"{width:g} x {args.length:g} | {current:.2f} | {ratio:.2f} | {vth * 1e3:.1f} | "
                      f"{current_term * 1e3:.1f} | {pair * 1e3:.1f} | {pair / slope:.3f} |")


def main():
    parser = argparse.ArgumentParser(description="adjacent-tap arbiter with a complementary double tail")
    parser.add_argument("--corners", default=",".join(standin.CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--input", type=parse_pair, default=(0.3, 0.45), help="input pair widths, NMOS,PMOS in um")
    parser.add_argument("--length", type=float, default=0.13, help="input pair length in um")
    parser.add_argument("--tail", type=parse_pair, default=(0.6, 0.9), help="tail half widths, NMOS,PMOS in um")
    parser.add_argument("--clock", type=parse_pair, default=(1.2, 1.8),
                        help="frozen tap clock device widths, NMOS,PMOS in um, two fingers each")
    parser.add_argument("--bleed", type=parse_size, default=(0.15, 0.5),
                        help="width,length in um of the devices that finish a starved side, 0,0 for none")
    parser.add_argument("--buffer", type=parse_pair, default=(8.0, 16.0), help="CKB and CK inverter widths in um")
    parser.add_argument("--clock-wire", type=float, default=20.0, help="wire on CK and CKB together, fF")
    commands = parser.add_subparsers(dest="command", required=True)
    chosen = commands.add_parser("offset", help="aperture over mismatch samples, both polarities")
    chosen.add_argument("--samples", type=int, default=16)
    commands.add_parser("load", help="tap load and supply cost at tt")
    chosen = commands.add_parser("ring", help="ring supply with and without arbiter inputs, extracted, tt")
    chosen.add_argument("--netlist", default=str(ROOT / "build" / "extracted" / "ring_tdc.spice"))
    chosen.add_argument("--stop", type=float, default=5000.0, help="simulated time in ps")
    commands.add_parser("hand", help="mismatch parameters and predicted aperture sigma")
    args = parser.parse_args()
    args.corners = args.corners.split(",")
    unknown = [corner for corner in args.corners if corner not in standin.CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}")
    if not shutil.which("ngspice"):
        sys.exit("adjacent: ngspice is not on PATH")
    {"offset": offset, "load": tap_load, "ring": ring, "hand": hand}[args.command](args)


if __name__ == "__main__":
    main()
