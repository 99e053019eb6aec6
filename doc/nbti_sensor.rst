Differential NBTI sensor
========================

``nbti_sensor`` measures the threshold shift of one pMOS that ages under a stress waveform, against an identical copy that rests. Each half of the sensor turns the rise of its inverter under test into charge on its integrating capacitor C1 over seven test pulses. The charge of one pulse flows from the moment the inverter's output, node x, crosses a detector's threshold until a replica ramp shared by both halves crosses the same threshold. The aged pMOS of the stressed half rises more slowly, so its window is shorter and its half collects less charge, and the output is

    Vdiff = V(OUTREF) - V(OUTSTR)

which grows with the shift. The circuit of one half, its conversion, its sizes and its design history are in ``doc/nbti_half.rst``. This document covers the whole sensor.

The generator is ``tabcell/blocks/nbti_sensor.py`` and the sizes are in ``tabcell/params/nbti_sensor.toml``. ``make`` writes the schematic netlist to ``build/netlist/nbti_sensor.spice``. It is built from sg13_lv_nmos, sg13_lv_pmos and cap_cmim only, and has no ideal element. ``tabcell/blocks/nbti_layout.py`` draws the layout from the same sizes (Layout below).

Circuit
-------

The two halves are two instances of one subcircuit, ``nbti_side``, which holds the input multiplexer, the core and C1 of a half. The replica ramp and the MEAS and LIFT inverters are shared.

.. list-table:: Instances of ``nbti_sensor``
   :header-rows: 1

   * - instance
     - subcircuit
     - function
   * - xstress
     - ``nbti_side``
     - the stressed half; its multiplexer passes STRESS in stress mode, and its output is OUTSTR; its mswitch and mreset have their drains on the rails and only load its input
   * - xreference
     - ``nbti_side``
     - the reference half; its multiplexer's STRESS input is tied to VDD, so its inverter input stays high and its Mpi rests; its mswitch and mreset start and reset the replica ramp; its output is OUTREF
   * - xreplica
     - ``nbti_replica``
     - the replica ramp and its detector, whose output RUN ends the charge of both halves
   * - xcontrol
     - ``nbti_control``
     - the MEAS inverter, which drives the multiplexers and the gates of mramp and Mndisch through MEASB, and the LIFT inverter, which drives the source of Mndisch

.. list-table:: Instances of ``nbti_side``
   :header-rows: 1

   * - instance
     - subcircuit
     - function
   * - xmux
     - ``nbti_mux``
     - NAND-NAND multiplexer: TEST while MEAS is high, STRESS while it is low; its first NAND2 gives PICK to the detector
   * - xcore
     - ``nbti_half_core``
     - inverter under test, detector, output stage and the replica's switch and reset
   * - xc1_1 and on
     - cap_cmim
     - C1, one instance for each unit of ``c1_units``, from OUT to VSS

The stressed inverter's input and output are the nets ``str_in`` and ``str_out`` of the top cell, and those of the reference are ``ref_in`` and ``ref_out``. The NBTI emulation finds the stressed Mpi by ``str_in`` and ``str_out``, so the layout labels both in its top cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD
     - supply
     - 1.2 V
   * - VSS
     - supply
     - ground and substrate
   * - MEAS
     - input
     - high selects measurement mode; low selects stress mode and resets C1
   * - TEST
     - input
     - test pulses; high outside a measurement, seven falling edges in each
   * - STRESS
     - input
     - stress waveform of the stressed inverter; low is DC stress
   * - OUTSTR
     - output
     - integrator voltage of the stressed half, valid while MEAS is high
   * - OUTREF
     - output
     - integrator voltage of the reference half, valid while MEAS is high

OUTSTR and OUTREF are high-impedance nodes. They are meant for a high-impedance reader of 0 to 50 fF, such as a comparator or the sample switch of an ADC.

Operation
---------

In stress mode MEAS is low. The stressed inverter follows STRESS, the reference inverter's input is high, Mpm holds both inverter outputs high and mhigh the replica node, the detectors hold DRIVE and RUN high, and Mndisch holds both C1 at VSS through LIFT.

A measurement starts when MEAS rises, which removes the stress. TEST stays high for at least 2 ns and then gives seven pulses at 200 MHz with 50 % duty. Both multiplexers pass TEST, so both inverters and the replica start from the same falling input edge. In each pulse, msource of a half charges its C1 from the crossing of its node x until the replica's crossing. On the extraction the rise of TEST ends part of the charge at ss_cold and tt, so the gain and the zero-shift Vdiff move with the TEST-low time and edge. TEST must give the bench's low time of 2.5 ns at half VDD in every read, since a low time 5 % shorter from a kit buffer fails the gain row at ss and 125 C. After the seventh pulse TEST stays high, mhold and msource are off, and the outputs hold their value until MEAS falls, for at most 2 us. When MEAS falls, C1 is reset.

