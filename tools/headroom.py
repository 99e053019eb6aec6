"""python tools/headroom.py [--corner ss_cold] [--vdd 1.14] [--out 0.6]

Headroom of each branch of the sensor from an operating point of the schematic in a pulse (TEST held low,
node x of both halves, the replica node and both outputs held by sources), each device's gate-source,
drain-source and saturation voltages, and what the branch leaves of VDD.
"""
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tabcell import sizing  # noqa: E402
from tabcell.benches import harness, sensor  # noqa: E402

SCHEMATIC = ROOT / "build" / "netlist" / "nbti_sensor.spice"
RUNS = ROOT / "build" / "headroom"

# what each device needs of the branch: a diode its gate-source voltage, a current source its
# saturation voltage and a switch the drop that its current makes across it. A resistor takes
# what the rest leaves, which sets the branch's current, so it needs nothing.
DIODE, SOURCE, SWITCH, RESISTOR = "diode", "source", "switch", "resistor"

# A device that passes current only above its threshold needs that threshold.
THRESHOLD = "threshold"

# branches from VDD down, by state; each device is (path, kind, role) and a resistor is
# (path, top net, bottom net); the last entry names the net at the foot of the branch. Between
# the pulses no branch of the sensor conducts, so only the pulse is solved.
BRANCHES = {
    "inverter under test": ("pulse", [("xstress.xcore.xmpi", "pmos", SOURCE)], "str_out"),
    "replica ramp": ("pulse", [("xreference.xcore.xmswitch", "pmos", SWITCH), ("xreplica.xmramp", "pmos", SOURCE)], "xr"),
    "output": ("pulse", [("xstress.xcore.xmhold", "pmos", SWITCH), ("xstress.xcore.xmsource", "pmos", SOURCE)],
               "outstr"),
}
STATES = {"pulse": "0"}
QUANTITIES = ("vgs", "vds", "vdss", "vth")
COLUMNS = ("vgs", "vds", "vdss", "vth", "needs")


class HeadroomError(RuntimeError):
    pass


def device_name(path, kind):
    return f"n.xdut.{path}.nsg13_lv_{kind}"


def nets(state):
    """The nets whose voltages the branches of `state` read: resistor ends and feet."""
    found = set()
    for chosen, devices, foot in BRANCHES.values():
        if chosen == state:
            found |= {net for device in devices if device[1] not in ("pmos", "nmos") for net in device[1:]}
            found.add(foot)
    return sorted(found - {"0"})


def deck(header, netlist, state, out_volts, x_volts, replica_volts):
    lines = [f"* operating point, {state}", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}",
             "Vmeas meas 0 {vdd}", f"Vtest test 0 {STATES[state]}", "Vstress stress 0 {vdd}", sensor.INSTANCE]
    if state == "pulse":
        lines += [f"Vhold_str outstr 0 {out_volts}", f"Vhold_ref outref 0 {out_volts}",
                  f"Vramp_str xdut.str_out 0 {x_volts}", f"Vramp_ref xdut.ref_out 0 {x_volts}",
                  f"Vramp_replica xdut.xr 0 {replica_volts}"]
    lines += [".control", "op"]
    for name, (chosen, devices, _) in BRANCHES.items():
        if chosen != state:
            continue
        for device in devices:
            if device[1] in ("pmos", "nmos"):
                lines += [f"let {label(device[0], quantity)} = @{device_name(*device[:2])}[{quantity}]"
                          for quantity in QUANTITIES]
    for net in nets(state) + ["vdd"]:
        lines.append(f"let {voltage(net)} = v({net if net in ('outstr', 'vdd') else 'xdut.' + net})")
    lines += [f"print {line.split()[1]}" for line in lines if line.startswith("let ")]
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def voltage(net):
    return f"v_{net.replace('.', '_')}"


def label(path, quantity):
    return f"{path.replace('.', '_')}_{quantity}"


def branch_rows(values, state):
    """Each device's voltages and what it needs, per branch of `state`, from the parsed values."""
    rows = {}
    for name, (chosen, devices, foot) in BRANCHES.items():
        if chosen != state:
            continue
        entries = []
        for device in devices:
            if device[1] not in ("pmos", "nmos"):
                path, top, bottom = device
                drop = value(values, voltage(top)) - value(values, voltage(bottom))
                entries.append({"device": path, "role": RESISTOR, "vgs": None, "vds": drop, "vdss": None,
                                "vth": None, "needs": 0.0, "saturated": None})
                continue
            path, _, role = device
            vgs, vds, vdss, vth = (abs(value(values, label(path, quantity))) for quantity in QUANTITIES)
            needs = {DIODE: vgs, SOURCE: vdss, SWITCH: vds, THRESHOLD: vth}[role]
            entries.append({"device": path, "role": role, "vgs": vgs, "vds": vds, "vdss": vdss, "vth": vth,
                            "needs": needs, "saturated": vds >= vdss if role == SOURCE else None})
        vdd = value(values, voltage("vdd"))
        foot_volts = 0.0 if foot == "0" else value(values, voltage(foot))
        rows[name] = {"devices": entries, "needs": sum(entry["needs"] for entry in entries) + foot_volts,
                      "foot": foot_volts, "vdd": vdd}
        rows[name]["margin"] = vdd - rows[name]["needs"]
    return rows


