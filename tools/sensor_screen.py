# Run as: .venv/bin/python tools/sensor_screen.py --evaluate FILE.toml [--workers N]
# or: .venv/bin/python tools/sensor_screen.py --search SEED ROUNDS --start FILE.toml [--workers N]
# Screens sizings of the whole sensor with the plan's stimulus. Each candidate is netlisted with one
# C1 unit, and the rest of C1 and the read-out load are ideal capacitors, so that one run per
# condition gives Vdiff for every C1 count and both loads. Results go to build/sensor_screen/.
import argparse
import json
import math
import random
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import emulation, measure, sizing, spice  # noqa: E402
from tabcell.benches import sensor  # noqa: E402
from tabcell.blocks import nbti_sensor  # noqa: E402

RUNS = ROOT / "build" / "sensor_screen"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

# the five corners and the crossings ss at 125 C and ff at -40 C
# sf, fs and tt have not set the least gain of any candidate, so the screen leaves them to the benches
GAIN_CONDITIONS = ("ss_cold", "ff_hot", "ss_hot", "ff_cold")
TEMPERATURE_CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
TEMPERATURES = (-40, 0, 27, 85, 125)
SHIFT_MV = 40
LOADS_FF = (0.0, 50.0)
# total capacitance on each output in C1 units; counts and loads in between are interpolated
UNIT_STEPS = (4, 5, 6, 8, 10, 13)
COUNTS = range(4, 10)
# the screen's step; the step study of doc/nbti_sensor.rst moved the gain by 0.2 % at 20 ps
STEP = "20p"
TEMPERATURE_COUNT = 7
GAIN_TARGET = 0.55
TEMPERATURE_TARGET = 12.0
SUPPLY_TARGET = 24.5

# knobs of the search: (fingers choices, width range, length range) in um; a device that the
# generator's MIRRORS ties to another follows its finger
RANGES = {
    "mpi": ((1,), (0.30, 0.30), (1.00, 3.00)),
    "mn1": ((2,), (0.30, 2.00), (0.13, 0.40)),
    "mp1": ((1,), (0.30, 0.60), (0.13, 2.00)),
    "mn2": ((1, 2), (0.30, 1.00), (0.13, 1.00)),
    "mp2": ((1, 2), (0.30, 0.60), (0.13, 0.60)),
    "mcascref": ((1,), (0.30, 0.80), (0.30, 2.00)),
    "mkick": ((2,), (0.50, 4.00), (0.30, 1.00)),
}
RATIOS = {"mp3": (2, 12), "mdiode": (8, 40), "mcasc": (4, 32)}
RESISTOR_RANGES = {"r1": (40.0, 400.0), "rbias": (60.0, 600.0)}
FOLLOWERS = {second: first for first, second in nbti_sensor.MIRRORS}


def read(path):
    import tomllib

    return tomllib.loads(Path(path).read_text())


def write(data, path):
    """A parameter file with the committed file's layout and one C1 unit."""
    lines = [f'kit = "{data["kit"]}"', "", "[devices]"]
    for table in ("devices", "logic"):
        if table == "logic":
            lines += ["", "[logic]"]
        for name, values in data[table].items():
            lines.append(f"{name} = {{width = {values['width']:.2f}, length = {values['length']:.2f}, "
                         f"fingers = {values['fingers']}}}")
    for name in nbti_sensor.RESISTORS:
        lines += ["", f"[{name}]", f"width = {data[name]['width']}", f"length = {data[name]['length']:.1f}"]
    lines += ["", "[integrator]", f"c1_unit = {data['integrator']['c1_unit']}", "c1_units = 1", ""]
    Path(path).write_text("\n".join(lines))


