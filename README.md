# tabcell

tabcell is a Python library of parameterised layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is `nbti_sensor`, a differential NBTI slew-rate sensor that is placed unchanged on every shuttle tile. Each primitive is a Python function that draws with the kit's SG13_dev PCells and its own wires, and has a Hdl21 generator for its schematic. Every primitive is signed off through a small test cell.

## Status

| part | state |
| --- | --- |
| matched inverter pair (`inverter_pair_test`) | the sensor's own inverter in the order A B, drawn, DRC and LVS clean, `pair_skew` met at all five corners after extraction |
| current mirror (`current_mirror_test`) | drawn, DRC and LVS clean, `mirror_ratio` met at all five corners after extraction |
| rppd resistor string (`resistor_string_test`) | drawn, DRC and LVS clean, `res_ratio` met at all five corners after extraction with wire resistance |
| cap_cmim unit array (`cap_array_test`) | drawn, DRC and LVS clean, `cap_ratio` met at all five corners after extraction |
| NMOS guard ring with buried-layer isolation (`guard_ring_test`) | drawn, DRC and LVS clean, the isolated p-well its own net after extraction |
| one sensor half (`nbti_half`) | schematic generator of one half with its input multiplexer, control and replica ramp; the charge of a pulse flows from the crossing of node x to that of the shared replica ramp; C1 sized by `tabcell.sizing` on the whole sensor with the wiring allowance, see `doc/nbti_half.rst` |
| `nbti_sensor` | schematic generator of both halves with the shared replica ramp and control, the NBTI emulation and the stress-mode bias check; the compact floorplan in three columns of rows with C1 above the output stage, 52.8 by 43.9 um, DRC and LVS clean in `signoff run`, every matched row inside a closed ring; after extraction the gain, linearity, reset and emulation rows are met at the five corners, while the gain spread, temperature, valid-time and supply rows stand open in `signoff/pending`, and the compact layout's wiring at 1.5 times, which is the wiring allowance now, takes the charge of a pulse past the rise of TEST; see `doc/nbti_sensor.rst` |

`signoff/pending` is the list of every open item, and `make check` prints it at the end.

## Tools

The build needs the following, which the machine image provides.

| tool | used for |
| --- | --- |
| KLayout with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | drawing the layouts from the kit's PCells |
| Python 3.11 or 3.12 | the library and its tests; the Hdl21 netlists, whose `hdl21==7.0.0` does not install on 3.13 or later |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice, Magic and Netgen | run by `signoff` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

    make              # creates .venv and .venv-hdl21, then builds every netlist and layout into build/
    make check-rings  # fails unless every matched pair of the test cells and the sensor lies in a closed tap ring
    make stress-bias  # fails unless every pMOS of the sensor's measured path but the stressed Mpi rests in stress mode, on the schematic and the extraction
    make check        # make, the ring check, pytest, the sizing and stress-mode checks, signoff run on both configurations, and the offset table
    signoff sim signoff/nbti_sensor.toml gain --schematic --corner tt   # a sensor bench on the schematic
    signoff sim signoff/nbti_sensor.toml timing --schematic   # TEST timing and STRESS level, which no row reads
    .venv/bin/python tools/step_study.py --steps 10p 20p --reltol 1e-4 1e-5   # the gain bench at several steps and tolerances
    .venv/bin/python tools/step_study.py --netlist build/extracted/nbti_sensor.spice --bench settle --tmax 50p 100p   # the same on the extraction
    signoff extract signoff/nbti_sensor.toml nbti_sensor   # writes the extracted netlist to build/extracted/, as make stress-bias does
    .venv/bin/python tools/wiring_study.py wiring --nets OUTSTR OUTREF   # the wiring capacitance of nets in the extraction
    .venv/bin/python tools/wiring_study.py bench --corner tt --extraction build/extracted/nbti_sensor.spice   # the gain bench on the schematic with the extraction's wiring added
    .venv/bin/python tools/wiring_study.py bench --allowance --scale 1 --corner ss_cold   # the same with the wiring allowance, at a fraction K of the compact layout's wiring (the table holds K = 1.5)
    .venv/bin/python tools/wiring_study.py bench --bench cliff --allowance --corner tt   # the gain with the TEST-low time 20 % shorter; --bench supply, temperature and edges too
    .venv/bin/python tools/wiring_study.py bench --parameters FILE --allowance --corner tt   # the same for the sensor of another parameter file
    .venv/bin/python tools/wiring_study.py sensitivity --corner ss_cold   # the gain change for 1 fF more on each net, with the allowance; --bench supply for the supply current
    .venv/bin/python tools/wiring_study.py table --before OLD --after build/extracted/nbti_sensor.spice   # the wiring of every net beside its allowance
    .venv/bin/python tools/wiring_hand.py --nets MEAS str_out   # the wiring of labelled nets by hand from the GDS, against the extraction
    klayout -zz -r tools/floorplan_search.py -rd seed=2   # searches the order, column and orientation of the rows (KLAYOUT_PATH set as for make)
    .venv/bin/python tools/wiring_study.py allowance --scale 1.5 --schematic S --extraction E --commit C   # rewrites the allowance from a layout's extraction (see its first lines)
    .venv/bin/python tools/window_study.py gate_switched_source_lean   # the screen of a variant of the window conversion (doc/nbti_half.rst, attempts 14 to 16)
    klayout -zz -r tools/floorplan.py -rd gds=build/gds/nbti_sensor.gds -rd output=doc/nbti_sensor_floorplan.png   # the floorplan picture and the area of each part
    .venv/bin/python -m tabcell.sizing   # sizes C1 of the sensor with the wiring allowance and rewrites its report
    signoff sim signoff/nbti_half.toml mismatch --schematic --samples 40   # the half's gain spread and offset

