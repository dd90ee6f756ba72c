import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from epitile.spice import SpiceError, logical_lines  # noqa: E402

LOG = "run.log"
DECK = "run.sp"

STAGES = 9

# nets of the extracted ring_tdc: the arbiters lie in their columns as instance core
CELL = "ring_tdc"
CK = "ck"
CKB = "ckb"
REF = "ref"
HOLD = "xa{stage}_xcore_refh"
TAP_NMOS = "xs{stage}_tn"
TAP_PMOS = "xs{stage}_tp"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
DRIVEN = {"vdd": "vdd", "vss": "vss", "start": "start", "stop": "stop"}

# role: device kind, clock net on its gate, net on its source or drain
ROLES = {
    "hold_n": (NMOS, CKB, HOLD),
    "hold_p": (PMOS, CK, HOLD),
    "tap_n": (NMOS, CKB, TAP_NMOS),
    "tap_p": (PMOS, CK, TAP_PMOS),
}
TAP_ROLES = ("tap_n", "tap_p")

# times in ps; STOP is given by its 50% point, late enough for the operating point to have settled, and the
# run ends well after the latest clock arrival, about 215 ps after STOP at ss_hot
STOP_PS = 200.0
STOP_EDGE_PS = 15.0
RUN_PS = 600.0
TRAN = "0.2p {end}p 0 1p"

# REF's kick: its move between STOP and CK's rise past this share of VDD, where a hold gate's PMOS, with REF
# near mid-rail on both sides, has turned off
HELD_SHARE = 0.8
REF_BEFORE = "ref_before"
REF_HELD = "ref_held"


class SkewError(Exception):
    pass


def piece(node, net):
    """True for the net itself and for every extracted piece of it (ckb, ckb__label3xt2)."""
    return node == net or node.startswith(net + "__")


# netlist

def cell_of(path, cell=CELL):
    """Ports and device lines of one subcircuit, in lower case."""
    path = Path(path)
    if not path.is_file():
        raise SkewError(f"{path} is missing")
    try:
        lines = logical_lines(path)
    except (SpiceError, UnicodeDecodeError) as error:
        raise SkewError(f"{path} does not read: {error}") from None
    ports, body = None, []
    for count, text in lines:
        words = text.lower().split()
        if words[0] == ".subckt" and len(words) >= 2 and words[1] == cell:
            if ports is not None:
                raise SkewError(f"{path}:{count}: a second subcircuit {cell}")
            ports = words[2:]
        elif ports is not None and words[0].startswith(".ends"):
            return ports, body
        elif ports is not None and words[0].startswith("x"):
            body.append((count, words))
    if ports is None:
        raise SkewError(f"{path} has no subcircuit {cell}")
    raise SkewError(f"{path}: subcircuit {cell} has no .ends")


def clock_gates(path, stages=STAGES):
    """{stage: {role: gate nodes}} of the clock devices of every arbiter and frozen tap. Each role must
    find at least one device, or the bench would time a stage on half of its clocks."""
    _, body = cell_of(path)
    found = {stage: {role: set() for role in ROLES} for stage in range(1, stages + 1)}
    for _, words in body:
        if len(words) < 6 or words[5] not in (NMOS, PMOS):
            continue
        drain, gate, source = words[1:4]
        for stage in found:
            for role, (kind, clock, net) in ROLES.items():
                net = net.format(stage=stage)
                if words[5] == kind and piece(gate, clock) and (piece(drain, net) or piece(source, net)):
                    found[stage][role].add(gate)
    for stage, roles in found.items():
        for role, gates in roles.items():
            if not gates:
                kind, clock, net = ROLES[role]
                raise SkewError(f"{path}: stage {stage} has no {role} device ({kind}, gate on a piece of "
                                f"{clock}, source or drain on a piece of {net.format(stage=stage)})")
    return {stage: {role: sorted(gates) for role, gates in roles.items()} for stage, roles in found.items()}


def probed(gates):
    """Every gate node once, with the clock net it belongs to."""
    nodes = {}
    for roles in gates.values():
        for role, names in roles.items():
            for name in names:
                nodes[name] = ROLES[role][1]
    return dict(sorted(nodes.items()))


# deck

def measure_name(index):
    return f"arrival{index}"


def static_guess(vdd, output="open_q{stage}"):
    """.nodeset of the ring, its taps and the arbiters with START and STOP low, every latch with Q low. output
    names the deck's node on each Q port."""
    high, half = f"{vdd:g}", f"{vdd / 2:g}"
    ring = [f"v(xdut.n{stage})={high if stage % 2 else 0}" for stage in range(1, STAGES + 1)]
    taps = [f"v(xdut.t{stage})={0 if stage % 2 else high}" for stage in range(1, STAGES + 1)]
    lines = [".nodeset " + " ".join(ring), "+ " + " ".join(taps),
             f"+ v(xdut.ref)={half} v(xdut.ck)=0 v(xdut.ckb)={high}"]
    for stage in range(1, STAGES + 1):
        core = f"xdut.xa{stage}_xcore_"
        lines.append(f"+ v({output.format(stage=stage)})=0 v({core}qb)={high} v({core}en)=0 v({core}enb)={high} "
                     f"v({core}refh)={half} v({core}setb)={high} v({core}rstb)={high}")
    return lines


