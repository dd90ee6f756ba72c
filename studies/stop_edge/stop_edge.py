import argparse
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from ring_skew import cell_of, spiceinit, static_guess  # noqa: E402

SKEW = ROOT / "build" / "signoff" / "ring_tdc.sim.skew" / "spec" / "skew"
CELLS = Path("/opt/pdk") / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# STOP's 50% point, or the middle of the buffer's input ramp
STOP_PS = 300.0
RAMP_PS = 100.0
EDGE_PS = 15.0
RUN_PS = 900.0
DRIVERS = ("ideal", "sg13g2_buf_4", "sg13g2_buf_1")


def deck(corner, driver, vdd=1.2):
    source = SKEW / corner
    ports, _ = cell_of(source / "cells.spice")
    connections = " ".join({"vdd": "vdd", "vss": "vss", "start": "vss", "stop": "stop"}.get(port, f"open_{port}")
                           for port in ports)
    lines = ["STOP's edge against the clocks of ring_tdc", f".include {source / 'header.spice'}",
             f".include {source / 'cells.spice'}", f".include {CELLS}", f"VDD vdd 0 {vdd}", "VSS vss 0 0"]
    if driver == "ideal":
        lines.append(f"VSTOP stop 0 PWL(0 0 {STOP_PS - EDGE_PS / 2:g}p 0 {STOP_PS + EDGE_PS / 2:g}p {vdd})")
    else:
        lines += [f"VSTOPSUPPLY stop_vdd 0 {vdd}",
                  f"VSTOPIN stop_in 0 PWL(0 0 {STOP_PS - RAMP_PS / 2:g}p 0 {STOP_PS + RAMP_PS / 2:g}p {vdd})",
                  f"XSTOP stop stop_in stop_vdd vss {driver}"]
    lines += [f"XDUT {connections} ring_tdc", "", *static_guess(vdd), "", ".control", "set num_threads=1",
              f"tran 0.2p {RUN_PS:g}p 0 1p", f"meas tran pin when v(stop)={vdd / 2:g} rise=1",
              f"meas tran pin_low when v(stop)={0.1 * vdd:g} rise=1", f"meas tran pin_high when v(stop)={0.9 * vdd:g} rise=1",
              f"meas tran clock when v(xdut.ck)={vdd / 2:g} rise=1", f"meas tran clock_bar when v(xdut.ckb)={vdd / 2:g} fall=1",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(job):
    corner, driver = job
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_text(spiceinit())
        (folder / "edge.sp").write_text(deck(corner, driver))
        out = subprocess.run(["ngspice", "-b", "edge.sp"], cwd=folder, capture_output=True, text=True).stdout
    found = {}
    for name in ("pin", "pin_low", "pin_high", "clock", "clock_bar"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", out, re.M)
        if not match:
            sys.exit(f"stop_edge: {corner} with {driver} printed no {name}")
        found[name] = float(match.group(1)) * 1e12
    return corner, driver, found


def main():
    parser = argparse.ArgumentParser(description="CK and CKB of ring_tdc against STOP's edge and driver")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    for corner in args.corners:
        if not (SKEW / corner / "cells.spice").is_file():
            sys.exit(f"stop_edge: {SKEW / corner} is missing; run signoff sim signoff/ring_tdc.toml skew --samples 0")
    jobs = [(corner, driver) for corner in args.corners for driver in DRIVERS]
    with ThreadPoolExecutor(args.jobs) as pool:
        for corner, driver, found in pool.map(run, jobs):
            edge = found["pin_high"] - found["pin_low"]
            clock, clock_bar = found["clock"] - found["pin"], found["clock_bar"] - found["pin"]
            print(f"{corner:8s} {driver:13s} STOP 10-90% {edge:6.1f} ps, CK {clock:6.1f} ps, CKB {clock_bar:6.1f} ps, "
                  f"CK - CKB {clock - clock_bar:6.2f} ps")


if __name__ == "__main__":
    main()
