"""Wiring capacitance of chosen nets in an extracted netlist, and the gain or supply bench on the schematic
with such capacitance added, so that a change after extraction can be traced to the nets that carry it."""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import netlist as netlists, sizing  # noqa: E402
from tabcell.benches import gain, harness, sensor, supply  # noqa: E402

RUNS = ROOT / "build" / "wiring_study"
SCHEMATIC = ROOT / "build" / "netlist" / "nbti_sensor.spice"
EXTRACTED = ROOT / "build" / "extracted" / "nbti_sensor.spice"
TOP = "nbti_sensor"


def report(arguments):
    pairs = netlists.capacitances(arguments.netlist.read_text(), TOP)
    for net in arguments.nets:
        total, shares = netlists.net_capacitance(pairs, net)
        largest = ", ".join(f"{other} {farads:.2f}" for other, farads in list(shares.items())[:arguments.shares])
        print(f"{net}: {total:.2f} fF, of which {largest}")
    return 0


def added(text, pairs):
    """The top of the schematic, flat, with a capacitor across each pair of nets of `pairs` ({(net, net): fF}).
    Inner nets are named as Magic names them (xstress_xcore_n1)."""
    ports, _ = netlists.subcircuits(text)[TOP]
    leaves = netlists.flatten(text, TOP)
    unknown = sorted({net for pair in pairs for net in pair} - schematic_nets(text))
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
    the schematic lacks, such as the nodes inside a resistor string."""
    pairs, unknown = {}, 0.0
    for pair, farads in netlists.capacitances(path.read_text(), TOP).items():
        if set(pair) & set(without) or only and not set(pair) & set(only):
            continue
        if set(pair) <= known:
            pairs[pair] = farads
        else:
            unknown += farads
    return pairs, unknown


def schematic_nets(text):
    ports, _ = netlists.subcircuits(text)[TOP]
    return {netlists.flat_name(net) for leaf in netlists.flatten(text, TOP) for net in leaf.nets} | set(ports)


def run_bench(arguments):
    pairs = pairs_of(arguments.add)
    name = "_".join(word.replace(",", "-").replace("=", "_") for word in arguments.add) or "none"
    described = " ".join(arguments.add) or "nothing"
    if arguments.extraction:
        found, unknown = extracted_pairs(arguments.extraction, arguments.without,
                                         schematic_nets(arguments.schematic.read_text()), arguments.only)
        pairs.update(found)
        name = ("extraction" + "".join(f"_without_{net}" for net in arguments.without)
                + "".join(f"_only_{net}" for net in arguments.only))
        described = (f"the wiring of {arguments.extraction.name}" + "".join(f" less {net}" for net in arguments.without)
                     + (f" on {', '.join(arguments.only)}" if arguments.only else "")
                     + f" ({sum(found.values()):.1f} fF; {unknown:.1f} fF on nets that the schematic lacks left out)")
    folder = RUNS / arguments.bench / f"{arguments.corner}_{arguments.vdd:g}" / arguments.schematic.stem / name
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "schematic.spice"
    netlist.write_text(added(arguments.schematic.read_text(), pairs))
    header = sensor.header(folder, arguments.corner, vdd=arguments.vdd)
    if arguments.bench == "supply":
        shifted, _ = sensor.prepare(folder, netlist)
        harness.run(folder, "supply", supply.deck(header, shifted))
        figures = supply.figures_of(folder / supply.WAVES, arguments.vdd)
        print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic.stem}, added {described}: "
              f"supply {figures['idd_meas_ua']:.2f} uA while MEAS is high")
        return 0
    vdiff = gain.run(folder, header, netlist)
    worst, per_load = gain.figures_of(vdiff)
    print(f"{arguments.corner} at {arguments.vdd:g} V, {arguments.schematic.stem}, added {described}: gain {worst['gain_mv_per_mv']:.4f} mV/mV; "
          + ", ".join(f"{load} fF: gain {row['gain']:.4f}, Vdiff {vdiff[load][0]:.2f} to {vdiff[load][40]:.2f} mV"
                      for load, row in per_load.items()))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/wiring_study.py")
    commands = parser.add_subparsers(dest="command", required=True)
    wiring = commands.add_parser("wiring", help="capacitance of each net in an extracted netlist")
    wiring.add_argument("--netlist", type=Path, default=EXTRACTED)
    wiring.add_argument("--nets", nargs="+", default=["OUTSTR", "OUTREF", "str_out", "ref_out"])
    wiring.add_argument("--shares", type=int, default=4)
    schematic = commands.add_parser("bench", help="the gain or supply bench on the schematic with capacitors added")
    schematic.add_argument("--bench", choices=("gain", "supply"), default="gain")
    schematic.add_argument("--corner", default="tt", choices=sizing.CORNERS)
    schematic.add_argument("--schematic", type=Path, default=SCHEMATIC)
    schematic.add_argument("--vdd", type=float, default=1.2)
    schematic.add_argument("add", nargs="*", help="NET=fF to VSS, or NET,NET=fF between two nets")
    schematic.add_argument("--extraction", type=Path, help="add every capacitor of this extracted netlist")
    schematic.add_argument("--without", nargs="+", default=[], help="nets whose capacitors the extraction does not add")
    schematic.add_argument("--only", nargs="+", default=[], help="the nets whose capacitors alone the extraction adds")
    arguments = parser.parse_args(argv)
    return report(arguments) if arguments.command == "wiring" else run_bench(arguments)


if __name__ == "__main__":
    sys.exit(main())
