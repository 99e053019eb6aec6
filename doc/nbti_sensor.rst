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

A measurement starts when MEAS rises, which removes the stress. TEST stays high for at least 2 ns and then gives seven pulses at 200 MHz with 50 % duty. Both multiplexers pass TEST, so both inverters and the replica start from the same falling input edge. In each pulse, msource of a half charges its C1 from the crossing of its node x until the replica's crossing, and each packet is complete well before TEST rises. After the seventh pulse TEST stays high, mhold and msource are off, and the outputs hold their value until MEAS falls, for at most 2 us. When MEAS falls, C1 is reset.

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

Every pMOS that must rest has its gate at VDD in stress mode, or its gate and source both at VDD: node x, the replica node, DRIVE and RUN are held high, TEST and MEASB are high, and the reference input is high. ``make check`` runs the check at the five corners of the limits file on the schematic and on the netlist that signoff extracts from the layout (``make stress-bias``), where each pMOS finger is judged as the schematic device with the same gate net and the same two diffusion nets in either order. On commit fd5dac6 the worst device that must rest sits at 0.001 V on the extraction and 0.000 V on the schematic at every corner, against the limit of 0.60 V. In the hold, which the check does not solve, mp1 and mptest of both halves and mp1r have their gates at VSS (``tabcell:robustness:hold_stress``).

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

The halve_c1 fault, ``tests/faults/halve_c1.patch``, cuts C1 of each half from 6 units to 3. The C1 array draws each half in whole columns, so it takes only even counts, and the patched build stops at the layout's check. signoff counts that as no catch, and the fault stays open in ``signoff/pending``.

Layout
------

``make build/gds/nbti_sensor.gds`` draws the sensor with ``klayout -zz -r tools/draw.py`` from the kit's PCells, through ``tabcell/blocks/nbti_layout.py``. This is the column of the first layout (issue 17) with the rows of the present circuit. The compact floorplan that the plan asks for is not drawn yet (``tabcell:layout:compact``).

Each pair of like devices of the two halves is one matched row in its own closed guard ring, with a dummy finger at both ends, A B for a one-finger device and A B B A for an even count, the stressed half A. mp1r of the replica sits in the middle of the row of mp1, so that the three detectors on node x and on the replica node are drawn alike. The logic gates of the multiplexers and of the control, and the remaining devices of the replica, are unmatched rows of one size each. From the bottom up, the column holds the control and multiplexer rows, the rows of the inverter under test with mswitch and mreset, which share its input, the replica's rows, the detector rows from that of mp1 and mp1r, and the output stage. C1 of both halves is one cap_cmim array above the output stage, 6 units of each half in the columns A B B A in 3 rows with a ring of dummy units. Each net has one Metal3 spine with Metal2 stubs to its pins. The spines of node x and of the replica node keep 2.4 um from any other spine, and those of DRIVE and of the outputs 1.8 um. The rails run outside C1, which is wider than the rows. The cell is 38.0 by 181.4 um, 6892 um2, which signoff gives as its area figure and ``tools/floorplan.py`` as its bounding box. ``doc/nbti_sensor_floorplan.png`` is the picture that ``klayout -zz -r tools/floorplan.py -rd gds=build/gds/nbti_sensor.gds -rd output=doc/nbti_sensor_floorplan.png`` draws.

``signoff run signoff/nbti_sensor.toml`` on commit fd5dac6 passes DRC with the kit's KLayout deck, LVS against ``build/netlist/nbti_sensor.spice`` and the extraction. ``make check-rings`` passes with 18 matched cells, each inside a closed ring. The layout faults are patches in ``tests/faults/`` that signoff applies to a copy of the project.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - must fail
     - run on commit fd5dac6
   * - open_integrator_via
     - leaves out the via stack from OUTSTR up to the bar of its C1
     - lvs
     - caught
   * - narrow_spacing
     - adds a Metal1 tab that comes within M1.b less 10 nm of the ring above, the rule read from the kit module
     - drc
     - caught
   * - drop_guard_ring
     - draws the matched row of Mpi without its ring
     - the closed-ring check, ``make check-rings``
     - caught: mpi_matched is not inside a closed, contacted tap ring
   * - short_outputs_lvs
     - draws a Metal3 bridge between the pins of OUTSTR and OUTREF at the upper edge
     - lvs
     - caught
   * - short_outputs_gain
     - the same patch
     - the gain row, on the extraction of the patched layout at every corner
     - not judged: the gain row fails without the fault

Wiring after extraction
-----------------------

The extraction of commit fd5dac6 carries 373.1 fF of wiring between nets of the schematic, against 151.8 fF of allowance. The table gives the wiring of the nets that switch with every pulse or set the charge, summed from the extraction's capacitors between nets of the schematic, beside the allowance on the same net, in fF. Both come from ``tabcell.netlist.capacitances`` and ``tabcell.wiring.allowance_pairs``; no committed command prints this table yet.

