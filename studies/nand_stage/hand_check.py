import argparse
import math
from pathlib import Path

from stage_sweep import (RECOMMENDED, STAGE_NAMES, VDD, chain, cpu_seconds, header,
                         simulate, stage_deck)

FREQUENCY = 100e6


def current_deck(size):
    half = VDD / 2
    return "\n".join([
        header("device currents", size, "tt"),
        f"vfull nfull 0 {VDD}",
        f"vhalf nhalf 0 {half}",
        size.nmos.instance("xn1full", "nfull", "vdd", "mfull", "0", "nmos"),
        size.nmos.instance("xn2full", "mfull", "vdd", "0", "0", "nmos"),
        size.nmos.instance("xn1half", "nhalf", "vdd", "mhalf", "0", "nmos"),
        size.nmos.instance("xn2half", "mhalf", "vdd", "0", "0", "nmos"),
        "vpfull pfull 0 0",
        f"vphalf phalf 0 {half}",
        size.pmos.instance("xpfull", "pfull", "0", "vdd", "vdd", "pmos"),
        size.pmos.instance("xphalf", "phalf", "0", "vdd", "vdd", "pmos"),
        ".control",
        "set num_threads=1",
        "op",
        "let in_full = -i(vfull)",
        "let in_half = -i(vhalf)",
        "let ip_full = i(vpfull)",
        "let ip_half = i(vphalf)",
        "print in_full in_half ip_full ip_half",
        ".endc",
        ".end",
        "",
    ])


def capacitance_deck(size):
    # the input is held by a source, so the stage's gate-drain overlap counts once, not doubled
    return "\n".join([
        header("node capacitance", size, "tt"),
        "vlow h2 0 0",
        chain(size, 2, 5, prefix="h"),
        f"vhigh l2 0 {VDD}",
        chain(size, 2, 5, prefix="l"),
        "ih 0 h3 dc 0 ac 1",
        "il 0 l3 dc 0 ac 1",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
        f"let c_high = imag(1 / v(h3)) / (2 * pi * {FREQUENCY:g})",
        f"let c_low = imag(1 / v(l3)) / (2 * pi * {FREQUENCY:g})",
        "print c_high c_low",
        ".endc",
        ".end",
        "",
    ])


def step_deck(size):
    half = VDD / 2
    return "\n".join([
        header("nand2 stage step input", size, "tt"),
        f"vin n2 0 pulse(0 {VDD} 100p 1p 1p 1n 2.2n)",
        chain(size, 2, 5),
        ".control",
        "set num_threads=1",
        "tran 1p 2.2n",
        f"meas tran tphl trig v(n2) val={half} rise=1 targ v(n3) val={half} fall=1",
        f"meas tran tplh trig v(n2) val={half} fall=1 targ v(n3) val={half} rise=1",
        "print tphl tplh",
        ".endc",
        ".end",
        "",
    ])


def main():
    parser = argparse.ArgumentParser(description="hand estimate of the NAND2 stage delay at tt")
    parser.add_argument("run_dir", type=Path)
    args = parser.parse_args()

    size = RECOMMENDED
    currents, capacitance, step, stage = simulate(args.run_dir, [
        ("hand_currents", current_deck(size),
         ["in_full", "in_half", "ip_full", "ip_half"]),
        ("hand_capacitance", capacitance_deck(size), ["c_high", "c_low"]),
        ("hand_step", step_deck(size), ["tphl", "tplh"]),
        ("hand_stage", stage_deck(size, "tt"), STAGE_NAMES),
    ])

    node = (capacitance["c_high"] + capacitance["c_low"]) / 2
    pull_down = (currents["in_full"] + currents["in_half"]) / 2
    pull_up = (currents["ip_full"] + currents["ip_half"]) / 2
    print(f"sizing {size.label} at tt")
    print(f"node capacitance fF: output high {capacitance['c_high'] * 1e15:.2f}, "
          f"output low {capacitance['c_low'] * 1e15:.2f}, mean {node * 1e15:.2f}")
    print(f"nmos stack uA: vds {VDD} {currents['in_full'] * 1e6:.0f}, "
          f"vds {VDD / 2} {currents['in_half'] * 1e6:.0f}, mean {pull_down * 1e6:.0f}")
    print(f"pmos uA: vsd {VDD} {currents['ip_full'] * 1e6:.0f}, "
          f"vsd {VDD / 2} {currents['ip_half'] * 1e6:.0f}, mean {pull_up * 1e6:.0f}")

    print(f"{'edge':<6} {'hand_ps':>8} {'step_ps':>8} {'ratio':>6} {'driven_ps':>10} {'ratio':>6}")
    for edge, current, name in (("fall", pull_down, "tphl"), ("rise", pull_up, "tplh")):
        hand = node * (VDD / 2) / current
        if not math.isfinite(hand) or hand <= 0:
            raise SystemExit(f"hand delay for {edge} is {hand}")
        print(f"{edge:<6} {hand * 1e12:8.1f} {step[name] * 1e12:8.1f} {step[name] / hand:6.2f}"
              f" {stage[name] * 1e12:10.1f} {stage[name] / hand:6.2f}")
    print("ratio is simulated over hand, step has an ideal input edge, driven has the edge of two driver stages")
    print(f"cpu seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
