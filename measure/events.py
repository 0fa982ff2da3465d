#!/usr/bin/env python3
# Event measurements of the Lervia benches

import argparse
import os
import sys
import warnings

import numpy as np

PIXELS = range(4)
NO_EVENT_MS = 1000.0


class InputError(Exception):
    pass


def note(message):
    print(f"events.py: {message}", file=sys.stderr)


class Stimulus:
    def __init__(self, path):
        self.path = path
        self.values = {}
        try:
            with open(path) as file:
                lines = file.read().splitlines()
        except OSError as error:
            raise InputError(f"cannot read {path}: {error.strerror}")

        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields[1:]]
            except ValueError:
                raise InputError(f"{path} line {number}: expected a name and numbers, got '{line.strip()}'")
            if not values or not np.all(np.isfinite(values)):
                raise InputError(f"{path} line {number}: expected a name and numbers, got '{line.strip()}'")
            if fields[0] in self.values:
                raise InputError(f"{path} line {number}: {fields[0]} is given twice")
            self.values[fields[0]] = values

    def require(self, names, count=1):
        missing = [name for name in names if name not in self.values]
        if missing:
            raise InputError(f"{self.path} lacks {', '.join(missing)}")
        for name in names:
            if len(self.values[name]) != count:
                raise InputError(f"{self.path}: {name} needs {count} number(s), has {len(self.values[name])}")

    def get(self, name):
        self.require([name])
        return self.values[name][0]

    def span(self, name):
        self.require([name], count=2)
        start, end = self.values[name]
        if end <= start:
            raise InputError(f"{self.path}: {name} ends before it starts")
        return start, end


def bad_row(path):
    with open(path) as file:
        lines = file.read().splitlines()
    width = len(lines[0].split())
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            [float(field) for field in fields]
        except ValueError:
            break
        if fields and len(fields) != width:
            break
    else:
        return f"{path} cannot be read as a table of numbers"
    return f"{path} line {number}: expected {width} numbers, got '{line.strip()[:80]}'"


class Waves:
    def __init__(self, path, vdd):
        self.path = path
        self.vdd = vdd
        try:
            with open(path) as file:
                header = file.readline().split()
                with warnings.catch_warnings():
                    warnings.simplefilter("ignore")
                    data = np.loadtxt(file, ndmin=2)
        except OSError as error:
            raise InputError(f"cannot read {path}: {error.strerror}")
        except ValueError:
            raise InputError(bad_row(path))

        # Check the wrdata layout
        if not header or header[0] != "time":
            raise InputError(f"{path}: the first line must name the columns, starting with time "
                             "(set wr_singlescale and wr_vecnames before wrdata)")
        if len(set(header)) != len(header):
            raise InputError(f"{path}: a column name is repeated")
        if data.shape[0] < 2:
            raise InputError(f"{path} holds no data")
        if data.shape[1] != len(header):
            raise InputError(f"{path}: {len(header)} names but {data.shape[1]} columns")
        if not np.all(np.isfinite(data)):
            raise InputError(f"{path} holds a value that is not a finite number")
        backwards = np.flatnonzero(np.diff(data[:, 0]) < 0)
        if backwards.size:
            raise InputError(f"{path}: time goes backwards after {data[backwards[0], 0]:g} s")

        self.columns = dict(zip(header, data.T))
        self.time = self.columns["time"]

    def has(self, name):
        return name in self.columns

    def require(self, names):
        missing = [name for name in names if name not in self.columns]
        if missing:
            raise InputError(f"{self.path} lacks the column(s) {', '.join(missing)}")

    def cover(self, start, end):
        slack = 1e-6 * max(abs(end), 1e-12)
        if start < self.time[0] - slack or end > self.time[-1] + slack:
            raise InputError(f"{self.path} covers {self.time[0]:g} to {self.time[-1]:g} s, "
                             f"not the window {start:g} to {end:g} s")

    def crossings(self, index, volts, level):
        before = index - 1
        fraction = (level - volts[before]) / (volts[index] - volts[before])
        return self.time[before] + fraction * (self.time[index] - self.time[before])

    def levels(self, name):
        # Hold the last valid level between 0.4 and 0.6 vdd; a start in that band counts as low
        volts = self.columns[name]
        state = np.full(volts.shape, -1)
        state[volts > 0.6 * self.vdd] = 1
        state[volts < 0.4 * self.vdd] = 0
        state[0] = max(state[0], 0)
        last = np.maximum.accumulate(np.where(state >= 0, np.arange(volts.size), 0))
        return volts, state[last] == 1

    def rising(self, name):
        volts, high = self.levels(name)
        index = np.flatnonzero(~high[:-1] & high[1:]) + 1
        return self.crossings(index, volts, 0.6 * self.vdd)

    def falling(self, name):
        volts, high = self.levels(name)
        index = np.flatnonzero(high[:-1] & ~high[1:]) + 1
        return self.crossings(index, volts, 0.4 * self.vdd)

    def rising_midway(self, name):
        volts = self.columns[name]
        above = volts > 0.5 * self.vdd
        index = np.flatnonzero(~above[:-1] & above[1:]) + 1
        return self.crossings(index, volts, 0.5 * self.vdd)


