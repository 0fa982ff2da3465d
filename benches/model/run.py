#!/usr/bin/env python3
# Lervia pixel model bench

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
BENCH = ROOT / "benches" / "model"
BACKGROUND = 2e-9
BACKGROUNDS = [2e-11, 6.3e-11, 2e-10, 6.3e-10, 2e-9, 6.3e-9, 2e-8, 6.3e-8, 2e-7]
DARK_CURRENT_27C = 40e-15
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class BenchError(Exception):
    pass


def progress(message):
    print(f"model: {message}", flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# Nets inside the pixel, flat in Magic's extraction and hierarchical in the schematic
def pixel_nets(netlist):
    text = Path(netlist).read_text()
    if ".subckt photoreceptor" in text:
        feedback = "xpixel.xphotoreceptor.feedback"
    elif "xphotoreceptor_feedback" in text:
        feedback = "xpixel.xphotoreceptor_feedback"
    else:
        raise BenchError("the pixel netlist has no photoreceptor feedback node")
    return {
        "@FEEDBACK@": feedback,
        "@FEEDBACK_MID@": feedback.replace("xpixel.", "xmid."),
        "@FEEDBACK_BRIGHT@": feedback.replace("xpixel.", "xbright."),
        "@FOLLOWER@": "xpixel.pout",
        "@AMPLIFIER@": "xpixel.caout",
        "@ON@": "xpixel.on",
        "@OFF@": "xpixel.off",
        "@RSTB@": "xpixel.rstb",
    }


def simulate(name, run, fields, outputs):
    deck = (BENCH / f"{name}.spice").read_text()
    for key, value in fields.items():
        deck = deck.replace(key, value)
    (run / f"{name}.sp").write_text(deck)
    progress(f"simulating {name}")
    with open(run / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT)
    text = (run / f"{name}.log").read_text()
    if result.returncode != 0 or "\nError" in text or "error:" in text.lower():
        raise BenchError(f"ngspice failed on {name}; see {name}.log")
    for output in outputs:
        if not (run / output).is_file():
            raise BenchError(f"{name} left no {output}")


def load(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[0] < 3:
        raise BenchError(f"{path.name} holds too few points")
    # wrdata writes the scale before every vector
    return [data[:, 2 * index + 1] for index in range(columns)], data[:, 0]


def crossing(time, values, level, rising, start=0.0):
    above = values > level
    for index in np.flatnonzero(time >= start)[:-1]:
        if index + 1 >= len(values):
            break
        if (rising and not above[index] and above[index + 1]) or (not rising and above[index] and not above[index + 1]):
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return time[index] + fraction * (time[index + 1] - time[index])
    return None


# Photoreceptor slope, follower gain, log level and bandwidth
def photoreceptor(run, fields, temperature):
    control = ["dc vlight -24.64 -15.42 0.05",
               f"wrdata {run}/photoreceptor_dc.txt v({fields['@FEEDBACK@']}) v({fields['@FOLLOWER@']})"]
    for index, background in enumerate(BACKGROUNDS):
        control += [f"alterparam background = {background}", "reset",
                    "ac dec 20 1 100meg",
                    f"wrdata {run}/photoreceptor_ac_{index}.txt v({fields['@FEEDBACK@']})"]
    simulate("photoreceptor", run, {**fields, "@CONTROL@": "\n".join(control)},
             ["photoreceptor_dc.txt"] + [f"photoreceptor_ac_{i}.txt" for i in range(len(BACKGROUNDS))])

    data = np.loadtxt(run / "photoreceptor_dc.txt", ndmin=2)
    log_current, feedback, follower = data[:, 0], data[:, 1], data[:, 3]
    at = math.log(BACKGROUND)
    near = np.abs(log_current - at) <= 0.5
    slope = np.polyfit(log_current[near], feedback[near], 1)[0]
    follower_gain = np.polyfit(feedback[near], follower[near], 1)[0]
    level = float(np.interp(at, log_current, feedback))
    transfer = {f"dc_{index}_mv": float(np.interp(math.log(background), log_current, feedback)) * 1e3
                for index, background in enumerate(BACKGROUNDS)}

    dark = DARK_CURRENT_27C * 2.0 ** ((temperature - 27.0) / 7.0)
    currents, bandwidths = [], []
    for index, background in enumerate(BACKGROUNDS):
        data = np.loadtxt(run / f"photoreceptor_ac_{index}.txt", ndmin=2)
        frequency = data[:, 0]
        magnitude = np.hypot(data[:, 1], data[:, 2])
        corner = crossing(frequency, magnitude, magnitude[0] / math.sqrt(2.0), rising=False)
        if corner is None:
            raise BenchError(f"no -3 dB point at {background:g} A")
        currents.append(background + dark)
        bandwidths.append(corner)
    currents, bandwidths = np.array(currents), np.array(bandwidths)

    # Fit 1/f = 1/(k I) + 1/f_max in relative terms
    matrix = np.column_stack([bandwidths / currents, bandwidths])
    (inverse_k, inverse_max), *_ = np.linalg.lstsq(matrix, np.ones_like(bandwidths), rcond=None)
    if inverse_k <= 0:
        raise BenchError("the bandwidth does not rise with photocurrent")
    bandwidth_max = 1.0 / inverse_max if inverse_max > 0 else 1e12
    return {
        "SLOPE_V": slope,
        "FOLLOWER_GAIN": follower_gain,
        "LOG_LEVEL_AT_2NA_V": level,
        "BANDWIDTH_PER_AMP": 1.0 / inverse_k,
        "BANDWIDTH_MAX_HZ": bandwidth_max,
    }, dict(zip(BACKGROUNDS, bandwidths)), transfer


# Start-up from power-down at 20 pA, as a speed-up of the small-signal pole, and steps of 1.32
STEP_TIMES_US = [0, 2, 5, 10, 20, 30, 50, 75, 100, 150, 200, 300]


def startup(run, fields, parameters, temperature):
    simulate("startup", run, fields, ["startup.txt"])
    (dim, mid, bright), time = load(run / "startup.txt", 3)
    before = time < 400e-6
    final = float(np.interp(395e-6, time, dim))
    band = 0.02 * parameters["SLOPE_V"]
    outside = np.flatnonzero(before & (np.abs(dim - final) > band))
    if len(outside) == 0 or time[outside[-1]] >= 300e-6:
        raise BenchError("the 20 pA photoreceptor did not settle before its step")
    settle = time[outside[-1]] - 5e-6
    current = 2e-11 + DARK_CURRENT_27C * 2.0 ** ((temperature - 27.0) / 7.0)
    bandwidth = 1.0 / (1.0 / (parameters["BANDWIDTH_PER_AMP"] * current) + 1.0 / parameters["BANDWIDTH_MAX_HZ"])
    speedup = math.log(final / band) / (2.0 * math.pi * bandwidth * settle)

    # Step responses as a share of the settled change
    steps = {}
    for name, values in (("20pa", dim), ("200pa", mid), ("2na", bright)):
        start = float(np.interp(399e-6, time, values))
        end = float(values[-1])
        if abs(end - start) < 1e-4:
            raise BenchError(f"the {name} photoreceptor did not follow its step")
        for delay in STEP_TIMES_US:
            value = float(np.interp(400e-6 + delay * 1e-6, time, values))
            steps[f"step_{name}_{delay:03d}us"] = (value - start) / (end - start)
    return {"STARTUP_SPEEDUP": speedup}, settle, steps


# Amplifier gain, trip points, comparator delay, drift and refractory period
def trips(run, fields, vdd):
    simulate("trips", run, fields, ["trips.txt"])
    (light, follower, amplifier, on, off, rstb, ack), time = load(run / "trips.txt", 7)
    half = vdd / 2.0

    # Reset openings and acknowledges
    openings, start = [], 0.0
    while (t := crossing(time, rstb, half, rising=True, start=start)) is not None:
        openings.append(t)
        start = t + 1e-6
    falls, start = [], 0.0
    while (t := crossing(time, ack, half, rising=False, start=start)) is not None:
        falls.append(t)
        start = t + 1e-6
    if len(openings) < 2 or not falls:
        raise BenchError("the reset never reopened after an acknowledge")
    refractory = [next(o for o in openings if o > f) - f for f in falls if any(o > f for o in openings)]

    # Drift in the quiet window
    first = openings[0]
    window = (time >= first + 300e-6) & (time <= 1500e-6)
    drift = np.polyfit(time[window], amplifier[window], 1)[0]

    # Settled reset level, 40 to 60 us after an opening
    def reset_level(opened):
        settle = (time >= opened + 40e-6) & (time <= opened + 60e-6)
        return float(np.mean(amplifier[settle] - drift * (time[settle] - opened)))

    # Trip point about the reset level, gain over the ramp, and the output's slew at the trip
    def ramp(output, start, end):
        t = crossing(time, output, half, rising=True, start=start)
        if t is None or t > end:
            raise BenchError(f"no comparator decision between {start * 1e3:.1f} and {end * 1e3:.1f} ms")
        # The comparators see the drift, the gain fit must not
        opened = max(o for o in openings if o < start)
        corrected = amplifier - drift * (time - opened)
        value = float(np.interp(t, time, amplifier)) - reset_level(opened)
        before = (time >= t - 30e-6) & (time <= t - 2e-6)
        rate = np.polyfit(time[before], amplifier[before], 1)[0]
        span = (time >= start + 20e-6) & (time <= t - 20e-6)
        gain = -np.polyfit(follower[span], corrected[span], 1)[0]
        return value, rate, gain, t

    on_slow = ramp(on, 1500e-6, 4500e-6)
    off_slow = ramp(off, 5000e-6, 8000e-6)
    on_fast = ramp(on, 8500e-6, 8800e-6)
    off_fast = ramp(off, 9400e-6, 9700e-6)

    # Amplifier time constant from its lag behind the follower on the fast ramps
    def time_constant(start, end, gain):
        opened = max(o for o in openings if o < start)
        span = (time >= opened + 60e-6) & (time <= end)
        step = np.diff(time[span], prepend=time[span][0])
        target = -gain * (follower[span] - follower[span][0])
        output = amplifier[span] - drift * (time[span] - opened) - reset_level(opened)
        best, best_error = None, None
        for tau in np.logspace(-7, -3, 161):
            decay = np.exp(-step / tau)
            model = np.empty_like(target)
            model[0] = output[0]
            for k in range(1, len(target)):
                model[k] = target[k] + (model[k - 1] - target[k]) * decay[k]
            error = float(np.sqrt(np.mean((model - output) ** 2)))
            if best_error is None or error < best_error:
                best, best_error = tau, error
        return best

    gain = float(np.mean([on_slow[2], off_slow[2]]))
    tau = np.mean([time_constant(8500e-6, on_fast[3], gain), time_constant(9400e-6, off_fast[3], gain)])

    # Static trip point and the comparator's delay from the two ramp rates
    def static(slow, fast):
        delay = max((fast[0] - slow[0]) / (fast[1] - slow[1]), 0.0)
        return slow[0] - slow[1] * delay, delay

    trip_on, delay_on = static(on_slow, on_fast)
    trip_off, delay_off = static(off_slow, off_fast)
    return {
        "AMPLIFIER_GAIN": gain,
        "AMPLIFIER_TIME_CONSTANT_US": tau * 1e6,
        "RESET_LEVEL_V": reset_level(first),
        "TRIP_ON_V": -trip_on,
        "TRIP_OFF_V": trip_off,
        "DELAY_ON_US": delay_on * 1e6,
        "DELAY_OFF_US": delay_off * 1e6,
        "REFRACTORY_US": float(np.mean(refractory)) * 1e6,
        "DRIFT_V_PER_S": drift,
    }


# Thresholds of the transistors on the same ramps as the model, decision delay included
def transistor_thresholds(run, fields, vdd):
    simulate("threshold", run, fields, ["threshold.txt"])
    (request_on, request_off), time = load(run / "threshold.txt", 2)
    t_on = crossing(time, request_on, vdd / 2.0, rising=True, start=300e-6)
    t_off = crossing(time, request_off, vdd / 2.0, rising=True, start=1300e-6)
    if t_on is None or t_off is None:
        raise BenchError("the transistors gave no ON or OFF request on the threshold ramps")
    return (t_on - 300e-6) * 500.0, (t_off - 1300e-6) * 500.0


def write_parameters(path, parameters, corner, temperature, source):
    lines = [f"// Pixel model parameters at {corner}, from the {source}",
             "// Generated by benches/model/run.py (make model); do not edit.",
             f"localparam real TEMPERATURE_C      = {temperature:.6g};"]
    for name, value in parameters.items():
        lines.append(f"localparam real {name:<18} = {value:.6g};")
    path.write_text("\n".join(lines) + "\n")


# Compile a testbench with the model and these parameters, run it and read its figures
def run_model(run, testbench, label, expected):
    binary = run / f"{testbench}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-I", str(run), "-o", str(binary),
               str(ROOT / "model" / "pixel_model.sv"), str(ROOT / "model" / f"{testbench}.sv")]
    progress(f"compiling {testbench}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}: {result.stderr.strip()}")
    progress(f"running the model {label}")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=run)
    (run / f"{testbench}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the model run failed; see {testbench}.log")
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ", 1)
            values[name.strip()] = float(value)
    missing = [name for name in expected if name not in values]
    if missing:
        raise BenchError(f"{testbench} printed no {', '.join(missing)}")
    return values


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(environment("SIGNOFF_VDD"))
    temperature = float(environment("SIGNOFF_TEMP"))
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "model" / corner)
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(SPICEINIT)

    nets = pixel_nets(netlist)
    source = "extracted pixel" if "extracted" in Path(netlist).read_text()[:2000] else "pixel schematic"
    fields = {"@HEADER@": header, "@NETLIST@": netlist, "@BENCHES@": str(ROOT / "benches"),
              "@DIR@": str(run), **nets}

    parameters, bandwidths, transfer = photoreceptor(run, fields, temperature)
    speedup, settle, steps = startup(run, fields, parameters, temperature)
    parameters.update(speedup)
    parameters.update(trips(run, fields, vdd))
    on, off = transistor_thresholds(run, fields, vdd)
    write_parameters(run / "pixel_parameters.svh", parameters, corner, temperature, source)
    model = run_model(run, "threshold_tb", "on the threshold ramps",
                      ["model_on", "model_off", "model_ba_rate_hz"])

    fan_figures = run_model(run, "fan_tb", "on the fan for one revolution",
                            [f"fan_wedge{w}_{p}" for w in range(6) for p in ("on", "off")])
    fan_figures = {name: int(value) for name, value in fan_figures.items() if name.startswith("fan_")}

    error = 100.0 * max(abs(model["model_on"] - on) / on, abs(model["model_off"] - off) / off)
    figures = {
        "slope_mv": parameters["SLOPE_V"] * 1e3,
        "follower_gain": parameters["FOLLOWER_GAIN"],
        "bandwidth_20pa_khz": bandwidths[2e-11] * 1e-3,
        "bandwidth_2na_khz": bandwidths[2e-9] * 1e-3,
        "bandwidth_200na_khz": bandwidths[2e-7] * 1e-3,
        "startup_20pa_us": settle * 1e6,
        "gain": parameters["AMPLIFIER_GAIN"],
        "amplifier_time_constant_us": parameters["AMPLIFIER_TIME_CONSTANT_US"],
        "trip_on_mv": parameters["TRIP_ON_V"] * 1e3,
        "trip_off_mv": parameters["TRIP_OFF_V"] * 1e3,
        "delay_on_us": parameters["DELAY_ON_US"],
        "delay_off_us": parameters["DELAY_OFF_US"],
        "refractory_us": parameters["REFRACTORY_US"],
        "drift_v_per_s": parameters["DRIFT_V_PER_S"],
        "transistor_on": on,
        "transistor_off": off,
        "model_on": model["model_on"],
        "model_off": model["model_off"],
        "threshold_error_pct": error,
        "ba_rate_hz": model["model_ba_rate_hz"],
    }
    figures.update(transfer)
    figures.update({f"bandwidth_{index}_khz": value * 1e-3 for index, value in enumerate(bandwidths.values())})
    figures.update(steps)
    figures.update(fan_figures)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)
