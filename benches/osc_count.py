import math
import os
import sys
from pathlib import Path

DATA = "osc_n9.txt"
COLUMNS = ("time", "v(vdd)", "v(start)", "v(xdut.n9)")
WINDOW = 20e-9
# a run may end this soon after START only if N9 never crossed mid-rail, since the ring has stopped
STOPPED_AFTER = 4.5e-9

# a node parked near mid-rail can ripple across the level at every time step, so a crossing
# counts only once the node has left a band of a tenth of vdd either side of it
BAND = 0.1


class CountError(Exception):
    pass


def read_waveform(path):
    """Columns of the deck's wrdata file as lists of floats, keyed by vector name."""
    path = Path(path)
    if not path.is_file():
        raise CountError(f"{path} is missing; the deck writes it with wrdata")
    rows = [(number, line) for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1)
            if line.strip()]
    if not rows:
        raise CountError(f"{path} is empty")
    header = tuple(rows[0][1].lower().split())
    if header != COLUMNS:
        raise CountError(f"{path} has the columns {' '.join(header)}, not {' '.join(COLUMNS)}")

    columns = {name: [] for name in COLUMNS}
    for number, line in rows[1:]:
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            values = []
        if len(values) != len(COLUMNS) or not all(map(math.isfinite, values)):
            raise CountError(f"{path} line {number} is not {len(COLUMNS)} numbers: {line.strip()[:80]}")
        if columns["time"] and values[0] <= columns["time"][-1]:
            raise CountError(f"{path} line {number}: time {values[0]:g} does not follow {columns['time'][-1]:g}")
        for name, value in zip(COLUMNS, values):
            columns[name].append(value)
    if len(columns["time"]) < 2:
        raise CountError(f"{path} holds fewer than two time points")
    return columns


def crossing_time(times, values, index, level):
    """Time at which the signal last met the level before the sample at index."""
    rising = values[index] > level
    before = index - 1
    while (values[before] >= level) == rising:
        before -= 1
    start, end = values[before], values[before + 1]
    fraction = (level - start) / (end - start)
    return times[before] + fraction * (times[before + 1] - times[before])


def crossings(times, values, level, band):
    """(time, rising) of each level crossing of a signal that swings beyond level +- band."""
    found, state = [], None
    for index, value in enumerate(values):
        if value > level + band:
            high = True
        elif value < level - band:
            high = False
        else:
            continue
        if state is not None and high != state:
            found.append((crossing_time(times, values, index, level), high))
        state = high
    return found


def count_laps(columns):
    times = columns["time"]
    supply = columns["v(vdd)"][0]
    if supply <= 0:
        raise CountError(f"the supply reads {supply:g} V")
    level, band = supply / 2, BAND * supply

    launches = [time for time, rising in crossings(times, columns["v(start)"], level, band) if rising]
    if not launches:
        raise CountError("START never rises in the data")
    begin, end = launches[0], launches[0] + WINDOW
    laps = [time for time, _ in crossings(times, columns["v(xdut.n9)"], level, band) if begin <= time < end]
    if times[-1] < end:
        # the deck ends early only for a ring that has stopped, which can count nothing in the rest
        if laps or times[-1] < begin + STOPPED_AFTER:
            raise CountError(f"the data end at {times[-1] * 1e9:.3f} ns, before the window ends at {end * 1e9:.3f} ns")
    return len(laps)


def main(arguments):
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise CountError("no run folder: give one, or set SIGNOFF_DIR")
    print(f"laps = {count_laps(read_waveform(Path(folder) / DATA))}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CountError as error:
        sys.exit(f"osc_count: {error}")