.. list-table::
   :header-rows: 1

   * - net
     - extraction
     - allowance
   * - str_out
     - 9.4
     - 1.8
   * - ref_out
     - 9.5
     - 1.9
   * - str_in
     - 8.7
     - 1.8
   * - ref_in
     - 7.9
     - 1.8
   * - xstress_pick
     - 33.2
     - 1.6
   * - xreference_pick
     - 22.8
     - 1.6
   * - xstress_xcore_drive
     - 11.0
     - 1.1
   * - xreference_xcore_drive
     - 10.9
     - 1.2
   * - xr
     - 10.7
     - 1.8
   * - run
     - 26.1
     - 12.1
   * - ramp
     - 4.1
     - 3.0
   * - OUTSTR
     - 16.8
     - 5.6
   * - OUTREF
     - 15.4
     - 6.0
   * - MEAS
     - 41.6
     - 11.6
   * - measb
     - 49.3
     - 24.1
   * - lift
     - 50.6
     - 20.0
   * - TEST
     - 21.9
     - 12.3

The extraction carries two and a half times the allowance, and it is lopsided between the halves. PICK runs from the multiplexers at the foot of the column to the detector rows in its middle, beside the other half's spine, and carries 33.2 fF in the stressed half against 22.8 fF in the reference. RUN runs from the replica's rows to the detector rows of both halves with 26.2 fF. These nets are the layout's, not the circuit's: a floorplan that places each half's detector beside its multiplexer, and the replica between the detectors, would shorten both (``tabcell:layout:compact``).

Results after layout
--------------------

``signoff run signoff/nbti_sensor.toml`` on commit fd5dac6 gives the rows below on the extracted netlist, each at the five corners of the limits file, with the figures of the schematic with the wiring allowance beside them (``doc/nbti_half.rst``, Wiring allowance). The run took about 4 minutes on eight cores, which it shared with the sizing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - extracted, tt, ss_cold, ff_hot, sf, fs
     - schematic with the allowance
     - met after extraction
   * - gain
     - at least 0.5 mV/mV
     - 0.394, 0.187, 0.266, 0.425, 0.355
     - 0.834, 0.890, 0.741, 0.827, 0.841
     - no
   * - linearity
     - at most 10 % of span
     - 1.20, 4.78, 0.62, 1.11, 1.76
     - 
     - yes
   * - gain_spread
     - at most 5 %, 40 samples at tt
     - 31.4 %
     - 3.02 % on the schematic without the allowance
     - no
   * - gain_temperature
     - at most 15 %
     - 124.4, 210.5, 111.9, 119.7, 135.0
     - 10.2, 8.9, 9.7, 8.5, 11.8
     - no
   * - valid_time
     - at most 100 ns
     - 38.4, 36.0, 1973.5, 35.9, 1399.5
     - 
     - no
   * - supply_current
     - at most 25 uA
     - 45.0, 43.6, 46.2, 45.5, 44.5
     - 23.72, 23.52, 24.53, 24.11, 23.37
     - no
   * - reset
     - at most 0.5 mV
     - 0.005, 0.003, 0.024, 0.005, 0.005
     - 
     - yes
   * - emulation
     - at most 0.4 mV
     - 0.000, 0.000, 0.000, 0.000, 0.000
     - 
     - yes

The stretch rows: the stress power is 0.27 to 0.35 uW against 1 uW, met; the resolution 1.90 to 3.89 mV against 0.5 mV and the area 6892 um2 against 400 um2, missed. The offset-sensitivity comparison reads 8.3 at tt, against the 16 of the recovery-sensor paper.

The timing bench on the same extraction (``signoff sim signoff/nbti_sensor.toml timing``) gives a zero-shift Vdiff of 99 to 200 mV and a change of the two-point gain of -13.5 % (ff_hot) to -73.0 % (fs) under the 20 % shorter TEST-low time. On the extraction the replica therefore ends the window after TEST rises at every corner, and the charge is set by TEST again, as in the first design. The schematic with the allowance changes by at most 0.2 % in the same run. The loss after layout comes from wiring that is larger than the allowance and differs between the halves, which the compact floorplan is to remove.

In the hold at ff_hot, OUTSTR rises faster than OUTREF on the extraction: Vdiff moves by -25 to -42 mV over the 2 us in the 5 samples of the printed hold row, against at most 0.35 mV at tt. Which device leaks the difference was not separated. On the schematic OUTSTR rises 8.6 mV over the hold at ff_hot through the off msource and mhold, which ``tests/test_sensor_checks.py`` holds against the operating-point leakage into OUT within a factor of 1.5.

First conversion
----------------

The first conversion, in which the charge of each pulse was set by how far node x rose before TEST rose again, is described with its layout, its extraction and its figures in ``doc/nbti_sensor.rst`` of commit 66dd453 (``git show 66dd453:doc/nbti_sensor.rst``). Its attempts are 1 to 13 of ``doc/nbti_half.rst``.
