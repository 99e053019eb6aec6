Differential NBTI sensor
========================

``nbti_sensor`` measures the threshold shift of one pMOS that ages under a stress waveform, against an identical copy that rests. Each half of the sensor turns the rise of its inverter under test into charge on its integrating capacitor C1 over seven test pulses. The aged pMOS of the stressed half rises more slowly, so its half collects less charge, and the output is

    Vdiff = V(OUTREF) - V(OUTSTR)

which grows with the shift. The circuit of one half, its sizes and its design history are in ``doc/nbti_half.rst``. This document covers the whole sensor.

The generator is ``tabcell/blocks/nbti_sensor.py`` and the sizes are in ``tabcell/params/nbti_sensor.toml``. ``make`` writes the schematic netlist to ``build/netlist/nbti_sensor.spice``. It is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only, and has no ideal element. ``tabcell/blocks/nbti_layout.py`` draws the layout from the same sizes (Layout below).

Circuit
-------

The two halves are two instances of one subcircuit, ``nbti_side``, which holds the input multiplexer, the core and C1 of a half. The TEST gate, the MEAS inverter and the bias are shared.

.. list-table:: Instances of ``nbti_sensor``
   :header-rows: 1

   * - instance
     - subcircuit
     - function
   * - xstress
     - ``nbti_side``
     - the stressed half; its multiplexer passes STRESS in stress mode, and its output is OUTSTR
   * - xreference
     - ``nbti_side``
     - the reference half; its multiplexer's STRESS input is tied to VDD, so its inverter input stays high and its Mpi rests; its output is OUTREF
   * - xcontrol
     - ``nbti_control``
     - the NAND2 of TEST and MEAS, which drives Mtie of both halves through TIE; the MEAS inverter, which drives the multiplexers and the bias through MEASB; the LIFT inverter, which drives the source of Mndisch; and the hold timer, which drives Mcut and Mpark of both halves through CUT and PARK
   * - xbias
     - ``nbti_bias``
     - one bias current while MEAS is high, which sets VCASC for Mcasc of both halves and the R1 return of both halves

.. list-table:: Instances of ``nbti_side``
   :header-rows: 1

   * - instance
     - subcircuit
     - function
   * - xmux
     - ``nbti_mux``
     - NAND-NAND multiplexer: TEST while MEAS is high, STRESS while it is low
   * - xcore
     - ``nbti_half_core``
     - inverter under test, semi-inverter with R1, Mn2, mirror and output stage
   * - xc1_1 and on
     - cap_cmim
     - C1, one instance for each unit of ``c1_units``, from OUT to VSS

The stressed inverter's input and output are the nets ``str_in`` and ``str_out`` of the top cell, and those of the reference are ``ref_in`` and ``ref_out``. The NBTI emulation finds the stressed Mpi by ``str_in`` and ``str_out``, so the layout must label both in its top cell.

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

In stress mode MEAS is low. The stressed inverter follows STRESS, the reference inverter's input is high, Mpm holds both inverter outputs high, Mndisch holds both C1 at VSS through LIFT and the bias is off.

A measurement starts when MEAS rises, which removes the stress. TEST stays high for at least 2 ns and then gives seven pulses at 200 MHz with 50 % duty. Both multiplexers pass TEST, so both inverters see the same falling input edge, and each pulse adds one packet of charge to each C1. Most of a packet reaches C1 in the few nanoseconds after TEST rises. 13 to 25 ns after the seventh pulse the hold timer opens Mcut in both halves, and the outputs then hold their value until MEAS falls, for at most 2 us. When MEAS falls, C1 is reset.

A fresh sensor reads an offset of either sign from mismatch. The reading is the change of Vdiff from a value stored when the sensor was fresh, at the same temperature.

The bench stimulus is that of the plan: MEAS rises at 10 ns, TEST falls first at 12.5 ns with a period of 5 ns, every edge takes 20 ps, and each output carries 50 fF.

NBTI emulation
--------------

An aged Mpi is emulated by a source of the shift in series with its gate, positive towards the gate. ``tabcell.emulation.shift_gate(netlist, shift_mv)`` puts that source into a copy of a netlist. It flattens the top subcircuit first, because both halves are instances of ``nbti_side`` and a source inside it would shift the reference Mpi too (design review R7). It then selects every sg13_lv_pmos whose gate is on ``str_in`` and whose diffusions are on ``str_out`` and VDD, in either order, because Magic writes source and drain of mirrored fingers in either order (R6). A net that an "rc" extraction splits into ``NET__k`` pieces is matched by its pieces. The function fails on a netlist that it can't read and on one where it selects no device. The gate, output and supply nets are arguments, so ``tabcell.sizing`` uses the same function on the half.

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
     - Mpi of xreference; Mp1, Mp2, Mp3, Mhold, Mtie, Mcasc, Mcut and Mpark of both halves; the TEST-side pMOS of the TIE gate, the pMOS of the LIFT and CUT inverters and Mtimer; Mcascref, Mbias and Mdecouple of the bias
     - the charge passes through them or they set it, so their ageing would move the reading
   * - may be stressed
     - Mpm of both halves
     - holds the inverter output high in stress mode and is off while a measurement runs
   * - may be stressed
     - the multiplexers of both halves
     - the measured falling edge of the inverter input is driven by the multiplexer's nMOS devices
   * - may be stressed
     - the MEAS inverter, and the MEAS-side pMOS of the TIE gate
     - they switch only when a measurement starts or ends, and are off while it runs
   * - may be stressed
     - the pMOS of the PARK inverter
     - it switches only when the hold begins, after the seventh pulse

Mtie rests because TIE is the NAND2 of TEST and MEAS, which is high in stress mode. Mcasc rests because the bias is off, so VCASC floats up towards VDD through the diode-connected Mcascref (T2). Mcut has its gate on CUT, which is low in stress mode, but both its diffusions sit at VSS with C1, and Mpark has its gate on PARK, which is high.

``make check`` runs the check at the five corners of the limits file on the schematic and on the netlist that signoff extracts from the layout (``make stress-bias``). The extracted netlist is written by ``signoff extract signoff/nbti_sensor.toml nbti_sensor`` to ``build/extracted/nbti_sensor.spice``, and the check is called on it with ``--schematic build/netlist/nbti_sensor.spice``. Its transistors are single fingers with Magic's own names, so each pMOS finger is judged as the schematic device with the same gate net and the same two diffusion nets in either order, and a device takes the largest voltage of its fingers. A finger whose diffusions lie on one net and that matches no device is a dummy, carries no current and is left out. A finger that matches no device otherwise fails the check, and so does a device of the sets that no finger matches.

