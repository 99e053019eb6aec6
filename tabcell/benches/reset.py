from tabcell import measure, sizing
from tabcell.benches import harness, sensor

SHIFT_MV = 40
FALL_NS = sensor.READ_NS
AFTER_NS = 20


def residual_mv(figures):
    """The larger of the two outputs 20 ns after MEAS falls, in mV."""
    return measure.worst({output: figures[output] for output in ("outstr", "outref")}, larger=True) * 1e3


def main():
    folder, header, netlist = harness.inputs()
    shifted, sources = sensor.prepare(folder, netlist)
    read = FALL_NS + AFTER_NS
    control = sensor.shift(sources, SHIFT_MV) + [f"tran {sensor.STEP} {read + 1}n",
                                                 f"meas tran outstr find v(outstr) at={read}n",
                                                 f"meas tran outref find v(outref) at={read}n"]
    deck = sensor.deck("one measurement at 40 mV, then MEAS low for 20 ns", header, shifted, sizing.LOAD_FF, control,
                       sizing.sources(meas_fall_ns=FALL_NS))
    figures = harness.run(folder, "reset", deck, ("outstr", "outref"))
    harness.print_figures({"residual_mv": residual_mv(figures)})


if __name__ == "__main__":
    harness.guarded(main, "reset")
