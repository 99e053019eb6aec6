"""Wiring capacitance of chosen nets in an extracted netlist, and the gain or supply bench on the schematic
with such capacitance added, so that a change after extraction can be traced to the nets that carry it."""
import argparse
import concurrent.futures
import hashlib
import math
import os
import shlex
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import measure, netlist as netlists, sizing  # noqa: E402
from tabcell.benches import gain, harness, sensor, supply, temperature, timing  # noqa: E402
from tabcell.wiring import (ALLOWANCE, RESISTOR, TOP, WIRING_MAP, WiringError, checked, inner_nets,  # noqa: E402
                            micrometres, nets_of, read_allowance, schematic_nets, split)
from tabcell.wiring import allowance as wiring_allowance  # noqa: E402

RUNS = ROOT / "build" / "wiring_study"
SCHEMATIC = ROOT / "build" / "netlist" / "nbti_sensor.spice"
EXTRACTED = ROOT / "build" / "extracted" / "nbti_sensor.spice"


def report(arguments):
    pairs = netlists.capacitances(arguments.netlist.read_text(), TOP)
    for net in arguments.nets:
        total, shares = netlists.net_capacitance(pairs, net)
        largest = ", ".join(f"{other} {farads:.2f}" for other, farads in list(shares.items())[:arguments.shares])
        print(f"{net}: {total:.2f} fF, of which {largest}")
    return 0


def added(text, pairs, strings=None):
    """The top of the schematic, flat, with each resistor of `strings` split into its segments and a capacitor
    across each pair of nets of `pairs` ({(net, net): fF}). Inner nets are named as Magic names them (xstress_xcore_n1)."""
    ports, _ = netlists.subcircuits(text)[TOP]
    leaves = split(netlists.flatten(text, TOP), strings or {})
    unknown = sorted({net for pair in pairs for net in pair} - nets_of(leaves, ports))
    if unknown:
        raise SystemExit(f"the schematic's top has no net {', '.join(unknown)}")
    lines = [f".subckt {TOP} {' '.join(ports)}", *(netlists.element_line(leaf) for leaf in leaves)]
    lines += [f"cwire_{index} {first} {second} {farads:g}f"
              for index, ((first, second), farads) in enumerate(pairs.items(), start=1)]
    return "\n".join(lines + [f".ends {TOP}"]) + "\n"


def pairs_of(words):
    """{(net, net): fF} from words NET=fF, to VSS, and NET,NET=fF."""
    pairs = {}
    for word in words:
        nets, _, farads = word.partition("=")
        names = tuple(nets.split(","))
        if not farads or len(names) > 2:
            raise SystemExit(f"{word!r} is not NET=fF or NET,NET=fF")
        pairs[names if len(names) == 2 else (names[0], "VSS")] = float(farads)
    return pairs


def extracted_pairs(path, without, known, only=()):
    """Every capacitor of an extraction between nets of the schematic, less those on a net of `without`
    and, where `only` names nets, those on none of them; and the capacitance left out on nets that
    the schematic lacks, such as floating pieces of the layout."""
    pairs, unknown = {}, 0.0
    for pair, farads in netlists.capacitances(path.read_text(), TOP).items():
        if set(pair) & set(without) or only and not set(pair) & set(only):
            continue
        if set(pair) <= known:
            pairs[pair] = farads
        else:
            unknown += farads
    return pairs, unknown


def kept(pairs, without, only):
    """The pairs less those on a net of `without` and, where `only` names nets, those on none of them."""
    return {pair: farads for pair, farads in pairs.items()
            if not set(pair) & set(without) and (not only or set(pair) & set(only))}