.. list-table:: Worst pMOS that must rest, ``make stress-bias`` on the layout of commit 77af2a1, limit 0.60 V
   :header-rows: 1

   * - corner
     - schematic
     - extracted
   * - tt
     - 0.162 V, Mcut of xstress
     - 0.158 V, Mcut of xstress
   * - ss_cold
     - 0.261 V, Mcut of xreference
     - 0.253 V, Mcut of xstress
   * - ff_hot
     - 0.157 V, Mcut of xstress
     - 0.157 V, Mcut of xstress
   * - sf
     - 0.151 V, Mcut of xstress
     - 0.148 V, Mcut of xstress
   * - fs
     - 0.174 V, Mcut of xstress
     - 0.169 V, Mcut of xstress

The two views agree within 10 mV at every device at tt. The stressed Mpi sees the full 1.2 V in both.

Benches
-------

Every bench of ``signoff/nbti_sensor.toml`` is a command, ``python3 -m tabcell.benches.NAME``, that edits the netlist that signoff gives it with ``shift_gate``, runs ngspice with one thread in its run folder and prints its figures as ``name = number``. It runs on the netlist that signoff extracts from the layout, and on the schematic under ``signoff sim ... --schematic``. Before it simulates, the bench leaves out every device whose terminals all lie on one net, the dummies of the matched rows, which carry no current and whose capacitances join a net to itself (``tabcell.netlist.without_shorted``). On the extraction of an earlier draw of this layout, whose rows were stacked in another order, a 50 ns transient at tt took 13.8 s without the dummies against 16.2 s with them, and OUTSTR at its end agreed to 1e-7 V. The deck of that comparison was not kept. ``tests/test_netlist.py`` holds the waveform of a small row with and without its dummies to 1 uV. A bench exits non-zero when a simulation fails or leaves a figure out, and it leaves out a figure that is undefined, such as the linearity of a flat curve, so that its row reads unmet. The transients use the bench stimulus above with a 20 ps step, and read both outputs 2 ns after the seventh pulse. signoff's [spice] options set reltol to 1e-4.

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
     - shifts of 0 and 40 mV in one run, so that both see the same sample; 40 samples at tt and at ss_cold
     - ``gain_mv_per_mv`` and ``vdiff_zero_mv``, the zero-shift Vdiff
     - gain_spread
   * - timing
     - shifts of 0 and 40 mV with the bench stimulus, with TEST falling first 2.0 ns after MEAS rises, and with STRESS low when MEAS rises
     - the change of Vdiff at each shift against the bench stimulus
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

The gain is the least-squares slope of Vdiff over 0, 10, 20, 30 and 40 mV, and the resolution is the shift that moves Vdiff by 1 mV on the slope between 0 and 0.5 mV. The zero-shift Vdiff of the mismatch bench is the offset of a fresh sensor. No row subtracts it. After the sign-off, ``python -m tabcell.benches.offsets`` collects it from every sample into ``build/signoff/nbti_sensor/spec/mismatch/offsets.txt`` with its mean and sigma, and ``make check`` fails when a sample is missing.

The valid time runs from MEAS rising until Vdiff enters, for good, the band of 0.25 mV about its held value, which is Vdiff at the end of the 2 us hold, the longest MEAS-high time. The settle transient may take steps of up to 100 ps in the hold, where nothing switches. ``signoff/nbti_sensor.toml`` adds a printed row of its own, ``hold_vdiff_mismatch``, which runs the settle bench in 5 fixed-seed samples at tt and at ff_hot, where the hold leaks most, because a read-out may sample Vdiff at any time in the hold (design review S2 and U3). The row has no limit and gates nothing.

``signoff run`` does not run the timing bench, since no row reads it. It is run by hand::

    signoff sim signoff/nbti_sensor.toml timing --schematic --corner tt

The halve_c1 fault, ``tests/faults/halve_c1.patch``, cuts C1 of each half from 8 units to 4, and signoff runs the gain bench on the patched copy for the linearity row.

Run time
--------

One ``signoff run signoff/nbti_sensor.toml`` runs 60 transients in the gain bench (12 at each corner), 50 in the temperature bench, 80 in the mismatch bench (2 for each of 40 samples), 60 more in the gain bench of the halve_c1 fault, 15 of 2 us in the settle bench (one at each corner and 5 samples each at tt and ff_hot) and 5 each in the reset and supply benches, and two ``.dc`` sweeps at each corner in the emulation and sensitivity benches. ``signoff sim ... --schematic --corner tt`` took 50 s for the gain bench, 41 s for the temperature bench and 27 s for the six transients of the timing bench on commit 8a8d681, about 4 s a 50 ns transient on one thread, and 24 s for the settle bench, 17 s for the supply bench and 6 s for the reset bench on commit 9111c07. The whole run on commit 9111c07 took 244 s on eight cores and 25.5 minutes of one core. With the rows added since, the run on the sizes of commit ff1c238 took 665 s for the benches and 169 s for the fault on eight cores that it shared with up to three other simulations. The extracted netlist will be slower.

``tools/step_study.py`` ran the gain bench at tt on the schematic at three steps and two tolerances. The 10 ps step was chosen then. Once the benches ran on the extracted netlist, where a transient takes about three times as long as on the schematic, the step was taken to 20 ps, after the study below on the sizes of commit ab7a9cc, so that the whole ``.ci/run`` fits its 60 minutes. It halves the time of the 5 ps step and moves the gain by less than 0.1 %, while 20 ps halves it again at a similar error.

.. list-table:: Gain bench at tt, from ``python tools/step_study.py --steps STEP --reltol RELTOL`` on commit 8a8d681
   :header-rows: 1

   * - step
     - reltol
     - time of 12 transients (s)
     - gain (mV/mV)
     - linearity (%)
     - resolution (mV)
   * - 5 ps
     - 1e-4
     - 96
     - 0.43709
     - 1.1355
     - 2.500
   * - 5 ps
     - 1e-5
     - 102
     - 0.43702
     - 1.1364
     - 2.501
   * - 10 ps
     - 1e-4
     - 54
     - 0.43743
     - 1.1327
     - 2.498
   * - 10 ps
     - 1e-5
     - 52
     - 0.43691
     - 1.1358
     - 2.501
   * - 20 ps
     - 1e-4
     - 28
     - 0.43672
     - 1.1313
     - 2.503

The four runs shared the machine, so their times compare only roughly. At the chosen step a reltol of 1e-5 moves the gain by 0.12 % and the resolution by 0.15 % against 1e-4 (design review T8).

.. list-table:: Gain bench on the schematic of commit ab7a9cc, from ``python tools/step_study.py --corner CORNER --steps 10p 20p``, reltol 1e-4
   :header-rows: 1

   * - corner
     - step
     - time of 12 transients (s)
     - gain (mV/mV)
     - linearity (%)
     - resolution (mV)
   * - tt
     - 10 ps
     - 72.6
     - 0.7061
     - 0.953
     - 1.525
   * - tt
     - 20 ps
     - 38.3
     - 0.70487
     - 0.938
     - 1.526
   * - ss_cold
     - 10 ps
     - 66.3
     - 0.54139
     - 0.689
     - 1.962
   * - ss_cold
     - 20 ps
     - 36.0
     - 0.54125
     - 0.729
     - 1.966

