import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import CASES, ROOT, bench_script

samples = bench_script("arbiter_samples")
skew_bench = bench_script("ring_skew")
ring_dnl = bench_script("ring_dnl")

BIN_PS = 50.0
LAP_PS = 9 * BIN_PS
CORNERS = list(samples.CORNERS)


# synthetic DNL runs

def crossings_log(moved=None, gaps=None, drop=(), extra=""):
    """A run.log of the DNL deck for a ring of equal bins. The ring's edges alternate along the crossings,
    tap 1 rising in lap 2. moved shifts crossings by a share of a bin, gaps replaces printed gaps."""
    lines = []
    for index, (tap, lap) in enumerate(ring_dnl.CROSSINGS):
        time = 500 + (lap - 2) * LAP_PS + (tap - 1) * BIN_PS + (moved or {}).get((tap, lap), 0) * BIN_PS
        gap = (gaps or {}).get((tap, lap), 0.6 if index % 2 == 0 else -0.6)
        if f"t{tap}_lap{lap}" not in drop:
            lines.append(f"t{tap}_lap{lap}             =  {time * 1e-12:.6e}")
        if f"gap{tap}_lap{lap}" not in drop:
            lines.append(f"gap{tap}_lap{lap}           =  {gap:.6e}")
    return "\n".join(lines) + "\n" + extra


def samples_text(changes=None):
    """An arbiter_samples table whose offsets are the nominal parts of tests/cases/dnl_nominal.toml, 2 ps
    for a rising tap and -2 ps for a falling one, whose clocks arrive alike in every sample, CK at 170 ps and
    CKB at 155 ps, with some figures moved: {(corner, seed, figure): ps}."""
    lines = ["# generated for a test"]
    for corner in CORNERS:
        lines += ["", f"[{corner}]"]
        for seed in range(1, samples.SAMPLES + 1):
            rise = NOMINAL_PART["rise"] + (changes or {}).get((corner, seed, "offset_rise_ps"), 0.0)
            fall = NOMINAL_PART["fall"] + (changes or {}).get((corner, seed, "offset_fall_ps"), 0.0)
            ck = 170.0 + (changes or {}).get((corner, seed, "ck_ps"), 0.0)
            ckb = 155.0 + (changes or {}).get((corner, seed, "ckb_ps"), 0.0)
            lines.append(f"seed_{seed} = {{ offset_rise_ps = {rise!r}, offset_fall_ps = {fall!r}, ck_ps = {ck!r}, "
                         f"ckb_ps = {ckb!r} }}")
    return "\n".join(lines) + "\n"


def edges_text(apertures=None, lag=80.0):
    """A code-edge table of -98 ps at every edge, with some apertures changed: {(tap, polarity): ps}."""
    lines = ["# generated for a test"]
    for corner in CORNERS:
        lines += ["", f"[{corner}]", f"lag_ps = {lag!r}"]
        for tap in range(1, 10):
            for polarity in ("rise", "fall"):
                value = (apertures or {}).get((tap, polarity), -98.0)
                lines.append(f"aperture_ps_{tap}_{polarity} = {value!r}")
    return "\n".join(lines) + "\n"


NOMINAL = CASES / "dnl_nominal.toml"
NOMINAL_PART = {"rise": 2.0, "fall": -2.0}


def tables(tmp_path, changes=None, apertures=None):
    paths = {"samples": tmp_path / "samples.toml", "nominal": NOMINAL, "edges": tmp_path / "edges.toml"}
    paths["samples"].write_text(samples_text(changes))
    paths["edges"].write_text(edges_text(apertures))
    return paths


def figures(tmp_path, seed=5, corner="tt", moved=None, changes=None, apertures=None):
    return ring_dnl.figures(crossings_log(moved), corner, seed, tables(tmp_path, changes, apertures))


def bins(tmp_path, seed=5, changes=None, apertures=None):
    crossings = ring_dnl.read_crossings(crossings_log())
    return ring_dnl.dnl(crossings, ring_dnl.shifts(crossings, "tt", seed, tables(tmp_path, changes, apertures)))