`signoff/nbti_half.toml` is a design configuration of one sensor half for `signoff sim`. It has no locked limits, and `make check` does not run it.

`make check` is the test command, and `.ci/run` calls it. Its sizing check reruns the charge measurements of `tabcell.sizing` at ff at -40 C and ff_hot, the two conditions that set the rule in the full search, and fails unless two units fewer than the C1 of the parameter file saturate the reading and that C1 does not. The layouts go to `build/gds/`, the schematic netlists to `build/netlist/`, and the sign-off reports to `build/signoff/NAME/`. Nothing under `build/` is committed.

The netlists come from Hdl21 7.0 and ihp-hdl21 7.0, both from PyPI, in `.venv-hdl21`. `make` builds that environment with the first of `python3.12`, `python3.11` and `python3` that is version 3.11 or 3.12, and stops at once with one line naming those versions when none is (`make HDL21_INTERPRETERS=...` gives other candidates). Every size is written with its unit prefix (`w='1000n'`), because the kit's subcircuits read a bare number in metres.

## Primitives

The parameters of each test cell are in `tabcell/params/CELL.toml`, in um. `make` checks them before KLayout runs and refuses a value that the kit's PCells can't draw, naming the parameter. The sensor's layout reads `tabcell/params/nbti_sensor.toml`, whose `[layout]` table holds the dummy fingers and the resistor segments, and `make` checks it the same way. `doc/primitives.rst` describes each primitive, its parameters, ports, layout and bench, and the figures of its last sign-off.

## Documents

| file | contents |
| --- | --- |
| `doc/primitives.rst` | the primitives, their test cells, benches and sign-off figures |
| `doc/nbti_sensor.rst` | the sensor: its circuit, ports, operation, NBTI emulation, stress-mode bias, layout and figures; `doc/nbti_sensor_floorplan.png` is its floorplan, drawn by `tools/floorplan.py` |
| `doc/nbti_half.rst` | one sensor half: its circuit, operation, mismatch figures and design attempts |
| `doc/nbti_half_sizing.rst` | the integrator sizing report, written by `python -m tabcell.sizing` |
| `doc/design_review.rst` | the faults that the reviews of the plan found, their fixes and the tests that cover them |