The 20 ps step moves the gain by 0.17 % at tt and 0.03 % at ss_cold. The figures of the schematic under Results were made with the 10 ps step. On the extracted netlist of commit 042478b, with the 20 ps step and without the dummies, the whole ``signoff run signoff/nbti_sensor.toml`` took 949 s on eight cores and 74 minutes of one core: 548 s for the benches and 400 s for the four faults. ``.ci/run`` on a clean clone of commit dd77185, held to two cores with an empty HOME, took 2958 s: 91 s to build, 178 s for pytest, 476 s for the sizing check, 42 s for the primitives' sign-off and 2164 s for the sensor's.

The step was studied again on the extracted netlist of the layout of commit 77af2a1, with ``python tools/step_study.py --netlist build/extracted/nbti_sensor.spice --corner CORNER --steps STEP``. On that netlist the gain is near zero at tt and ss_cold, so the table gives Vdiff at 0 and 40 mV of shift with the 50 fF load beside the gain, and ff_hot, the one corner with a clear gain, decides. The runs shared eight cores with up to nine other simulations, so their times compare only roughly.

.. list-table:: Gain bench on the extracted netlist, reltol 1e-4
   :header-rows: 1

   * - corner
     - step
     - time of 12 transients (s)
     - gain (mV/mV)
     - Vdiff at 0 and 40 mV, 50 fF (mV)
   * - tt
     - 10 ps
     - 238
     - -0.00158
     - 14.944, 14.898
   * - tt
     - 20 ps
     - 149
     - -0.00159
     - 14.945, 14.899
   * - tt
     - 40 ps
     - 96
     - -0.00164
     - 14.948, 14.901
   * - tt
     - 80 ps
     - 84
     - -0.00172
     - 14.948, 14.898
   * - ss_cold
     - 20 ps
     - 157
     - -0.00050
     - 14.089, 14.074
   * - ss_cold
     - 40 ps
     - 105
     - -0.00050
     - 14.091, 14.076
   * - ss_cold
     - 80 ps
     - 77
     - -0.00052
     - 14.093, 14.078
   * - ff_hot
     - 10 ps
     - 205
     - 0.13627
     - 38.931, 44.419
   * - ff_hot
     - 20 ps
     - 154
     - 0.13706
     - 38.920, 44.440
   * - ff_hot
     - 40 ps
     - 92
     - 0.14134
     - 38.765, 44.450
   * - ff_hot
     - 80 ps
     - 79
     - 0.14908
     - 38.530, 44.524

At ff_hot the 20 ps step moves the gain by 0.6 % against 10 ps, and 40 ps by 3.7 %, so the benches keep 20 ps. A transient on the extracted netlist is not limited by its step alone, since 80 ps takes about half of the time of 20 ps.

The settle bench holds MEAS high for 2 us, and its 15 runs took the largest share of the sign-off. Its largest step was studied on the same netlist with ``python tools/step_study.py --bench settle --netlist build/extracted/nbti_sensor.spice --corner CORNER --tmax TMAX``.

.. list-table:: Settle bench on the extracted netlist, reltol 1e-4, 20 ps step
   :header-rows: 1

   * - corner
     - largest step
     - time (s)
     - valid time (ns)
     - hold change of Vdiff (mV)
     - held Vdiff (mV)
   * - tt
     - 50 ps
     - 115
     - 147.13
     - -0.1464
     - 14.753
   * - tt
     - 100 ps
     - 61
     - 147.13
     - -0.1464
     - 14.750
   * - tt
     - 200 ps
     - 34
     - 147.11
     - -0.1479
     - 14.749
   * - ff_hot
     - 50 ps
     - 109
     - 1634.3
     - 4.480
     - 48.905
   * - ff_hot
     - 100 ps
     - 54
     - 1637.6
     - 4.506
     - 49.015
   * - ff_hot
     - 200 ps
     - 33
     - 1629.9
     - 4.518
     - 49.261

The settle bench now takes steps of up to 100 ps. Against 50 ps it moves the valid time by 3 ns and the hold change of Vdiff by 0.03 mV at ff_hot, in half the time, while 200 ps moves the held Vdiff by 0.36 mV, more than the 0.25 mV band of the valid time.

The sizing check in ``make check`` runs the charge curves only at ff_hot and ss_cold. The study of the check run over all six sizing conditions, by a script written for the purpose that was not kept, found the least readings at 7 units at ff_hot with no load (0.500 mV/mV) and at ss_cold with 50 fF (0.640), and at the committed 8 units both at ss_cold (0.821 and 0.583). The report of the full search gives the same 0.500 mV/mV at 7 units (``doc/nbti_half_sizing.rst``), and the check prints these four figures. It checks that 7 units saturate the reading at the two conditions and 8 do not. ``python -m tabcell.sizing --check --workers 2`` took 153 s on commit 797cef9, on a machine shared with other runs, against 476 s for the earlier check at six conditions. The full search prints a line when the conditions that set the rule are no longer these two.

With the settle bench at 100 ps and the two faults of short_outputs added, the whole ``signoff run signoff/nbti_sensor.toml`` on commit 797cef9 took 940 s on eight cores: 409 s for the benches and 522 s for the six faults. The halve_c1 fault took 514 s of that, since it runs the gain bench at every corner, while short_outputs_gain ends within seconds, because signoff does not extract its layout.

The extraction keeps signoff's default detail, parasitics "c": wiring capacitance without wire resistance. For a comparison, ``parasitics = "rc"`` was set in a copy of the configuration and ``signoff extract signoff/nbti_sensor.toml nbti_sensor`` run on the layout of commit 77af2a1. The netlist grew from 1188 to 5715 lines with 2756 wire resistors. ``python tools/step_study.py --netlist build/extracted/nbti_sensor.spice --corner tt --steps 20p`` on it took 457 s for the six transients with no load, against about 75 s on the "c" netlist, and gave Vdiff of 20.054 mV at 0 mV of shift and 19.991 mV at 40 mV, against 20.067 and 20.004 mV. The wire resistance moves Vdiff by 0.013 mV there and makes every transient about six times slower, which the 60 minutes of CI can't hold, so "c" is kept.

Layout
------

``tabcell/blocks/nbti_layout.py`` draws the sensor with the kit's SG13_dev PCells and its own wires, and ``make`` writes it to ``build/gds/nbti_sensor.gds`` with ``klayout -zz -r tools/draw.py -rd cell=nbti_sensor``. It reads every size from ``tabcell/params/nbti_sensor.toml``. The ``[layout]`` table there gives the finger count of the dummies, the segment counts of R1 and of each half of the bias resistor, and the matched rows drawn in two tiers, so a change of sizes redraws the layout without a change of code. ``python -m tabcell.cells check nbti_sensor [FILE]``, which ``make`` runs first, refuses a size that can't be drawn and names the parameter.

