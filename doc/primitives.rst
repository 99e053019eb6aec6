Primitives
==========

Each primitive is a Python function in ``tabcell/primitives/`` that draws into a ``klayout.db.Layout`` from the kit's SG13_dev PCells and its own wires, and an Hdl21 generator of its schematic. Each is signed off through a test cell in ``signoff/primitives.toml``, whose parameters are in ``tabcell/params/CELL.toml`` in um. ``make`` runs ``python -m tabcell.cells check CELL`` before KLayout, and a value that the kit's PCells can't draw is refused there with an error that names the parameter.

Every group of matched devices sits in a cell of its own whose name ends in ``_matched``, with a closed tap ring drawn around it in the parent: a ptap ring around nMOS devices and resistors, and an ntap ring inside an NWell around pMOS devices.

The rows of the inverter pair and the mirror come from one function, ``mos_row.draw_row``, which the sensor's layout uses for all its transistors. Each unit of a row names the track of its drain, gate and source, and a terminal without a track joins the ring, which is the row's rail. A track named alone spans every unit. Tracks named together share one height, and each then spans only the units it joins, which the sensor uses for the two halves of a row in the order A B. A net may be named on two heights, and its devices join the inner one. A row may have no dummies, for rows of logic that are not matched, and its ring may stand further from the outermost tracks than the test cells' 0.3 um.

Matched inverter pair
---------------------

The pair holds two identical inverters A and B, the stressed and the reference inverter of the sensor. It is drawn as two rows of like devices, the nMOS row in a ptap ring and the pMOS row in an ntap ring inside one NWell. Each row holds the A and B devices between dummies at both ends whose gates are tied to the ring. In the order A B B A each device is split into two halves around the centre of the row, which cancels a linear gradient. In the order A B each device stays whole, for a device whose best size is one finger, and a gradient along the row then reaches A and B unequally. The drains of A and B face each other, so both outputs see the same neighbours. The drain and gate tracks run on Metal2 inside the ring, all four of equal length and at least as long as the crossings to Metal3 need, and A's tracks are the outer ones in the nMOS row and B's in the pMOS row. The inputs and outputs cross between the rows on Metal3, where they are labelled. The test cell ``inverter_pair_test`` draws the sensor's own mpi and mni as ``tabcell/params/nbti_sensor.toml`` gives them, and ``tests/test_nbti_half.py`` holds the two files equal.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - drawable range
   * - ``nmos_width``, ``pmos_width``
     - width of one finger
     - at least 0.3 um, on the 10 nm grid
   * - ``nmos_length``, ``pmos_length``
     - gate length
     - 0.13 um to 10 um, on the 10 nm grid
   * - ``nmos_fingers``, ``pmos_fingers``
     - fingers of each of the A and B devices
     - in the order ABBA even and at least 2, with each half at most 10 um wide; in the order AB at least 1, with the device at most 10 um wide
   * - ``dummies``
     - dummy fingers at each end of a row
     - at least 1 and at most 10 um wide
   * - ``order``
     - ``ABBA`` or ``AB``
     - one of the two

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - INA, INB
     - Metal3
     - inputs of A and B
   * - OUTA, OUTB
     - Metal3
     - outputs of A and B
   * - VDD
     - Metal1
     - ntap ring, pMOS sources and dummies
   * - VSS
     - Metal1
     - ptap ring, nMOS sources, dummies and substrate

The ``pair`` bench drives both inputs from one source with a 20 ps falling edge, loads each output with 10 fF, runs for 15 ns, which the slow rise of the sensor's inverter needs, and prints the 10 to 90 % rise times ``rise_a`` and ``rise_b`` and ``skew_pct``.

Current mirror
--------------

The mirror is one row of units in its own ring. A marks a unit of the diode-connected input and B a unit of the output, and the units stand in the order given. The drains of the input units run to the outer Metal2 track, which a Metal3 strap joins to the gate track, and the drains of the output units run to the inner track. The test cell is a pMOS mirror of the kind of the integrator's Mp2 and Mp3, in the order ABBA.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - drawable range
   * - ``device``
     - ``nmos`` with its sources on VSS, or ``pmos`` with its sources on VDD
     -
   * - ``width``, ``length``, ``fingers``
     - finger width, gate length and fingers of one unit
     - as for the inverter pair, with one unit at most 10 um wide
   * - ``order``
     - the units from left to right
     - A and B only, reading the same from both ends
   * - ``ratio``
     - output current over input current
     - a whole number, equal to the count of B over the count of A
   * - ``dummies``
     - dummy fingers at each end of the row
     - at least 1 and at most 10 um wide

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - IN
     - Metal3
     - drain and gate of the input
   * - OUT
     - Metal2
     - drain of the output
   * - VDD or VSS
     - Metal1
     - ring, sources and dummies