def value(values, key):
    if key not in values:
        raise HeadroomError(f"the operating point has no value for {key}")
    return values[key]


def tightest(rows):
    """The branch with the least margin."""
    if not rows:
        raise HeadroomError("no branch to judge")
    return min(rows, key=lambda name: rows[name]["margin"])


def run(netlist, corner, vdd, out_volts, x_volts, replica_volts):
    folder = RUNS / f"{corner}_{vdd:g}"
    folder.mkdir(parents=True, exist_ok=True)
    header = sensor.header(folder, corner, vdd=vdd)
    rows = {}
    for state in STATES:
        text = deck(header, netlist, state, out_volts, x_volts, replica_volts)
        printed = [line.split()[1] for line in text.splitlines() if line.startswith("print ")]
        rows.update(branch_rows(harness.run(folder, state, text, printed), state))
    return rows


def report(rows, corner, vdd):
    lines = [f"headroom at {corner}, {vdd:g} V", "branch, device, role, |VGS|, |VDS|, |VDSAT|, |VTH|, needs (V)"]
    for name, row in rows.items():
        for entry in row["devices"]:
            lines.append(", ".join([name, entry["device"], entry["role"]] + [cell(entry[key]) for key in COLUMNS]
                                   + (["not saturated"] if entry["saturated"] is False else [])))
        lines.append(f"{name}: needs {row['needs']:.3f} V with the foot at {row['foot']:.3f} V, "
                     f"leaves {row['margin']:.3f} V of {row['vdd']:g} V")
    lines.append(f"least margin: {tightest(rows)}")
    return "\n".join(lines)


def cell(number):
    return "" if number is None else f"{number:.3f}"


def table(rows, command):
    """The rows as an RST list-table, with a first comment line that names the command."""
    lines = [f".. generated by {command}; do not edit", "", ".. list-table::", "   :header-rows: 1", ""]
    header = ("branch", "device", "role", "abs VGS (V)", "abs VDS (V)", "abs VDSAT (V)", "abs VTH (V)", "needs (V)")
    body = [header]
    for name, row in rows.items():
        for entry in row["devices"]:
            body.append((name, entry["device"].rsplit(".", 1)[-1].removeprefix("x"), entry["role"],
                         *(cell(entry[key]) for key in COLUMNS)))
        body.append((name, "sum with the foot", "", "", "", "", "", f"{row['needs']:.3f}"))
        body.append((name, "left of VDD", "", "", "", "", "", f"{row['margin']:.3f}"))
    for entries in body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def read_table(text):
    """{(branch, device): needs in V} of a table that `table` wrote."""
    found, row = {}, []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("* - "):
            row = [stripped[4:]]
        elif (stripped == "-" or stripped.startswith("- ")) and row:
            row.append(stripped[2:])
            if len(row) == 8 and row[0] != "branch":
                try:
                    found[(row[0], row[1])] = float(row[7])
                except ValueError:
                    raise HeadroomError(f"unreadable entry {row[7]!r} in the table") from None
    if not found:
        raise HeadroomError("the table has no rows")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python tools/headroom.py")
    parser.add_argument("--netlist", type=Path, default=SCHEMATIC)
    parser.add_argument("--corner", default="ss_cold", choices=sizing.CORNERS)
    parser.add_argument("--vdd", type=float, default=1.14)
    parser.add_argument("--out", type=float, default=0.6, help="the held outputs in a pulse, in V")
    parser.add_argument("--x", type=float, default=0.9, help="node x of both halves held in a pulse, in V")
    parser.add_argument("--replica", type=float, default=0.3,
                        help="the replica node held in a pulse, in V; below the detector's threshold, so that msource is on")
    parser.add_argument("--write", type=Path, help="write the table for the documents here")
    arguments = parser.parse_args(argv)
    try:
        rows = run(arguments.netlist.resolve(), arguments.corner, arguments.vdd, arguments.out, arguments.x,
                   arguments.replica)
        print(report(rows, arguments.corner, arguments.vdd))
        if arguments.write:
            command = (f"python tools/headroom.py --corner {arguments.corner} --vdd {arguments.vdd:g} "
                       f"--out {arguments.out:g} --x {arguments.x:g} --replica {arguments.replica:g}")
            arguments.write.write_text(table(rows, command))
    except (HeadroomError, harness.BenchError) as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