Floorplan
~~~~~~~~~

The parts are stacked on one centre line. The shared control is at the bottom, then the multiplexers, the inverter under test and the semi-inverter, R1 with the shared bias that sets its return, and the mirror and output stage. C1 of both halves lies above the output stage at the top edge of the cell, turned by a quarter so that the bar of the stressed half is on the left. Each row of transistors is a row cell with its own closed, contacted tap ring, a ptap ring around nMOS and an ntap ring in NWell around pMOS. The picture is drawn from the GDS by ``klayout -zz -r tools/floorplan.py -rd gds=build/gds/nbti_sensor.gds -rd output=doc/nbti_sensor_floorplan.png``, which also prints the table below.

.. image:: nbti_sensor_floorplan.png
   :alt: floorplan of nbti_sensor, control at the bottom and C1 at the top

.. list-table:: Parts of the sensor, from the bottom of the cell up
   :header-rows: 1

   * - part
     - width (um)
     - height (um)
     - area (um2)
   * - ``control_pmos_300_130``
     - 9.2
     - 9.2
     - 85
   * - ``control_nmos_300_130``
     - 9.8
     - 10.4
     - 101
   * - ``control_pmos_300_8000``
     - 11.3
     - 4.8
     - 54
   * - ``control_nmos_400_400``
     - 3.1
     - 4.3
     - 14
   * - ``nand_test_pmos``
     - 6.9
     - 5.3
     - 37
   * - ``nand_test_nmos``
     - 6.3
     - 5.3
     - 34
   * - ``nand_stress_pmos``
     - 6.9
     - 5.3
     - 37
   * - ``nand_stress_nmos``
     - 6.3
     - 5.9
     - 37
   * - ``nand_out_pmos``
     - 6.9
     - 5.3
     - 37
   * - ``nand_out_nmos``
     - 6.3
     - 5.3
     - 34
   * - ``mnm``
     - 6.3
     - 4.8
     - 30
   * - ``mni``
     - 8.6
     - 6.6
     - 57
   * - ``mn1``
     - 8.7
     - 7.3
     - 64
   * - ``mp1``
     - 9.2
     - 4.8
     - 44
   * - ``mpi``
     - 14.0
     - 4.8
     - 67
   * - ``mpm``
     - 6.9
     - 4.8
     - 33
   * - ``r1``
     - 29.5
     - 19.9
     - 587
   * - ``mn2_mdiode``
     - 19.4
     - 7.8
     - 151
   * - ``bias_pmos_900_600``
     - 4.9
     - 5.9
     - 29
   * - ``bias_nmos_300_130``
     - 3.4
     - 4.2
     - 14
   * - ``bias_nmos_2960_500``
     - 4.1
     - 6.9
     - 28
   * - ``bias_pmos_2000_1000``
     - 8.4
     - 6.5
     - 55
   * - ``rbias``
     - 28.9
     - 19.9
     - 576
   * - ``mp2_mp3``
     - 26.1
     - 8.1
     - 212
   * - ``mtie``
     - 6.9
     - 5.3
     - 37
   * - ``c1_array``
     - 24.1
     - 46.6
     - 1123
   * - ``mhold``
     - 6.9
     - 5.7
     - 39
   * - ``mpark``
     - 6.9
     - 5.3
     - 37
   * - ``mcasc_mcascref``
     - 35.3
     - 13.3
     - 470
   * - ``mcut``
     - 11.2
     - 6.4
     - 72
   * - ``via_stack``
     - 2.0
     - 2.0
     - 4
   * - ``via_stack``
     - 2.0
     - 2.0
     - 4
   * - ``mndisch``
     - 8.6
     - 5.9
     - 51
   * - the cell
     - 41.6
     - 246.7
     - 10262

The parts take about two fifths of the cell. Drawn in one tier, the row of Mcasc, with 20 fingers in each half, was 60 um wide and made the cell 66.8 um wide and 16105 um2; in two tiers it is 35 um wide, and the resistor strings and the row of Mp2 and Mp3 now set the width with it. The area stretch row of 400 um2 is missed by a factor of 26, and R1 and the bias resistor alone take about 1160 um2.

Matched rows
~~~~~~~~~~~~

Each pair of like devices of the two halves is one matched row, whose cell name ends in ``_matched``: Mnm, Mni, Mn1, Mp1, Mpi, Mpm, Mn2 with the shared Mdiode, Mp2 with Mp3, Mtie, Mhold, Mpark, Mcasc with the shared Mcascref, Mcut and Mndisch. A is the stressed half and B the reference half. A device of one finger is whole in the order A B, and a device of an even finger count is halved in the order A B B A. Mp2 and Mp3 of each half sit side by side in each place of that order. A shared device with an even finger count is halved at both ends of its row (Mdiode), and one with an odd count sits in the middle (Mcascref). Each row has one dummy finger at both ends, whose terminals all join the ring. A row that ``layout.folded`` names is drawn in two tiers inside its one ring, each tier in the order A B B A with a quarter of each device and its own dummies, and a rung of tap between the tiers closes a ring around each. Mcasc is drawn so, with Mcascref in the middle of the lower tier.

R1 of both halves is one rppd string of 12 segments of 25.55 um in the order A B B A, and the bias resistor is a second string whose two halves, A and B of the string, are joined in series. Both strings are turned by a quarter, so that each segment end has a height of its own. C1 is one cap_cmim array of 3 um units in the columns A B B A B A A B, two rows of each, with a ring of dummy units. That order is common-centroid and maps A onto B under a half turn of the array. The array has no tap ring of its own, because it sits above the transistors. Its Metal5 sheet of bottom plates is tied to VSS by via stacks on the rings of the nMOS rows beneath it.

The gates of the multiplexers, the shared control and the shared bias are drawn in the same rows without dummies, one row for each device size. They are not matched pairs.

Routing
~~~~~~~

Every row carries its nets on Metal2 tracks, drains and sources above the devices and gates below, and every net joins its rows through one vertical Metal3 spine, so that a Metal2 track crosses only spines. The spines of the stressed half lie left of the centre line, and the spine of each partner net of the reference half lies at the mirrored place. Shared nets take the free place nearest their tracks. VDD and VSS run on both sides of the cell and join every ring on Metal2. The outputs rise from their rows to a via stack outside the bar of each half's C1, from Metal3 to TopMetal2. That stack is the only joint between a C1 and its output.

In a row of A B the tracks of both halves lie at one height, each spanning its own units, so they are mirror images. In a row of A B B A each pair of tracks stacks about the most sensitive pair, A inside B, and a shared net of such a row gets a track at both ends, so that each half sees the same neighbours. The spines of node x keep 2.4 um from any other spine, and those of the other nets of the core and the bias 1.8 um, because the first extraction of this layout, with every spine at the 0.6 um pitch, gave RET 23 fF to MEASB over the height of the cell, which cancelled most of the lift that Mkick gives it when MEAS rises.

