# tabcell

tabcell is a Python library of parameterised layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is `nbti_sensor`, a differential NBTI slew-rate sensor that is placed unchanged on every shuttle tile. Each primitive is a Python function that draws with the kit's SG13_dev PCells and its own wires, and has a Hdl21 generator for its schematic. Every primitive is signed off through a small test cell.

## Status

| part | state |
| --- | --- |
| matched inverter pair (`inverter_pair_test`) | drawn, DRC and LVS clean, `pair_skew` met at all five corners after extraction |
| cap_cmim unit array (`cap_array_test`) | drawn, DRC and LVS clean, `cap_ratio` met at all five corners after extraction |
| current mirror, rppd resistor string, isolated NMOS guard ring | not built |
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

| parameter of `cap_array` | meaning | drawable range |
| --- | --- | --- |
| `unit` | side of one square cmim unit | on the 5 nm grid, from the cmim minimum to its maximum, and at least 2.4 um so that the PCell draws a top plate that takes a TopVia2 |
| `rows`, `columns` | size of the array without its dummies | at least 1 each |
| `assignment` | the units of A and B, one string of A and B for each row, top row first, rows separated by spaces | as many A as B, the same centroid for both, and one capacitor in each column |
| `dummy_ring` | a ring of dummy units around the array | 0 or 1 |

## Layout

The pair is drawn as two rows of like devices, the nMOS row in a ptap ring and the pMOS row in an ntap ring inside one NWell. Each row holds the A and B devices as halves in the order A B B A, with dummies at both ends whose gates are tied to the ring. The drains of A and B face each other, so both outputs see the same neighbours. The drain and gate tracks run on Metal2 inside the ring, all four of equal length, and A's tracks are the outer ones in the nMOS row and B's in the pMOS row. The inputs and outputs cross between the rows on Metal3, where they are labelled.

The cap_cmim unit array is a grid of square cmim PCells of library SG13_dev. Every unit's bottom plate lies on one Metal5 sheet, which is VSS, the common node of A and B. The top plates are the PCells' TopMetal1, and a TopVia2 on each one joins it to a TopMetal2 line over its column. The lines of A run down to a bar below the array and those of B up to a bar above it, where A and B are labelled. Both bars span every column, so they load A and B alike. Each dummy top plate is tied to the Metal5 sheet through TopVia1 cuts on a TopMetal1 tab that leaves the array outwards. A ptap ring under the edge of the sheet ties the substrate to VSS, and a via stack on each side joins it to the sheet. The pitch is the unit plus the plan's 1.41 um, widened where the TopMetal1 plates or the TopMetal2 lines need more space.

| port of `cap_array` | layer | description |
| --- | --- | --- |
| A | TopMetal2 | top plates of capacitor A |
| B | TopMetal2 | top plates of capacitor B |
| VSS | Metal1 | bottom plates of both capacitors, dummy units and substrate tie |

The test cell is one row in the order ABBABAAB with a dummy ring, about 56 fF for each capacitor. A half turn of the layout maps A onto B, so both see the same dummies and the same wiring. Only an assignment that a half turn maps onto its complement has this property. In ABBA, for example, both outer column lines belong to A and run beside the dummy column, so A gets more wiring capacitance to VSS than B.

## Documents

| file | contents |
| --- | --- |
| `doc/design_review.rst` | the faults that the reviews of the plan found, their fixes and the tests that cover them |