def strings_of(extraction, schematic):
    """{resistor: {"nets": [net, net], "segments": [{"nets": [net, net], "w": um, "l": um}]}} of every rppd
    resistor of the schematic's top, as the extraction draws it: segments in series from the resistor's
    first net to its second, joined through inner nets that the schematic lacks."""
    known = schematic_nets(schematic)
    segments = [leaf for leaf in netlists.flatten(extraction, TOP)
                if leaf.model == RESISTOR and leaf.nets[0] != leaf.nets[1]]
    strings = {}
    for resistor in netlists.flatten(schematic, TOP):
        if resistor.model != RESISTOR:
            continue
        name = netlists.flat_name(resistor.path)
        start, end = (netlists.flat_name(net) for net in resistor.nets[:2])
        chains = [walk(start, segment, segments, known) for segment in segments if start in segment.nets[:2]]
        found = [chain for chain in chains if chain[-1]["nets"][1] == end]
        if len(found) != 1:
            raise SystemExit(f"the extraction has {len(found)} strings of {RESISTOR} segments from {start} to {end}, "
                             f"where {name} lies, not one")
        strings[name] = {"nets": [start, end], "segments": found[0]}
        checked(name, strings[name], resistor)
    return strings


def walk(start, segment, segments, known):
    """The segments in series from `start` through `segment` to the next net of `known`."""
    chain, net = [], start
    while True:
        first, second = segment.nets[:2]
        following = second if first == net else first
        chain.append({"nets": [net, following], "w": micrometres(segment, "w"), "l": micrometres(segment, "l")})
        if following in known:
            return chain
        joined = [other for other in segments if following in other.nets[:2] and other is not segment]
        if len(joined) != 1:
            raise SystemExit(f"the inner net {following} of the resistor string from {start} joins "
                             f"{len(joined) + 1} segments, not 2")
        if len(chain) == len(segments):
            raise SystemExit(f"the resistor string from {start} closes on itself")
        net, segment = following, joined[0]


def write_allowance(arguments, argv):
    if arguments.scale is None or arguments.scale <= 0:
        raise SystemExit("the allowance needs a --scale above 0")
    schematic = arguments.schematic.read_text()
    strings = strings_of(arguments.extraction.read_text(), schematic)
    pairs, left_out = extracted_pairs(arguments.extraction, [], schematic_nets(schematic, strings))
    scale = arguments.scale
    worktree = os.path.relpath(arguments.schematic.resolve().parent.parent.parent, Path.cwd())
    lines = [f"# Generated by tools/wiring_study.py from the extraction of commit {arguments.commit} at scale {scale:g}; "
             "do not edit.",
             "# The inputs are rebuilt in a worktree of that commit "
             f"(git worktree add {worktree} {arguments.commit}), there with",
             "#   make build/netlist/nbti_sensor.spice build/gds/nbti_sensor.gds",
             "#   signoff extract signoff/nbti_sensor.toml nbti_sensor",
             "# and the table from them, here, with",
             "#   " + " ".join(["python tools/wiring_study.py", *map(shlex.quote, argv)]),
             "# Every capacitor of the extraction between two nets of the schematic or on an inner net of one of its",
             "# resistor strings, times the scale, in fF, and the segments of each string in series, w and l in um.",
             f'commit = "{arguments.commit}"',
             f"scale = {scale:g}",
             "# on nets that are neither the schematic's nor inside a string, such as floating pieces; left out",
             f"left_out_ff = {left_out * scale:.6g}",
             "",
             "capacitors = ["]
    lines += [f'    ["{first}", "{second}", {farads * scale:.6g}],' for (first, second), farads in sorted(pairs.items())]
    lines.append("]")
    for name, string in strings.items():
        lines += ["", f"[strings.{name}]", f'nets = ["{string["nets"][0]}", "{string["nets"][1]}"]', "segments = ["]
        lines += [f'    {{nets = ["{segment["nets"][0]}", "{segment["nets"][1]}"], w = {segment["w"]:g}, l = {segment["l"]:g}}},'
                  for segment in string["segments"]]
        lines.append("]")
    arguments.output.write_text("\n".join(lines) + "\n")
    inner = sum(farads for pair, farads in pairs.items() if set(pair) & inner_nets(strings))
    print(f"{arguments.output}: {len(pairs)} capacitors, {sum(pairs.values()) * scale:.2f} fF at scale {scale:g}, "
          f"of which {inner * scale:.2f} fF on the inner nets of {len(strings)} resistor strings; "
          f"{left_out * scale:.2f} fF left out")
    return 0


