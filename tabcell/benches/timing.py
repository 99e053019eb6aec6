from tabcell import sizing
from tabcell.benches import harness, sensor

SHIFT_MV = 40

# the bench stimulus, TEST falling first 2.0 ns after MEAS rises, STRESS low when MEAS rises, and
# the TEST-low time 20 % shorter with the TEST-high time kept (the cliff run of the plan): the low
# time is 2.0 ns and the high time 2.5 ns at half VDD, each 20 ps longer than its flat part
STIMULI = {
    "standard": {},
    "early": {"first_edge_ns": sizing.MEAS_RISE_NS + 2.0},
    "stress_low": {"stress": "0"},
    "cliff": {"test_low_ns": 2.0 - sizing.EDGE_NS, "test_high_ns": 2.5 - sizing.EDGE_NS},
}


def main():
    folder, header, netlist = harness.inputs()
    shifted, sources = sensor.prepare(folder, netlist)
    vdiff = {}
    for name, stimulus in STIMULI.items():
        control = []
        for shift in (0, SHIFT_MV):
            control += sensor.shift(sources, shift) + sensor.seven_pulses(f"s{shift}")
        deck = sensor.deck(f"seven pulses, {name} stimulus", header, shifted, sizing.LOAD_FF, control,
                           sizing.sources(**stimulus))
        figures = harness.run(folder, f"timing_{name}", deck, sensor.required(["s0", f"s{SHIFT_MV}"]))
        vdiff[name] = {shift: sensor.vdiff_mv(figures, f"s{shift}") for shift in (0, SHIFT_MV)}
    harness.print_figures(figures_of(vdiff))


def figures_of(vdiff):
    """Vdiff of the bench stimulus, the change of Vdiff under each other stimulus, and the change of the
    two-point gain under the cliff stimulus in percent; {stimulus: {shift: Vdiff in mV}}."""
    printed = {f"vdiff_{shift}_mv": vdiff["standard"][shift] for shift in (0, SHIFT_MV)}
    for name in ("early", "stress_low"):
        for shift in (0, SHIFT_MV):
            printed[f"change_{name}_{shift}_mv"] = vdiff[name][shift] - vdiff["standard"][shift]
    gains = {name: (vdiff[name][SHIFT_MV] - vdiff[name][0]) / SHIFT_MV for name in ("standard", "cliff")}
    printed["cliff_gain_change_pct"] = ((gains["cliff"] / gains["standard"] - 1) * 100 if gains["standard"] else None)
    return printed


if __name__ == "__main__":
    harness.guarded(main, "timing")
