# Tests of the event measurements

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "measure" / "events.py"
CASES = ROOT / "tests" / "cases"

VDD = 1.8
SAMPLE = 1e-6
RISE = 1e-6
WIDTH = 20e-6
CROSSING = 0.6 * RISE
MS = 1e-3
US = 1e-6


def grid(end):
    return np.arange(0.0, end + SAMPLE / 2, SAMPLE)


def shape(time, points):
    # Piecewise-linear wave from (time, fraction of vdd) corners
    times, levels = zip(*points)
    return VDD * np.interp(time, times, levels)


def pulses(time, starts, width=WIDTH):
    volts = np.zeros_like(time)
    for start in starts:
        corners = [(0, 0), (start, 0), (start + RISE, 1), (start + RISE + width, 1),
                   (start + 2 * RISE + width, 0), (time[-1] + 1, 0)]
        volts = np.maximum(volts, shape(time, corners))
    return volts


def write_waves(folder, time, columns):
    names = ["time"] + list(columns)
    data = np.column_stack([time] + list(columns.values()))
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(folder / "waves.txt", data, fmt=" %.8e", delimiter="", header=header, comments="")


def write_stimulus(folder, values):
    lines = [f"{name} {' '.join(str(number) for number in np.atleast_1d(value))}"
             for name, value in values.items()]
    (folder / "stimulus.txt").write_text("\n".join(lines) + "\n")


def run(mode, folder, use_environment=False):
    command = [sys.executable, str(SCRIPT), mode]
    environment = dict(os.environ)
    if use_environment:
        environment["SIGNOFF_DIR"] = str(folder)
    else:
        command += ["--dir", str(folder)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT, env=environment)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return result, figures


def check(figures, name, expected, tolerance=0.0):
    assert figures.get(name) == pytest.approx(expected, abs=tolerance)


# Steps bench
T_UP, T_DOWN, WINDOW, END = 1 * MS, 8 * MS, 5 * MS, 13 * MS
UP_MS = [0.4, 1.9, 0.7, 2.5]
DOWN_MS = [2.2, 0.3, 1.1, 0.6]


def steps_columns(time):
    columns = {}
    for k in range(4):
        columns[f"req_on{k}"] = pulses(time, [T_UP + UP_MS[k] * MS])
        columns[f"req_off{k}"] = pulses(time, [T_DOWN + DOWN_MS[k] * MS])
    return columns


def steps_run(folder, change=None, t_up=T_UP):
    time = grid(END)
    columns = steps_columns(time)
    if change:
        change(time, columns)
    write_waves(folder, time, columns)
    write_stimulus(folder, {"vdd": VDD, "t_up": t_up, "t_down": T_DOWN, "window": WINDOW})
    return run("steps", folder)


def interleave(up, down):
    return [value for pair in zip(up, down) for value in pair]


def test_steps_latencies_and_events(tmp_path):
    result, figures = steps_run(tmp_path)
    assert result.returncode == 0, result.stderr
    check(figures, "latency_ms", [value + CROSSING / MS for value in interleave(UP_MS, DOWN_MS)], 1e-4)
    check(figures, "events", [1] * 8)
    assert "refractory_us" not in figures


def test_steps_reads_signoff_dir(tmp_path):
    steps_run(tmp_path)
    result, figures = run("steps", tmp_path, use_environment=True)
    assert result.returncode == 0, result.stderr
    assert len(figures["latency_ms"]) == 8


def test_steps_wrong_polarity_has_no_latency(tmp_path):
    def swap(time, columns):
        columns["req_off2"] = np.maximum(columns["req_off2"], columns["req_on2"])
        columns["req_on2"] = np.zeros_like(time)

    result, figures = steps_run(tmp_path, swap)
    assert result.returncode == 0, result.stderr
    up = list(UP_MS)
    up[2] = 1000 - CROSSING / MS
    check(figures, "latency_ms", [value + CROSSING / MS for value in interleave(up, DOWN_MS)], 1e-4)
    check(figures, "events", [1] * 8)
    assert "pixel 2 up" in result.stderr