A fresh sensor reads an offset of either sign from mismatch. The reading is the change of Vdiff from a value stored when the sensor was fresh, at the same temperature.

The bench stimulus is that of the plan: MEAS rises at 10 ns, TEST falls first at 12.5 ns with a period of 5 ns, every edge takes 20 ps, and each output carries 50 fF.

NBTI emulation
--------------

An aged Mpi is emulated by a source of the shift in series with its gate, positive towards the gate. ``tabcell.emulation.shift_gate(netlist, shift_mv)`` puts that source into a copy of a netlist. It flattens the top subcircuit first, because both halves are instances of ``nbti_side`` and a source inside it would shift the reference Mpi too (design review R7). It then selects every sg13_lv_pmos whose gate is on ``str_in`` and whose diffusions are on ``str_out`` and VDD, in either order, because Magic writes source and drain of mirrored fingers in either order (R6). A net that an "rc" extraction splits into ``NET__k`` pieces is matched by its pieces. The function fails on a netlist that it can't read and on one where it selects no device. The gate, output and supply nets are arguments, so ``tabcell.sizing`` uses the same function on its flat copy of the sensor.

The emulation bench, ``python3 -m tabcell.benches.emulation``, is the first bench of ``signoff/nbti_sensor.toml``. It takes from the edited netlist every pMOS finger whose gate is on ``str_in`` or on a shift source, so that a finger which ``shift_gate`` missed would show as an error, sweeps their gate with the drain at VSS, and finds the gate voltage at a drain current of 10 uA with ``shift_gate`` at 0 mV and at 40 mV. It prints the move as ``shift_mv`` and its distance from 40 mV as ``shift_error_mv``. The gate sweeps down to 1.2 V below VSS, because the long Mpi needs more than VDD of gate drive for 10 uA.

Stress-mode bias
----------------

In stress mode no pMOS of the measured path may sit under stress except the stressed Mpi (design review R1 and T2). ``python -m tabcell.benches.stress_bias NETLIST`` solves the operating point with MEAS low, STRESS low and TEST high, prints the source-gate voltage of every pMOS, and fails when a device that must rest sees more than half of VDD. The generator's ``stress_sets`` names the sets by path, and a pMOS that is in none of them fails the check too.

.. list-table::
   :header-rows: 1

   * - set
     - devices
     - reason
   * - stressed
     - Mpi of xstress
     - the aged device
   * - must rest
     - Mpi and mswitch of xreference; mp1, mprun, mptest, mhold and msource of both halves; mramp and mp1r of the replica; the pMOS of the LIFT inverter
     - the charge passes through them or they set its window, so their ageing would move the reading
   * - may be stressed
     - Mpm and mpmeas of both halves, mhigh and mpmeasr of the replica
     - they hold node x, DRIVE, the replica node and RUN high in stress mode and are off while a measurement runs
   * - may be stressed
     - mswitch of xstress
     - its drain is on VDD, so it only loads the stressed input and carries no charge
   * - may be stressed
     - the multiplexers of both halves
     - the measured falling edge of the inverter input is driven by the multiplexer's nMOS devices
   * - may be stressed
     - the MEAS inverter
     - it switches only when a measurement starts or ends

Every pMOS that must rest has its gate at VDD in stress mode, or its gate and source both at VDD: node x, the replica node, DRIVE and RUN are held high, TEST and MEASB are high, and the reference input is high. ``make check`` runs the check at the five corners of the limits file on the schematic and on the netlist that signoff extracts from the layout (``make stress-bias``), where each pMOS finger is judged as the schematic device with the same gate net and the same two diffusion nets in either order. On the compact floorplan of commit 80357c8 the worst device that must rest sits at 0.001 V on the extraction and 0.000 V on the schematic at every corner, against the limit of 0.60 V. In the hold, which the check does not solve, mp1 and mptest of both halves and mp1r have their gates at VSS (``tabcell:robustness:hold_stress``).

Benches
-------