# DNL arithmetic

@pytest.mark.parametrize("seed", [5, None])
def test_equal_bins_read_no_dnl(tmp_path, seed):
    assert figures(tmp_path, seed=seed) == pytest.approx({"dnl_lsb": 0, "delay_dnl_lsb": 0}, abs=1e-6)


def test_one_edge_moved_by_a_fifth_of_an_lsb(tmp_path):
    found = figures(tmp_path, moved={(6, 2): 0.2})
    assert found == pytest.approx({"dnl_lsb": 0.2, "delay_dnl_lsb": 0.2}, abs=1e-4)


def test_arbiter_sample_of_each_tap():
    assert [ring_dnl.arbiter_sample(5, tap) for tap in range(1, 10)] == list(range(5, 14))
    assert [ring_dnl.arbiter_sample(36, tap) for tap in range(1, 10)] == [36, 37, 38, 39, 40, 1, 2, 3, 4]


def test_a_late_rising_decision_widens_the_bin_before_it(tmp_path):
    # seed 5 gives tap 4 the arbiter of sample 8, whose tap rises in lap 3; samples 4 and 14 are no arbiter's
    changes = {("tt", 8, "offset_rise_ps"): 0.1 * BIN_PS, ("tt", 4, "offset_rise_ps"): 20.0,
               ("tt", 14, "offset_fall_ps"): -20.0}
    expected = [0.0] * 18
    expected[9 + 2], expected[9 + 3] = 0.1, -0.1
    assert bins(tmp_path, changes=changes) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("seed", [5, None])
def test_a_late_rising_edge_in_the_block_widens_the_bin_before_it(tmp_path, seed):
    # tap 4 rises in lap 3 only, and the 5 ps it adds to the mean of the eighteen moves every edge alike
    expected = [0.0] * 18
    expected[9 + 2], expected[9 + 3] = 0.1, -0.1
    assert bins(tmp_path, seed, apertures={(4, "rise"): -98.0 + 0.1 * BIN_PS}) == pytest.approx(expected, abs=1e-4)


def test_the_nominal_part_of_a_sample_offset_is_taken_off(tmp_path):
    # offsets of 2 ps rising and -2 ps falling are the nominal parts alone, so a rise of 12.5 ps over its
    # nominal part on tap 3 (seed 1, sample 3, rising in lap 2) is a quarter of a bin
    crossings = ring_dnl.read_crossings(crossings_log())
    shift = ring_dnl.shifts(crossings, "tt", 1, tables(tmp_path, changes={("tt", 3, "offset_rise_ps"): 12.5}))
    assert shift[(3, 2)] == pytest.approx(12.5)
    assert shift[(3, 3)] == pytest.approx(0.0)
    assert shift[(4, 2)] == pytest.approx(0.0)


def test_each_arbiter_takes_its_own_clock_out_and_the_shared_one_in(tmp_path):
    # seed 1 gives tap 3 the arbiter of sample 3 and every arbiter the generator of sample 1. Sample 3's own
    # CK, 4 ps late, held its rising tap late and so moved its offset 4 ps earlier, which the block's shared
    # generator does not do: its rising edges move 4 ps later. Its CKB moves its falling edge alike
    changes = {("tt", 3, "ck_ps"): 4.0, ("tt", 3, "ckb_ps"): -1.5}
    crossings = ring_dnl.read_crossings(crossings_log())
    shift = ring_dnl.shifts(crossings, "tt", 1, tables(tmp_path, changes=changes))
    assert shift[(3, 2)] == pytest.approx(4.0)
    assert shift[(3, 3)] == pytest.approx(-1.5)
    assert shift[(4, 2)] == pytest.approx(0.0)