Ports and labels
~~~~~~~~~~~~~~~~

Every port is a Metal3 pin on the cell boundary with a label of the same name. The inputs and the supplies leave at the lower edge and the outputs at the upper edge. The nets ``str_in``, ``str_out``, ``ref_in`` and ``ref_out`` carry plain Metal3 labels in the top cell, on their spines, without a pin.

Checks of the layout
~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/nbti_sensor.toml`` runs the kit's KLayout DRC deck and the LVS of signoff, which compares Magic's extraction with ``build/netlist/nbti_sensor.spice``, the netlist that the benches run. Both pass. ``make check-rings`` runs ``tabcell.checks.rings`` on the sensor's GDS too, and it passes with all 16 matched cells, the 14 rows and the two resistor strings, inside closed rings. ``tests/test_sensor_layout.py`` holds the generator to one instance of each matched row in a ring, to the port table on Metal3 pins at the boundary with no pin under an inner label, to the same Metal2, Metal3 and TopMetal2 on the nets of both halves, and to a refusal by name of an undrawable size.

The layout faults are patches in ``tests/faults/`` that signoff applies to a copy of the project. The short_outputs patch has two entries in ``signoff/nbti_sensor.toml``, one for each check that it must fail.

.. list-table::
   :header-rows: 1

   * - fault
     - patch changes
     - must fail
     - run on commit 797cef9
   * - open_integrator_via
     - leaves out the via stack from OUTSTR up to the bar of its C1
     - lvs
     - caught: OUTSTR lacks its cap_cmim top plates
   * - narrow_spacing
     - adds a Metal1 tab on the ring of the lowest row that comes within M1.b less 10 nm of the ring above, the rule read from the kit module
     - drc
     - caught: one M1.b error
   * - drop_guard_ring
     - draws the matched row of Mpi without its ring
     - the closed-ring check, ``make check-rings``
     - caught: mpi_matched is not inside a closed, contacted tap ring
   * - short_outputs_lvs
     - draws a Metal3 bridge between the pins of OUTSTR and OUTREF at the upper edge
     - lvs
     - caught: the ports OUTSTR and OUTREF are shorted
   * - short_outputs_gain
     - the same patch
     - the gain row, on the extraction of the patched layout at every corner
     - not judged: the gain row fails without the fault, and on the patched layout signoff refuses to extract the cell because its ports OUTSTR and OUTREF are shorted, so the row has no value there

Wiring after extraction
~~~~~~~~~~~~~~~~~~~~~~~

signoff extracts the layout with Magic into a flat netlist with a wiring capacitor between each pair of nets that have one, and no wire resistance (parasitics "c"), and every bench of the sensor runs on that netlist. ``python tools/wiring_study.py wiring --nets NET ...`` sums the capacitors on each net of ``build/extracted/nbti_sensor.spice``, which ``signoff extract signoff/nbti_sensor.toml nbti_sensor`` writes. On the layout of commit 797cef9, which is drawn as on commit 042478b, it gives the figures below. The sum for OUTSTR was repeated with ``awk`` over the ``C`` lines of the netlist and agreed to 0.01 fF.

.. list-table:: Wiring capacitance of the sensor's nets
   :header-rows: 1

   * - net
     - stressed half (fF)
     - reference half (fF)
     - largest share
   * - node x (``str_out``, ``ref_out``)
     - 7.33
     - 7.63
     - 2.78 fF between the two
   * - inverter input (``str_in``, ``ref_in``)
     - 7.05
     - 7.11
     - 2.2 and 2.5 fF to VSS
   * - y
     - 4.34
     - 4.73
     - 2.0 and 2.2 fF to n1
   * - n1
     - 14.41
     - 13.45
     - 3.92 fF between the two
   * - d2, the mirror gate
     - 28.41
     - 29.03
     - 11.95 fF between the two
   * - d3, the drain of Mp3
     - 38.71
     - 41.19
     - 11.4 and 12.1 fF to d4
   * - d4, the drain of Mcasc
     - 26.47
     - 28.96
     - 7.5 and 6.3 fF to VCASC
   * - output (``OUTSTR``, ``OUTREF``)
     - 22.56
     - 24.16
     - 6.19 fF between the two

Of the shared nets, RET carries 26.4 fF and VCASC 59.2 fF, most of the latter to VDD, which its decoupling device ties it to anyway. The control nets carry the most: MEASB 96.5 fF, LIFT 80.2 fF, CUT 70.5 fF, PARK 58.3 fF and TIE 48.6 fF, largely between each other, since their spines run beside each other over the height of the cell. In all the extraction holds 820 fF of wiring, 101 fF of it on the nodes inside the two resistor strings.

Results after layout
--------------------

Every row of the specification is judged on the extracted netlist by ``signoff run signoff/nbti_sensor.toml``. On the layout of commit 797cef9 only the emulation row holds. The charge of both halves is lost in the extraction, for the reason given below, so every row that depends on it fails. These rows stand in ``signoff/pending`` with their figures until the robustness repair of node x.

.. list-table:: Rows after layout, ``signoff run signoff/nbti_sensor.toml`` on commit 797cef9, against the schematic under Results
   :header-rows: 1

   * - row
     - limit
     - after layout, worst
     - schematic, worst
   * - gain (mV/mV), worse load
     - at least 0.5
     - -0.0019 at fs
     - 0.541 at ss_cold
   * - linearity (% of span), worse load
     - at most 10
     - 13.9 at fs
     - 1.47 at ff_hot
   * - gain_spread, 40 samples at tt
     - at most 0.05
     - 0.91
     - 0.0328
   * - gain_temperature (%)
     - at most 15
     - 290 at sf
     - 13.1 at sf
   * - valid_time (ns)
     - at most 100
     - 1638 at ff_hot
     - 36.8 at ss_cold
   * - supply_current (uA)
     - at most 25
     - 45.0 at ff_hot
     - 24.4 at ff_hot
   * - reset (mV)
     - at most 0.5
     - 0.894 at ff_hot
     - 0.309 at ff_hot
   * - emulation (mV)
     - at most 0.4
     - below 1e-13, met
     - below 1e-13
   * - resolution (mV), stretch
     - at most 0.5
     - 10.3 at ff_hot, not measured at the other corners, whose gain is near zero
     - 1.96 at ss_cold
   * - stress_power (uW), stretch
     - at most 1
     - 0.600 at ff_hot, met
     - 0.330 at ff_hot
   * - area (um2), stretch
     - at most 400
     - 10262
     - none
   * - leak_sensitivity, printed only
     - none
     - -1.35 to 8.64
     - -1.42 to 8.53