Every bench of ``signoff/nbti_sensor.toml`` is a command, ``python3 -m tabcell.benches.NAME``, that edits the netlist that signoff gives it with ``shift_gate``, runs ngspice with one thread in its run folder and prints its figures as ``name = number``. It runs on the netlist that signoff extracts from the layout, and on the schematic under ``signoff sim ... --schematic``. Before it simulates, the bench leaves out every device whose terminals all lie on one net, the dummies of the matched rows (``tabcell.netlist.without_shorted``). A bench exits non-zero when a simulation fails or leaves a figure out, and it leaves out a figure that is undefined, such as the linearity of a flat curve, so that its row reads unmet. The transients use the bench stimulus above with a 20 ps step, and read both outputs 2 ns after the seventh pulse. signoff's [spice] options set reltol to 1e-4.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - prints
     - row
   * - emulation
     - ``.dc`` of the stressed Mpi's fingers with ``shift_gate`` at 0 and 40 mV
     - ``shift_error_mv``, ``shift_mv``
     - emulation
   * - gain
     - shifts of 0, 0.5, 10, 20, 30 and 40 mV, with 0 fF and with 50 fF on each output
     - ``gain_mv_per_mv`` and ``linearity_pct``, each the worse of the two loads; ``resolution_mv``, the larger of the two; each figure of each load
     - gain, linearity, resolution
   * - temperature
     - shifts of 0 and 40 mV at -40, 0, 27, 85 and 125 C in one run, at the corner's process and passives
     - ``gain_change_pct``, the largest less the smallest gain over the gain at 27 C; the gain at each temperature
     - gain_temperature
   * - mismatch
     - shifts of 0 and 40 mV in one run, so that both see the same sample; 40 samples at tt
     - ``gain_mv_per_mv`` and ``vdiff_zero_mv``, the zero-shift Vdiff
     - gain_spread
   * - timing
     - shifts of 0 and 40 mV with the bench stimulus, with TEST falling first 2.0 ns after MEAS rises, with STRESS low when MEAS rises, and with the TEST-low time 20 % shorter and the high time kept (the cliff run)
     - the change of Vdiff at each shift against the bench stimulus, and ``cliff_gain_change_pct``, the change of the two-point gain under the shorter TEST-low time
     - none, figures for the datasheet
   * - settle
     - one measurement at 40 mV, with MEAS held high until 2 us after it rose; at each corner, and in 5 samples at tt and at ff_hot
     - ``valid_ns``; ``hold_outstr_mv``, ``hold_outref_mv`` and ``hold_vdiff_mv``, the change of each from 2 ns after the seventh pulse to the end of the hold
     - valid_time; hold_vdiff_mismatch (printed only)
   * - reset
     - one measurement at 40 mV, then MEAS low for 20 ns
     - ``residual_mv``, the larger of the two outputs at the end
     - reset
   * - supply
     - one measurement, then MEAS low and STRESS at 10 MHz with 50 % duty for two periods, from 10 ns after MEAS falls
     - ``idd_meas_ua``, the average VDD current from MEAS rising to the end of the seventh pulse; ``p_stress_uw``, the average VDD power over the two periods
     - supply_current, stress_power
   * - sensitivity
     - ``.dc`` of one finger of the stressed Mpi, taken from the netlist, with and without a 20 mV gate-side shift, its drain at VSS
     - ``ioff_over_ion``, the relative change of the current at the gate at VDD over that at the gate at VSS
     - leak_sensitivity (printed only)

The gain is the least-squares slope of Vdiff over 0, 10, 20, 30 and 40 mV, and the resolution is the shift that moves Vdiff by 1 mV on the slope between 0 and 0.5 mV. After the sign-off, ``python -m tabcell.benches.offsets`` collects the zero-shift Vdiff of every mismatch sample into ``build/signoff/nbti_sensor/spec/mismatch/offsets.txt`` with its mean and sigma. The valid time runs from MEAS rising until Vdiff enters, for good, the band of 0.25 mV about its value at the end of the 2 us hold. The reset bench's residual is a few microvolts, so its entry in ``signoff/nbti_sensor.toml`` gives ``as_printed`` for it, since signoff would otherwise take so small a figure for one without its unit's prefix.

``signoff run`` does not run the timing bench, since no row reads it. It is run by hand::

    signoff sim signoff/nbti_sensor.toml timing --schematic --corner tt

The halve_c1 fault, ``tests/faults/halve_c1.patch``, cuts C1 of each half from 6 units to 3. The C1 array draws each half in whole columns, so it takes only even counts, and the patched build stops at the layout's check. A unit of half the area, 2.12 um on a side, was tried in its place on a working copy; the array refuses it too, since its top plate is then too narrow for the TopVia2 of the column lines. signoff counts the refused build as no catch, and the fault stays open in ``signoff/pending``.

Layout
------

``make build/gds/nbti_sensor.gds`` draws the sensor with ``klayout -zz -r tools/draw.py`` from the kit's PCells, through ``tabcell/blocks/nbti_layout.py``. The floorplan is two-dimensional: the rows stand in three columns, and C1 lies above the middle one. ``doc/nbti_sensor_floorplan.png`` is the picture that ``klayout -zz -r tools/floorplan.py -rd gds=build/gds/nbti_sensor.gds -rd output=doc/nbti_sensor_floorplan.png`` draws, and the same command prints the size of each part.

.. image:: nbti_sensor_floorplan.png