def test_steps_falling_edge_is_no_event(tmp_path):
    # Pixel 1 is high across t_up and falls 0.5 ms into the window
    def straddle(time, columns):
        held = shape(time, [(0, 0), (T_UP - 0.1 * MS, 0), (T_UP - 0.1 * MS + RISE, 1),
                            (T_UP + 0.5 * MS, 1), (T_UP + 0.5 * MS + RISE, 0), (END, 0)])
        columns["req_on1"] = np.maximum(held, pulses(time, [T_UP + 1.2 * MS]))

    result, figures = steps_run(tmp_path, straddle)
    assert result.returncode == 0, result.stderr
    assert figures["latency_ms"][2] == pytest.approx(1.2 + CROSSING / MS, abs=1e-4)
    check(figures, "events", [1] * 8)


def test_steps_high_at_start_is_no_event(tmp_path):
    # Start pixel 0 high, let it fall, and step at time zero
    def high_at_start(time, columns):
        held = shape(time, [(0, 1), (0.1 * MS, 0.8), (0.1 * MS + RISE, 0), (END, 0)])
        columns["req_on0"] = np.maximum(held, columns["req_on0"])

    result, figures = steps_run(tmp_path, high_at_start, t_up=0.0)
    assert result.returncode == 0, result.stderr
    assert figures["latency_ms"][0] == pytest.approx(1 + UP_MS[0] + CROSSING / MS, abs=1e-4)
    assert figures["events"][0] == 1


@pytest.mark.parametrize("first, second", [(0.5, 1.5), (1.5, 2.9)])
def test_steps_latency_takes_first_event(tmp_path, first, second):
    def twice(time, columns):
        columns["req_on3"] = pulses(time, [T_UP + first * MS, T_UP + second * MS])

    result, figures = steps_run(tmp_path, twice)
    assert result.returncode == 0, result.stderr
    assert figures["latency_ms"][6] == pytest.approx(first + CROSSING / MS, abs=1e-4)
    assert figures["events"] == [1, 1, 1, 1, 1, 1, 2, 1]


def test_steps_window_bounds(tmp_path):
    # Add events before t_up, between the windows and after the down window
    def outside(time, columns):
        columns["req_on0"] = np.maximum(columns["req_on0"], pulses(time, [0.5 * MS, 6.5 * MS]))
        columns["req_off1"] = np.maximum(columns["req_off1"], pulses(time, [7.9 * MS]))

    result, figures = steps_run(tmp_path, outside)
    assert result.returncode == 0, result.stderr
    check(figures, "events", [1] * 8)
    assert figures["latency_ms"][0] == pytest.approx(UP_MS[0] + CROSSING / MS, abs=1e-4)


@pytest.mark.parametrize("peaks, events", [
    ([0.55], 0),
    ([0.55, 0.0, 0.55], 0),
    ([0.65], 1),
    ([0.7, 0.45, 0.7], 1),
    ([0.7, 0.35, 0.7], 2),
])
def test_hysteresis(tmp_path, peaks, events):
    # Replace the up request of pixel 0 with a train of levels 10 us apart
    def levels(time, columns):
        start = T_UP + 0.2 * MS
        corners = [(0, 0), (start, 0)]
        for index, level in enumerate(peaks, 1):
            corners.append((start + index * 10 * US, level))
        corners += [(start + (len(peaks) + 1) * 10 * US, 0), (END, 0)]
        columns["req_on0"] = shape(time, corners)

    result, figures = steps_run(tmp_path, levels)
    assert result.returncode == 0, result.stderr
    assert figures["events"][0] == events
    if events == 0:
        assert figures["latency_ms"][0] == 1000
        assert "pixel 0 up" in result.stderr
    else:
        assert figures["latency_ms"][0] < 0.3


RESET_DELAY_US = [5, 30, 12, 3, 40, 8, 20, 15]
RSTB_RAMP = 20 * US


