"""Parameters of the read path model from block runs, and the model bench."""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from tatrom import ngspice
from tatrom.image import ROOT
from tatrom.measure import MeasureError, average, first_crossing, load_waves, value_at, wave

NS = 1e-9
BAND = 0.1
LEAST_STEP = 0.5
FINAL_WINDOW = 0.4 * NS
SETTLED_AT = 0.63212

# name in the file, printed name, scale to the printed unit
PARAMETERS = (
    ("i_on", "i_on_ua", 1e6),
    ("i_idle", "i_idle_ua", 1e6),
    ("a_cv", "a_cv", 1.0),
    ("tau_cv", "tau_cv_ns", 1e9),
    ("c_sn", "c_sn_ff", 1e15),
    ("t_latch", "t_latch_ns", 1e9),
    ("i_sink", "i_sink_ua", 1e6),
    ("t_wordline_rise", "t_wordline_rise_ns", 1e9),
    ("t_wordline_fall", "t_wordline_fall_ns", 1e9),
    ("t_idle_fall", "t_idle_fall_ns", 1e9),
    ("t_idle_rise", "t_idle_rise_ns", 1e9),
)

SOURCES = ("model/tatrom_params.sv", "model/tatrom_path.sv", "model/settling_tb.sv")

# window ends of the block decks, in ns
CELL_ON = (3.0, 3.8)
CELL_IDLE = (11.0, 11.9)
CONVEYOR_FINAL = 12.4
LATCH_SECOND_READ = 14.0


class ModelError(RuntimeError):
    pass


# measurements

def settling(time, current, start, stop, i_on):
    """Time from start until current stays within BAND * i_on of its final value, the mean of
    the last FINAL_WINDOW before stop; nan when the step from start is under LEAST_STEP * i_on."""
    if not i_on > 0:
        raise MeasureError(f"I_on of {i_on!r} A is not a current")
    if not stop - start > FINAL_WINDOW:
        raise MeasureError(f"window {start:g} to {stop:g} s is shorter than the final value's")
    final = average(time, current, stop - FINAL_WINDOW, stop)
    step = value_at(time, current, start) - final
    if abs(step) < LEAST_STEP * i_on:
        return math.nan
    band = BAND * i_on
    inside = np.nonzero((time > start) & (time < stop))[0]
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([value_at(time, current, start)], current[inside], [value_at(time, current, stop)]))
    outside = np.nonzero(np.abs(i - final) > band)[0]
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the current is still outside the band at {stop:g} s")
    level = final + band * np.sign(i[last] - final)
    exit_time = t[last] + (level - i[last]) * (t[last + 1] - t[last]) / (i[last + 1] - i[last])
    if exit_time > stop - FINAL_WINDOW:
        raise MeasureError(f"the current enters its band at {exit_time:g} s, inside the final window")
    return float(exit_time - start)


def lag_settling(tau, start_current, i_on, horizon):
    """Settling of a first-order lag from start_current to zero as settling() takes it, with the
    final value averaged over the last FINAL_WINDOW of horizon."""
    early, late = (horizon - FINAL_WINDOW) / tau, horizon / tau
    residue = start_current * tau * (math.exp(-early) - math.exp(-late)) / FINAL_WINDOW
    return tau * math.log(start_current / (residue + BAND * i_on))


def lag_constant(settling_time, start_current, i_on, horizon):
    """tau of the first-order lag from start_current that settling() finds settled after settling_time."""
    band = BAND * i_on
    if not (0 < settling_time < horizon - FINAL_WINDOW and start_current > band):
        raise MeasureError(f"no lag reaches {band:g} A from {start_current:g} A in {settling_time:g} s")
    low, high = settling_time / math.log(start_current / band), settling_time
    if lag_settling(high, start_current, i_on, horizon) < settling_time:
        raise MeasureError(f"no lag of {start_current:g} A settles in {settling_time:g} s within {horizon:g} s")
    for _ in range(60):
        middle = (low + high) / 2
        if lag_settling(middle, start_current, i_on, horizon) < settling_time:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def crossing(time, values, level, direction, start, stop, what):
    t = first_crossing(time, values, level, direction, start, stop)
    if math.isnan(t):
        raise MeasureError(f"{what} does not cross {level:g} between {start:g} and {stop:g} s")
    return t