def filters(arguments):
    return "".join(f" less {net}" for net in arguments.without) + (f" on {', '.join(arguments.only)}" if arguments.only else "")


def wiring(arguments, text):
    """The capacitors and resistor strings that a bench adds to the schematic, a name for its run folder, and
    a description of them."""
    if arguments.extraction:
        scale = 1.0 if arguments.scale is None else arguments.scale
        strings = strings_of(arguments.extraction.read_text(), text)
        found, unknown = extracted_pairs(arguments.extraction, arguments.without, schematic_nets(text, strings),
                                         arguments.only)
        pairs = {pair: farads * scale for pair, farads in found.items()}
        name = f"extraction_k{scale:g}"
        described = (f"the wiring of {arguments.extraction} at K = {scale:g}{filters(arguments)} "
                     f"({sum(pairs.values()):.1f} fF, {len(strings)} resistors split; "
                     f"{unknown * scale:.1f} fF on nets that the schematic lacks left out)")
    elif arguments.allowance:
        whole, strings = wiring_allowance(text, arguments.scale, arguments.table, arguments.map)
        scale = read_allowance(arguments.table)[0] if arguments.scale is None else arguments.scale
        pairs = kept(whole, arguments.without, arguments.only)
        name = f"allowance_k{scale:g}"
        described = (f"the wiring allowance at K = {scale:g}{filters(arguments)} "
                     f"({sum(pairs.values()):.1f} fF, {len(strings)} resistors split)")
    else:
        pairs, strings, name, described = {}, {}, "", ""
    name += "".join(f"_without_{net}" for net in arguments.without) + "".join(f"_only_{net}" for net in arguments.only)

    # capacitors given on the command line
    for (first, second), farads in pairs_of(arguments.add).items():
        pair = tuple(sorted((first, second)))
        pairs[pair] = pairs.get(pair, 0.0) + farads
    if arguments.add:
        name = "_".join([name] * bool(name) + [word.replace(",", "-").replace("=", "_") for word in arguments.add])
        described = " and ".join([described] * bool(described) + [" ".join(arguments.add)])
    return pairs, strings, name or "none", described or "nothing"


def generated(parameters):
    """The sensor's schematic netlist from a parameter file, written by the generator in its own environment
    into a folder named by the file's content."""
    text = parameters.read_text()
    folder = RUNS / "netlists" / hashlib.sha1(text.encode()).hexdigest()[:8]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "nbti_sensor.toml").write_text(text)
    output = folder / "nbti_sensor.spice"
    interpreter = ROOT / ".venv-hdl21" / "bin" / "python"
    result = subprocess.run([str(interpreter), "-m", "tabcell.blocks.nbti_sensor", "--parameters", str(folder / "nbti_sensor.toml"),
                             str(output)], cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"the generator refused {parameters}: {result.stderr.strip().splitlines()[-1:]}")
    return output


