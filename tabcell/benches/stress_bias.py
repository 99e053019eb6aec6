import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from tabcell import netlist as netlists, sizing, spice
from tabcell.blocks import nbti_sensor

ROOT = Path(__file__).resolve().parents[2]
RUNS = ROOT / "build" / "stress_bias"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf", "fs")
LISTING = "op.txt"
PMOS = "sg13_lv_pmos"
VDD = 1.2
LIMIT = VDD / 2

# stress mode with DC stress: MEAS low, STRESS low, and TEST high as between measurements
PORT_NETS = {"VDD": "vdd", "VSS": "0", "MEAS": "meas", "TEST": "test", "STRESS": "stress"}
SOURCES = """Vdd vdd 0 {vdd}
Vmeas meas 0 0
Vtest test 0 {vdd}
Vstress stress 0 0"""
NUMBER = re.compile(r"^(\S+) = ([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class StressError(RuntimeError):
    pass


@dataclass
class Verdict:
    """The source-gate voltage of every pMOS by path, the worst resting device, and the failures."""

    voltages: dict
    classes: dict
    worst: tuple
    failures: list


def body(cell, ports):
    """The operating point of `cell` in stress mode, every node voltage listed in its own file."""
    nets = " ".join(PORT_NETS.get(port, port.lower()) for port in ports)
    return f"""{SOURCES}
xdut {nets} {cell}
.control
op
print all > {LISTING}
.endc
"""


def read_listing(text):
    """{node: volts} from ngspice's `print all`; a line that is not `name = number` fails."""
    voltages = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = NUMBER.match(line.strip())
        if not match:
            raise StressError(f"line {number} of the operating-point listing is not read: {line.strip()!r}")
        voltages[match.group(1).lower()] = float(match.group(2))
    if not voltages:
        raise StressError("the operating-point listing is empty")
    return voltages


def source_gate_voltages(leaves, ports, voltages):
    """Source-gate voltage of every pMOS, taking the higher diffusion as its source.

    A positive value is the stress that NBTI needs; a device whose gate is above both diffusions reads negative.
    """
    def level(net):
        name = PORT_NETS.get(net, net.lower()) if net in ports else f"xdut.{net}".lower()
        if name == "0":
            return 0.0
        if name not in voltages:
            raise StressError(f"the operating-point listing has no node {name}")
        return voltages[name]

    found = {}
    for leaf in leaves:
        if leaf.model.lower() == PMOS:
            drain, gate, source = (level(net) for net in leaf.nets[:3])
            found[leaf.path] = max(drain, source) - gate
    if not found:
        raise StressError("the netlist has no pMOS device")
    return found


def base_net(net):
    """A net of an extracted netlist without the __k suffix of an "rc" piece, in lower case."""
    return net.lower().split("__")[0]


def schematic_devices(extracted_leaves, schematic_leaves):
    """{finger path: [schematic paths]} for every pMOS finger of an extracted netlist that carries current.

    A finger belongs to the schematic devices with its gate net and the same two diffusion nets in
    either order, after the schematic's inner nets are named as Magic names them (x1/n becomes x1_n).
    Parallel devices of the schematic share such a signature, so a finger may belong to several.
    A finger that belongs to no device fails, unless its two diffusions lie on one net: such a finger
    carries no current, as the dummies at the ends of a row do, and is left out. A dummy with the
    signature of a gate capacitor such as Mdecouple is judged with it, at the same voltage.
    """
    def signature(nets):
        drain, gate, source = (base_net(netlists.flat_name(net)) for net in nets[:3])
        return gate, frozenset((drain, source))

    devices = {}
    for leaf in schematic_leaves:
        if leaf.model.lower() == PMOS:
            devices.setdefault(signature(leaf.nets), []).append(leaf.path)
    found = {}
    for leaf in extracted_leaves:
        if leaf.model.lower() != PMOS:
            continue
        key = signature(leaf.nets)
        if key not in devices and len(key[1]) == 1:
            continue
        if key not in devices:
            raise StressError(f"the extracted pMOS {leaf.path} on {' '.join(leaf.nets[:3])} matches no device of the schematic")
        found[leaf.path] = devices[key]
    if not found:
        raise StressError("the extracted netlist has no pMOS that carries current")
    return found


def by_device(voltages, devices):
    """The source-gate voltage of each schematic device: the largest of its fingers."""
    found = {}
    for finger, paths in devices.items():
        for path in paths:
            found[path] = max(found.get(path, voltages[finger]), voltages[finger])
    return found


def classify(path, stressed, resting, allowed):
    if path in stressed:
        return "stressed Mpi"
    if path in resting:
        return "must rest"
    if any(path == prefix or (prefix.endswith(".") and path.startswith(prefix)) for prefix in allowed):
        return "may be stressed"
    raise StressError(f"{path} is in no set of the generator's stress_sets")


def judge(voltages, stressed, resting, allowed, limit=LIMIT):
    """Every pMOS must be in one of the generator's sets. A device that must rest fails above `limit`,
    and so does a stressed Mpi that is not under stress, because then the bench did not stress the sensor."""
    classes = {path: classify(path, stressed, resting, allowed) for path in voltages}
    absent = sorted((set(stressed) | set(resting)) - set(voltages))
    if absent:
        raise StressError(f"the netlist lacks {', '.join(absent)}, which the generator's sets name")
    rest = {path: value for path, value in voltages.items() if classes[path] == "must rest"}
    worst = max(rest.items(), key=lambda item: item[1]) if rest else (None, None)
    failures = [f"{path} rests at {value:.3f} V above the limit of {limit:.2f} V"
                for path, value in sorted(rest.items()) if value > limit]
    failures += [f"the stressed Mpi {path} sees only {voltages[path]:.3f} V" for path in stressed if voltages[path] <= limit]
    return Verdict(voltages, classes, worst, failures)


def check(netlist, cell, corner, folder, schematic=None):
    """The stress-mode operating point of `cell` at one corner, judged.

    With `schematic`, the text of the schematic netlist, `netlist` is an extraction of it, and each
    finger is judged as the schematic device that it belongs to.
    """
    cells = netlists.subcircuits(netlist)
    if cell not in cells:
        raise StressError(f"the netlist has no subcircuit {cell}")
    ports = cells[cell][0]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "cells.spice").write_text(netlist)
    (folder / LISTING).unlink(missing_ok=True)
    spice.run(body(cell, ports), folder, netlists=[folder / "cells.spice"], **sizing._corner(corner))
    if not (folder / LISTING).exists():
        raise StressError(f"ngspice wrote no {LISTING} in {folder}")
    leaves = netlists.flatten(netlist, cell)
    if schematic is not None:
        devices = schematic_devices(leaves, netlists.flatten(schematic, cell))
        leaves = [leaf for leaf in leaves if leaf.path in devices]
    voltages = source_gate_voltages(leaves, ports, read_listing((folder / LISTING).read_text()))
    if schematic is not None:
        voltages = by_device(voltages, devices)
    return judge(voltages, *nbti_sensor.stress_sets(cell))