def test_a_late_shared_clock_moves_every_other_arbiter_of_its_polarity(tmp_path):
    # sample 1's CK arrives 3 ps late, so in seed 1 every arbiter's rising tap is held 3 ps later and flips
    # 3 ps earlier, except arbiter 1's, whose offset already holds that clock; falling taps stay
    crossings = ring_dnl.read_crossings(crossings_log())
    shift = ring_dnl.shifts(crossings, "tt", 1, tables(tmp_path, changes={("tt", 1, "ck_ps"): 3.0}))
    rising = {edge: value for edge, value in shift.items() if crossings[edge][1] == "rise"}
    falling = {edge: value for edge, value in shift.items() if crossings[edge][1] == "fall"}
    assert all(value == pytest.approx(0.0 if edge[0] == 1 else -3.0) for edge, value in rising.items())
    assert all(value == pytest.approx(0.0) for value in falling.values())


def test_the_nominal_run_takes_no_sample_offset(tmp_path):
    crossings = ring_dnl.read_crossings(crossings_log())
    shift = ring_dnl.shifts(crossings, "tt", None, tables(tmp_path, changes={("tt", 3, "offset_rise_ps"): 12.5},
                                                          apertures={(2, "fall"): -80.0}))
    # the mean of the eighteen apertures is -97 ps
    assert shift[(2, 2)] == pytest.approx(17.0)
    assert shift[(3, 2)] == pytest.approx(-1.0)


@pytest.mark.parametrize("offset, aperture", [(0.25, 0.35), (0.35, 0.25)])
def test_the_largest_of_offset_and_aperture_is_read(tmp_path, offset, aperture):
    # tap 3 rises in lap 2 and seed 1 gives it the arbiter of sample 3. Tap 7 rises in lap 2 as well, so a
    # later aperture there narrows bin 7 of lap 2, and the 0.35 / 18 LSB it adds to the mean moves every
    # edge alike
    found = figures(tmp_path, seed=1, changes={("tt", 3, "offset_rise_ps"): offset * BIN_PS},
                    apertures={(7, "rise"): -98.0 + aperture * BIN_PS})
    assert found == pytest.approx({"dnl_lsb": max(offset, aperture), "delay_dnl_lsb": 0}, abs=1e-4)


def test_an_offset_just_past_the_limit_reads_past_it(tmp_path):
    found = figures(tmp_path, seed=1, changes={("tt", 3, "offset_rise_ps"): 0.31 * BIN_PS})
    assert found["dnl_lsb"] == pytest.approx(0.31, abs=1e-4)
    assert found["dnl_lsb"] > 0.3
    assert found["delay_dnl_lsb"] == pytest.approx(0, abs=1e-6)


# DNL failures

@pytest.mark.parametrize("text, message", [
    (crossings_log(drop=["t5_lap3"]), "t5_lap3 0 times"),
    (crossings_log(drop=["gap1_lap4"]), "gap1_lap4 0 times"),
    (crossings_log(extra="t2_lap2 = 1e-9\n"), "t2_lap2 2 times"),
    (crossings_log(drop=["t9_lap2"], extra="t9_lap2 = failed\n"), "no number"),
    (crossings_log(gaps={(3, 2): 0.001}), "unclear"),
    (crossings_log(gaps={(2, 2): 0.6}), "alternate"),
    (crossings_log(moved={(4, 3): -1.5}), "does not follow"),
    ("", "0 times"),
])
def test_a_garbled_log_fails(tmp_path, text, message):
    with pytest.raises(ring_dnl.DnlError, match=message):
        ring_dnl.figures(text, "tt", 5, tables(tmp_path))


def broken(tmp_path, name, text):
    paths = tables(tmp_path)
    if text is None:
        paths[name].unlink()
    else:
        paths[name] = tmp_path / f"{name}_broken.toml"
        paths[name].write_text(text)
    return paths