def run_bench(arguments):
    if arguments.parameters:
        arguments.schematic = generated(arguments.parameters)
    text = arguments.schematic.read_text()
    if arguments.as_is:
        name, described = "as_is", "as it is"
    else:
        pairs, strings, name, described = wiring(arguments, text)
        described = f"added {described}"

    # the folder is named by the netlist's content, since every netlist of the sensor is called nbti_sensor.spice,
    # and a name of many nets is shortened, since a folder's name may not exceed 255 bytes
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    if len(name) > 80:
        name = f"{name[:60]}_{hashlib.sha1(name.encode()).hexdigest()[:8]}"
    folder = RUNS / arguments.bench / f"{arguments.corner}_{arguments.vdd:g}" / f"{arguments.schematic.stem}_{digest}" / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = arguments.schematic.resolve()
    if not arguments.as_is:
        netlist = folder / "schematic.spice"
        netlist.write_text(added(text, pairs, strings))
    header = sensor.header(folder, arguments.corner, vdd=arguments.vdd)
    if arguments.bench == "edges":
        shifted, sources = sensor.prepare(folder, netlist)
        stop = sizing.FIRST_EDGE_NS + sizing.PERIOD_NS
        control = sensor.shift(sources, 0) + [f"tran 10p {stop}n",
                                               f"wrdata {EDGES_FILE} " + " ".join(f"v({probe})" for probe in
                                                                                  dict.fromkeys(probe for _, probe, _ in EDGES))]
        harness.run(folder, "edges", sensor.deck("the first pulse with its edges", header, shifted, sizing.LOAD_FF, control))
        edges = edges_of(folder / EDGES_FILE, arguments.vdd)
        print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic}, {described}: the first pulse at half VDD, "
              f"in ns after TEST falls: " + ", ".join(f"{net} {sense} {'never' if at is None else f'{at:.2f}'}"
                                                     for net, sense, at in edges))
        return 0
    if arguments.bench == "supply":
        shifted, _ = sensor.prepare(folder, netlist)
        harness.run(folder, "supply", supply.deck(header, shifted))
        figures = supply.figures_of(folder / supply.WAVES, arguments.vdd)
        print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic}, {described}: "
              f"supply {figures['idd_meas_ua']:.2f} uA while MEAS is high")
        return 0
    if arguments.bench == "temperature":
        figures = temperature.run(folder, header, netlist)
        print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic}, {described}: gain change "
              f"{figures['gain_change_pct']:.2f} % from -40 to 125 C; "
              + ", ".join(f"{degrees} C: {figures[f'gain_{sensor.label(degrees)}c']:.4f}" for degrees in temperature.TEMPERATURES))
        return 0
    vdiff = gain.run(folder, header, netlist)
    worst, per_load = gain.figures_of(vdiff)
    print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic}, {described}: "
          f"gain {worst['gain_mv_per_mv']:.4f} mV/mV; "
          + ", ".join(f"{load} fF: gain {row['gain']:.4f}, Vdiff {vdiff[load][0]:.2f} to {vdiff[load][40]:.2f} mV"
                      for load, row in per_load.items()))
    if arguments.bench == "cliff":
        shortened = gain.run(folder / "cliff", header, netlist, sources=sizing.sources(**timing.STIMULI["cliff"]))
        cliff, cliff_loads = gain.figures_of(shortened)
        print(f"{arguments.corner} at {arguments.vdd:g} V, with the TEST-low time 20 % shorter: "
              f"gain {cliff['gain_mv_per_mv']:.4f} mV/mV, {change(cliff['gain_mv_per_mv'], worst['gain_mv_per_mv'])}; "
              + ", ".join(f"{load} fF: {change(cliff_loads[load]['gain'], row['gain'])}"
                          for load, row in per_load.items()))
    return 0


# nets that swing against each node x in a pulse: its inverter's input and its detector's output
AGAINST = {"str_out": ("str_in", "xstress_xcore_drive"), "ref_out": ("ref_in", "xreference_xcore_drive")}
PAIRS = (("str_out", "ref_out"), ("OUTSTR", "OUTREF"))


def totals(pairs, nets):
    """{net: fF} of the capacitors on each net of `nets`, 0 where none lies."""
    found = dict.fromkeys(nets, 0.0)
    for pair, farads in pairs.items():
        for net in set(pair):
            if net in found:
                found[net] += farads
    return found


def weighted_x(pairs, net):
    """The wiring of a node x with each capacitor to a net that swings against it counted twice."""
    return totals(pairs, [net])[net] + sum(farads for pair, farads in pairs.items()
                                           if net in pair and set(pair) & set(AGAINST[net]))


def difference_pct(first, second):
    """How far two wirings differ, in per cent of the larger; fails where both are 0."""
    larger = max(first, second)
    if larger <= 0:
        raise SystemExit("both nets carry no wiring, so they can't be compared")
    return abs(first - second) / larger * 100


def within(wiring, allowance):
    """Whether a net's wiring stays within its allowance, in words for the table."""
    return "yes" if wiring <= allowance + 1e-9 else "no"


