from tabcell import measure, sizing
from tabcell.benches import harness, sensor

SHIFT_MV = 40
HOLD_NS = 2000
BAND_MV = 0.25
WAVES = "settle.txt"

# The hold has no edges after the seventh pulse, so the step may grow there up to TMAX. On the
# extracted netlist 100 ps moved the valid time by 3 ns and the hold change of Vdiff by 0.03 mV
# against 50 ps at ff_hot, in half the time (doc/nbti_sensor.rst, Run time).
TMAX = "100p"


def control(sources, tmax=TMAX):
    stop = sizing.MEAS_RISE_NS + HOLD_NS
    return sensor.shift(sources, SHIFT_MV) + [f"tran {sensor.STEP} {stop}n 0 {tmax}",
                                               f"wrdata {WAVES} v(outref) v(outstr)"]


def figures_of(path):
    """Valid time from MEAS rising, and the change of each output and of Vdiff over the hold, in mV."""
    time, waves = measure.read_wrdata(path, ["outref", "outstr"])
    vdiff = waves["outref"] - waves["outstr"]
    held = float(vdiff[-1])
    valid = measure.settling_time(time, vdiff, held, BAND_MV * 1e-3, sizing.MEAS_RISE_NS * 1e-9)
    read = sensor.READ_NS * 1e-9
    if time[-1] < (sizing.MEAS_RISE_NS + HOLD_NS) * 1e-9 * (1 - 1e-6):
        raise harness.BenchError(f"{path} ends at {time[-1] * 1e9:.1f} ns, before the end of the hold")

    def change(values):
        return (float(values[-1]) - measure.value_at(time, values, read)) * 1e3

    return {"valid_ns": valid * 1e9, "hold_outstr_mv": change(waves["outstr"]), "hold_outref_mv": change(waves["outref"]),
            "hold_vdiff_mv": change(vdiff), "vdiff_held_mv": held * 1e3}


def main():
    folder, header, netlist = harness.inputs()
    shifted, sources = sensor.prepare(folder, netlist)
    deck = sensor.deck("seven pulses at 40 mV, then MEAS held high for 2 us", header, shifted, sizing.LOAD_FF,
                       control(sources))
    harness.run(folder, "settle", deck)
    harness.print_figures(figures_of(folder / WAVES))


if __name__ == "__main__":
    harness.guarded(main, "settle")
