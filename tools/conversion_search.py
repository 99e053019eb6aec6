# Run as: .venv/bin/python tools/conversion_search.py SEED INITIAL ROUNDS WORKERS [--start FILE.toml | FILE.json] [--supply-target UA]
# or: .venv/bin/python tools/conversion_search.py --evaluate FILE.toml|FILE.json WORKERS
# Each candidate is a parameter file of the half, netlisted by the generator and simulated with the
# benches of tabcell.sizing. The best ten are kept in build/conversion_search/search_SEED.json.
import argparse
import json
import math
import random
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import sizing, spice  # noqa: E402
from tabcell.blocks import nbti_sensor  # noqa: E402
from tabcell.kits import sg13g2  # noqa: E402

RUNS = ROOT / "build" / "conversion_search"
HDL21_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"

# sf and fs and the inner temperatures have not set the worst figure of any candidate so far,
# so the search leaves them out and the sizing runs them
GAIN_CONDITIONS = ("tt", "ss_cold", "ff_hot", "ss_hot", "ff_cold")
TEMPERATURES = {"tt_-40C": -40, "tt_125C": 125}
HELD = 0.2
# held outputs of the charge curves at the two conditions of most charge, from which the
# sizing rule of tabcell.sizing gives C1
CURVE_VOLTS = (0.0, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1)
SIZED_AT = ("ff_cold", "ff_hot")
UNIT_FF = 14.0
TARGETS = {"temperature_pct": 13.0, "supply_ua": 23.0, "spread": 0.04}

# (finger counts, finger width range, length range) in um of the devices that the search moves;
# a device that the generator's MIRRORS tie to another follows that one's finger instead
RANGES = {
    "mpi": ((1, 2), (0.30, 0.60), (0.50, 5.00)),
    "mni": ((1, 2), (0.30, 1.00), (0.13, 0.13)),
    "mpm": ((1,), (0.30, 0.50), (0.13, 0.13)),
    "mnm": ((1, 2), (0.30, 1.00), (0.13, 0.13)),
    "mp1": ((1, 2), (0.30, 1.50), (0.13, 2.00)),
    "mn1": ((1, 2, 4), (0.30, 3.00), (0.13, 0.60)),
    "mn2": ((2,), (0.30, 1.50), (0.13, 2.00)),
    "mp2": ((1, 2), (0.30, 1.50), (0.13, 1.50)),
    "mp3": ((1, 2, 4), (0.30, 1.50), (0.13, 0.50)),
    "mhold": ((1, 2), (0.30, 2.00), (0.13, 0.13)),
    "mcasc": ((1, 2), (0.30, 2.00), (0.13, 0.13)),
    "mcascref": ((1,), (0.30, 1.00), (0.13, 1.00)),
    "mbias": ((1, 2), (0.30, 1.00), (0.50, 10.00)),
    "mkick": ((1, 2, 4), (0.30, 4.00), (0.50, 2.00)),
}
RATIO_CHOICES = tuple(range(1, 33))
RESISTOR_RANGES = {"r1": (20.0, 300.0), "rbias": (50.0, 1000.0)}
FOLLOWERS = {second: first for first, second in nbti_sensor.MIRRORS}

# the devices whose threshold mismatch the spread estimate sums, with the subcircuit of each
MISMATCH = {**{name: "nbti_half_core" for name in ("mpi", "mni", "mpm", "mnm", "mp1", "mn1", "mn2", "mp2", "mp3",
                                                  "mhold", "mtie", "mcasc")},
            **{name: "nbti_bias" for name in ("mdiode", "msink", "mcascref")}}


def grid(value):
    return round(round(value / 0.01) * 0.01, 2)


def logarithmic(rng, low, high):
    return math.exp(rng.uniform(math.log(low), math.log(high)))


def read_start(path):
    """A candidate from a parameter file of the half."""
    data = tomllib.loads(Path(path).read_text())
    candidate = {name: [values["fingers"], values["width"], values["length"]] for name, values in data["devices"].items()}
    candidate["logic"] = {name: [values["fingers"], values["width"], values["length"]] for name, values in data["logic"].items()}
    for name in RESISTOR_RANGES:
        if name in data:
            candidate[name] = data[name]["length"]
    return candidate


def moved(candidate):
    """The devices of this topology that the search sizes freely."""
    return [name for name in RANGES if name in candidate and name not in FOLLOWERS]


def valid_ratio(candidate, name, ratio):
    fingers = candidate[FOLLOWERS[name]][0] * ratio
    return fingers == 1 or fingers % 2 == 0