The ``mirror`` bench sinks 10 uA from IN, holds OUT at the voltage of IN with a controlled source, and prints ``iin_ua``, ``iout_ua`` and ``ratio_error_pct``. The bench holds the design ratio as a parameter, and a test holds it equal to the parameter file's ``ratio``.

rppd resistor string
--------------------

The string is one row of straight segments from a single rppd PCell (``b = 0``, ``SegmentConnection = None``), with dummies at both ends and the A and B segments in the order of ``interleaving`` repeated. Each chain starts at the bottom head of its first segment and turns at alternate ends. Neighbouring heads are joined at head level, and a joint that spans other segments runs on a Metal1 track above or below the heads. A pattern whose joints at one end overlap without nesting can't be wired in Metal1 alone and is refused. Both heads of every dummy run to the ring. The segments are kept far enough apart for the SalBlock, pSD and EXTBlock of each to keep their own spacing rules, which sets the least gap to 2 Sal.c + Sal.b = 0.82 um.

The test cell uses 0.5 um by 2 um segments, four for each resistor in the order A B B A A B B A, which gives about 4.7 kOhm each, near the R1 of the sensor. It is extracted with wire resistance (``parasitics = "rc"``), so the contact heads and Metal1 joints count in the figure.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - drawable range
   * - ``width``, ``length``
     - width and length of one segment
     - at least the kit's ``rppd_minW`` and ``rppd_minL`` (0.5 um), on the 5 nm grid
   * - ``gap``
     - space between the bodies of neighbouring segments
     - at least 0.82 um, on the 5 nm grid
   * - ``segments``
     - segments of each of A and B
     - at least 1, and 2 x ``segments`` a whole number of repeats of ``interleaving``
   * - ``interleaving``
     - order of A and B segments, repeated along the row
     - A and B only, equal counts, common centroid, joints that Metal1 can nest
   * - ``dummies``
     - dummy segments at each end
     - at least 1

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A1, A2
     - Metal1
     - ends of resistor A
   * - B1, B2
     - Metal1
     - ends of resistor B
   * - VSS
     - Metal1
     - tap ring, dummies and substrate

The ``resistors`` bench applies VDD across each resistor and prints ``r_a``, ``r_b`` and ``ratio_error_pct``. The ngspice model widens the drawn width by 6 nm in the rppd subcircuit and by ``xw`` = 6 nm in its r3_cmc card, and adds ``rzspec / w`` at each contact head, so one segment simulates at rsh l / (w + 12 nm) + 2 rzspec / w with rsh = 260 ohm per square at ``res_typ``. ``tests/test_resistor_string.py`` holds the schematic's R_A at tt to this sum within 2 %.

cap_cmim unit array
-------------------

The array is a grid of square cmim PCells. Every bottom plate lies on one Metal5 sheet, which is VSS and the common node of A and B. A TopVia2 on each top plate joins it to a TopMetal2 line over its column. The lines of A run down to a bar below the array and those of B up to a bar above it, and both bars span every column, so they load A and B alike. Each dummy top plate is tied to the sheet through TopVia1 cuts on a TopMetal1 tab. A ptap ring under the edge of the sheet ties the substrate to VSS. The pitch is the unit plus the plan's 1.41 um, widened where the plates or lines need more space. ``cap_array.array`` draws the array without its ring too, for an array above other devices, and then returns the boxes of the bars and of the sheet, so that the parent ties the sheet to VSS and joins the bars.

The test cell is one row in the order ABBABAAB of 3 um units with a dummy ring, about 56 fF for each capacitor, and takes 1023 um2. A half turn of the layout maps A onto B, so both see the same dummies and the same wiring. Only an assignment that a half turn maps onto its complement has this property. In ABBA, for example, both outer column lines belong to A and run beside the dummy column, so A gets more wiring capacitance to VSS than B.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - drawable range
   * - ``unit``
     - side of one square unit
     - on the 5 nm grid, up to the cmim maximum, and at least 2.4 um so that the PCell's top plate takes a TopVia2
   * - ``rows``, ``columns``
     - size of the array without its dummies
     - at least 1 each
   * - ``assignment``
     - one string of A and B for each row, top row first, rows separated by spaces
     - as many A as B, one centroid for both, one capacitor in each column
   * - ``dummy_ring``
     - a ring of dummy units around the array
     - 0 or 1

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - A, B
     - TopMetal2
     - top plates of the two capacitors
   * - VSS
     - Metal1
     - bottom plates, dummy units and substrate tie