Each pair of like devices of the two halves is one matched row in its own closed guard ring, with a dummy finger at both ends, A B for a one-finger device and A B B A for an even count, the stressed half A. mp1r of the replica sits in the middle of the row of mp1, so that the three detectors on node x and on the replica node are drawn alike. The gates of both multiplexers and of the control are one row of pMOS and one of nMOS, the stressed half's gates on the left, the reference half's mirrored on the right and the control between them. The remaining devices of the replica are rows of one size each. A track of a pair of nets lies at one height with each net over its own half, and a track of a shared net spans only the units that it joins, so that the replica node lies over mp1r alone in the row of mp1.

``FLOORPLAN`` in ``tabcell/blocks/nbti_layout.py`` names the rows of each column from the bottom up, and ``FLIPPED`` the rows drawn upside down, with their gate tracks above their devices. The generator fails, naming the rows, on a floorplan that leaves a row out, names one twice or names one that the sizes do not draw, on two rows placed on top of each other, and on a cell larger than its box of 54 by 46 um.

.. list-table:: Columns of the floorplan of commit 80357c8, each from the bottom up
   :header-rows: 1

   * - column
     - rows
   * - left
     - mnm, mswitch, mni, mpi, mpm, mn1, mprun, mnrun, mnmeas
   * - middle, under C1
     - mramp, mn1r and mnmeasr, mreset, mhigh and mpmeasr, mp1 and mp1r, msource, mhold, mndisch
   * - right
     - mresetm, the logic's nMOS, the logic's pMOS, mptest, mntest, mpmeas

Each net of a column is joined by one vertical Metal3 spine over the span of its own pins, with Metal2 stubs to them, and the spines stay within their column. A net with pins in more than one column has one spine in each and a horizontal Metal4 line at a height of its own that joins them. Each column has VDD on Metal3 at its left and VSS at its right, and two Metal2 lines below the rows join the rails of all columns. The spines of node x and of the replica node keep 1.2 um from any other spine, those of DRIVE and of the outputs 1.2 um, and the others 0.6 um.

C1 of both halves is one cap_cmim array, 6 units of each half in the columns A B B A in 3 rows with a ring of dummy units, turned so that the bar of A lies on the left. It sits above the middle column with its centre over the column's centre, so that the lines of OUTSTR and OUTREF to the stacks outside their bars mirror each other. Its Metal5 sheet reaches VSS through a Via3 and a Via4 on the VSS rails that pass beneath it. The outputs' ports lie on the edge nearer to the output stage, the other ports on the lower edge.

The order, column and orientation of the rows come from ``tools/floorplan_search.py``, a search by annealing that runs under KLayout (``klayout -zz -r tools/floorplan_search.py -rd steps=200000 -rd seed=S``, with KLAYOUT_PATH set as for ``make``). It scores a floorplan by the length of each net's spines and lines, weighted by the net's cost in the sensitivity tables of ``doc/nbti_half.rst``, keeps every column under 40 um and the output stage in the middle, and prints the ``FLOORPLAN`` and ``FLIPPED`` that it found. It is a search outside CI. Floorplan attempts below gives the attempts that led to the present floorplan.

The cell is 52.8 by 43.95 um, 2320.6 um2, which signoff gives as its area figure. The bounding box read from the GDS with KLayout gives the same 52.80 by 43.95 um, 2320.56 um2. Its rows take about 970 um2 of it.

``signoff run signoff/nbti_sensor.toml`` on commit 80357c8 passes DRC with the kit's KLayout deck, LVS against ``build/netlist/nbti_sensor.spice`` and the extraction. ``make check-rings`` passes with 18 matched cells, each inside a closed ring. The layout faults are patches in ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - must fail
     - run on commit 80357c8
   * - open_integrator_via
     - leaves out the via stack from the Metal4 line of OUTSTR up to the bar of its C1
     - lvs
     - caught
   * - narrow_spacing
     - adds a Metal1 tab from the ring of the lowest row of the left column that comes within M1.b less 10 nm of the ring above, the rule read from the kit module
     - drc
     - caught
   * - drop_guard_ring
     - draws the matched row of Mpi without its ring
     - the closed-ring check, ``make check-rings``
     - caught: mpi_matched is not inside a closed, contacted tap ring
   * - short_outputs_lvs
     - draws a Metal3 bridge between the pins of OUTSTR and OUTREF at the edge of the cell
     - lvs
     - caught
   * - short_outputs_gain
     - the same patch
     - the gain row, on the extraction of the patched layout at every corner
     - not judged: signoff refuses to extract a cell whose ports OUTSTR and OUTREF are shorted, so the gain row gets no value; ``short_outputs_lvs`` catches the bridge

Floorplan attempts
------------------

