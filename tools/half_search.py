# Run as: .venv/bin/python tools/half_search.py SEED INITIAL ROUNDS WORKERS [--temperature] [--start FILE]
import argparse
import json
import math
import random
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import spice  # noqa: E402

RUNS = ROOT / "build" / "half_search"
CORNERS = {"tt": ("tt", "typ", "typ", 27), "ss_cold": ("ss", "bcs", "wcs", -40), "ff_hot": ("ff", "wcs", "bcs", 125)}
TEMPERATURES = {"tt_cold": ("tt", "typ", "typ", -40), "tt_hot": ("tt", "typ", "typ", 125)}
CONDITIONS = dict(CORNERS)
TEMPERATURE_LIMIT = 0.15
SHIFTS = (0.0, 0.04)
VMAX_MV = 500.0
C1_GOAL_FF = 150.0

# search ranges in um, R1 in ohm; the keys with wide ranges are drawn on a log scale
RANGES = dict(pi_w=(0.3, 2.0), pi_l=(0.13, 0.4), k_w=(0.3, 8.0), ni_w=(0.3, 2.0), pm_w=(0.3, 1.0), nm_w=(0.5, 3.0),
              p1_w=(0.3, 4.0), p1_l=(0.13, 0.5), n1_w=(0.3, 4.0), r1=(1000, 20000), n2_w=(0.3, 4.0), n2_l=(0.13, 1.0),
              p2_w=(0.5, 4.0), p3_w=(0.5, 4.0), p23_l=(0.13, 1.0), b_w=(2.0, 40.0), ib_w=(0.3, 2.0), ib_l=(0.5, 10.0))
LOGARITHMIC = {"r1", "b_w", "ib_l", "n2_l", "p23_l"}

STIMULUS = """
Vdd vdd 0 {vdd}
Vmeas meas 0 pwl(0 0 10n 0 10.02n {vdd})
Vmeasb measb 0 pwl(0 {vdd} 10n {vdd} 10.02n 0)
Vtest in 0 pulse({vdd} 0 12.5n 20p 20p 2.48n 5n 7)
xh vdd 0 in meas measb in out ret half
xb vdd 0 meas measb ret bias
Vheld out 0 dc 0.2
.tran 5p 48n
.meas tran charge integ i(Vheld) from=12n to=47.5n
.meas tran vret find v(ret) at=12.4n
.meas tran vret_end find v(ret) at=47n
.meas tran idd avg i(Vdd) from=10n to=45n
"""


def um(value):
    return f"{value:.3f}u"


def netlist(p, shift):
    r1_length = max(0.5, round(p["r1"] / 260 * 0.5 * 0.9 / 0.005) * 0.005)
    return f"""
.subckt half vdd vss in meas measb test out ret
xmpi x ing vdd vdd sg13_lv_pmos w={um(p['pi_w'])} l={um(p['pi_l'])} ng=1
vshift ing in {shift}
xmpm x meas vdd vdd sg13_lv_pmos w={um(p['pm_w'])} l=0.13u ng=1
xmni x in mid vss sg13_lv_nmos w={um(p['ni_w'])} l=0.13u ng=1
xmnm mid meas vss vss sg13_lv_nmos w={um(p['nm_w'])} l=0.13u ng=1
xmp1 y x vdd vdd sg13_lv_pmos w={um(p['p1_w'])} l={um(p['p1_l'])} ng=1
xmn1 y x n1 vss sg13_lv_nmos w={um(p['n1_w'])} l=0.13u ng=1
xr1 n1 ret vss rppd w=0.5u l={um(r1_length)}
xmn2 d2 n1 vss vss sg13_lv_nmos w={um(p['n2_w'])} l={um(p['n2_l'])} ng=1
xmp2 d2 d2 vdd vdd sg13_lv_pmos w={um(p['p2_w'])} l={um(p['p23_l'])} ng=1
xmp3 d3 d2 vdd vdd sg13_lv_pmos w={um(p['p3_w'])} l={um(p['p23_l'])} ng=1
xmhold out test d3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmdis out measb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends
.subckt bias vdd vss meas measb ret
xmib ret measb vdd vdd sg13_lv_pmos w={um(p['ib_w'])} l={um(p['ib_l'])} ng=1
xmdiode ret ret vss vss sg13_lv_nmos w={um(p['b_w'])} l={um(p['n2_l'])} ng=1
xmoff ret measb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmkick ret meas ret vss sg13_lv_nmos w={um(p['k_w'])} l=1u ng=1
.ends
"""


def simulate(job):
    p, shift, corner, folder = job
    process, res, cap, temp = CONDITIONS[corner]
    try:
        return spice.run(netlist(p, shift) + STIMULUS, folder, process=process, res=res, cap=cap, temp=temp)
    except spice.SimulationError as error:
        return {"error": str(error)[:200]}


