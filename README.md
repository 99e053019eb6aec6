# tabcell

tabcell is a Python library of parameterised layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is `nbti_sensor`, a differential NBTI slew-rate sensor that is placed unchanged on every shuttle tile. Each primitive is a Python function that draws with the kit's SG13_dev PCells and its own wires, and has a Hdl21 generator for its schematic. Every primitive is signed off through a small test cell.

## Status

| part | state |
| --- | --- |
| matched inverter pair (`inverter_pair_test`) | drawn, DRC and LVS clean, `pair_skew` met at all five corners after extraction |
| current mirror (`current_mirror_test`) | drawn, DRC and LVS clean, `mirror_ratio` met at all five corners after extraction |
| cap_cmim unit array, rppd resistor string, isolated NMOS guard ring | not built |
| `nbti_sensor` | specification and configuration only; no schematic or layout yet |

`signoff/pending` is the list of every open item, and `make check` prints it at the end.

## Tools

The build needs the following, which the machine image provides.

| tool | used for |
| --- | --- |
| KLayout with the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | drawing the layouts from the kit's PCells |
| Python 3.11 | the library, its tests and the Hdl21 netlists |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification's benches |
| ngspice, Magic and Netgen | run by `signoff` |

Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Use

    make          # creates .venv and .venv-hdl21, then builds every netlist and layout into build/
    make check    # make, pytest, then signoff run on signoff/primitives.toml and signoff/nbti_sensor.toml

`make check` is the test command, and `.ci/run` calls it. The layouts go to `build/gds/`, the schematic netlists to `build/netlist/`, and the sign-off reports to `build/signoff/NAME/`. Nothing under `build/` is committed.

The netlists come from Hdl21 7.0 and ihp-hdl21 7.0, both from PyPI, in `.venv-hdl21`. Every size is written with its unit prefix (`w='1000n'`), because the kit's subcircuits read a bare number in metres.

## Parameters

The parameters of each test cell are in `tabcell/params/CELL.toml`, in um. A value that the kit's PCells can't draw is refused by `python -m tabcell.cells check CELL`, which `make` runs before KLayout, with an error that names the parameter.

| parameter of `inverter_pair` | meaning | drawable range |
| --- | --- | --- |
| `nmos_width`, `pmos_width` | width of one finger | at least 0.3 um, on the 10 nm grid |
| `nmos_length`, `pmos_length` | gate length | 0.13 um to 10 um, on the 10 nm grid |
| `nmos_fingers`, `pmos_fingers` | fingers of each of the A and B devices | even, at least 2; half of them may be at most 10 um wide in all |
| `dummies` | dummy fingers at each end of a row | at least 1; at most 10 um wide |

| parameter of `current_mirror` | meaning | drawable range |
| --- | --- | --- |
| `device` | `nmos` (sources on VSS) or `pmos` (sources on VDD) | |
| `width`, `length`, `fingers` | finger width, gate length and fingers of one unit | as for the inverter pair; one unit at most 10 um wide |
| `order` | the units from left to right, A for the diode-connected input and B for the output | reads the same from both ends |
| `ratio` | output current over input current | whole number, equal to the count of B over the count of A |
| `dummies` | dummy fingers at each end of the row | at least 1; at most 10 um wide |

## Layout

The pair is drawn as two rows of like devices, the nMOS row in a ptap ring and the pMOS row in an ntap ring inside one NWell. Each row holds the A and B devices as halves in the order A B B A, with dummies at both ends whose gates are tied to the ring. The drains of A and B face each other, so both outputs see the same neighbours. The drain and gate tracks run on Metal2 inside the ring, all four of equal length, and A's tracks are the outer ones in the nMOS row and B's in the pMOS row. The inputs and outputs cross between the rows on Metal3, where they are labelled.

The current mirror is one such row in its own ring, with the units in the given order. The drains of the input units run to the outer Metal2 track, which a Metal3 strap joins to the gate track, and the drains of the output units run to the inner track.

## Documents

| file | contents |
| --- | --- |
| `doc/design_review.rst` | the faults that the reviews of the plan found, their fixes and the tests that cover them |