Each attempt below was drawn by the generator of its commit, or of a working copy where none is named, extracted with ``signoff extract signoff/nbti_sensor.toml nbti_sensor`` and summed with ``python tools/wiring_study.py table`` (wiring between nets of the schematic, and each x with the nets against it counted twice). The rows after extraction come from ``signoff run signoff/nbti_sensor.toml`` where one was made, and otherwise from ``signoff sim signoff/nbti_sensor.toml gain supply timing --corner C`` at ss_cold, tt and ff_hot. Areas are signoff's figure, the bounding box.

.. list-table::
   :header-rows: 1

   * - attempt
     - floorplan
     - area, wiring
     - figures after extraction
   * - 1
     - Three columns: the logic with mnm, mni, mpm and mpi; the output stage, the pMOS detector, mn1 and mp1 under C1; the nMOS detector, mreset, mswitch and the replica. Every track of a shared net spanned its whole row. A working copy.
     - 50.0 by 47.1 um, 2357 um2; 285.1 fF, str_out 9.52 fF and ref_out 9.42 fF counted as above, the replica node 9.9 fF
     - gain 1.223 (ss_cold), 0.979 (tt) and 0.622 mV/mV (ff_hot); supply 39.7 to 40.2 uA. Without the replica's nets (``bench --bench supply --extraction E --without run xr ramp``) the supply at ff_hot fell by 10.8 uA, without PICK or the inputs by 6.7 uA each.
   * - 2
     - The node x chain with the replica; the output stage and the detector under C1; the logic with mswitch, mreset and mresetm. A working copy.
     - 51.2 by 50.9 um, 2607 um2; 275.7 fF, the replica node 17.4 fF, since mreset lay beside the logic
     - not run
   * - 3
     - The nMOS detector with the node x rows; the replica, mp1 and the output stage under C1; the logic with the pMOS detector. A shared net's track spans only the units that it joins, so the replica node lies over mp1r alone in the row of mp1, and rows stand 0.4 um apart, 0.65 um between two NWells. A working copy.
     - 52.8 by 45.6 um, 2405 um2; 270.1 fF, str_out 9.54 fF, the replica node 5.9 fF
     - sign-off: gain 0.324 (ff_hot) to 0.877 mV/mV, spread 17.3 %, temperature 90.2 to 176.3 %, valid time up to 1693 ns, supply 38.1 to 38.7 uA
   * - 4
     - Found by ``klayout -zz -r tools/floorplan_search.py -rd steps=200000 -rd seed=1`` from attempt 3, with node x weighted 4 and the replica node 5 (commit a19fe14)
     - 52.8 by 43.8 um, 2313 um2; 264.9 fF, str_out 8.12 fF, the replica node 5.8 fF, stack2 and stack3 of each half 11 to 15 fF on lines across columns
     - sign-off: gain 0.532 to 1.000 mV/mV, spread 4.88 %, temperature 28.4 to 67.6 %, valid time 51 to 1254 ns, supply 39.1 to 39.5 uA; the cliff change -52.1 % at ss_cold
   * - 5
     - The same search with node x weighted 8 (commit 1588442; 16 gave the same floorplan)
     - 52.8 by 43.9 um, 2321 um2; 266.6 fF, str_out 8.03 fF, PICK 11.6 and 8.3 fF
     - sign-off: gain 0.545 to 0.864 mV/mV, spread 6.74 %, temperature 17.4 to 35.3 %, valid time 149 to 1189 ns, supply 36.0 to 36.5 uA; the cliff change -32.6 % at ss_cold
   * - 6
     - The same search started from attempt 5 with the inputs and PICK weighted 3 and DRIVE 2, by their cost in supply current, and the stacks 0.5 (``-rd seed=2``, commit 80357c8)
     - 52.8 by 43.9 um, 2321 um2; 257.6 fF, str_out 7.90 fF, ref_out 8.27 fF
     - sign-off: gain 0.580 to 0.840 mV/mV, spread 6.13 %, temperature 11.6 to 25.9 %, valid time 35 to 415 ns, supply 35.6 to 36.0 uA; the zero-shift Vdiff 4 to 8 mV against 23 to 47 mV in attempt 5

Wiring after extraction
-----------------------

The table gives the wiring of every net of the schematic, the capacitors of the extraction between nets of the schematic summed on each net, beside its share of the conversion's allowance, the first layout's extraction at a quarter (``doc/nbti_half.rst``, Wiring allowance). It is printed by::

    python tools/wiring_study.py table --table tabcell/params/nbti_wiring_allowance_first.toml --map tabcell/params/nbti_wiring_map_first.toml --before COLUMN --after COMPACT

where COLUMN is the extraction of the column layout, rebuilt in a worktree of commit 0afaf13 with ``signoff extract signoff/nbti_sensor.toml nbti_sensor``, and COMPACT that of commit 80357c8. A capacitor between two nets counts on both.