.. list-table:: Rows after layout at each corner, the same run
   :header-rows: 1

   * - row
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - gain (mV/mV), worse load
     - -0.0016
     - -0.0005
     - 0.137
     - -0.0012
     - -0.0019
   * - linearity (% of span), worse load
     - 7.40
     - 1.90
     - 4.56
     - 4.05
     - 13.88
   * - gain_temperature (%)
     - 138
     - 131
     - 63
     - 290
     - 195
   * - valid_time (ns)
     - 147
     - 253
     - 1638
     - 142
     - 157
   * - supply_current (uA)
     - 38.0
     - 34.8
     - 45.0
     - 37.6
     - 38.3
   * - reset (mV)
     - 0.028
     - 0.018
     - 0.894
     - 0.030
     - 0.026
   * - emulation (mV)
     - below 1e-13
     - below 1e-13
     - below 1e-13
     - below 1e-13
     - below 1e-13
   * - stress_power (uW), stretch
     - 0.380
     - 0.351
     - 0.600
     - 0.385
     - 0.377
   * - leak_sensitivity, printed only
     - 7.01
     - -1.35
     - 8.56
     - 8.64
     - 5.56

The schematic's figures come from the run on commit ff1c238 given under Results. The emulation row holds because ``shift_gate`` finds the stressed Mpi in Magic's netlist (design review P1), and it does not depend on the charge. The printed row ``hold_vdiff_mismatch`` gives -0.60 to -0.08 mV at tt and 3.48 to 9.75 mV at ff_hot over its 5 samples.

Gain at tt against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At tt the gain bench gives 0.705 mV/mV on the schematic and -0.0016 mV/mV after extraction, both with the 20 ps step and the 50 fF load. The capacitance that the layout adds on OUT would lower the gain only by its share of the total. C1 is 8 units of 13.98 fF at tt, 111.8 fF, from the sizing's unit run. Each output carries 16.4 fF of wiring to other nets and 6.19 fF to the other output, which the difference of the outputs sees twice, so about 28.8 fF in all. With the 50 fF load the gain falls by the factor 161.8 / 190.6 = 0.849, to 0.598 mV/mV, and with no load by 111.8 / 140.6 = 0.795, from 1.015 to 0.807. ``python tools/wiring_study.py bench --corner tt OUTSTR=16.37 OUTREF=17.97 OUTSTR,OUTREF=6.19`` adds these capacitors to the schematic and gives 0.599 and 0.810 mV/mV. The capacitance on OUT therefore explains a loss of 15 %, and the rest of the loss is a finding.

``tools/wiring_study.py bench --extraction build/extracted/nbti_sensor.spice`` adds every wiring capacitor of the extraction between nets of the schematic to the schematic, 719 fF, and leaves out the 101 fF on the nodes inside the resistor strings. At tt it gives -0.0017 mV/mV, and Vdiff of 14.93 mV at 0 mV of shift and 14.88 mV at 40 mV with 50 fF, against -0.0016 mV/mV, 14.95 and 14.90 mV from the extracted netlist. The wiring capacitance thus accounts for the whole loss, and the transistors as Magic extracts them, finger by finger with their own diffusion areas, add nothing measurable to it.

.. list-table:: Gain at tt with parts of the extraction's wiring added to the schematic, ``python tools/wiring_study.py bench --corner tt --extraction build/extracted/nbti_sensor.spice [--only NET ...] [--without NET ...]``
   :header-rows: 1

   * - wiring added
     - gain with 50 fF (mV/mV)
     - gain with no load (mV/mV)
   * - none
     - 0.705
     - 1.015
   * - on node x of both halves only
     - 0.328
     - 0.474
   * - on n1 of both halves only
     - 0.426
     - 0.611
   * - on d2 of both halves only
     - 0.377
     - 0.541
   * - on node x, n1 and d2 only
     - 0.907
     - 1.307
   * - on node x, n1, d2 and the outputs only
     - 0.778
     - 1.056
   * - all but node x
     - -0.040
     - -0.056
   * - all but CUT, PARK and TIE
     - 0.806
     - 1.090
   * - all but MEASB and LIFT
     - 0.009
     - 0.012
   * - all
     - -0.0012
     - -0.0017

No single net explains the loss. Transient runs of the gain deck at 0 mV of shift on the schematic and on the extracted netlist, probing the nets of the stressed half in the fourth TEST-low window, from 27.5 to 30 ns, show where the charge is lost. These runs used a deck written for the purpose that was not kept. On the schematic TIE rises within 0.1 ns of TEST falling, node x rises from about 28.0 ns and reaches 0.83 V at 29.0 ns, y falls, n1 rises to 0.45 V and d2 falls to 0.63 V, so Mn2 and the mirror carry the charge for about the last 1 ns of the window. After extraction the inverter input falls about 0.2 ns later and TIE takes about 1 ns to rise, and node x reaches only 0.44 V at 29.0 ns and 0.83 V at 29.9 ns. y does not fall before TEST rises at 30 ns, n1 stays near 0.34 V, d2 stays near 1.0 V, and no charge reaches C1. The semi-inverter turns the slope of node x into a pulse only when x crosses its threshold inside the window, so a delay of a few hundred picoseconds in the logic nets and a slower ramp of x together remove the whole pulse, while either alone, as in the table, leaves part of it. The outputs then hold only what the control nets couple into them when MEAS rises. LIFT, which rises by 1.2 V then, has 2.97 fF to OUTREF and 0.97 fF to OUTSTR. Over the 186 and 184 fF of the two outputs with the 50 fF load that difference alone gives about 13 mV, near the 15 mV at which Vdiff sits at every shift.

The gain of the sensor thus depends on a timing margin inside each TEST-low window that the layout's wiring uses up. Making the reading tolerant of it is the repair of node x that the second robustness issue carries (``tabcell:robustness:node_x``, design review V6).

One layout attempt was run on a copy of the project. With the spines of MEAS, TEST, MEASB, LIFT, TIE, CUT, PARK and SLOW 1.8 um from any other spine, as for the analog nets, the cell kept its size, and CUT fell to 30.6 fF, PARK to 36.2 fF, TIE to 26.8 fF, MEASB to 49.4 fF and LIFT to 33.1 fF. The gain on its extraction, by ``python tools/step_study.py --netlist build/extracted/nbti_sensor.spice --corner C --steps 20p``, was -0.0006 mV/mV at tt, -0.0007 at ss_cold and 0.175 at ff_hot, so the change was not kept.

Supply current
~~~~~~~~~~~~~~

The supply bench gives 38.0 uA at tt and 45.0 uA at ff_hot after extraction, against 17.3 and 24.4 uA on the schematic. ``python tools/wiring_study.py bench --bench supply --corner C --extraction build/extracted/nbti_sensor.spice`` gives 38.5 uA at tt and 45.4 uA at ff_hot for the schematic with the extraction's wiring added, and 17.3 and 24.4 uA without it, so the wiring accounts for the rise. By hand, the nets that switch with every TEST pulse draw about 160 fC from VDD in each period: TIE with 48.6 fF swings fully, LIFT is held at VDD against the 29.1 fF that couples it to TEST, the inverter inputs and the multiplexer nets add about 26.6 fF, node x and y about 24 fF, and s3 about 25.5 fF with a swing of some 0.4 V. Over seven periods that is 1.1 pC, or about 32 uA averaged over the 35 ns from MEAS rising to the end of the seventh pulse. The estimate is of the same size as the rise of about 21 uA, which is smaller also because the extracted sensor no longer draws the mirror current that the schematic's pulses carry.

