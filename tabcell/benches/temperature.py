from tabcell import measure, sizing
from tabcell.benches import harness, sensor

TEMPERATURES = (-40, 0, 27, 85, 125)
REFERENCE = 27
SHIFT_MV = 40


def control(sources):
    # ngspice takes the temperature of the following analyses from `option temp`, so one run
    # covers the five temperatures at the corner's process and passives
    lines = []
    for temperature in TEMPERATURES:
        lines.append(f"option temp={temperature}")
        for shift in (0, SHIFT_MV):
            lines += sensor.shift(sources, shift) + sensor.seven_pulses(f"t{sensor.label(temperature)}_s{shift}")
    return lines


def gains_of(figures):
    """The two-point gain in mV/mV at each temperature."""
    gains = {}
    for temperature in TEMPERATURES:
        name = f"t{sensor.label(temperature)}"
        change = sensor.vdiff_mv(figures, f"{name}_s{SHIFT_MV}") - sensor.vdiff_mv(figures, f"{name}_s0")
        gains[temperature] = change / SHIFT_MV
    return gains


def run(folder, header, netlist):
    """The gain at each temperature and its change, as the figures that the bench prints."""
    shifted, sources = sensor.prepare(folder, netlist)
    deck = sensor.deck("gain at five temperatures", header, shifted, sizing.LOAD_FF, control(sources))
    labels = [f"t{sensor.label(temperature)}_s{shift}" for temperature in TEMPERATURES for shift in (0, SHIFT_MV)]
    gains = gains_of(harness.run(folder, "temperature", deck, sensor.required(labels)))
    figures = {f"gain_{sensor.label(temperature)}c": gain for temperature, gain in gains.items()}
    figures["gain_change_pct"] = measure.change_pct(gains, REFERENCE)
    return figures


def main():
    folder, header, netlist = harness.inputs()
    harness.print_figures(run(folder, header, netlist))


if __name__ == "__main__":
    harness.guarded(main, "temperature")