.. list-table:: Wiring of each net in fF, the first allowance beside the extraction of the column layout (commit 0afaf13) and of the compact floorplan (commit 80357c8)
   :header-rows: 1

   * - net
     - allowance (fF)
     - before (fF)
     - after (fF)
     - within the allowance
   * - ``MEAS``
     - 11.62
     - 41.55
     - 35.39
     - no
   * - ``OUTREF``
     - 6.04
     - 15.44
     - 15.61
     - no
   * - ``OUTSTR``
     - 5.64
     - 16.81
     - 17.87
     - no
   * - ``STRESS``
     - 2.79
     - 5.82
     - 6.23
     - no
   * - ``TEST``
     - 12.25
     - 21.89
     - 17.19
     - no
   * - ``lift``
     - 20.01
     - 50.61
     - 12.10
     - yes
   * - ``measb``
     - 24.10
     - 49.31
     - 22.17
     - yes
   * - ``ramp``
     - 2.95
     - 4.10
     - 2.38
     - yes
   * - ``ref_in``
     - 1.78
     - 7.88
     - 16.34
     - no
   * - ``ref_out``
     - 1.91
     - 9.54
     - 7.84
     - no
   * - ``run``
     - 12.08
     - 26.15
     - 11.60
     - yes
   * - ``str_in``
     - 1.76
     - 8.67
     - 15.35
     - no
   * - ``str_out``
     - 1.83
     - 9.40
     - 7.43
     - no
   * - ``xr``
     - 1.83
     - 10.66
     - 5.82
     - no
   * - ``xreference_pick``
     - 1.55
     - 22.84
     - 8.10
     - no
   * - ``xreference_xcore_drive``
     - 1.18
     - 10.93
     - 13.81
     - no
   * - ``xreference_xcore_low``
     - 0.90
     - 4.38
     - 6.38
     - no
   * - ``xreference_xcore_mid``
     - 0.90
     - 2.68
     - 3.46
     - no
   * - ``xreference_xcore_stack1``
     - 0.90
     - 1.84
     - 2.90
     - no
   * - ``xreference_xcore_stack2``
     - 0.90
     - 1.88
     - 9.24
     - no
   * - ``xreference_xcore_stack3``
     - 0.90
     - 1.55
     - 12.57
     - no
   * - ``xreference_xcore_top``
     - 3.42
     - 1.68
     - 2.55
     - yes
   * - ``xreference_xmux_pick_stress``
     - 1.38
     - 3.35
     - 4.65
     - no
   * - ``xreference_xmux_xnand_out_stack``
     - 0.18
     - 0.72
     - 1.06
     - no
   * - ``xreference_xmux_xnand_stress_stack``
     - 0.20
     - 0.79
     - 0.83
     - no
   * - ``xreference_xmux_xnand_test_stack``
     - 0.19
     - 0.73
     - 0.55
     - no
   * - ``xreplica_foot``
     - 0.88
     - 1.23
     - 1.32
     - no
   * - ``xstress_pick``
     - 1.55
     - 33.23
     - 9.02
     - no
   * - ``xstress_xcore_drive``
     - 1.09
     - 10.95
     - 14.37
     - no
   * - ``xstress_xcore_low``
     - 0.81
     - 4.11
     - 6.11
     - no
   * - ``xstress_xcore_mid``
     - 0.81
     - 2.79
     - 2.35
     - no
   * - ``xstress_xcore_stack1``
     - 0.81
     - 1.84
     - 1.99
     - no
   * - ``xstress_xcore_stack2``
     - 0.81
     - 1.87
     - 7.35
     - no
   * - ``xstress_xcore_stack3``
     - 0.81
     - 1.56
     - 10.29
     - no
   * - ``xstress_xcore_top``
     - 2.95
     - 1.69
     - 2.12
     - yes
   * - ``xstress_xmux_pick_stress``
     - 1.38
     - 3.35
     - 6.38
     - no
   * - ``xstress_xmux_xnand_out_stack``
     - 0.18
     - 0.72
     - 1.09
     - no
   * - ``xstress_xmux_xnand_stress_stack``
     - 0.20
     - 0.80
     - 0.91
     - no
   * - ``xstress_xmux_xnand_test_stack``
     - 0.19
     - 0.74
     - 0.60
     - no

The compact floorplan carries 257.6 fF between nets of the schematic, the same figure that signoff's extraction check prints as its wiring (257.64 fF), against 373.1 fF in the column and 151.8 fF of the first allowance. Six of the 39 nets lie within their share: LIFT, MEASB, RAMP, RUN and the source of msource in each half. The nets that fell most are PICK (33.2 to 9.0 fF in the stressed half), the replica node (10.7 to 5.8 fF), RUN (26.2 to 11.6 fF), MEAS, MEASB and LIFT. The inputs rose from 8.7 to 15.4 fF, since the logic lies in the right column and the inverters under test in the left, and the stacks of the detector rose to 7 to 13 fF, since mntest lies in another column than mnrun and mnmeas.