The ``caps`` bench prints ``c_a``, ``c_b`` and ``ratio_error_pct`` from the AC current into each top plate. The hand figure of C_A is 4 units of 9 um2 at the kit's 1.5 fF/um2, 54 fF. The schematic at tt gives 55.92 fF in ``signoff sim signoff/primitives.toml caps --corner tt --schematic``, and the 1.92 fF between them is the model's perimeter term of 0.04 fF/um. ``tests/test_cap_array.py`` holds C_A to the hand figure within 15 %.

NMOS guard ring with buried-layer isolation
--------------------------------------------

``guard_ring.draw_ring`` draws three rings around a given inner box: a ptap ring that ties the isolated p-well, an ntap ring inside an NWell ring that ties the tub to VDD, and nBuLay under the whole tub, which closes it from below. The ntap ring is at least 1 um wide, the nBuLay width rule NBL.a. The test cell ``guard_ring_test`` holds one nMOS of 2 x 1 um by 0.13 um inside, and a ptap ring on VSS outside ties the substrate.

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - drawable range
   * - ``inner_width``, ``inner_height``
     - hole of the inner ptap ring
     - at least 3 um, the test nMOS with its wiring, on the 5 nm grid
   * - ``tap_width``
     - width of the inner and the substrate ptap rings
     - at least a contact with its enclosure, 0.3 um
   * - ``well_tap_width``
     - width of the ntap ring
     - at least NBL.a, 1 um

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - description
   * - D, G, S
     - Metal2, Metal1, Metal1
     - drain, gate and source of the nMOS
   * - PW
     - Metal1
     - the isolated p-well and the nMOS body
   * - VDD
     - Metal1
     - NWell ring and nBuLay
   * - VSS
     - Metal1
     - substrate

Signoff's extraction keeps PW as a net of its own with the nMOS body on it. The fault ``drop_nbulay`` in ``signoff/primitives.toml`` draws the ring without its nBuLay, and LVS then finds PW shorted to VSS. The extraction gives the wiring capacitance of PW, but not the junction capacitance between the p-well and the tub or between the tub and the substrate.

Closed-ring check
-----------------

``python -m tabcell.checks.rings GDS ...`` reads each layout with the klayout module, finds every placement of a cell whose name ends in ``_matched`` at any depth, and fails unless the diffusion and poly of that cell lie inside a hole of a closed ring of tap diffusion. Tap diffusion is Activ that carries a contact and no gate. Each failing placement is printed with its cell name and the centre of its devices in um, and the command exits non-zero. A missing or unreadable layout and a layout without a matched cell fail too. ``make check-rings`` runs it on every test cell with matched devices, and ``make check`` runs it after the build.

The check does not look at:

- whether the ring is ptap or ntap, or whether an ntap ring lies in an NWell;
- which net the ring is tied to, or how densely it is contacted, beyond one contact;
- matched devices drawn in a cell whose name lacks the suffix.

Results
-------

The figures below come from ``signoff run signoff/primitives.toml`` on extracted netlists. The inverter pair's row is from the run on the sources of commit fd5dac6, where the test cell draws the sensor's own inverter in the order A B with the Mpi of 0.30 by 1.00 um and one finger of Mni, and the other rows from the run on commit 30bb455, whose cells are unchanged. Both ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - pair_skew (%)
     - at most 1
     - 0.395
     - 0.392
     - 0.397
     - 0.396
     - 0.394
   * - mirror_ratio (%)
     - at most 2
     - 0.00006
     - 0.00002
     - 0.00018
     - 0.00008
     - 0.00004
   * - cap_ratio (%)
     - at most 1
     - 0
     - 0
     - 0
     - 0
     - 0
   * - res_ratio (%)
     - at most 1
     - 0.023
     - 0.025
     - 0.021
     - 0.023
     - 0.023

The extracted wiring is the only systematic difference between A and B in these netlists, so the ratio rows measure the symmetry of the layout. The cap array's extraction gives A and B identical wiring, hence the exact zero. The stretch row pair_skew_spread, 40 mismatch samples at tt, reached 3.89 % at 3 sigma against its goal of 5 % in the same run. pair_skew of the sensor's inverter in the order A B is at most 0.40 %, against 0.90 % for the slower inverter of the first conversion and about 0.18 % for the earliest test cell, a faster inverter in the order A B B A.