Hold at ff_hot
~~~~~~~~~~~~~~

At ff_hot the outputs after the seventh pulse sit at 0.077 V (OUTSTR) and 0.121 V (OUTREF) after extraction, against 0.585 V and 0.613 V on the schematic. Over the 2 us hold they rise by 51.3 and 55.8 mV, and Vdiff by 4.48 mV, against 9.85, 9.99 and 0.148 mV on the schematic (``signoff sim signoff/nbti_sensor.toml settle --corner ff_hot``, with and without ``--schematic``, on the sizes of commit 77af2a1 with the 50 ps step of that commit). On the schematic nearly all of the rise comes in the first 50 ns, while the charge left on the drain of Mp3 flows out before the timer opens Mcut, and each output then rises by 1.4 mV to the end. After extraction the outputs rise by 33.7 and 39.5 mV in those first 50 ns and by a further 17.6 and 16.3 mV to the end, most of it before 500 ns, and Vdiff falls by about 0.3 mV per us from 1 us on. The drains of Mp3 and Mcasc carry 38.7 to 41.2 fF and 26.5 to 29.0 fF of wiring, which may hold the larger charge of the tail, and outputs held near VSS may draw more leakage than at the schematic's 0.6 V. Neither was separated by a run. The valid time of 1638 ns at ff_hot comes from this drift, which moves Vdiff out of the 0.25 mV band about its final value.

Crossings
~~~~~~~~~

The gain bench, with all its shifts and both loads, was run on the extraction of the layout of commit 77af2a1 at the two temperature crossings and at both ends of the stretch supply window (design review S4 and T10). Each command ran in its own copy of the project.

.. list-table:: Gain after layout at the crossings (mV/mV)
   :header-rows: 1

   * - crossing
     - 50 fF
     - no load
     - linearity, worse load (%)
     - command
   * - ss at 125 C
     - -0.0003
     - -0.0004
     - 4.7
     - ``signoff sim signoff/nbti_sensor.toml gain --corner ss_cold --at temp=125``
   * - ff at -40 C
     - 0.093
     - 0.131
     - 9.3
     - ``signoff sim signoff/nbti_sensor.toml gain --corner ff_hot --at temp=-40``
   * - tt at 1.08 V
     - -0.0005
     - -0.0006
     - 4.3
     - ``signoff sim signoff/nbti_sensor.toml gain --corner tt --at vdd=1.08,1.32``
   * - tt at 1.32 V
     - -0.043
     - -0.058
     - 4.0
     - the same
   * - ss_cold at 1.08 V
     - 0.00002
     - 0.00002
     - 11.6
     - ``signoff sim signoff/nbti_sensor.toml gain --corner ss_cold --at vdd=1.08,1.32``
   * - ss_cold at 1.32 V
     - -0.0002
     - -0.0002
     - 28.6
     - the same
   * - ff_hot at 1.08 V
     - 0.058
     - 0.080
     - 15.0
     - ``signoff sim signoff/nbti_sensor.toml gain --corner ff_hot --at vdd=1.08,1.32``
   * - ff_hot at 1.32 V
     - 0.233
     - 0.331
     - 1.1
     - the same

The gain misses its row at every crossing, as at the five corners. Only the fast process collects some charge, and more of it at the higher supply, where node x rises faster. The crossings will be run again on the layout that the robustness repair draws.

Results
-------

The figures below are of the schematic, before layout. Unless a table says otherwise they come from ``signoff run signoff/nbti_sensor.toml`` on the sizes and netlist of commit ff1c238, with the configuration of this commit.

.. list-table:: Figures against the specification
   :header-rows: 1

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
     - status
   * - gain (mV/mV), worse load
     - at least 0.5
     - 0.706
     - 0.541
     - 0.717
     - 0.648
     - 0.747
     - met
   * - linearity (% of span), worse load
     - at most 10
     - 0.95
     - 0.69
     - 1.47
     - 0.87
     - 0.95
     - met
   * - gain_temperature (%)
     - at most 15
     - 7.3
     - 7.8
     - 4.5
     - 13.1
     - 6.4
     - met
   * - valid_time (ns)
     - at most 100
     - 36.0
     - 36.8
     - 35.2
     - 36.1
     - 36.0
     - met
   * - supply_current (uA)
     - at most 25
     - 17.4
     - 14.1
     - 24.4
     - 17.1
     - 17.5
     - met
   * - reset (mV)
     - at most 0.5
     - 0.174
     - 0.130
     - 0.309
     - 0.184
     - 0.166
     - met
   * - emulation (mV)
     - at most 0.4
     - below 1e-13
     - below 1e-13
     - below 1e-13
     - below 1e-13
     - below 1e-13
     - met
   * - resolution (mV), stretch
     - at most 0.5
     - 1.52
     - 1.96
     - 1.49
     - 1.65
     - 1.44
     - missed
   * - stress_power (uW), stretch
     - at most 1
     - 0.188
     - 0.167
     - 0.330
     - 0.191
     - 0.185
     - met
   * - leak_sensitivity, printed only
     - none
     - 5.77
     - -1.42
     - 8.53
     - 7.54
     - 4.28
     - printed

The worse load is 50 fF for the gain at every corner. Without a read-out load the gain is 1.017 mV/mV at tt, 0.760 at ss_cold, 0.834 at ff_hot, 0.932 at sf and 1.076 at fs. The worst gain, 0.541 mV/mV at ss_cold, leaves 8 % of margin on the row, short of the 10 % that the repair aimed for (design review U1). The gain at sf rises from 0.575 mV/mV at -40 C to 0.660 at 125 C, which sets the temperature figure there.

.. list-table:: Gain at the two crossings, 50 fF on each output
   :header-rows: 1

   * - crossing
     - gain (mV/mV)
     - gain with no load (mV/mV)
     - run
   * - ss at 125 C
     - 0.510
     - 0.716
     - ``signoff sim signoff/nbti_sensor.toml gain --schematic --corner ss_cold --at temp=125``
   * - ff at -40 C
     - 0.693
     - 0.990
     - ``signoff sim signoff/nbti_sensor.toml gain --schematic --corner ff_hot --at temp=-40``

At ss at 125 C the margin on the gain row is 2 %. The same crossings on the extracted netlist are under Results after layout.

Mismatch
--------