Node x carries 7.43 fF in the stressed half and 7.84 fF in the reference, of which 3.27 fF lies between the two x. With a capacitor to its inverter's input or to its DRIVE counted twice and one to the other x once (design review X2), str_out carries 7.90 fF and ref_out 8.27 fF, against 2 fF, and the two differ by 5.2 % against 5 %. OUTSTR and OUTREF carry 17.87 and 15.61 fF and differ by 12.7 % against 5 %. Their lines and spines mirror each other; the difference is OUTSTR's larger capacitance to VSS (9.82 against 7.85 fF), and it stayed when the left and right columns were swapped on a working copy (attempt 5's floorplan gave 17.56 against 15.09 fF swapped and 17.37 against 15.26 fF as drawn). The swap points to the array itself, where with 6 units a half the columns are A B B A and both columns next to the dummy ring are A's; no run of the array alone separated it.

The wiring of one control net and of one x was checked once by hand with ``python tools/wiring_hand.py --nets MEAS str_out`` on the GDS and extraction of commit 80357c8. The tool reads the area and perimeter of each wiring layer of the labelled net from the GDS and multiplies them by the coefficients of the kit's Magic extraction style (``ihp-sg13g2-extract.tech``, nominal variant): area to the substrate where no other shape lies below, perimeter to the substrate except where an edge faces another net within 1 um, each overlap with another net's shape above or below, and each facing edge by the style's sidewall coefficient over the distance. Poly counts over field only. It fails when a net lies more than 30 % from its extracted wiring.

.. list-table:: Wiring by hand against the extraction, commit 80357c8
   :header-rows: 1

   * - net
     - layers of the net
     - by hand (fF)
     - extracted (fF)
     - difference
   * - ``MEAS``
     - poly 2.71 um2 and 42.2 um, Metal1 5.13 um2 and 63.8 um, Metal2 16.75 um2 and 117.1 um, Metal3 26.06 um2 and 175.5 um, Metal4 8.01 um2 and 54.0 um
     - 30.32
     - 35.39
     - -14.3 %
   * - ``str_out``
     - poly 0.88 um2 and 7.9 um, Metal1 0.95 um2 and 12.1 um, Metal2 1.78 um2 and 14.8 um, Metal3 3.76 um2 and 26.3 um, Metal4 4.41 um2 and 30.0 um
     - 6.06
     - 7.43
     - -18.4 %

The gate area on the nets, 1.01 um2 on MEAS and 0.38 um2 on str_out, and the 0.31 um2 of drain diffusion on str_out are carried by the devices and not by the wiring. The same count with the substrate terms alone gave about 40 % of the extraction, so most of each net's wiring is to its neighbours. OUTSTR by the same tool reads 73 % below its extraction, since it leaves out the layers of the cap_cmim array, on which most of OUTSTR's capacitance to VSS lies.

Results after layout
--------------------

``signoff run signoff/nbti_sensor.toml`` on commit 80357c8 gives the rows below on the extracted netlist, each at the five corners of the limits file. The run took about 4 minutes for the rows on eight cores, which it shared with other runs.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, ss_cold, ff_hot, sf, fs
     - met after extraction
   * - gain
     - at least 0.5 mV/mV
     - 0.744, 0.840, 0.580, 0.758, 0.734
     - yes
   * - linearity
     - at most 10 % of span
     - 1.32, 1.63, 0.51, 1.30, 1.39
     - yes
   * - gain_spread
     - at most 5 %, 40 samples at tt
     - 6.13 %
     - no
   * - gain_temperature
     - at most 15 %
     - 13.5, 25.9, 18.4, 16.9, 11.6
     - at tt and fs
   * - valid_time
     - at most 100 ns
     - 40.4, 415.2, 35.0, 35.4, 87.2
     - not at ss_cold; with no load, not at ff_hot and fs either
   * - supply_current
     - at most 25 uA
     - 35.80, 36.02, 35.67, 36.03, 35.56
     - no
   * - reset
     - at most 0.5 mV
     - 0.018, 0.014, 0.042, 0.018, 0.018
     - yes
   * - emulation
     - at most 0.4 mV
     - 0.000, 0.000, 0.000, 0.000, 0.000
     - yes

The stretch rows: the stress power is 0.44 to 0.53 uW against 1 uW, met; the resolution 1.33 to 1.79 mV against 0.5 mV and the area 2320.6 um2 against 400 um2, missed. The offset-sensitivity comparison reads 8.3 at tt, against the 16 of the recovery-sensor paper.

The gain was also run on the extraction at the crossings, outside CI, with ``python tools/wiring_study.py bench --netlist EXTRACTION --as-is --corner C --vdd V`` on the extraction of commit 80357c8: 0.633 mV/mV at ss and 125 C, 0.703 at ff and -40 C, 0.836 at tt and 1.08 V, 0.635 at tt and 1.32 V, with 0.841 at ss_cold and 0.580 at ff_hot as in the sign-off. The gain row holds at each.

The timing bench on the same extraction (``signoff sim signoff/nbti_sensor.toml timing --corner C``) gives a zero-shift Vdiff of 8.0 mV at ss_cold, 4.2 mV at tt and 5.4 mV at ff_hot, and a change of the two-point gain under the 20 % shorter TEST-low time of -25.3 % at ss_cold, -11.6 % at tt and +1.9 % at ff_hot. At ss_cold and tt the rise of TEST still ends part of the charge after layout, so the gain there moves with the TEST timing and with temperature. The edges bench of the wiring study gives the times at which the nets of the stressed half's chain cross half VDD in the first pulse, in ns after TEST falls (``python tools/wiring_study.py bench --bench edges --corner ss_cold``, with ``--netlist EXTRACTION --as-is`` for the extraction and with ``--allowance`` and the first allowance's ``--table`` and ``--map`` for the schematic):

