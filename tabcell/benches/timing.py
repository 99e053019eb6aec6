from tabcell import sizing
from tabcell.benches import harness, sensor

SHIFT_MV = 40

# the bench stimulus, TEST falling first 2.0 ns after MEAS rises, and STRESS low when MEAS rises
STIMULI = {
    "standard": {},
    "early": {"first_edge_ns": sizing.MEAS_RISE_NS + 2.0},
    "stress_low": {"stress": "0"},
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
    printed = {f"vdiff_{shift}_mv": vdiff["standard"][shift] for shift in (0, SHIFT_MV)}
    for name in ("early", "stress_low"):
        for shift in (0, SHIFT_MV):
            printed[f"change_{name}_{shift}_mv"] = vdiff[name][shift] - vdiff["standard"][shift]
    harness.print_figures(printed)


if __name__ == "__main__":
    harness.guarded(main, "timing")
