from tabcell import measure
from tabcell.benches import harness, sensor

SHIFTS_MV = (0, 0.5, 10, 20, 30, 40)
FIT_SHIFTS_MV = (0, 10, 20, 30, 40)
LOADS_FF = (0, 50)


def control(sources, step=sensor.STEP):
    lines = []
    for shift in SHIFTS_MV:
        lines += sensor.shift(sources, shift) + sensor.seven_pulses(sensor.label(shift), step)
    return lines


def figures_of(vdiff):
    """Gain, linearity and resolution of each load, and the worse of the loads, from {load: {shift: Vdiff in mV}}."""
    per_load = {}
    for load, curve in vdiff.items():
        fit = [curve[shift] for shift in FIT_SHIFTS_MV]
        per_load[load] = {"gain": measure.gain(FIT_SHIFTS_MV, fit),
                          "linearity": measure.linearity_pct(FIT_SHIFTS_MV, fit),
                          "resolution": measure.resolution_mv(SHIFTS_MV, [curve[shift] for shift in SHIFTS_MV])}
    return {
        "gain_mv_per_mv": measure.worst({load: row["gain"] for load, row in per_load.items()}, larger=False),
        "linearity_pct": measure.worst({load: row["linearity"] for load, row in per_load.items()}, larger=True),
        "resolution_mv": measure.worst({load: row["resolution"] for load, row in per_load.items()}, larger=True),
    }, per_load


def run(folder, header, netlist, step=sensor.STEP, loads=LOADS_FF, sources=None):
    """Vdiff in mV at every shift and load, under the bench stimulus or under `sources`."""
    folder.mkdir(parents=True, exist_ok=True)
    shifted, shift_sources = sensor.prepare(folder, netlist)
    labels = [sensor.label(shift) for shift in SHIFTS_MV]
    vdiff = {}
    for load in loads:
        deck = sensor.deck(f"gain with {load} fF on each output", header, shifted, load, control(shift_sources, step),
                           sources)
        figures = harness.run(folder, f"gain_{load}fF", deck, sensor.required(labels))
        vdiff[load] = {shift: sensor.vdiff_mv(figures, sensor.label(shift)) for shift in SHIFTS_MV}
    return vdiff


def main():
    folder, header, netlist = harness.inputs()
    worst, per_load = figures_of(run(folder, header, netlist))
    for load, row in per_load.items():
        for name, value in row.items():
            if value is not None:
                print(f"{name}_{load}ff = {value:.6g}")
    harness.print_figures(worst)


if __name__ == "__main__":
    harness.guarded(main, "gain")
