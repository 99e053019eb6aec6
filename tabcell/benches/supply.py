from tabcell import measure, sizing
from tabcell.benches import harness, sensor

WAVES = "supply.txt"
FALL_NS = sensor.READ_NS

# AC stress starts 10 ns after MEAS falls, once C1 is reset, and runs for two 100 ns periods
STRESS_START_NS = FALL_NS + 10
STRESS_PERIOD_NS = 100
STRESS_PERIODS = 2
STRESS = (f"pulse(0 {{vdd}} {STRESS_START_NS}n {sizing.EDGE_NS}n {sizing.EDGE_NS}n "
          f"{STRESS_PERIOD_NS / 2 - sizing.EDGE_NS}n {STRESS_PERIOD_NS}n {STRESS_PERIODS})")


def figures_of(path, vdd):
    """Average VDD current while MEAS is high up to the end of the seventh pulse, in uA, and the
    average VDD power over the two stress periods, in uW; current out of VDD counts positive."""
    time, waves = measure.read_wrdata(path, ["current"])
    current = -waves["current"]
    meas = measure.window_average(time, current, sizing.MEAS_RISE_NS * 1e-9, sizing.pulses_end_ns() * 1e-9)
    stress_end = STRESS_START_NS + STRESS_PERIOD_NS * STRESS_PERIODS
    stress = measure.window_average(time, current, STRESS_START_NS * 1e-9, stress_end * 1e-9)
    return {"idd_meas_ua": meas * 1e6, "p_stress_uw": stress * vdd * 1e6}


def deck(header, shifted, probes=()):
    """One measurement, then AC stress; the VDD current is written, and with it any `probes`, to files of their own."""
    stop = STRESS_START_NS + STRESS_PERIOD_NS * STRESS_PERIODS + 1
    control = [f"tran {sensor.STEP} {stop}n", f"wrdata {WAVES} i(Vdd)"]
    if probes:
        control.append(f"wrdata probes.txt {' '.join(probes)}")
    return sensor.deck("one measurement, then AC stress for two periods", header, shifted, sizing.LOAD_FF, control,
                       sizing.sources(meas_fall_ns=FALL_NS, stress=STRESS))


def main():
    folder, header, netlist = harness.inputs()
    shifted, _ = sensor.prepare(folder, netlist)
    harness.run(folder, "supply", deck(header, shifted))
    harness.print_figures(figures_of(folder / WAVES, harness.vdd()))


if __name__ == "__main__":
    harness.guarded(main, "supply")