def test_steps_refractory(tmp_path):
    # ack rises 5 us after the request and falls 25 us after it; rstb ramps up after a delay
    def handshake(time, columns):
        requests = interleave([T_UP + value * MS for value in UP_MS], [T_DOWN + value * MS for value in DOWN_MS])
        for k in range(4):
            ack_corners, rstb_corners = [(0, 0)], [(0, 1)]
            starts = requests[2 * k: 2 * k + 2]
            delays = RESET_DELAY_US[2 * k: 2 * k + 2]
            if k == 0:
                # Add a handshake before the up step that must not be measured
                starts = [T_UP - 0.3 * MS] + starts
                delays = [70] + delays
            for start, delay in zip(starts, delays):
                fall = start + 25 * US
                ramp = fall + delay * US
                ack_corners += [(start + 5 * US, 0), (start + 5 * US + RISE, 1), (fall, 1), (fall + RISE, 0)]
                rstb_corners += [(start + 5 * US, 1), (start + 5 * US + RISE, 0), (ramp, 0), (ramp + RSTB_RAMP, 1)]
            columns[f"ack{k}"] = shape(time, ack_corners + [(END, 0)])
            columns[f"rstb{k}"] = shape(time, rstb_corners + [(END, 1)])

    result, figures = steps_run(tmp_path, handshake)
    assert result.returncode == 0, result.stderr
    expected = [delay - 0.6 + 10 for delay in RESET_DELAY_US]
    check(figures, "refractory_us", expected, 0.05)
    check(figures, "events", [1] * 8)


# Tile bench
TILE_END = 13 * MS
ON_COUNTS = [5, 4, 6, 3]
OFF_COUNTS = [4, 6, 5, 2]


def tile_run(folder):
    time = grid(TILE_END)
    columns, stimulus = {}, {"vdd": VDD}
    for k in range(4):
        rise = (1 * MS + 0.2 * k * MS, 6 * MS)
        fall = (7 * MS, 12 * MS - 0.2 * k * MS)
        stimulus[f"rise{k}"] = rise
        stimulus[f"fall{k}"] = fall
        on = [2 * MS + index * 0.5 * MS for index in range(ON_COUNTS[k])]
        off = [8 * MS + index * 0.5 * MS for index in range(OFF_COUNTS[k])]
        columns[f"req_on{k}"] = pulses(time, on + [6.5 * MS])
        columns[f"req_off{k}"] = pulses(time, off + [0.5 * MS])

    # Place wrong requests, and early ones outside the window of pixel 3
    columns["req_off1"] = np.maximum(columns["req_off1"], pulses(time, [3.25 * MS]))
    columns["req_on3"] = np.maximum(columns["req_on3"], pulses(time, [1.3 * MS, 9.25 * MS, 10.25 * MS]))
    write_waves(folder, time, columns)
    write_stimulus(folder, stimulus)
    return run("tile", folder)


def test_tile_counts(tmp_path):
    result, figures = tile_run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["events"] == interleave(ON_COUNTS, OFF_COUNTS)
    assert figures["wrong_events"] == [0, 0, 1, 0, 0, 0, 0, 2]


# Wakeup bench
T_ENABLE, T_STEP, WAKE_WINDOW, WAKE_END = 0.1 * MS, 0.4 * MS, 1 * MS, 1.5 * MS
WAKE_MS = [0.3, 0.1, 0.7, 0.2]