@pytest.mark.parametrize("name, text, message", [
    ("samples", None, "missing"),
    ("samples", "[tt\n", "does not parse"),
    ("samples", samples_text().replace("[ff_hot]", "[ff_warm]"), "ff_warm"),
    ("samples", samples_text().replace("seed_17 = ", "seed_71 = "), "seed_71"),
    ("samples", samples_text().replace(", offset_fall_ps = -2.0,", ",", 1), "not offset_rise_ps, offset_fall_ps, ck_ps"),
    ("samples", samples_text().replace(", ckb_ps = 155.0 }", " }", 1), "not offset_rise_ps, offset_fall_ps, ck_ps"),
    ("samples", samples_text().replace("offset_rise_ps = 2.0", "offset_rise_ps = \"x\"", 1), "reads 'x'"),
    ("edges", None, "missing: make it with CODE_EDGES=all signoff sim"),
    ("edges", "[tt\n", "does not parse"),
    ("edges", edges_text().replace("[ss_cold]", "[ss_warm]"), "ss_warm"),
    ("edges", edges_text().split("\n[ff_hot]")[0], "no corner ff_hot"),
    ("edges", edges_text().replace("aperture_ps_9_fall = -98.0\n", "", 1), "tt lacks aperture_ps_9_fall"),
    ("edges", edges_text().replace("aperture_ps_2_rise = -98.0", "aperture_ps_2_rise = nan", 1), "reads nan"),
    ("edges", edges_text().replace("aperture_ps_2_rise = -98.0", "aperture_ps_2_rise = \"-98\"", 1), "reads '-98'"),
    ("edges", edges_text().replace("lag_ps = 80.0", "lag_ps = 80.0\naperture_ps_10_rise = 1.0", 1),
     "holds aperture_ps_10_rise"),
    ("nominal", "[ss_cold]\naperture_ps = 1.0\n", "no corner tt"),
    ("nominal", "[tt]\naperture_ps = 1.0\n", "tt.cross_ps_rise reads None"),
])
def test_a_missing_or_garbled_table_fails(tmp_path, name, text, message):
    with pytest.raises(ring_dnl.DnlError, match=message):
        ring_dnl.figures(crossings_log(), "tt", 5, broken(tmp_path, name, text))


def test_the_nominal_run_reads_no_sample_table(tmp_path):
    found = ring_dnl.figures(crossings_log(), "tt", None, broken(tmp_path, "samples", None))
    assert found == pytest.approx({"dnl_lsb": 0, "delay_dnl_lsb": 0}, abs=1e-6)


def test_an_unknown_corner_fails(tmp_path):
    with pytest.raises(ring_dnl.DnlError, match="no corner 'tt_hot'"):
        ring_dnl.figures(crossings_log(), "tt_hot", 5, tables(tmp_path))