def evaluate(pool, candidates, tag):
    jobs = [(p, shift, corner, RUNS / tag / f"{index}_{corner}_{round(shift * 1000)}")
            for index, p in enumerate(candidates) for corner in CONDITIONS for shift in SHIFTS]
    results = iter(pool.map(simulate, jobs))
    rows = []
    for _ in candidates:
        row = {}
        for corner in CONDITIONS:
            plain, shifted = next(results), next(results)
            if "error" in plain or "error" in shifted:
                row[corner] = None
                continue
            charge = plain["charge"] * 1e15 / 7
            change = (charge - shifted["charge"] * 1e15 / 7) / charge if charge > 0 else 0.0
            row[corner] = dict(charge_fc=charge, change=change, ret_mv=plain["vret"] * 1e3,
                               ret_end_mv=plain["vret_end"] * 1e3, idd_ua=-plain["idd"] * 1e6)
        rows.append(row)
    return rows


def score(row):
    """The least gain over the conditions as the integrator sizing will leave it.

    The sizing fixes C1 so that seven packets at ff_hot reach 0.5 V, so a condition's gain
    after sizing is 0.5 V / 40 mV times its relative change of charge for 40 mV of shift,
    times its charge over the charge at ff_hot. With the temperatures in the search, what
    the gain at tt changes beyond 15 % over -40 and 125 C is taken off.
    """
    if any(row[corner] is None for corner in CONDITIONS) or row["ff_hot"]["charge_fc"] <= 0:
        return -9.0
    hot = row["ff_hot"]["charge_fc"]
    gains = {corner: VMAX_MV / 40.0 * row[corner]["change"] * row[corner]["charge_fc"] / hot for corner in CONDITIONS}
    gain = min(gains.values())
    penalty = 0.0
    if "tt_cold" in gains and gains["tt"] > 0:
        spread = (max(gains["tt_cold"], gains["tt"], gains["tt_hot"]) - min(gains["tt_cold"], gains["tt"], gains["tt_hot"])) / gains["tt"]
        penalty += max(0.0, spread - TEMPERATURE_LIMIT) * gains["tt"]
    for values in row.values():
        unsettled = abs(values["ret_mv"] - values["ret_end_mv"])
        if unsettled > 20:
            penalty += unsettled / 200
        if values["idd_ua"] > 22:
            penalty += (values["idd_ua"] - 22) / 10
    c1 = 7 * hot / (VMAX_MV / 1e3)
    if c1 > C1_GOAL_FF:
        penalty += (c1 - C1_GOAL_FF) / 500
    return gain - penalty


def draw(rng):
    p = {}
    for key, (low, high) in RANGES.items():
        if key in LOGARITHMIC:
            p[key] = math.exp(rng.uniform(math.log(low), math.log(high)))
        else:
            p[key] = rng.uniform(low, high)
        if key != "r1":
            p[key] = round(p[key] / 0.01) * 0.01
    return p


def mutate(p, rng, scale):
    child = dict(p)
    for key, (low, high) in RANGES.items():
        if rng.random() < 0.4:
            value = min(max(child[key] * math.exp(rng.gauss(0, scale)), low), high)
            child[key] = value if key == "r1" else round(value / 0.01) * 0.01
    return child


def main(seed, initial, rounds, workers, start=None):
    rng = random.Random(seed)
    RUNS.mkdir(parents=True, exist_ok=True)
    log = open(RUNS / f"search_{seed}.log", "w")
    with ProcessPoolExecutor(workers) as pool:
        population = [draw(rng) for _ in range(initial)]
        if start:
            population += [p for _, p, _ in json.loads(Path(start).read_text())]
        best = sorted(((score(row), p, row) for p, row in zip(population, evaluate(pool, population, f"{seed}_0"))),
                      key=lambda entry: -entry[0])[:10]
        for round_ in range(1, rounds + 1):
            children = [mutate(p, rng, 0.3 if round_ < rounds / 2 else 0.12) for _, p, _ in best for _ in range(3)]
            scored = [(score(row), p, row) for p, row in zip(children, evaluate(pool, children, f"{seed}_{round_}"))]
            best = sorted(best + scored, key=lambda entry: -entry[0])[:10]
            top, _, row = best[0]
            print(round_, round(top, 3), {corner: (round(values["charge_fc"], 2), round(values["change"], 3))
                                          for corner, values in row.items()}, file=log, flush=True)
            (RUNS / f"search_{seed}.json").write_text(json.dumps(best, indent=1))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(prog="tools/half_search.py")
    for name in ("seed", "initial", "rounds", "workers"):
        parser.add_argument(name, type=int)
    parser.add_argument("--temperature", action="store_true")
    parser.add_argument("--start")
    arguments = parser.parse_args()
    if arguments.temperature:
        CONDITIONS.update(TEMPERATURES)
    main(arguments.seed, arguments.initial, arguments.rounds, arguments.workers, arguments.start)