def wiring_table(arguments):
    text = arguments.schematic.read_text()
    allowance_pairs, strings = wiring_allowance(text, None, arguments.table, arguments.map)
    known = schematic_nets(text, strings)
    nets = sorted(known - {"VDD", "VSS"})
    columns = {"allowance": allowance_pairs}
    for name, path in (("before", arguments.before), ("after", arguments.after)):
        if path is None:
            continue
        if not path.exists():
            raise SystemExit(f"the extraction {path} does not exist")
        found, _ = extracted_pairs(path, [], known)
        if not found:
            raise SystemExit(f"{path} has no capacitor between nets of the schematic")
        columns[name] = found
    sums = {name: totals(pairs, nets) for name, pairs in columns.items()}
    last = "after" if "after" in columns else "allowance"
    headers = {"allowance": "allowance (fF)", "before": "before (fF)", "after": "after (fF)"}
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    print("   * - net")
    for name in columns:
        print(f"     - {headers[name]}")
    print("     - within the allowance")
    for net in nets:
        print(f"   * - {net}")
        for name in columns:
            print(f"     - {sums[name][net]:.2f}")
        print(f"     - {within(sums[last][net], sums['allowance'][net])}")
    print()
    for name, pairs in columns.items():
        print(f"{name}: {sum(pairs.values()):.1f} fF between nets of the schematic; "
              + ", ".join(f"{net} {weighted_x(pairs, net):.2f} fF with the nets against it twice" for net in AGAINST)
              + "; " + ", ".join(f"{one} and {other} differ by {difference_pct(sums[name][one], sums[name][other]):.1f} %"
                                 for one, other in PAIRS))
    return 0


# the edges of the first pulse that the edges bench gives, in the order of the chain, each net with its
# probe in the deck and the sense of the edge
EDGES = (("TEST", "test", False), ("PICK", "xdut.xstress_pick", True), ("IN", "xdut.str_in", False),
         ("x", "xdut.str_out", True), ("DRIVE", "xdut.xstress_xcore_drive", False), ("XR", "xdut.xr", True),
         ("RUN", "xdut.run", False), ("TEST", "test", True), ("PICK", "xdut.xstress_pick", False),
         ("DRIVE", "xdut.xstress_xcore_drive", True))
EDGES_FILE = "edges.txt"


def crossing(time, values, level, rising, start):
    """The first time after `start` at which `values` crosses `level` upwards (`rising`) or downwards,
    interpolated between the samples, or None where it never does."""
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1], values[index]
        if (before < level <= after) if rising else (before > level >= after):
            return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])
    return None


def edges_of(path, vdd):
    """[(net, sense, ns after TEST first falls)] of the chain in the first pulse at half VDD, each net's second
    edge after its first, None where an edge does not come."""
    probes = list(dict.fromkeys(probe for _, probe, _ in EDGES))
    time, waves = measure.read_wrdata(path, [probe.replace("xdut.", "") for probe in probes])
    start = sizing.FIRST_EDGE_NS * 1e-9
    found, last = [], {}
    for net, probe, rising in EDGES:
        after = last.get(net, start - 1e-12)
        at = None if after is None else crossing(time, waves[probe.replace("xdut.", "")], vdd / 2, rising, after)
        found.append((net, "rises" if rising else "falls", None if at is None else (at - start) * 1e9))
        last[net] = at
    return found


# ports that the benches drive from sources, where added capacitance changes nothing
DRIVEN = ("VDD", "VSS", "MEAS", "TEST", "STRESS")


def gain_point(schematic, pairs, strings, corner, vdd, folder):
    """The worse gain of the two loads and the zero-shift Vdiff of that load, in mV/mV and mV."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "schematic.spice"
    netlist.write_text(added(schematic.read_text(), pairs, strings))
    vdiff = gain.run(folder, sensor.header(folder, corner, vdd=vdd), netlist)
    worst, per_load = gain.figures_of(vdiff)
    load = min(per_load, key=lambda name: per_load[name]["gain"])
    return worst["gain_mv_per_mv"], vdiff[load][0]


def supply_point(schematic, pairs, strings, corner, vdd, folder):
    """The supply current while MEAS is high, in uA, twice, so that it reads like a gain point."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "schematic.spice"
    netlist.write_text(added(schematic.read_text(), pairs, strings))
    shifted, _ = sensor.prepare(folder, netlist)
    harness.run(folder, "supply", supply.deck(sensor.header(folder, corner, vdd=vdd), shifted))
    current = supply.figures_of(folder / supply.WAVES, vdd)["idd_meas_ua"]
    return current, current