def deck(header, netlist, ports, nodes, vdd):
    missing = [port for port in DRIVEN if port not in ports]
    if missing:
        raise SkewError(f"{CELL} has no port {', '.join(missing)}; its ports are {' '.join(ports)}")
    connections = " ".join(DRIVEN.get(port, f"open_{port}") for port in ports)
    start = STOP_PS - STOP_EDGE_PS / 2
    lines = [
        "clock arrival at the nine arbiters of ring_tdc",
        f".include {header}",
        f".include {netlist}",
        f"VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VSTART start 0 0",
        f"VSTOP stop 0 PULSE(0 {vdd} {start:g}p {STOP_EDGE_PS:g}p {STOP_EDGE_PS:g}p 20n 40n)",
        f"XDUT {connections} {CELL}",
        "",
        # found from nothing, the operating point left some SR latches at their metastable point
        *static_guess(vdd),
        "",
        ".control",
        "set num_threads=1",
        f"tran {TRAN.format(end=f'{RUN_PS:g}')}",
    ]
    # CK rises and CKB falls after STOP rises
    for index, (node, clock) in enumerate(nodes.items()):
        edge = "rise" if clock == CK else "fall"
        lines.append(f"meas tran {measure_name(index)} when v(xdut.{node})={vdd / 2:g} {edge}=1 td={start:g}p")
    # REF before STOP and where the hold gates' PMOS turn off
    lines += [f"meas tran {REF_BEFORE} find v(xdut.{REF}) at={start:g}p",
              f"meas tran {REF_HELD} find v(xdut.{REF}) when v(xdut.{CK})={HELD_SHARE * vdd:g} rise=1 td={start:g}p"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def spiceinit():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {kit / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    return "\n".join(init) + "\n"


# log

ERROR = re.compile(r"^\s*error|failed|timestep too small|no such vector", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def arrivals(text, nodes):
    """Arrival of every probed node after STOP's 50% point, in ps."""
    error = ERROR.search(text)
    if error:
        line = text[text.rfind("\n", 0, error.start()) + 1:text.find("\n", error.end())]
        raise SkewError(f"{LOG}: ngspice says {line.strip()!r}")
    found = {}
    for index, node in enumerate(nodes):
        values = re.findall(rf"^\s*{measure_name(index)}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise SkewError(f"{LOG} gives no crossing of {node} ({measure_name(index)})")
        found[node] = float(values[0]) * 1e12 - STOP_PS
    return found


def kick(text):
    """REF's move from before STOP to the moment the hold gates are open, in mV."""
    levels = {}
    for name in (REF_BEFORE, REF_HELD):
        values = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.M)
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise SkewError(f"{LOG} gives no {name}")
        levels[name] = float(values[0])
    return (levels[REF_HELD] - levels[REF_BEFORE]) * 1e3


def skews(gates, arrival):
    """Skew of each stage: the mean of its tap's CK and CKB arrivals, less the mean over the stages."""
    stage_arrival = {}
    for stage, roles in gates.items():
        sides = [sum(arrival[node] for node in roles[role]) / len(roles[role]) for role in TAP_ROLES]
        stage_arrival[stage] = sum(sides) / len(sides)
    mean = sum(stage_arrival.values()) / len(stage_arrival)
    return {stage: value - mean for stage, value in stage_arrival.items()}


def figures(gates, arrival, kicked):
    values = {"arrival_ps_" + re.sub(r"\W", "_", node): value for node, value in arrival.items()}
    skew = skews(gates, arrival)
    values |= {f"skew_ps_{stage}": value for stage, value in skew.items()}
    values["skew_max_ps"] = max(abs(value) for value in skew.values())
    values["ref_kick_mv"] = abs(kicked)
    return values


# run

def run(folder, header, netlist, vdd):
    folder = Path(folder)
    ports, _ = cell_of(netlist)
    gates = clock_gates(netlist)
    nodes = probed(gates)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / DECK).write_text(deck(header, netlist, ports, nodes, vdd))
    with open(folder / LOG, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = (folder / LOG).read_text(errors="replace")
    if os.waitstatus_to_exitcode(status):
        raise SkewError(f"ngspice ended with status {os.waitstatus_to_exitcode(status)}; see {folder / LOG}")
    return figures(gates, arrivals(text, nodes), kick(text)), usage.ru_utime + usage.ru_stime


def bench():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SkewError(f"{', '.join(missing)} not set: signoff runs this bench")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SkewError(f"SIGNOFF_VDD reads {os.environ['SIGNOFF_VDD']!r}") from None
    values, cpu = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.3f}")


if __name__ == "__main__":
    try:
        bench()
    except SkewError as error:
        sys.exit(f"ring_skew: {error}")