def follow_ratios(candidate, ratios):
    for name, source in FOLLOWERS.items():
        if name in candidate:
            fingers, width, length = candidate[source]
            ratio = ratios[name] if valid_ratio(candidate, name, ratios[name]) else 2 * ratios[name]
            candidate[name] = [fingers * ratio, width, length]
    return candidate


def ratios_of(candidate):
    return {name: max(1, candidate[name][0] // candidate[source][0]) for name, source in FOLLOWERS.items() if name in candidate}


def draw(rng, start):
    candidate = json.loads(json.dumps(start))
    for name in moved(candidate):
        counts, (w0, w1), (l0, l1) = RANGES[name]
        candidate[name] = [rng.choice(counts), grid(logarithmic(rng, w0, w1)), grid(logarithmic(rng, l0, l1))]
    for name, (low, high) in RESISTOR_RANGES.items():
        if name in candidate:
            candidate[name] = round(logarithmic(rng, low, high), 1)
    return follow_ratios(candidate, {name: rng.choice(RATIO_CHOICES) for name in FOLLOWERS if name in candidate})


def mutate(parent, rng, scale):
    child = json.loads(json.dumps(parent))
    ratios = ratios_of(parent)
    for name in moved(child):
        counts, (w0, w1), (l0, l1) = RANGES[name]
        if rng.random() < 0.3:
            fingers, width, length = child[name]
            if rng.random() < 0.15:
                fingers = rng.choice(counts)
            width = grid(min(max(width * math.exp(rng.gauss(0, scale)), w0), w1))
            length = grid(min(max(length * math.exp(rng.gauss(0, scale)), l0), l1))
            child[name] = [fingers, width, length]
    for name, (low, high) in RESISTOR_RANGES.items():
        if name in child and rng.random() < 0.3:
            child[name] = round(min(max(child[name] * math.exp(rng.gauss(0, scale)), low), high), 1)
    for name in ratios:
        if rng.random() < 0.15:
            ratios[name] = max(1, round(ratios[name] * math.exp(rng.gauss(0, 2 * scale))))
    return follow_ratios(child, ratios)


def parameter_text(candidate):
    def entry(values):
        fingers, width, length = values
        return f"{{width = {width:.2f}, length = {length:.2f}, fingers = {fingers}}}"

    devices = [f"{name} = {entry(candidate[name])}" for name in candidate if name != "logic" and name not in RESISTOR_RANGES]
    logic = [f"{name} = {entry(values)}" for name, values in candidate["logic"].items()]
    resistors = [line for name in RESISTOR_RANGES if name in candidate
                 for line in (f"[{name}]", "width = 0.5", f"length = {candidate[name]:.1f}", "")]
    return "\n".join(['kit = "ihp-sg13g2"', "", "[devices]", *devices, "", "[logic]", *logic, "", *resistors,
                      "[integrator]", "c1_unit = 3.0", "c1_units = 1", ""])


def netlist(job):
    """The half's netlist of one candidate, from the generator."""
    folder, candidate = job
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "parameters.toml").write_text(parameter_text(candidate))
    result = subprocess.run([str(HDL21_PYTHON), "-m", "tabcell.blocks.nbti_sensor", str(folder / "half.spice"),
                             "--cell", "nbti_half", "--parameters", str(folder / "parameters.toml")], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        return None
    return sizing.half_parts((folder / "half.spice").read_text())


def simulate(job):
    try:
        return sizing._run(job)
    except spice.SimulationError as error:
        return {"error": str(error)[:200]}


def condition(name):
    if name in TEMPERATURES:
        return sizing._corner("tt", TEMPERATURES[name])
    return sizing._corner(name)


def offset_gate(netlist, instance, millivolts, subcircuit="nbti_half_core"):
    """Copy of the half's netlist with a threshold offset in series with the gate of one instance of a subcircuit.

    Both the Hdl21 layout, with the terminals on a continuation line, and one instance a line are read.
    """
    statements = []
    for line in netlist.splitlines():
        if line.startswith("+") and statements:
            statements[-1].append(line)
        else:
            statements.append([line])
    inside = False
    for index, statement in enumerate(statements):
        words = " ".join(part.lstrip("+") for part in statement).split()
        if words and words[0].upper() == ".SUBCKT":
            inside = len(words) > 1 and words[1] == subcircuit
        elif words and words[0].upper() == ".ENDS":
            inside = False
        elif inside and words and words[0] == instance:
            if len(words) < 6 or any("=" in word for word in words[1:6]):
                raise ValueError(f"unexpected terminals of {instance}: {' '.join(words)!r}")
            name = instance[1:]
            gate = words[2]
            words[2] = f"{name}_shifted_gate"
            statements[index] = [f"vshift_{name} {name}_shifted_gate {gate} dc {millivolts}m", " ".join(words)]
            return "\n".join(line for statement in statements for line in statement) + "\n"
    raise ValueError(f"the netlist has no {instance} in {subcircuit}")


def held_body(volts):
    # a 10 ps step is close enough to rank candidates and halves the time of a run
    return sizing.held_body(volts, step="10p") + sizing.supply_lines() + "\n"


def sigma_vt(candidate, instance):
    fingers, width, length = candidate[instance]
    kind = nbti_sensor.TRANSISTORS[instance][0]
    return sg13g2.mismatch_sigma_vt(kind, fingers * width, length)


def evaluate(pool, candidates, tag, mismatch_floor):
    folders = [RUNS / tag / str(index) for index in range(len(candidates))]
    netlists = list(pool.map(netlist, zip(folders, candidates)))
    conditions = list(GAIN_CONDITIONS) + list(TEMPERATURES)
    jobs, keys = [], []
    for index, text in enumerate(netlists):
        if text is None:
            continue
        for name in conditions:
            for shift in (0, 40):
                jobs.append((folders[index] / f"{name}_{shift}", sizing.shifted(text, shift), held_body(HELD), condition(name)))
                keys.append((index, name, shift, HELD))
        for name in SIZED_AT:
            for volts in CURVE_VOLTS:
                jobs.append((folders[index] / f"{name}_{volts}V", text, held_body(volts), condition(name)))
                keys.append((index, name, 0, volts))
    results = dict(zip(keys, pool.map(simulate, jobs)))
    rows = [score({key[1:]: value for key, value in results.items() if key[0] == index}) if text else {"score": -99}
            for index, text in enumerate(netlists)]

    # threshold mismatch of each device alone, one sigma, in the promising candidates
    jobs, keys = [], []
    for index, (text, row) in enumerate(zip(netlists, rows)):
        if row["score"] < mismatch_floor:
            continue
        for instance, subcircuit in ((name, cell) for name, cell in MISMATCH.items() if name in candidates[index]):
            sigma = sigma_vt(candidates[index], instance) * 1e3
            for shift in (0, 40):
                # mpi carries the shift and its own offset in one source
                if instance == "mpi":
                    edited = sizing.shifted(text, shift + sigma)
                else:
                    edited = sizing.shifted(offset_gate(text, f"x{instance}", sigma, subcircuit), shift)
                jobs.append((folders[index] / f"mismatch_{instance}_{shift}", edited, held_body(HELD), condition("tt")))
                keys.append((index, instance, shift))
    results = dict(zip(keys, pool.map(simulate, jobs)))
    for index, row in enumerate(rows):
        if row["score"] < mismatch_floor:
            row["score"] -= 1.0
            continue
        plain = row["charges"]["tt"]
        change = plain[0] - plain[1]
        parts = {}
        for instance in (name for name in MISMATCH if name in candidates[index]):
            zero, shifted = results[(index, instance, 0)], results[(index, instance, 40)]
            if "error" in zero or "error" in shifted:
                parts[instance] = 1.0
                continue
            parts[instance] = ((zero["charge"] - shifted["charge"]) / sizing.PULSES * 1e15 - change) / change
        row["spread"] = math.sqrt(sum(value * value for value in parts.values()))
        row["spread_parts_pct"] = {name: round(value * 100, 2) for name, value in parts.items()}
        row["score"] -= 5 * max(0.0, row["spread"] - TARGETS["spread"])
    return rows


def score(results):
    """The least predicted gain over the conditions, less penalties for the other rows."""
    charges, supply = {}, {}
    for name in list(GAIN_CONDITIONS) + list(TEMPERATURES):
        zero, shifted = results[(name, 0, HELD)], results[(name, 40, HELD)]
        if "error" in zero or "error" in shifted:
            return {"score": -9.0, "error": zero.get("error") or shifted.get("error")}
        charges[name] = (zero["charge"] / sizing.PULSES * 1e15, shifted["charge"] / sizing.PULSES * 1e15)
        supply[name] = sizing.supply_figures(zero)["sensor"]
    largest = max(charges[name][0] for name in GAIN_CONDITIONS)
    if largest <= 0.2:
        return {"score": -5.0}
    units = 0
    for name in SIZED_AT:
        curve = [(volts, results[(name, 0, volts)].get("charge", 0.0) / sizing.PULSES * 1e12) for volts in CURVE_VOLTS]
        curve = sorted(curve + [(HELD, charges[name][0] * 1e-3)])
        try:
            units = max(units, sizing.smallest_units(curve, UNIT_FF, sizing.saturation_voltage(curve)))
        except sizing.SizingError:
            return {"score": -5.0, "error": f"the charge curve at {name} does not size C1"}
    capacitance = units * UNIT_FF + sizing.LOAD_FF
    gain = {name: sizing.PULSES * (zero - shifted) / capacitance / 40 * 1e3 for name, (zero, shifted) in charges.items()}
    temperatures = [gain[name] for name in ("tt_-40C", "tt", "tt_125C")]
    change = (max(temperatures) - min(temperatures)) / gain["tt"] * 100 if gain["tt"] > 0 else 999.0
    worst = min(gain[name] for name in GAIN_CONDITIONS)
    heaviest = max(supply[name] for name in GAIN_CONDITIONS)
    value = worst - 0.02 * max(0.0, change - TARGETS["temperature_pct"]) - 0.05 * max(0.0, heaviest - TARGETS["supply_ua"])
    return {"score": value, "worst": worst, "gain": {name: round(number, 3) for name, number in gain.items()},
            "temperature_pct": change, "supply_ua": heaviest, "units": units, "charges": charges}


def main(seed, initial, rounds, workers, start):
    rng = random.Random(seed)
    RUNS.mkdir(parents=True, exist_ok=True)
    log = open(RUNS / f"search_{seed}.log", "w")
    if start.suffix == ".json":
        seeds = [candidate for _, candidate, _ in json.loads(start.read_text())]
    else:
        seeds = [read_start(start)]
    with ProcessPoolExecutor(workers) as pool:
        # most of the first population are mutants of the start, a few are drawn afresh
        population = seeds + [mutate(rng.choice(seeds), rng, 0.3) for _ in range(initial - initial // 5)]
        population += [draw(rng, seeds[0]) for _ in range(initial // 5)]
        rows = evaluate(pool, population, f"{seed}_0", 0.35)
        best = sorted(zip([row["score"] for row in rows], population, rows), key=lambda entry: -entry[0])[:10]
        for round_ in range(1, rounds + 1):
            children = [mutate(parent, rng, 0.25 if round_ < rounds / 2 else 0.1) for _, parent, _ in best for _ in range(3)]
            rows = evaluate(pool, children, f"{seed}_{round_}", 0.35)
            best = sorted(best + list(zip([row["score"] for row in rows], children, rows)), key=lambda entry: -entry[0])[:10]
            top, _, row = best[0]
            print(round_, round(top, 3), round(row.get("worst", -9), 3), round(row.get("temperature_pct", 999), 1),
                  round(row.get("supply_ua", 999), 1), row.get("spread") and round(row["spread"] * 100, 2), file=log, flush=True)
            (RUNS / f"search_{seed}.json").write_text(json.dumps(
                [(value, candidate, {key: item for key, item in figures.items() if key != "charges"})
                 for value, candidate, figures in best], indent=1))


def report(path, workers):
    """The screening figures of one parameter file, or of the best candidate of a search's file, without a search."""
    candidate = json.loads(Path(path).read_text())[0][1] if Path(path).suffix == ".json" else read_start(path)
    with ProcessPoolExecutor(workers) as pool:
        row = evaluate(pool, [candidate], f"evaluate_{Path(path).stem}", -99.0)[0]
    for key, value in row.items():
        if key != "charges":
            print(f"{key}: {value}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--evaluate":
        report(sys.argv[2], int(sys.argv[3]))
        sys.exit(0)
    parser = argparse.ArgumentParser(prog="tools/conversion_search.py")
    for name in ("seed", "initial", "rounds", "workers"):
        parser.add_argument(name, type=int)
    parser.add_argument("--start", type=Path, default=ROOT / "tabcell" / "params" / "nbti_sensor.toml")
    parser.add_argument("--supply-target", type=float, default=TARGETS["supply_ua"],
                        help="sensor supply current in uA above which the score is lowered")
    arguments = parser.parse_args()
    TARGETS["supply_ua"] = arguments.supply_target
    main(arguments.seed, arguments.initial, arguments.rounds, arguments.workers, arguments.start)