def netlist(folder, data):
    folder.mkdir(parents=True, exist_ok=True)
    write(data, folder / "parameters.toml")
    result = subprocess.run([str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", str(folder / "sensor.spice"),
                             "--parameters", str(folder / "parameters.toml")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(result.stderr.strip().splitlines()[-1])
    text = emulation.shift_gate((folder / "sensor.spice").read_text(), 0)
    (folder / "shifted.spice").write_text(text)
    return folder / "shifted.spice", emulation.sources(text)


def instances(sources, extra_ff, supply="vdd"):
    """Two sensors, at 0 mV and at the shift, each output loaded with `extra_ff` besides its one C1 unit."""
    label = f"{extra_ff:g}".replace(".", "p")
    lines, control = [], []
    for shift in (0, SHIFT_MV):
        name = f"xs{shift}_c{label}"
        lines += [f"{name} {supply} 0 meas test stress str_{shift}_{label} ref_{shift}_{label} nbti_sensor",
                  f"Cs{shift}_{label} str_{shift}_{label} 0 {extra_ff}f", f"Cr{shift}_{label} ref_{shift}_{label} 0 {extra_ff}f"]
        if shift:
            control += [f"alter v.{name}.{source} dc = {shift / 1000:.6g}" for source in sources]
    return lines, control


def reads(extra_ff, tag=""):
    label = f"{extra_ff:g}".replace(".", "p")
    return [f"meas tran {output}{tag}_{shift}_{label} find v({output}_{shift}_{label}) at={sensor.READ_NS}n"
            for shift in (0, SHIFT_MV) for output in ("str", "ref")]


def vdiff(figures, extra_ff, tag=""):
    label = f"{extra_ff:g}".replace(".", "p")
    values = [(figures[f"ref{tag}_{shift}_{label}"] - figures[f"str{tag}_{shift}_{label}"]) * 1e3 for shift in (0, SHIFT_MV)]
    return values[1] - values[0], figures[f"ref{tag}_0_{label}"]


def gain_job(job):
    """Vdiff change at the shift for every total output capacitance, at one condition, and the supply."""
    folder, path, sources, condition, unit_ff = job
    lines, control, measures = [], [], []
    for steps in UNIT_STEPS:
        extra = round((steps - 1) * unit_ff, 3)
        more, alters = instances(sources, extra)
        lines += more
        control += alters
        measures += reads(extra)
    # a sensor of its own supply, with six units and the read-out load, for the supply current
    supply_extra = round(5 * unit_ff + 50, 3)
    lines += [f"Vsupply vsupply 0 {{vdd}}", f"xsupply vsupply 0 meas test stress s_str s_ref nbti_sensor",
              f"Csupply_s s_str 0 {supply_extra}f", f"Csupply_r s_ref 0 {supply_extra}f"]
    body = "\n".join(["Vdd vdd 0 {vdd}", sizing.sources(), *lines, f".include {path}", ".control", *control,
                      f"tran {STEP} {sensor.STOP_NS}n", *measures,
                      f"meas tran supply avg i(Vsupply) from={sizing.MEAS_RISE_NS}n to={sizing.pulses_end_ns():.4f}n",
                      ".endc"])
    corner = sizing._corner(condition)
    try:
        figures = spice.run(body, folder / f"gain_{condition}", **corner)
    except spice.SimulationError as error:
        return {"error": str(error)[:300]}
    result = {"supply_ua": -figures["supply"] * 1e6 * 1, "steps": {}}
    for steps in UNIT_STEPS:
        extra = round((steps - 1) * unit_ff, 3)
        change, out = vdiff(figures, extra)
        result["steps"][steps] = {"change_mv": change, "out": out}
    return result


def temperature_job(job):
    """Vdiff change at the shift at one corner and temperature, with 50 fF and TEMPERATURE_COUNT units."""
    folder, path, sources, corner_name, temperature, unit_ff = job
    extra = round((TEMPERATURE_COUNT - 1) * unit_ff + 50, 3)
    lines, control = instances(sources, extra)
    body = "\n".join(["Vdd vdd 0 {vdd}", sizing.sources(), *lines, f".include {path}", ".control", *control,
                      f"tran {STEP} {sensor.STOP_NS}n", *reads(extra), ".endc"])
    try:
        figures = spice.run(body, folder / f"temperature_{corner_name}_{temperature}",
                            **sizing._corner(corner_name, temperature))
    except spice.SimulationError as error:
        return {"error": str(error)[:300]}
    return {"gain": vdiff(figures, extra)[0] / SHIFT_MV}


def unit_job(job):
    folder, condition = job
    figures = spice.run(sizing.unit_body(3.0), folder / f"unit_{condition}", **sizing._corner(condition))
    return figures["unit_ff"]


def gain_at(steps_table, unit_ff, count, load_ff):
    """Two-point gain at `count` C1 units and `load_ff`, interpolated over the total capacitance."""
    steps = count + load_ff / unit_ff
    points = sorted(steps_table.items())
    for (s0, r0), (s1, r1) in zip(points, points[1:]):
        if s0 <= steps <= s1:
            change = r0["change_mv"] + (r1["change_mv"] - r0["change_mv"]) * (steps - s0) / (s1 - s0)
            return change / SHIFT_MV
    raise ValueError(f"{steps:.2f} units lie outside the screen's steps")


def evaluate(data, folder, workers):
    path, sources = netlist(folder, data)
    conditions = sorted(set(GAIN_CONDITIONS) | set(TEMPERATURE_CORNERS))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        units = dict(zip(conditions, pool.map(unit_job, [(folder, condition) for condition in conditions])))
        gain_jobs = [(folder, path, sources, condition, units[condition]) for condition in GAIN_CONDITIONS]
        keys = [(corner, temperature) for corner in TEMPERATURE_CORNERS for temperature in TEMPERATURES]
        temperature_jobs = [(folder, path, sources, corner, temperature, units[corner]) for corner, temperature in keys]
        gain_results = pool.map(gain_job, gain_jobs)
        temperature_results = pool.map(temperature_job, temperature_jobs)
        gains, temperatures = list(gain_results), list(temperature_results)
    errors = [result["error"] for result in gains + temperatures if "error" in result]
    if errors:
        return {"error": errors[0]}
    gains = dict(zip(GAIN_CONDITIONS, gains))
    by_temperature = dict(zip(keys, temperatures))
    changes = {corner: measure.change_pct({temperature: by_temperature[(corner, temperature)]["gain"]
                                           for temperature in TEMPERATURES}, 27) for corner in TEMPERATURE_CORNERS}
    candidates = {}
    for count in COUNTS:
        table = {(condition, load): gain_at(gains[condition]["steps"], units[condition], count, load)
                 for condition in GAIN_CONDITIONS for load in LOADS_FF}
        key = min(table, key=table.get)
        by_corner = changes
        candidates[count] = {
            "count": count,
            "worst_gain": table[key],
            "worst_at": f"{key[0]} {key[1]:g} fF",
            "temperature_pct": max(by_corner.values()),
            "temperature_by_corner": {corner: round(value, 2) for corner, value in by_corner.items()},
            "supply_ua": max(result["supply_ua"] for result in gains.values()),
        }
    best = max(candidates.values(), key=score)
    best["worst_by_count"] = {count: round(value["worst_gain"], 4) for count, value in candidates.items()}
    best["out_zero_v"] = {condition: round(gains[condition]["steps"][6]["out"], 3) for condition in GAIN_CONDITIONS}
    return best


def score(result):
    if "error" in result:
        return -10.0
    penalty = max(0.0, result["temperature_pct"] - TEMPERATURE_TARGET) / TEMPERATURE_TARGET
    penalty += 2 * max(0.0, result["supply_ua"] - SUPPLY_TARGET) / SUPPLY_TARGET
    return result["worst_gain"] - penalty


def grid(value):
    return round(round(value / 0.01) * 0.01, 2)


def mutate(data, rng, scale=0.2):
    """A copy of `data` with one knob moved: a resistor, a ratio of a mirrored device, or one device's
    width, length or finger count."""
    child = json.loads(json.dumps(data))
    devices = child["devices"]
    knobs = ([("resistor", name) for name in RESISTOR_RANGES] + [("ratio", name) for name in RATIOS]
             + [(field, name) for name in RANGES for field in ("width", "length", "fingers")])
    kind, name = rng.choice(knobs)
    if kind == "resistor":
        low, high = RESISTOR_RANGES[name]
        child[name]["length"] = round(min(max(child[name]["length"] * math.exp(rng.gauss(0, scale)), low), high), 1)
    elif kind == "ratio":
        low, high = RATIOS[name]
        source = FOLLOWERS[name]
        ratio = devices[name]["fingers"] // devices[source]["fingers"] + rng.choice((-1, 1)) * max(1, round(abs(rng.gauss(0, 2))))
        devices[name]["fingers"] = min(max(ratio, low), high) * devices[source]["fingers"]
    else:
        counts, (w0, w1), (l0, l1) = RANGES[name]
        values = devices[name]
        if kind == "fingers":
            values["fingers"] = rng.choice(counts)
        elif kind == "width":
            values["width"] = grid(min(max(values["width"] * math.exp(rng.gauss(0, scale)), w0), w1))
        else:
            values["length"] = grid(min(max(values["length"] * math.exp(rng.gauss(0, scale)), l0), l1))

    # a mirrored device keeps its ratio to the finger that it repeats
    for follower, source in FOLLOWERS.items():
        ratio = max(1, round(data["devices"][follower]["fingers"] / data["devices"][source]["fingers"]))
        if kind == "ratio" and name == follower:
            ratio = devices[follower]["fingers"] // devices[source]["fingers"]
        fingers = ratio * devices[source]["fingers"]
        if fingers != 1 and fingers % 2:
            fingers += devices[source]["fingers"]
        devices[follower].update(width=devices[source]["width"], length=devices[source]["length"], fingers=fingers)
    return child


def report(label, result):
    if "error" in result:
        return f"{label}: error {result['error']}"
    return (f"{label}: score {score(result):.3f}, worst gain {result['worst_gain']:.3f} at {result['worst_at']} "
            f"with {result['count']} units, temperature {result['temperature_pct']:.1f} % "
            f"{result['temperature_by_corner']}, supply {result['supply_ua']:.2f} uA")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/sensor_screen.py")
    parser.add_argument("--evaluate", type=Path)
    parser.add_argument("--search", nargs=2, type=int, metavar=("SEED", "ROUNDS"))
    parser.add_argument("--start", type=Path)
    parser.add_argument("--workers", type=int, default=8)
    arguments = parser.parse_args(argv)
    if arguments.evaluate:
        name = re.sub(r"\W", "_", arguments.evaluate.stem)
        result = evaluate(read(arguments.evaluate), RUNS / name, arguments.workers)
        print(report(str(arguments.evaluate), result))
        print(json.dumps(result, indent=1))
        return 0
    seed, rounds = arguments.search
    rng = random.Random(seed)
    best = read(arguments.start)
    best_result = evaluate(best, RUNS / f"search_{seed}" / "start", arguments.workers)
    print(report("start", best_result), flush=True)
    log = RUNS / f"search_{seed}.json"
    history = [{"round": 0, "parameters": best, "result": best_result}]
    for round_number in range(1, rounds + 1):
        child = mutate(best, rng)
        try:
            result = evaluate(child, RUNS / f"search_{seed}" / f"round_{round_number}", arguments.workers)
        except ValueError as error:
            result = {"error": str(error)}
        print(report(f"round {round_number}", result), flush=True)
        history.append({"round": round_number, "parameters": child, "result": result})
        if score(result) > score(best_result):
            best, best_result = child, result
        log.write_text(json.dumps(history, indent=1))
    print(report("best", best_result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
