# tabcell

tabcell is a Python library of parameterised layout primitives for the IHP SG13G2 process and of the analog blocks built from them. Its first block is `nbti_sensor`, a differential NBTI slew-rate sensor that is placed unchanged on every shuttle tile. Each primitive is a Python function that draws with the kit's SG13_dev PCells and its own wires, and has a Hdl21 generator for its schematic. Every primitive is signed off through a small test cell.

## Status

| part | state |
| --- | --- |
| matched inverter pair (`inverter_pair_test`) | drawn, DRC and LVS clean, `pair_skew` met at all five corners after extraction |
| current mirror (`current_mirror_test`) | drawn, DRC and LVS clean, `mirror_ratio` met at all five corners after extraction |
| rppd resistor string (`resistor_string_test`) | drawn, DRC and LVS clean, `res_ratio` met at all five corners after extraction with wire resistance |
| cap_cmim unit array (`cap_array_test`) | drawn, DRC and LVS clean, `cap_ratio` met at all five corners after extraction |
| isolated NMOS guard ring | not built |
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

| parameter of `resistor_string` | meaning | drawable range |
| --- | --- | --- |
| `width`, `length` | width and length of one straight rppd segment | at least the kit's `rppd_minW` and `rppd_minL` (0.5 um), on the 5 nm drawing grid |
| `gap` | space between the bodies of neighbouring segments | at least 0.82 um (see below), on the 5 nm drawing grid |
| `segments` | segments of each of the resistors A and B | at least 1; the 2 x `segments` segments must be a whole number of repeats of `interleaving` |
| `interleaving` | order of A and B segments, repeated along the row | A and B only, equal counts, common centroid, joints that Metal1 can nest |
| `dummies` | dummy segments at each end of the row | at least 1 |

| parameter of `cap_array` | meaning | drawable range |
| --- | --- | --- |
| `unit` | side of one square cmim unit | on the 5 nm grid, from the cmim minimum to its maximum, and at least 2.4 um so that the PCell draws a top plate that takes a TopVia2 |
| `rows`, `columns` | size of the array without its dummies | at least 1 each |
| `assignment` | the units of A and B, one string of A and B for each row, top row first, rows separated by spaces | as many A as B, the same centroid for both, and one capacitor in each column |
| `dummy_ring` | a ring of dummy units around the array | 0 or 1 |

## Layout

### Inverter pair

The pair is drawn as two rows of like devices, the nMOS row in a ptap ring and the pMOS row in an ntap ring inside one NWell. Each row holds the A and B devices as halves in the order A B B A, with dummies at both ends whose gates are tied to the ring. The drains of A and B face each other, so both outputs see the same neighbours. The drain and gate tracks run on Metal2 inside the ring, all four of equal length, and A's tracks are the outer ones in the nMOS row and B's in the pMOS row. The inputs and outputs cross between the rows on Metal3, where they are labelled.

### Current mirror

The current mirror is one such row in its own ring, with the units in the given order. The drains of the input units run to the outer Metal2 track, which a Metal3 strap joins to the gate track, and the drains of the output units run to the inner track.

### Resistor string

The string is one row of straight segments from a single rppd PCell of SG13_dev (`b = 0`, `SegmentConnection = None`), with the dummies at both ends and the A and B segments in the order of `interleaving` repeated. The test cell uses 0.5 um by 2 um segments, four for each resistor in the order A B B A A B B A, which gives about 4.7 kOhm each, near the R1 of the sensor. The segments sit in a subcell, and a ptap ring on VSS is drawn around it in the parent. VSS is the only substrate tie, and each segment's bulk is VSS in the schematic.

Each chain starts at the bottom head of its first segment and turns at alternate ends, so the joints of A and B alternate between the top and the bottom of the row. Neighbouring heads are joined at head level. A joint that spans other segments runs on a Metal1 track above or below the heads, one level above the joints that it spans. A pattern whose joints at one end overlap without nesting can't be wired in Metal1 alone and is refused. Both heads of every dummy run straight to the ring. The ends A1, A2, B1 and B2 are labelled on their contact heads, and VSS on the ring.

The segments are kept apart far enough for the SalBlock, pSD and EXTBlock that the PCell draws around each of them to keep their own spacing rules, which sets the least gap to 2 Sal.c + Sal.b = 0.82 um. Closer segments, whose blocks would merge, are not drawn.

| port | description |
| --- | --- |
| A1, A2 | ends of resistor A, on Metal1 |
| B1, B2 | ends of resistor B, on Metal1 |
| VSS | tap ring, dummies and substrate |

The schematic has one rppd instance of ihp-hdl21 for each segment, in series, and one for each dummy with all of its terminals on VSS. The `resistors` bench applies VDD across each resistor and prints `r_a`, `r_b` and `ratio_error_pct`. With `parasitics = "rc"` the extracted netlist carries the resistance of the contact heads and of the Metal1 joints.

The ngspice model widens the drawn width twice, by 6 nm in the rppd subcircuit (`weff`) and by `xw` = 6 nm in its r3_cmc card, and adds `rzspec / w` (35e-6 ohm m) at each contact head. A segment is therefore rsh x l / (w + 12 nm) + 2 rzspec / w, with rsh = 260 ohm per square at `res_typ` (`rsh_rppd` in cornerRES.lib). `tests/test_resistor_string.py` holds the schematic's R_A at tt to this sum.

### cap_cmim unit array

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