def inside(edges, start, end):
    return edges[(edges >= start) & (edges < end)]


def latency(edges, start, end, what):
    found = inside(edges, start, end)
    if found.size == 0:
        note(f"{what}: no event in the window, latency set to {NO_EVENT_MS:g} ms")
        return NO_EVENT_MS * 1e-3
    return found[0] - start


def request_names(k):
    return [f"req_on{k}", f"req_off{k}"]


def all_requests(prefix="req"):
    return [f"{prefix}_{polarity}{k}" for k in PIXELS for polarity in ("on", "off")]


def measure_steps(waves, stimulus):
    waves.require(all_requests())
    t_up, t_down, window = (stimulus.get(name) for name in ("t_up", "t_down", "window"))
    steps = [("up", "req_on", t_up), ("down", "req_off", t_down)]
    for _, _, start in steps:
        waves.cover(start, start + window)

    latencies, events, refractory = [], [], []
    for k in PIXELS:
        for label, request, start in steps:
            end = start + window
            what = f"pixel {k} {label} step"
            latencies.append(1e3 * latency(waves.rising(f"{request}{k}"), start, end, what))
            events.append(sum(inside(waves.rising(name), start, end).size for name in request_names(k)))

            # Measure the reset pulse where the bench saves ack and rstb
            if not (waves.has(f"ack{k}") and waves.has(f"rstb{k}")):
                continue
            released = inside(waves.falling(f"ack{k}"), start, end)
            if released.size == 0:
                note(f"{what}: ack{k} does not fall in the window, no refractory_us")
                continue
            reset_open = waves.rising_midway(f"rstb{k}")
            reset_open = reset_open[reset_open >= released[0]]
            if reset_open.size == 0:
                note(f"{what}: rstb{k} does not rise after ack{k} falls, no refractory_us")
                continue
            refractory.append(1e6 * (reset_open[0] - released[0]))

    return ([("latency_ms", value) for value in latencies]
            + [("events", count) for count in events]
            + [("refractory_us", value) for value in refractory])


def measure_tile(waves, stimulus):
    waves.require(all_requests())
    stimulus.require([f"{direction}{k}" for k in PIXELS for direction in ("rise", "fall")], count=2)

    events, wrong = [], []
    for k in PIXELS:
        for direction, right, other in (("rise", "req_on", "req_off"), ("fall", "req_off", "req_on")):
            start, end = stimulus.span(f"{direction}{k}")
            waves.cover(start, end)
            events.append(inside(waves.rising(f"{right}{k}"), start, end).size)
            wrong.append(inside(waves.rising(f"{other}{k}"), start, end).size)

    return [("events", count) for count in events] + [("wrong_events", count) for count in wrong]


