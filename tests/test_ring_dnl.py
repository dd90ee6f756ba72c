import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import ring_dnl  # noqa: E402

DECK = ROOT / "benches" / "ring_dnl.sp"
LAP_PS = 450.0
BIN_PS = LAP_PS / 9
EDGE_PS = 2.0

def crossings(moved=None, missing=None):
    """{(tap, lap): ps} for a ring of equal bins, with some crossings moved or left out."""
    times = {(tap, lap): 200 + (lap - 1) * LAP_PS + (tap - 1) * BIN_PS + BIN_PS / 2
             for tap in range(1, 10) for lap in range(1, 5)}
    for key, shift in (moved or {}).items():
        times[key] += shift
    for key in missing or ():
        del times[key]
    return times


def stand_in(times):
    """A ring_tdc whose taps step through the reference at the given times, and nothing else."""
    lines = [".subckt ring_tdc vdd vss start stop lap q1 q2 q3 q4 q5 q6 q7 q8 q9", "VREF ref 0 0.6"]
    # neighbouring taps move in opposite directions, as in the ring
    for tap in range(1, 10):
        level = 0.0 if tap % 2 else 1.2
        points = [f"0 {level}"]
        for lap in range(1, 5):
            if (tap, lap) not in times:
                continue
            at = times[(tap, lap)]
            points.append(f"{at - EDGE_PS / 2}p {level}")
            level = 1.2 - level
            points.append(f"{at + EDGE_PS / 2}p {level}")
        lines.append(f"VT{tap} t{tap} 0 PWL({' '.join(points)})")
    # the other inner nodes that the deck's guess of the operating point names
    named = dict.fromkeys(re.findall(r"v\(xdut\.(\w+)\)", DECK.read_text()))
    lines += [f"R{node} {node} 0 1g" for node in named if not re.fullmatch(r"t\d|ref", node)]
    lines.append(".ends ring_tdc")
    return "\n".join(lines)


def run(times, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, body = DECK.read_text().split("\n", 1)
    deck = "\n".join([title, ".param vdd=1.2", stand_in(times), body])
    (tmp_path / "dnl.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "dnl.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    # signoff voids a run whose log holds an error, whatever it printed after it
    if re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        return None
    # the post script takes the bins from the crossings that the deck printed, at tt's nominal point
    try:
        return ring_dnl.figures(done.stdout, "tt", None)["delay_dnl_lsb"]
    except ring_dnl.DnlError:
        return None


def test_equal_bins_read_no_dnl(tmp_path):
    assert run(crossings(), tmp_path) == pytest.approx(0, abs=0.01)


def test_a_bin_just_past_the_limit_reads_past_it(tmp_path):
    # moving tap 6 later widens bin 5 and narrows bin 6 alike, so the lap stays as it was
    figure = run(crossings({(6, 2): 0.31 * BIN_PS}), tmp_path)
    assert figure == pytest.approx(0.31, abs=0.01)
    assert figure > 0.3


@pytest.mark.parametrize("first, second", [(2, 3), (3, 2)])
def test_the_worse_lap_is_read_in_either_order(tmp_path, first, second):
    figure = run(crossings({(4, first): 0.2 * BIN_PS, (7, second): 0.35 * BIN_PS}), tmp_path)
    assert figure == pytest.approx(0.35, abs=0.01)


def test_the_last_bin_closes_on_the_next_lap(tmp_path):
    figure = run(crossings({(9, 3): -0.4 * BIN_PS}), tmp_path)
    assert figure == pytest.approx(0.4, abs=0.01)


def test_a_tap_that_never_crosses_prints_no_figure(tmp_path):
    assert run(crossings(missing=[(9, 3), (9, 4)]), tmp_path) is None