POINTS = {"gain": (gain_point, "gain (mV/mV)", "gain change per fF (%)", "zero-shift Vdiff change per fF (mV)"),
          "supply": (supply_point, "supply current (uA)", "change per fF (%)", "change per fF (uA)")}


def sensitivity_rows(base, points):
    """Rows of (net, gain, gain change per fF in %, zero-shift Vdiff change per fF in mV) from the base point
    and {net: point}, each point (gain, Vdiff) with 1 fF more on the net; largest gain change first."""
    base_gain, base_vdiff = base
    if not base_gain:
        raise SystemExit("the figure with the allowance alone is 0, so no change can be given in per cent")
    rows = [(net, value, (value / base_gain - 1) * 100, vdiff - base_vdiff) for net, (value, vdiff) in points.items()]
    return sorted(rows, key=lambda row: (-abs(row[2]), row[0]))


def sensitivity(arguments):
    text = arguments.schematic.read_text()
    whole, strings = wiring_allowance(text, arguments.scale, arguments.table, arguments.map)
    nets = sorted(schematic_nets(text, strings) - set(DRIVEN))
    digest = hashlib.sha1(text.encode()).hexdigest()[:8]
    folder = (RUNS / "sensitivity" / arguments.bench / f"{arguments.corner}_{arguments.vdd:g}"
              / f"{arguments.schematic.stem}_{digest}")
    point, *headers = POINTS[arguments.bench]
    jobs = {"allowance": whole}
    for net in nets:
        pair = tuple(sorted((net, "VSS")))
        jobs[net] = {**whole, pair: whole.get(pair, 0.0) + arguments.step}
    with concurrent.futures.ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {name: pool.submit(point, arguments.schematic, pairs, strings, arguments.corner, arguments.vdd,
                                     folder / name) for name, pairs in jobs.items()}
        points = {name: future.result() for name, future in futures.items()}
    base = points.pop("allowance")
    scale = arguments.step
    print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic} with the wiring allowance "
          f"({sum(whole.values()):.1f} fF): {headers[0]} {base[0]:.4f}"
          + (f", zero-shift Vdiff {base[1]:.3f} mV" if arguments.bench == "gain" else "")
          + f"; {scale:g} fF more to VSS on each net below")
    print()
    print(".. list-table::")
    print("   :header-rows: 1")
    print()
    for cell in ("net", *headers):
        print(f"   {'*' if cell == 'net' else ' '} - {cell}")
    for net, value, percent, vdiff in sensitivity_rows(base, points):
        print(f"   * - {net}")
        print(f"     - {value:.4f}")
        print(f"     - {percent / scale:+.2f}")
        print(f"     - {vdiff / scale:+.3f}")
    return 0


def change(value, reference):
    """The change of a gain against the bench stimulus, in words."""
    if not reference:
        return "change undefined, since the gain of the bench stimulus is 0"
    return f"change {(value / reference - 1) * 100:+.1f} %"