The mismatch bench runs 40 fixed-seed samples. The specification's row runs them at tt, and the same seeds were run at the other four corners with ``signoff sim signoff/nbti_sensor.toml mismatch --schematic --corner C --samples 40``. ss_cold gives the widest spread. CI does not repeat that run, since its 80 transients would take about 7 minutes of a two-core CI machine, which the plan's 60 minutes do not leave.

.. list-table:: Mismatch over 40 samples
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - gain, sigma over mean (gain_spread, at most 0.05)
     - 0.0328
     - 0.0818
     - 0.0251
     - 0.0393
     - 0.0316
   * - gain, least to greatest (mV/mV)
     - 0.615 to 0.747
     - 0.301 to 0.553
     - 0.672 to 0.749
     - 0.509 to 0.678
     - 0.692 to 0.800
   * - zero-shift Vdiff, sigma (mV)
     - 49.4
     - 41.3
     - 51.5
     - 56.3
     - 42.5

The tt column comes from ``signoff run``, the others from the ``signoff sim`` runs above on the same sizes. At tt the mean gain is 0.702 mV/mV and the mean zero-shift Vdiff 8.5 mV, from ``python -m tabcell.benches.offsets``.

At ss_cold the spread misses the row. The first two pulses there deliver no charge even without mismatch (``doc/nbti_half.rst``, Operation). A sample whose stressed half is slower is likely to lose a further pulse, and its gain with it. This agrees with the samples, in which the gain and the zero-shift Vdiff have a correlation of -0.50 by a count of the 40 printed pairs. The lowest, sample 29, reads 0.301 mV/mV. Its log, ``mismatch.out`` of that sample in the folder of the ``signoff sim`` run, gives OUTSTR 9.7 mV after seven pulses without shift, against 79.4 mV for OUTREF, and -2.4 mV at 40 mV of shift, so its stressed half collects almost no charge and the shift can take away no more than that. The gain row at ss_cold holds for the nominal sensor only: 9 of the 40 samples read less than 0.5 mV/mV there. The locked row is judged at tt, where it is met. The ss_cold figure stands in the pending row of gain_spread, since the locked pending list takes no new row.

At the gain of tt the zero-shift sigma reads as about 70 mV of shift, so a reading must be the change of Vdiff from the value stored when the sensor was fresh.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - stress-mode bias, worst device that must rest
     - 0.261 V, Mcut of xreference, at ss_cold; 0.174 V, Mcut of xstress, at fs (limit 0.60 V)
     - ``make stress-bias`` on the netlist of commit ff1c238
   * - stressed Mpi in stress mode
     - 1.200 V at each corner
     - the same run
   * - gain at tt from the gain bench, against the half's sizing report
     - 0.706 against 0.762 mV/mV, 7 % lower
     - the gain bench above and ``doc/nbti_half_sizing.rst``
   * - halve_c1, the halved run
     - linearity at most 1.91 % of span, at ff_hot with 0 fF; gain 0.268 mV/mV at ff_hot with 0 fF, 0.836 to 1.903 elsewhere
     - the fault's run in ``signoff run``

The halved C1 does not fail the linearity row, so the fault stays a listed miss. The sizing predicted at most 10.12 % for half of C1, at ff_cold, a crossing that the fault's run does not visit, and 5.62 % at ff_hot, where the run gave 1.91 %. At ff_hot the halved integrator saturates and its gain with no load falls to 0.268 mV/mV, so the halved sensor fails the gain row instead, as the integrator in this circuit shows early saturation as a loss of gain and not as a bent curve.

.. list-table:: TEST timing and STRESS level, from ``signoff sim signoff/nbti_sensor.toml timing --schematic --corner C`` on the sizes of commit ff1c238
   :header-rows: 1

   * - change of Vdiff (mV)
     - tt, 0 mV
     - tt, 40 mV
     - ss_cold, 0 mV
     - ss_cold, 40 mV
   * - TEST falls first 2.0 ns after MEAS rises, not 2.5 ns
     - 0.000
     - -0.458
     - 0.000
     - -0.431
   * - STRESS low, not high, when MEAS rises
     - 0.091
     - 0.098
     - -0.013
     - -0.024

With the bench stimulus Vdiff at 40 mV is 28.25 mV at tt and 21.64 mV at ss_cold, so the earlier first pulse lowers the reading by 1.6 % and 2.0 %. The STRESS level at MEAS rising moves Vdiff by less than 0.1 mV (design review T9).

Hold
----

After the seventh pulse the charge that Mp3 left on its drain still flows into C1 until the hold timer opens Mcut, 13 to 25 ns later. Both outputs therefore rise by some millivolts after the read-out point of the gain bench, and then hold. The settle bench gives the change from 2 ns after the seventh pulse to the end of the 2 us hold.

.. list-table:: Change over the 2 us hold (mV)
   :header-rows: 1

   * - output
     - tt
     - ss_cold
     - ff_hot
     - sf
     - fs
   * - OUTSTR
     - 8.45
     - 7.52
     - 9.85
     - 8.38
     - 8.62
   * - OUTREF
     - 8.47
     - 7.57
     - 9.99
     - 8.40
     - 8.64
   * - Vdiff
     - 0.025
     - 0.053
     - 0.148
     - 0.025
     - 0.025

The printed row ``hold_vdiff_mismatch`` runs the same bench in 5 fixed-seed samples at tt and at ff_hot. At tt Vdiff changes by -0.067 to 0.047 mV. At ff_hot it changes by -0.066, 0.044, 0.183, 0.641 and 0.025 mV, and the fourth sample leaves the 0.25 mV band about the held value, mostly in the tail before the timer opens Mcut. The valid time of these samples lies between 35.0 and 48.0 ns, from their logs. The datasheet will promise a change of Vdiff of at most 0.7 mV, and a rise of each output of at most 12 mV, from 2 ns after the seventh pulse to 2 us after MEAS rises, which covers these figures. A read-out that samples 50 ns or more after MEAS rises sees Vdiff within the band at every corner and in every sample that was run.

The current into OUT once the timer has run out is checked against an operating point in ``tests/test_sensor_checks.py``. ``tools/sensor_probe.py leakage --corner ff_hot`` gives the current of each device on OUTSTR with it held at 0.45 V: Mcut passes 131 pA into it and Mndisch takes 0.4 pA, against 2922 pA from Mcasc and 1108 pA into Mndisch on commit 2402b82 (``doc/nbti_half.rst``, attempt 10).

Sensitivity
-----------

"A 65 nm CMOS 400 ns measurement delay NBTI recovery sensor with minimum assist circuit" (Section 2) gives the off-current of a pMOS as 16 times as sensitive to the threshold shift as its on-current. For one finger of the stressed Mpi (0.30/1.82 um) the sensitivity bench reads 4.4 to 8.6 at four corners. At ss_cold, where the subthreshold current at -40 C is small, the off-current rises by 6.7 % with the shift instead of falling, which reads as -1.42. The figure is printed for comparison only.