def wakeup_run(folder, armed_rises=(0.28 * MS, 0.35 * MS)):
    time = grid(WAKE_END)
    columns = {"armed": np.zeros_like(time)}
    if armed_rises:
        first, second = armed_rises
        columns["armed"] = pulses(time, [first], width=10 * US) + pulses(time, [second], width=WAKE_END)
    for k in range(4):
        columns[f"req_on{k}"] = pulses(time, [T_STEP + WAKE_MS[k] * MS])
        columns[f"req_off{k}"] = np.zeros_like(time)
        columns[f"raw_on{k}"] = pulses(time, [T_STEP + WAKE_MS[k] * MS - 5 * US])
        columns[f"raw_off{k}"] = np.zeros_like(time)

    # Place two early events and one before enable
    columns["raw_on1"] += pulses(time, [0.2 * MS])
    columns["req_off2"] = pulses(time, [0.3 * MS])
    columns["raw_off3"] = pulses(time, [0.05 * MS])
    write_waves(folder, time, columns)
    write_stimulus(folder, {"vdd": VDD, "t_enable": T_ENABLE, "t_step": T_STEP, "window": WAKE_WINDOW})
    return run("wakeup", folder)


def test_wakeup_figures(tmp_path):
    result, figures = wakeup_run(tmp_path)
    assert result.returncode == 0, result.stderr
    check(figures, "armed_us", [180 + CROSSING / US], 0.05)
    assert figures["early_events"] == [2]
    check(figures, "latency_ms", [value + CROSSING / MS for value in WAKE_MS], 1e-4)
    assert figures["events"] == [1, 1, 1, 1]


def test_wakeup_never_armed(tmp_path):
    result, figures = wakeup_run(tmp_path, armed_rises=None)
    assert result.returncode == 0, result.stderr
    assert figures["armed_us"] == [1e6]
    assert "armed" in result.stderr


# Spacing bench
# Each pixel's light is a straight ramp in ln I; requests are placed at chosen distances
# along it from the centre, so the spacing and its extrapolation to zero rate are known.
CENTRE = np.log(2e-11)
T_RAMP, RAMP_END = 0.4 * MS, 4.4 * MS
RATES = (250.0, 500.0)
SPACING_POINTS = {
    0: ("on", [-0.15, 0.03, 0.28, 0.52]),
    1: ("on", [-0.2, -0.08, 0.18]),
    2: ("off", [-0.1, 0.12, 0.35]),
    3: ("off", [-0.3, -0.04, 0.2]),
}


def spacing_run(folder, points=SPACING_POINTS, wrong=()):
    time = grid(RAMP_END)
    columns = {f"req_{polarity}{k}": np.zeros_like(time) for k in range(4) for polarity in ("on", "off")}
    for k, (polarity, along) in points.items():
        rate = RATES[k % 2]
        # light runs up for ON pixels and down for OFF pixels, from the ramp's start
        direction = 1 if polarity == "on" else -1
        columns[f"lnph{k}"] = CENTRE + direction * (-0.4 + rate * np.maximum(time - T_RAMP, 0))
        starts = [T_RAMP + (x + 0.4) / rate for x in along]
        columns[f"req_{polarity}{k}"] = pulses(time, [start - CROSSING for start in starts])
    for k, start in wrong:
        other = "off" if points[k][0] == "on" else "on"
        columns[f"req_{other}{k}"] = np.maximum(columns[f"req_{other}{k}"], pulses(time, [start]))
    write_waves(folder, time, columns)
    write_stimulus(folder, {"vdd": VDD, "centre": CENTRE, "rates": RATES, "ramp": [T_RAMP, RAMP_END]})
    return run("spacing", folder)


def test_spacing_takes_the_pair_nearest_the_centre(tmp_path):
    result, figures = spacing_run(tmp_path)
    assert result.returncode == 0, result.stderr
    # ON: 0.25 at the slow rate (0.03 to 0.28), 0.26 at the fast one (-0.08 to 0.18)
    check(figures, "on_slow", [0.25], 1e-3)
    check(figures, "on_fast", [0.26], 1e-3)
    check(figures, "on", [0.24], 2e-3)
    # OFF: 0.22 at the slow rate (-0.1 to 0.12), 0.24 at the fast one (-0.04 to 0.2)
    check(figures, "off_slow", [0.22], 1e-3)
    check(figures, "off_fast", [0.24], 1e-3)
    check(figures, "off", [0.2], 2e-3)
    assert figures["wrong_events"] == [0]