def post(tmp_path, seed, log=True):
    if log:
        (tmp_path / "run.log").write_text(crossings_log())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_SEED=seed)
    return subprocess.run([sys.executable, "benches/ring_dnl.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("seed", ["0", "41", "x1", "-3"])
def test_a_garbled_seed_fails(tmp_path, seed):
    done = post(tmp_path, seed)
    assert done.returncode != 0
    assert f"SIGNOFF_SEED is {seed!r}" in done.stderr


def test_a_missing_log_fails(tmp_path):
    done = post(tmp_path, "3", log=False)
    assert done.returncode != 0
    assert "run.log is missing" in done.stderr


# arbiter sample table

HEADER = """\
* {corner} sample {seed}
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_{process}_mismatch
.option seed={seed} klu
.temp {temperature}
.param vdd=1.2
"""


def sample_folder(tmp_path, values=None, skip=None):
    """A signoff folder of arbiter sample runs whose offsets are values[corner][seed], or seed / 10 and
    -seed / 10 ps."""
    for corner, (process, temperature) in samples.CORNERS.items():
        for seed in range(1, samples.SAMPLES + 1):
            if (corner, seed) == skip:
                continue
            run = tmp_path / "spec" / "arbiter" / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            figures = values[corner][seed] if values else {"offset_rise_ps": seed / 10, "offset_fall_ps": -seed / 10}
            (run / "command.log").write_text("".join(f"{name} = {value:.6g}\noffset_{name.split('_')[1]}_lsb = 0.01\n"
                                                     for name, value in figures.items()) + "cpu_s = 3.5\n")
            (run / "header.spice").write_text(HEADER.format(corner=corner, seed=seed, process=process,
                                                            temperature=temperature))
    return tmp_path


def stub_clocks(table=None, moved=None):
    """Clock runs that give each sample its arrivals in table, or 170 + seed / 100 and 155 - seed / 100 ps,
    with some moved: {(corner, seed, clock): ps}."""
    def clocks(folder, corner, seed):
        found = ({name: table[corner][seed][name] for name in samples.CLOCKS.values()} if table
                 else {"ck_ps": 170 + seed / 100, "ckb_ps": 155 - seed / 100})
        return {name: value + (moved or {}).get((corner, seed, name), 0.0) for name, value in found.items()}
    return clocks


def test_sample_table_round_trip(tmp_path):
    folder, path = sample_folder(tmp_path / "signoff"), tmp_path / "samples.toml"
    samples.write_table(folder, path, revision="abc", clocks=stub_clocks())
    assert path.read_text().startswith("# generated by python3 benches/arbiter_samples.py ")
    assert "commit abc" in path.read_text().splitlines()[0]
    table = samples.read_table(path)
    assert table["ss_hot"][17] == {"offset_rise_ps": 1.7, "offset_fall_ps": -1.7, "ck_ps": 170.17, "ckb_ps": 154.83}
    assert samples.check(folder, path, clocks=stub_clocks()) == []


def test_committed_sample_table_is_complete():
    table = samples.read_table()
    assert sorted(table) == sorted(CORNERS)
    assert all(sorted(seeds) == list(range(1, 41)) for seeds in table.values())


def run_check(folder):
    return subprocess.run([sys.executable, "benches/arbiter_samples.py", str(folder), "--check"], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def offsets_of(table):
    return {corner: {seed: {name: entry[name] for name in samples.FIGURES} for seed, entry in seeds.items()}
            for corner, seeds in table.items()}


def test_check_names_the_figure_that_moved(tmp_path):
    table = samples.read_table()
    values = offsets_of(table)
    values["ff_cold"][23]["offset_fall_ps"] += 0.3
    values["tt"][2]["offset_rise_ps"] += 0.05
    found = samples.check(sample_folder(tmp_path, values), clocks=stub_clocks(table))
    assert len(found) == 1 and found[0].startswith("ff_cold seed 23 offset_fall_ps")


def test_check_passes_within_the_tolerance(tmp_path):
    table = samples.read_table()
    values = offsets_of(table)
    values["tt"][2]["offset_rise_ps"] += 0.05
    assert samples.check(sample_folder(tmp_path, values), clocks=stub_clocks(table)) == []


@pytest.mark.parametrize("moved, inside", [(0.099, True), (0.101, False), (-0.101, False)])
def test_check_runs_the_clocks_of_seed_1_again(tmp_path, moved, inside):
    table = samples.read_table()
    folder = sample_folder(tmp_path, offsets_of(table))
    found = samples.check(folder, clocks=stub_clocks(table, {("ss_hot", 1, "ckb_ps"): moved}))
    assert (found == []) is inside
    if not inside:
        assert found[0].startswith("ss_hot seed 1 ckb_ps")


def test_check_fails_on_a_missing_run(tmp_path):
    table = samples.read_table()
    with pytest.raises(samples.SamplesError, match="ss_cold seed 40 has no run"):
        samples.check(sample_folder(tmp_path, offsets_of(table), skip=("ss_cold", 40)), clocks=stub_clocks(table))


def test_check_fails_on_a_missing_folder(tmp_path):
    done = run_check(tmp_path / "nothing")
    assert done.returncode != 0
    assert "missing" in done.stderr


def test_a_clock_run_without_the_sample_netlist_fails(tmp_path):
    folder = sample_folder(tmp_path / "signoff")
    with pytest.raises(samples.SamplesError, match="cells.spice is missing"):
        samples.folder_clocks(folder, "tt", 3, tmp_path / "runs")


@pytest.mark.parametrize("printed, message", [
    ("ck = 3.6e-10\n", "prints ckb 0 times"),
    ("ck = 3.6e-10\nckb = nan\n", "prints ckb 1 times or not as a number"),
    ("ck = 3.6e-10\nck = 3.7e-10\nckb = 3.5e-10\n", "prints ck 2 times"),
])
def test_a_garbled_clock_run_fails(monkeypatch, tmp_path, printed, message):
    # the deck is written from the real arbiter bench; ngspice is stood in by what it printed
    source = tmp_path / "source"
    source.mkdir()
    (source / "header.spice").write_text("* header\n")
    (source / "cells.spice").write_text("* cells\n")
    monkeypatch.setattr(samples.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    with pytest.raises(samples.SamplesError, match=message):
        samples.clock_arrivals(source, tmp_path / "run")


def clock_source(monkeypatch, tmp_path):
    """A sample's folder with a stand-in header and netlist, and ngspice stood in by the two arrivals."""
    source = tmp_path / "source"
    source.mkdir()
    (source / "header.spice").write_text("* header\n")
    (source / "cells.spice").write_text("* cells\n")
    printed = "ck                  =  3.691932e-10\nckb                 =  3.565353e-10\n"
    monkeypatch.setattr(samples.subprocess, "run",
                        lambda *args, **kwargs: subprocess.CompletedProcess(args, 0, printed, ""))
    return source


def test_a_clock_run_reads_the_arrivals_after_stop(monkeypatch, tmp_path):
    source = clock_source(monkeypatch, tmp_path)
    found = samples.clock_arrivals(source, tmp_path / "run")
    assert found == pytest.approx({"ck_ps": 169.1932, "ckb_ps": 156.5353})
    deck = (tmp_path / "run" / samples.CLOCK_DECK).read_text()
    assert "stop_open" in deck and deck.rstrip().endswith(".end") and deck.count(".end\n") == 1


def test_a_clock_run_of_a_folder_given_relative_includes_it_by_its_whole_path(monkeypatch, tmp_path):
    source = clock_source(monkeypatch, tmp_path)
    monkeypatch.chdir(tmp_path)
    samples.clock_arrivals(Path("source"), Path("run"))
    deck = (tmp_path / "run" / samples.CLOCK_DECK).read_text()
    assert f".include {source / 'header.spice'}" in deck and f".include {source / 'cells.spice'}" in deck


def test_a_clock_run_of_a_deck_that_fails_fails(monkeypatch, tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    (source / "header.spice").write_text("* no models\n")
    (source / "cells.spice").write_text("* no cells\n")
    with pytest.raises(samples.SamplesError, match="clock run of source"):
        samples.clock_arrivals(source, tmp_path / "run")


@pytest.mark.parametrize("change, message", [
    (lambda log, header: (log.replace("offset_fall_ps = ", "offset_fell_ps = "), header), "offset_fall_ps 0 times"),
    (lambda log, header: (log.replace("offset_rise_ps = 0.7", "offset_rise_ps = nan"), header), "no number"),
    (lambda log, header: (log + "offset_rise_ps = 0.7\n", header), "2 times"),
    (lambda log, header: (log, header.replace("seed=7", "seed=8")), "seed 8, not 7"),
    (lambda log, header: (log, header.replace("mos_ff_mismatch", "mos_ff")), "no ff_hot sample"),
    (lambda log, header: (log, header.replace(".temp 125", ".temp 27")), "not 125"),
])
def test_a_garbled_run_fails(tmp_path, change, message):
    folder = sample_folder(tmp_path)
    run = folder / "spec" / "arbiter" / "ff_hot_sample_7"
    log, header = change((run / "command.log").read_text(), (run / "header.spice").read_text())
    (run / "command.log").write_text(log)
    (run / "header.spice").write_text(header)
    with pytest.raises(samples.SamplesError, match=message):
        samples.read_folder(folder)


# clock skew

def test_skew_finds_every_clock_gate():
    gates = skew_bench.clock_gates(CASES / "ring_skew_standin.spice")
    assert sorted(gates) == list(range(1, 10))
    assert gates[3]["tap_p"] == ["ck__label2xt3", "ck__label9xt0"]
    assert gates[2] == {"hold_n": ["ckb__label5xt2"], "hold_p": ["ck__label4xt2"],
                        "tap_n": ["ckb__label3xt2"], "tap_p": ["ck__label2xt2"]}


def test_skew_fails_on_a_missing_clock_device():
    with pytest.raises(skew_bench.SkewError, match="stage 7 has no tap_p device"):
        skew_bench.clock_gates(CASES / "ring_skew_missing.spice")


def test_skew_fails_without_the_cell(tmp_path):
    (tmp_path / "other.spice").write_text(".subckt arbiter a b\n.ends arbiter\n")
    with pytest.raises(skew_bench.SkewError, match="no subcircuit ring_tdc"):
        skew_bench.clock_gates(tmp_path / "other.spice")
    with pytest.raises(skew_bench.SkewError, match="missing"):
        skew_bench.clock_gates(tmp_path / "none.spice")


def test_skew_deck_needs_stop():
    with pytest.raises(skew_bench.SkewError, match="no port stop"):
        skew_bench.deck("h", "n", ["vdd", "vss", "start", "lap"], {}, 1.2)


def test_skew_deck_starts_every_latch_with_q_low():
    ports = ["vdd", "vss", "start", "stop", "lap"] + [f"q{stage}" for stage in range(1, 10)]
    deck = skew_bench.deck("h", "n", ports, {}, 1.2)
    guess = " ".join(line for line in deck.splitlines() if line.startswith((".nodeset", "+")))
    assert deck.index(".nodeset") < deck.index("tran ")
    for stage in range(1, 10):
        assert f"v(open_q{stage})=0 v(xdut.xa{stage}_xcore_qb)=1.2" in guess
    assert "v(xdut.n1)=1.2 v(xdut.n2)=0" in guess and "v(xdut.t1)=0 v(xdut.t2)=1.2" in guess


DEVICES = """\
.param vdd=1.2
.subckt sg13_lv_nmos d g s b w=1u l=1u
R1 d s 1g
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u
R1 d s 1g
.ends sg13_lv_pmos
"""


def test_skew_run_on_delayed_clock_pieces(tmp_path):
    # the stand-in delays each tap's CK by k ps and CKB by 2k ps; stage 3 has a second CK finger at 5 ps
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "header.spice").write_text(DEVICES)
    values, _ = skew_bench.run(tmp_path, tmp_path / "header.spice", CASES / "ring_skew_standin.spice", 1.2)
    stage = {k: 1.5 * k for k in range(1, 10)} | {3: (4 + 6) / 2}
    mean = sum(stage.values()) / 9
    assert [values[f"skew_ps_{k}"] for k in range(1, 10)] == pytest.approx([stage[k] - mean for k in range(1, 10)],
                                                                           abs=0.01)
    assert values["skew_max_ps"] == pytest.approx(mean - 1.5, abs=0.01)
    assert values["arrival_ps_ckb__label5xt4"] == pytest.approx(30, abs=0.01)
    # REF is 0.6 V + 0.02 CK, read where CK has risen to 0.96 V
    assert values["ref_kick_mv"] == pytest.approx(19.2, abs=0.01)


def test_skew_log_without_ref_fails():
    log = "ref_before = 0.6\n"
    with pytest.raises(skew_bench.SkewError, match="no ref_held"):
        skew_bench.kick(log)
    with pytest.raises(skew_bench.SkewError, match="no ref_before"):
        skew_bench.kick("ref_before = 0.6x\nref_held = 0.61\n")


@pytest.mark.parametrize("before, held, kick", [(0.6, 0.64, 40.0), (0.64, 0.6, 40.0), (0.6, 0.6401, 40.1)])
def test_skew_kick_is_the_size_of_refs_move(before, held, kick):
    assert skew_bench.kick(f"ref_before = {before}\nref_held = {held}\n") == pytest.approx(
        kick if held > before else -kick, abs=1e-6)


def test_skew_log_with_a_failed_measure_fails():
    with pytest.raises(skew_bench.SkewError, match="ngspice says"):
        skew_bench.arrivals("arrival0 = 2.1e-10\n meas tran arrival1 when v(xdut.ck)=0.6 rise=1 failed!\n",
                            {"ck": "ck", "ckb": "ckb"})
