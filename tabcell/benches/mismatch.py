from tabcell import sizing
from tabcell.benches import harness, sensor

SHIFT_MV = 40


def main():
    # both shifts run in one ngspice run, so that they see the same mismatch sample
    folder, header, netlist = harness.inputs()
    shifted, sources = sensor.prepare(folder, netlist)
    control = []
    for shift in (0, SHIFT_MV):
        control += sensor.shift(sources, shift) + sensor.seven_pulses(f"s{shift}")
    deck = sensor.deck("one mismatch sample at 0 and 40 mV", header, shifted, sizing.LOAD_FF, control)
    figures = harness.run(folder, "mismatch", deck, sensor.required(["s0", f"s{SHIFT_MV}"]))
    zero, shifted_vdiff = sensor.vdiff_mv(figures, "s0"), sensor.vdiff_mv(figures, f"s{SHIFT_MV}")
    harness.print_figures({"gain_mv_per_mv": (shifted_vdiff - zero) / SHIFT_MV, "vdiff_zero_mv": zero})


if __name__ == "__main__":
    harness.guarded(main, "mismatch")