def test_spacing_counts_the_other_polarity(tmp_path):
    result, figures = spacing_run(tmp_path, wrong=[(1, 2 * MS), (3, 1 * MS), (3, 3 * MS)])
    assert result.returncode == 0, result.stderr
    assert figures["wrong_events"] == [3]


def test_spacing_needs_two_requests(tmp_path):
    points = dict(SPACING_POINTS)
    points[2] = ("off", [0.1])
    assert_refused(spacing_run(tmp_path, points)[0], "pixel 2")


def test_spacing_needs_the_slow_rate_first(tmp_path):
    spacing_run(tmp_path)
    replace_in("stimulus.txt", "rates 250.0 500.0", "rates 500.0 250.0")(tmp_path)
    assert_refused(run("spacing", tmp_path)[0], "rates")


# Missing or garbled input
def replace_in(name, old, new, count=1):
    def change(folder):
        path = folder / name
        path.write_text(path.read_text().replace(old, new, count))
    return change


def drop_line(name, index):
    def change(folder):
        path = folder / name
        lines = path.read_text().splitlines(keepends=True)
        del lines[index]
        path.write_text("".join(lines))
    return change


def keep_lines(name, count):
    def change(folder):
        path = folder / name
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:count]))
    return change


def swap_rows(folder):
    path = folder / "waves.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[100], lines[101] = lines[101], lines[100]
    path.write_text("".join(lines))


BROKEN = {
    "no waves file": lambda folder: (folder / "waves.txt").unlink(),
    "no stimulus file": lambda folder: (folder / "stimulus.txt").unlink(),
    "missing column": replace_in("waves.txt", "req_off3", "v(off3)"),
    "bad number": replace_in("waves.txt", "e+00 ", "e+0x "),
    "short row": replace_in("waves.txt", "\n", " \n 1.0\n"),
    "no header": drop_line("waves.txt", 0),
    "header only": keep_lines("waves.txt", 1),
    "time backwards": swap_rows,
    "missing stimulus name": drop_line("stimulus.txt", 3),
    "missing vdd": drop_line("stimulus.txt", 0),
    "stimulus with unit suffix": replace_in("stimulus.txt", "t_up 0.001", "t_up 1m"),
    "stimulus name alone": replace_in("stimulus.txt", "t_down 0.008", "t_down"),
    "stimulus name twice": replace_in("stimulus.txt", "window", "vdd 1.8\nwindow"),
    "window past the data": replace_in("stimulus.txt", "t_down 0.008", "t_down 0.009"),
}


def assert_refused(result, word):
    # Fail with a message on stderr and print no figure
    assert result.returncode != 0
    assert result.stdout == ""
    assert word in result.stderr


@pytest.mark.parametrize("breakage", BROKEN.values(), ids=BROKEN.keys())
def test_broken_input_fails(tmp_path, breakage):
    steps_run(tmp_path)
    breakage(tmp_path)
    assert_refused(run("steps", tmp_path)[0], "error")


def test_tile_span_needs_two_numbers(tmp_path):
    tile_run(tmp_path)
    path = tmp_path / "stimulus.txt"
    lines = [line.rsplit(" ", 1)[0] if line.startswith("rise2 ") else line for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run("tile", tmp_path)[0], "rise2")


def test_wakeup_needs_raw_columns(tmp_path):
    wakeup_run(tmp_path)
    replace_in("waves.txt", "raw_off2", "raw_offx")(tmp_path)
    assert_refused(run("wakeup", tmp_path)[0], "raw_off2")


# Files written by ngspice itself
def test_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    simulation = subprocess.run(["ngspice", "-b", str(CASES / "steps_contract.spice")],
                                cwd=tmp_path, capture_output=True, text=True)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result, figures = run("steps", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = interleave([0.4, 0.7, 1.0, 1.3], [0.2, 0.4, 0.6, 0.8])
    check(figures, "latency_ms", [value + 0.6 * 10e-9 / MS for value in expected], 1e-4)
    check(figures, "events", [1] * 8)