def table(verdict):
    lines = [f"{'pMOS':<40} {'set':<16} {'Vsg (V)':>8}"]
    for path in sorted(verdict.voltages):
        lines.append(f"{path:<40} {verdict.classes[path]:<16} {verdict.voltages[path]:>8.3f}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tabcell.benches.stress_bias")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--cell", choices=tuple(nbti_sensor.SIDES), default="nbti_sensor")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--schematic", type=Path, help="the schematic netlist of an extracted NETLIST")
    arguments = parser.parse_args(argv)
    text = arguments.netlist.read_text()
    schematic = arguments.schematic.read_text() if arguments.schematic else None
    view = "extracted" if schematic else "schematic"
    failed = False
    for corner in arguments.corners:
        verdict = check(text, arguments.cell, corner, RUNS / f"{arguments.cell}_{view}" / corner, schematic)
        print(f"{arguments.cell} ({view}) in stress mode at {corner}, MEAS and STRESS low")
        print(table(verdict))
        path, value = verdict.worst
        print(f"worst device that must rest: {path} at {value:.3f} V, limit {LIMIT:.2f} V")
        for failure in verdict.failures:
            print(f"FAIL {failure}")
        failed = failed or bool(verdict.failures)
        print()
    print("FAIL" if failed else "PASS", f"stress-mode bias of {arguments.cell} ({view}) at {', '.join(arguments.corners)}")
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StressError, netlists.NetlistError, spice.SimulationError, OSError) as error:
        print(f"FAIL stress-mode bias: {error}")
        sys.exit(1)