def slope(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {stop:g} s")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def cell_figures(time, waves):
    on = [average(time, wave(waves, name), CELL_ON[0] * NS, CELL_ON[1] * NS) for name in ("i(vx)", "i(vz)", "v(x)")]
    idle = average(time, wave(waves, "i(vz)"), CELL_IDLE[0] * NS, CELL_IDLE[1] * NS)
    # the clamp sources the cell current into the bitline, against vx
    i_on = -on[0]
    if not (i_on > 0 and on[1] > 0 and idle > 0):
        raise MeasureError(f"cell {i_on:g} A, Z {on[1]:g} A, standing {idle:g} A: not a working path")
    if not 0.25 < on[2] < 0.35:
        raise MeasureError(f"X at {on[2]:g} V is off the clamp with the cell on")
    a_cv = on[1] / i_on
    return {"i_on": i_on, "a_cv": a_cv, "i_idle": idle / a_cv}


def conveyor_figures(time, waves, supply, i_on):
    current = wave(waves, "i(vz)")
    drop = crossing(time, wave(waves, "v(idle)"), supply / 2, -1, 0, CONVEYOR_FINAL * NS, "IDLE")
    standing = average(time, current, drop - 1 * NS, drop - 0.2 * NS)
    stop = CONVEYOR_FINAL * NS
    band_time = settling(time, current, drop, stop, i_on)
    if math.isnan(band_time):
        raise MeasureError(f"the standing current of {standing:g} A is under half of I_on")
    final = average(time, current, stop - FINAL_WINDOW, stop)
    knee = crossing(time, current, standing - SETTLED_AT * (standing - final), -1, drop, stop, "Z's current")
    tau = lag_constant(band_time, standing, i_on, stop - drop)
    return {"tau_cv": tau}, {"tau_63_ns": (knee - drop) / NS}


def latch_figures(time, waves, supply):
    sense = wave(waves, "v(sn)")
    net = wave(waves, "i(vz)") - wave(waves, "i(vsink)")
    reads = []
    for offset in (0.0, LATCH_SECOND_READ * NS):
        release = crossing(time, wave(waves, "v(lrst)"), supply / 2, -1, offset + 7 * NS, offset + 10 * NS, "LRST")
        enable = crossing(time, wave(waves, "v(sae)"), supply / 2, +1, release, offset + 12 * NS, "SAE")
        reset = (release - 0.6 * NS, release - 0.1 * NS)
        reads.append({
            "net": average(time, net, *reset),
            "sink": average(time, wave(waves, "i(vsink)"), *reset),
            "slope": slope(time, sense, release + 0.1 * NS, release + 0.4 * NS),
            "enable": enable,
        })
    one, zero = reads
    if not (one["net"] > 0 > zero["net"] and one["slope"] > 0 > zero["slope"]):
        raise MeasureError(f"net currents {one['net']:g}, {zero['net']:g} A and slopes {one['slope']:g}, "
                           f"{zero['slope']:g} V/s do not have the signs of a 1 and a 0")
    # C_SN comes from the read of a 1 alone. On a 0 the reset leaves SN at 0.4 V at cold corners,
    # where the sink leaves saturation within 0.1 V and the slope no longer measures a capacitance.
    q = wave(waves, "v(q)")
    resolved = crossing(time, q, supply / 2, +1, one["enable"], one["enable"] + 2 * NS, "Q on the read of a 1")
    after = (time > zero["enable"]) & (time < zero["enable"] + 2 * NS)
    if not np.any(after) or np.max(q[after]) > 0.2 * supply:
        raise MeasureError("Q leaves 0 on the read of a 0")
    return {
        "c_sn": one["net"] / one["slope"],
        "t_latch": resolved - one["enable"],
        "i_sink": (one["sink"] + zero["sink"]) / 2,
    }


def wordline_figures(time, waves, supply):
    half = supply / 2
    enable = wave(waves, "v(wlen)")
    gate = wave(waves, "v(xarr.wl1_15)")
    idle = wave(waves, "v(idle)")
    up = crossing(time, enable, half, +1, 0, time[-1], "WLEN")
    down = crossing(time, enable, half, -1, up, time[-1], "WLEN")
    return {
        "t_wordline_rise": crossing(time, gate, half, +1, up, down, "the wordline") - up,
        "t_wordline_fall": crossing(time, gate, half, -1, down, time[-1], "the wordline") - down,
        "t_idle_fall": crossing(time, idle, half, -1, up, down, "IDLE") - up,
        "t_idle_rise": crossing(time, idle, half, +1, down, time[-1], "IDLE") - down,
    }


def path_events(time, waves, supply, wordline_name):
    half = supply / 2
    wlen = crossing(time, wave(waves, "v(wlen)"), half, +1, 0, time[-1], "WLEN")
    wordline = crossing(time, wave(waves, wordline_name), half, +1, wlen, time[-1], "the wordline")
    lrst = crossing(time, wave(waves, "v(lrst)"), half, -1, wordline, time[-1], "LRST")
    sae = crossing(time, wave(waves, "v(sae)"), half, +1, lrst, time[-1], "SAE")
    return {"wlen": wlen, "wordline": wordline, "lrst": lrst, "sae": sae}


def error_pct(model, transistors):
    if math.isnan(model) or math.isnan(transistors):
        return math.nan
    return abs(model - transistors) / transistors * 100


# parameter file

def write_params(path, params, note):
    lines = [f"# {note}"]
    for name, _, _ in PARAMETERS:
        number = params.get(name)
        if number is None or not math.isfinite(number):
            raise ModelError(f"parameter {name} is {number!r}")
        lines.append(f"{name} {number:.6e}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    params = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            params[name] = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: not a name and a number: {line!r}") from None
        if not math.isfinite(params[name]):
            raise ModelError(f"{path}:{number}: {name} is not finite")
    missing = [name for name, _, _ in PARAMETERS if name not in params]
    if missing:
        raise ModelError(f"{path}: no {', '.join(missing)}")
    return params


# simulation

class Corner:
    def __init__(self, environ=os.environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"])
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.supply = float(environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise ModelError(f"{missing.args[0]} is not set; run under signoff") from None
        self.name = environ.get("SIGNOFF_CORNER", "?")
        self.note = f"corner {self.name}, {self.supply:g} V, {environ.get('SIGNOFF_TEMP', '?')} C"
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path} is missing")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.pdk = environ.get("PDK_ROOT") or kit_root(self.header.read_text())

    def deck(self, bench):
        lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
        text = "\n".join([lines[0], f".include {self.header}", f".include {self.netlist}"] + lines[1:]) + "\n"
        return text.replace("$PDK_ROOT", self.pdk).replace("$ROOT", str(ROOT))

    def simulate(self, bench, waves_name):
        deck = self.folder / f"{bench}.sp"
        deck.write_text(self.deck(bench))
        waves_path = self.folder / waves_name
        waves_path.unlink(missing_ok=True)
        run = ngspice.run(deck)
        (self.folder / f"{bench}.log").write_text(run.stdout + run.stderr)
        failed = [line for line in (run.stdout + run.stderr).splitlines()
                  if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
        if run.returncode != 0 or failed:
            raise ModelError(f"ngspice {bench}: exit {run.returncode}, {failed[:3]}; see {bench}.log")
        return load_waves(waves_path)


def kit_root(header):
    for line in header.splitlines():
        if line.lower().startswith(".include") and "/sky130A/" in line:
            return line.split()[1].split("/sky130A/")[0]
    raise ModelError("PDK_ROOT is not set and the header names no kit path")


def block_runs(corner):
    params = {}
    time, waves = corner.simulate("model_cell", "cell_waves.txt")
    params.update(cell_figures(time, waves))
    time, waves = corner.simulate("model_conveyor", "conveyor_waves.txt")
    tau, info = conveyor_figures(time, waves, corner.supply, params["i_on"])
    params.update(tau)
    time, waves = corner.simulate("model_latch", "latch_waves.txt")
    params.update(latch_figures(time, waves, corner.supply))
    time, waves = corner.simulate("model_wordline", "wordline_waves.txt")
    params.update(wordline_figures(time, waves, corner.supply))
    return params, info


def run_model(folder, params_path, events):
    image = folder / "settling_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), *SOURCES], cwd=ROOT,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog: {build.stdout}{build.stderr}")
    waves_path = folder / "model_waves.txt"
    waves_path.unlink(missing_ok=True)
    plusargs = [f"+model_params={params_path}", f"+model_waves={waves_path}"]
    plusargs += [f"+{name}_ns={events[key] / NS:.4f}" for name, key in
                 (("wlen_rise", "wlen"), ("lrst_fall", "lrst"), ("sae_rise", "sae"))]
    plusargs.append(f"+stop_ns={(events['sae'] + 1 * NS) / NS:.4f}")
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr:
        raise ModelError(f"vvp: exit {run.returncode}: {(run.stdout + run.stderr).strip()[-400:]}")
    return load_waves(waves_path)


def settling_bench(corner):
    params, info = block_runs(corner)
    params_path = corner.folder / "model_params.txt"
    write_params(params_path, params, corner.note)
    i_on = params["i_on"]

    time, waves = corner.simulate("model_path", "path_waves.txt")
    events = path_events(time, waves, corner.supply, "v(xarr.wl1_15)")
    current = wave(waves, "i(vz)")
    stop = events["lrst"] - 0.1 * NS
    transistors = settling(time, current, events["wordline"], stop, i_on)
    step = value_at(time, current, events["wordline"]) - average(time, current, stop - FINAL_WINDOW, stop)
    if np.max(wave(waves, "v(q3)")[time > events["sae"]]) > 0.2 * corner.supply:
        raise MeasureError("the path reads its 0 as a 1")

    time, waves = run_model(corner.folder, params_path, events)
    rise = crossing(time, wave(waves, "v(wordline)"), 0.5, +1, 0, time[-1], "the model's wordline")
    release = crossing(time, wave(waves, "v(lrst)"), 0.5, -1, rise, time[-1], "the model's LRST")
    model = settling(time, wave(waves, "i_z"), rise, release - 0.1 * NS, i_on)
    if math.isnan(model):
        raise MeasureError("the model's step is under half of I_on while the transistors' is not")

    figures = {
        "settling_error_pct": error_pct(model, transistors),
        "transistor_settling_ns": transistors / NS,
        "model_settling_ns": model / NS,
        "transistor_step_ua": step * 1e6,
    }
    figures.update({printed: params[name] * scale for name, printed, scale in PARAMETERS})
    figures.update(info)
    return figures


def show(figures):
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("params", help="block runs at the corner of the environment into FILE")
    make.add_argument("file")
    commands.add_parser("settling", help="the model bench: block runs, the path run and the model")
    args = parser.parse_args(argv)
    try:
        corner = Corner()
        if args.command == "params":
            params, info = block_runs(corner)
            write_params(args.file, params, corner.note)
            show({printed: params[name] * scale for name, printed, scale in PARAMETERS} | info)
        else:
            show(settling_bench(corner))
    except (OSError, ModelError, MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