.. list-table:: Edges of the first pulse at ss_cold, in ns after TEST falls
   :header-rows: 1

   * - netlist
     - IN falls
     - x rises
     - DRIVE falls
     - XR rises
     - RUN falls
     - DRIVE rises
   * - schematic
     - 0.14
     - 0.53
     - 0.73
     - 0.87
     - 1.06
     - 1.19
   * - schematic with the first allowance
     - 0.19
     - 0.68
     - 0.92
     - 1.13
     - 1.51
     - 1.71
   * - extraction of commit 80357c8
     - 0.47
     - 1.19
     - 1.59
     - 1.74
     - 2.18
     - 2.51

The bench reads each time from the waveform it writes. It was compared once with ngspice's own ``meas tran ... when v(NET)=0.6`` lines added to a copy of its deck on the extraction at ss_cold: 0.468 ns for the input, 1.193 for x, 2.179 for RUN and 2.511 for DRIVE's rise, each within 0.01 ns of the table. TEST rises at 2.51 ns. On the extraction DRIVE returns high just as TEST rises and mhold turns off, so the window that the replica should end is ended by TEST. Each step of the chain is later than with the first allowance: the input by 0.28 ns, DRIVE's fall and RUN's fall by 0.67 ns each, and DRIVE's rise by 0.80 ns. The multiplexer's NAND2, the detector's stack of four nMOS and the replica's detector are of minimum size and now drive 15 to 16 fF on each input, 14 fF on each DRIVE and 11.6 fF on RUN, against 1.1 to 12 fF in the first allowance. At tt the same chain ends 0.23 ns before TEST rises, and at ff_hot 0.52 ns before.

The supply current is 35.6 to 36.0 uA, against 23.4 to 24.5 uA on the schematic with the first allowance. By the sensitivity tables of ``doc/nbti_half.rst`` each fF on PICK, the inputs, DRIVE, RUN or the stack under mn1 costs about 0.2 uA at ff_hot and each fF on the replica node 0.9 uA. The compact floorplan carries about 70 fF more than the first allowance on the first group and 4 fF more on the replica node, which by the tables would add about 17 uA; the extraction adds 11.2 uA at ff_hot, since much of that wiring lies between nets that swing together, such as the two inputs and the two DRIVE nets. The supply row is out of reach of the floorplan alone.

The valid time at ss_cold is 415 ns: over the 2 us hold OUTSTR rises by about 1 mV more than OUTREF (``hold_vdiff_mv`` 1.03 mV). On attempt 4's floorplan, in the first mismatch sample at tt, OUTSTR rose like a decaying charge and not a steady leak, 1.0 mV in the first 10 ns after the pulses and 0.3 mV between 100 and 200 ns, while the outputs stood 95 mV apart; the device that passes the charge was not separated. With 50 fF on each output the valid time is met at the other four corners; with no load on the outputs it fails at ff_hot and fs too.

The mismatch bench gives a spread of 6.13 % at tt over 40 samples, against 3.02 % on the schematic without wiring. Its cause was not separated by a run; the cliff change at tt shows that part of the charge there is set by the rise of TEST and so by each sample's logic delays.

First conversion
----------------

The first conversion, in which the charge of each pulse was set by how far node x rose before TEST rose again, is described with its layout, its extraction and its figures in ``doc/nbti_sensor.rst`` of commit 66dd453 (``git show 66dd453:doc/nbti_sensor.rst``). Its attempts are 1 to 13 of ``doc/nbti_half.rst``.