def measure_wakeup(waves, stimulus):
    waves.require(["armed"] + all_requests() + all_requests("raw"))
    t_enable, t_step, window = (stimulus.get(name) for name in ("t_enable", "t_step", "window"))
    if t_step <= t_enable:
        raise InputError(f"{stimulus.path}: t_step must come after t_enable")
    waves.cover(t_enable, t_step + window)

    armed = inside(waves.rising("armed"), t_enable, np.inf)
    if armed.size:
        armed_us = 1e6 * (armed[0] - t_enable)
    else:
        note(f"armed does not rise after enable, armed_us set to {1e3 * NO_EVENT_MS:g} us")
        armed_us = 1e3 * NO_EVENT_MS

    # Count every raw and gated request before the step
    quiet = [name for name in waves.columns if name.startswith(("raw_", "req_"))]
    early = sum(inside(waves.rising(name), t_enable, t_step).size for name in quiet)

    latencies, events = [], []
    for k in PIXELS:
        end = t_step + window
        latencies.append(1e3 * latency(waves.rising(f"req_on{k}"), t_step, end, f"pixel {k} step"))
        events.append(sum(inside(waves.rising(name), t_step, end).size for name in request_names(k)))

    return ([("armed_us", armed_us), ("early_events", early)]
            + [("latency_ms", value) for value in latencies]
            + [("events", count) for count in events])


# Pixels of the spacing bench: (request that the ramp gives, the other request, rate)
SPACING_PIXELS = (("on", "off", 0), ("on", "off", 1), ("off", "on", 0), ("off", "on", 1))


def spacing_near_centre(times, light, centre, sign, what):
    # Spacing in ln I along the ramp from the request nearest the centre to the next
    along = sign * (np.interp(times, light[0], light[1]) - centre)
    if along.size < 2:
        raise InputError(f"{what}: {along.size} request(s) on the ramp, two are needed for a spacing")
    first = int(np.argmin(np.abs(along[:-1])))
    return along[first + 1] - along[first]


def measure_spacing(waves, stimulus):
    names = all_requests() + [f"lnph{k}" for k in PIXELS]
    waves.require(names)
    centre = stimulus.get("centre")
    start, end = stimulus.span("ramp")
    waves.cover(start, end)
    stimulus.require(["rates"], count=2)
    rates = stimulus.values["rates"]
    if not 0 < rates[0] < rates[1]:
        raise InputError(f"{stimulus.path}: rates must be positive, the slow one first")

    spacings = {"on": [], "off": []}
    wrong = 0
    for k, (right, other, rate) in enumerate(SPACING_PIXELS):
        times = inside(waves.rising(f"req_{right}{k}"), start, end)
        sign = 1 if right == "on" else -1
        what = f"pixel {k} {right} ramp at {rates[rate]:g} per s"
        spacings[right].append(spacing_near_centre(times, (waves.time, waves.columns[f"lnph{k}"]),
                                                   centre, sign, what))
        wrong += inside(waves.rising(f"req_{other}{k}"), start, end).size

    # A straight line through the two rates, taken at zero rate
    figures = []
    for polarity in ("on", "off"):
        slow, fast = spacings[polarity]
        figures.append((polarity, slow - rates[0] * (fast - slow) / (rates[1] - rates[0])))
    for polarity in ("on", "off"):
        figures += [(f"{polarity}_slow", spacings[polarity][0]), (f"{polarity}_fast", spacings[polarity][1])]
    return figures + [("wrong_events", wrong)]


MEASURES = {"spacing": measure_spacing, "steps": measure_steps, "tile": measure_tile, "wakeup": measure_wakeup}


def main():
    parser = argparse.ArgumentParser(description="Count events in a Lervia bench run and print its figures.")
    parser.add_argument("mode", choices=sorted(MEASURES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding waves.txt and stimulus.txt (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args()
    if not arguments.dir:
        parser.error("give --dir or set SIGNOFF_DIR")

    # Read the run and measure it before printing anything
    try:
        stimulus = Stimulus(os.path.join(arguments.dir, "stimulus.txt"))
        vdd = stimulus.get("vdd")
        if vdd <= 0:
            raise InputError(f"{stimulus.path}: vdd must be positive")
        waves = Waves(os.path.join(arguments.dir, "waves.txt"), vdd)
        figures = MEASURES[arguments.mode](waves, stimulus)
    except InputError as error:
        note(f"error: {error}")
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
