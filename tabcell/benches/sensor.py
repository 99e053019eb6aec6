from tabcell import emulation, kits, sizing
from tabcell import netlist as netlists

INSTANCE = "xdut vdd 0 meas test stress outstr outref nbti_sensor"

# 20 ps moved the gain by 0.17 % at tt and 0.03 % at ss_cold against 10 ps, in half the time
STEP = "20p"
READ_NS = sizing.END_NS + 2
STOP_NS = sizing.END_NS + 3


def prepare(folder, netlist):
    """The signoff netlist with the shift sources at 0 mV and without the shorted dummies of the
    layout, written beside the run, and the names of the sources."""
    original = netlist.read_text()
    top = netlists.root(original)
    text, _ = netlists.without_shorted(emulation.shift_gate(original, 0, top=top), top)
    path = folder / "shifted.spice"
    path.write_text(text)
    return path, emulation.sources(text)


def deck(title, header, netlist, load_ff, control, sources=None):
    """The sensor under the plan's stimulus with `load_ff` on each output, and the lines of a .control block."""
    lines = [f"* {title}", f".include {header}", f".include {netlist}", "Vdd vdd 0 {vdd}", sources or sizing.sources(),
             INSTANCE]
    if load_ff:
        lines += [f"Cstr outstr 0 {load_ff}f", f"Cref outref 0 {load_ff}f"]
    return "\n".join(lines + [".control", *control, ".endc", ".end"]) + "\n"


def shift(sources, shift_mv):
    """Control lines that set every shift source of the stressed Mpi to `shift_mv`."""
    return [f"alter v.xdut.{source} dc = {shift_mv / 1000:.6g}" for source in sources]


def seven_pulses(label, step=STEP):
    """Control lines of one seven-pulse transient that print both outputs after the seventh pulse."""
    return [f"tran {step} {STOP_NS}n",
            f"meas tran outref_{label} find v(outref) at={READ_NS}n",
            f"meas tran outstr_{label} find v(outstr) at={READ_NS}n",
            "destroy all"]


def vdiff_mv(figures, label):
    return (figures[f"outref_{label}"] - figures[f"outstr_{label}"]) * 1e3


def required(labels):
    return [f"{output}_{label}" for label in labels for output in ("outref", "outstr")]


def label(value):
    """A figure name's part for a number such as 0.5 or -40."""
    return f"{value:g}".replace(".", "p").replace("-", "m")


def header(folder, corner, reltol="1e-4", vdd=1.2):
    """A header of the kit's models at one of the sizing's conditions, for studies outside signoff."""
    process, res, cap, temp = sizing.CORNERS[corner]
    lines = kits.load("ihp-sg13g2").spice_model_lines(process, res, cap)
    path = folder / "header.spice"
    path.write_text("\n".join(lines + [f".option reltol={reltol}", f".temp {temp}", f".param vdd={vdd}"]) + "\n")
    return path