def fraction(text):
    value = float(text)
    if not value >= 0 or math.isinf(value):
        raise argparse.ArgumentTypeError(f"the scale must be a fraction of 0 or more, not {text}")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python tools/wiring_study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    wiring_command = commands.add_parser("wiring", help="capacitance of each net in an extracted netlist")
    wiring_command.add_argument("--netlist", type=Path, default=EXTRACTED)
    wiring_command.add_argument("--nets", nargs="+", default=["OUTSTR", "OUTREF", "str_out", "ref_out"])
    wiring_command.add_argument("--shares", type=int, default=4)
    allowance = commands.add_parser("allowance", help="write the wiring allowance from a schematic and its extraction")
    allowance.add_argument("--schematic", type=Path, required=True)
    allowance.add_argument("--extraction", type=Path, required=True)
    allowance.add_argument("--commit", required=True, help="the commit whose layout was extracted")
    allowance.add_argument("--scale", type=fraction, required=True)
    allowance.add_argument("--output", type=Path, default=ALLOWANCE)
    listing = commands.add_parser("table", help="the wiring of every net beside its allowance, before and after")
    listing.add_argument("--schematic", type=Path, default=SCHEMATIC)
    listing.add_argument("--before", type=Path, help="the extraction of an earlier layout")
    listing.add_argument("--after", type=Path, default=EXTRACTED)
    listing.add_argument("--table", type=Path, default=ALLOWANCE)
    listing.add_argument("--map", type=Path, default=WIRING_MAP)
    table = commands.add_parser("sensitivity", help="the gain change for 1 fF more on each net, with the allowance")
    table.add_argument("--bench", choices=tuple(POINTS), default="gain")
    table.add_argument("--corner", default="ss_cold", choices=sizing.CORNERS)
    table.add_argument("--schematic", type=Path, default=SCHEMATIC)
    table.add_argument("--vdd", type=float, default=1.2)
    table.add_argument("--step", type=float, default=1.0, help="the capacitance added to each net, in fF")
    table.add_argument("--jobs", type=int, default=4, help="gain benches at once, each ngspice with one thread")
    table.add_argument("--table", type=Path, default=ALLOWANCE)
    table.add_argument("--map", type=Path, default=WIRING_MAP)
    table.add_argument("--scale", type=fraction)
    schematic = commands.add_parser("bench", help="the gain or supply bench on the schematic with capacitors added")
    schematic.add_argument("--bench", choices=("gain", "supply", "cliff", "temperature", "edges"), default="gain",
                           help="cliff runs the gain bench also with the TEST-low time 20 % shorter and the high time kept; "
                           "edges gives the times of the first pulse's edges along the chain of the stressed half")
    schematic.add_argument("--corner", default="tt", choices=sizing.CORNERS)
    schematic.add_argument("--schematic", "--netlist", dest="schematic", type=Path, default=SCHEMATIC)
    schematic.add_argument("--parameters", type=Path, help="a parameter file of the sensor, whose schematic the bench runs")
    schematic.add_argument("--vdd", type=float, default=1.2)
    schematic.add_argument("add", nargs="*", help="NET=fF to VSS, or NET,NET=fF between two nets")
    source = schematic.add_mutually_exclusive_group()
    source.add_argument("--extraction", type=Path, help="add every capacitor of this extracted netlist")
    source.add_argument("--allowance", action="store_true", help="add the wiring allowance through the map")
    source.add_argument("--as-is", action="store_true", help="run the bench on the netlist itself, such as an extraction")
    schematic.add_argument("--table", type=Path, default=ALLOWANCE, help="the wiring allowance that --allowance adds")
    schematic.add_argument("--map", type=Path, default=WIRING_MAP, help="the nets that take the allowance of old nets")
    schematic.add_argument("--scale", type=fraction, help="with --extraction each capacitor times this; with "
                           "--allowance the fraction of the wiring of the layout that the table comes from")
    schematic.add_argument("--without", nargs="+", default=[], help="nets whose capacitors are not added")
    schematic.add_argument("--only", nargs="+", default=[], help="the nets whose capacitors alone are added")
    arguments = parser.parse_args(argv)
    if arguments.command == "wiring":
        return report(arguments)
    handlers = {"table": wiring_table, "sensitivity": sensitivity, "allowance": lambda found: write_allowance(found, argv)}
    if arguments.command in handlers:
        try:
            return handlers[arguments.command](arguments)
        except WiringError as error:
            print(f"wiring_study: {error}", file=sys.stderr)
            return 1
    if arguments.scale is not None and not (arguments.extraction or arguments.allowance):
        parser.error("--scale needs --extraction or --allowance")
    if arguments.as_is and (arguments.add or arguments.without or arguments.only):
        parser.error("--as-is adds nothing, so it takes no capacitors, --without or --only")
    try:
        return run_bench(arguments)
    except WiringError as error:
        print(f"wiring_study: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
