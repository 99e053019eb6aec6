Differential NBTI sensor
========================

``nbti_sensor`` measures the threshold shift of one pMOS that ages under a stress waveform, against an identical copy that rests. Each half of the sensor turns the rise of its inverter under test into charge on its integrating capacitor C1 over seven test pulses. The aged pMOS of the stressed half rises more slowly, so its half collects less charge, and the output is

    Vdiff = V(OUTREF) - V(OUTSTR)

which grows with the shift. The circuit of one half, its sizes and its design history are in ``doc/nbti_half.rst``. This document covers the whole sensor.

The generator is ``tabcell/blocks/nbti_sensor.py`` and the sizes are in ``tabcell/params/nbti_sensor.toml``. ``make`` writes the schematic netlist to ``build/netlist/nbti_sensor.spice``. It is built from sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim only, and has no ideal element. The sensor is not laid out yet.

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
     - the NAND2 of TEST and MEAS, which drives Mtie of both halves through TIE, and the MEAS inverter, which drives Mndisch, the multiplexers and the bias through MEASB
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

In stress mode MEAS is low. The stressed inverter follows STRESS, the reference inverter's input is high, Mpm holds both inverter outputs high, Mndisch holds both C1 at VSS and the bias is off.

A measurement starts when MEAS rises, which removes the stress. TEST stays high for at least 2 ns and then gives seven pulses at 200 MHz with 50 % duty. Both multiplexers pass TEST, so both inverters see the same falling input edge, and each pulse adds one packet of charge to each C1. The outputs hold their value after the seventh pulse until MEAS falls, for at most 2 us. When MEAS falls, C1 is reset.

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
     - Mpi of xreference; Mp1, Mp2, Mp3, Mhold, Mtie and Mcasc of both halves; the TEST-side pMOS of the TIE gate; Mcascref, Mbias and Mdecouple of the bias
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

Mtie rests because TIE is the NAND2 of TEST and MEAS, which is high in stress mode. Mcasc rests because the bias is off, so VCASC floats up towards VDD through the diode-connected Mcascref (T2).

``make check`` runs the check on the schematic at the five corners of the limits file (``make stress-bias``).

Results
-------

The figures below are of the schematic, before layout.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - emulation, ``shift_error_mv``
     - below 1e-13 mV at each of the five corners (limit 0.4 mV)
     - ``signoff run signoff/nbti_sensor.toml`` on commit d2e0e30
   * - stress-mode bias, worst device that must rest
     - 0.174 V, Mp2 of xstress, at fs; 0.172 V, Mcascref, at ss_cold (limit 0.60 V)
     - ``make stress-bias`` on commit d2e0e30
   * - stressed Mpi in stress mode
     - 1.200 V at each corner
     - the same run
   * - Vdiff after seven pulses at 40 mV less at 0 mV, tt, 50 fF on each output
     - 17.5 mV, against 19.0 mV that the half's sizing report gives for one half
     - the smoke transient, ``pytest -s tests/test_nbti_sensor.py -k smoke`` on commit d8e5b08

The smoke transient of the whole sensor reads about 8 % less than the half alone at tt, because the return bias is shared and moves with the pulses of both halves. The specification's benches of gain, linearity, temperature, mismatch, settling, reset and supply are not written yet and are listed in ``signoff/pending``.
