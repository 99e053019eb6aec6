Sensor half
===========

One half of ``nbti_sensor`` is an inverter under test that is gated by MEAS, a semi-inverter with the resistor R1 in its pull-down, and a charge pump that integrates the pulse on R1 into C1. The stressed and the reference half are the same circuit. The R1 return bias is shared by both halves in the sensor; the half netlist ``nbti_half`` carries a bias of its own so that it can be simulated alone. The generator is ``tabcell/blocks/nbti_sensor.py``, the sizes are in ``tabcell/params/nbti_sensor.toml``, and ``make`` writes the netlist to ``build/netlist/nbti_half.spice``.

Circuit
-------

.. list-table::
   :header-rows: 1

   * - device
     - type
     - function
   * - mpi, mni
     - pMOS, nMOS
     - inverter under test; mpi of the stressed half is the aged device
   * - mpm, mnm
     - pMOS, nMOS
     - MEAS gate: mpm in parallel with mpi, mnm in series with mni
   * - mp1, mn1
     - pMOS, nMOS
     - semi-inverter; the source of mn1 is n1, the top of R1
   * - r1
     - rppd
     - from n1 to the R1 return
   * - mn2
     - nMOS
     - turns the n1 pulse into a current
   * - mp2, mp3
     - pMOS
     - mirror; mp2 is diode-connected on the drain of mn2, mp3 charges C1
   * - mhold
     - pMOS
     - joins mp3 to C1 while TEST is low
   * - c1
     - cap_cmim units
     - integrating capacitor from OUT to VSS
   * - mndisch
     - nMOS
     - resets C1 while MEAS is low
   * - mbias
     - pMOS, in the bias
     - bias current of the R1 return while MEAS is high
   * - mdiode
     - nMOS, in the bias
     - diode-connected copy of mn2, with the same length, that sets the R1 return
   * - mreturn
     - nMOS, in the bias
     - holds the R1 return at VSS while MEAS is low
   * - mkick
     - nMOS, in the bias
     - gate capacitor from MEAS to the R1 return

.. list-table::
   :header-rows: 1

   * - port of ``nbti_half_core``
     - description
   * - VDD, VSS
     - 1.2 V supply and ground
   * - IN
     - input of the inverter under test; ``str_in`` in the stressed half of the sensor
   * - MEAS, MEASB
     - measurement mode and its inverse
   * - TEST
     - test pulses, which also drive mhold
   * - OUT
     - integrator output
   * - RET
     - the R1 return, from the shared bias

The inverter output is the net ``x`` of the core, ``str_out`` in the stressed half of the sensor.

Operation
---------

While MEAS is low, mpm holds the inverter output high, so mp1 rests and only mpi of the stressed half sees its input, the stress waveform. mndisch holds C1 at VSS, mbias is off and mreturn holds the R1 return at VSS, so the bias draws no current.

When MEAS rises, mbias feeds mdiode and the R1 return rises to the gate voltage at which the diode carries the bias current. The bias current alone would take several nanoseconds to charge the diode's gate from VSS, longer than the 2 ns before the first test pulse, so mkick couples the MEAS edge onto the return. Each falling edge of TEST makes the inverter output rise at a rate set by mpi. While it rises, mn1 turns on, the discharge and short-circuit currents of the semi-inverter flow through R1, and n1 pulses above the return. mn2 turns the pulse into a drain current, which mp2 and mp3 mirror into C1 while TEST is low. A slower mpi gives a lower and wider pulse and less charge.

mn2 conducts a small current between the pulses too, because its gate rests at the return. mhold disconnects mp3 from C1 whenever TEST is high, so after the seventh pulse, while TEST stays high, OUT holds its charge until MEAS falls. This is the fix of case S2 of the design review.

Sizing
------

``python -m tabcell.sizing`` fixes C1 and writes its unit count into the parameter file. It measures the charge per pulse against a held output at every corner and sizes C1 so that the seventh pulse ends below Vmax at ff_hot with no read-out load, the fix of case S1. ``doc/nbti_half_sizing.rst`` is its report, with every figure at the five corners and at five temperatures.

Design attempts
---------------

The corner study of the plan found that the charge per pulse spreads widely over the corners, and that a bias on the R1 return that tracks the threshold of mn2 narrows the spread. This design takes that direction, with the bias built from kit devices as a diode-connected copy of mn2. The gain that counts is the one after sizing: C1 grows with the charge at ff_hot, so a corner's gain is Vmax over 40 mV, times its relative change of charge for 40 mV of shift, times its charge over the charge at ff_hot.

The attempts so far are listed below. Each gain is of the half alone, before layout.

.. list-table::
   :header-rows: 1

   * - attempt
     - what was tried
     - outcome
   * - 1
     - 240 random sizings at tt, with mbias as a weak long-channel source and C1 of three 3 um units
     - The best reached 0.41 mV/mV at tt, but its return had not settled at the first pulse, and most of the charge came from mn2's current between pulses. The search script of this attempt was not kept.
   * - 2
     - the best of attempt 1 with mhold added, at the five corners
     - 0.46 mV/mV at tt and 0.42 at ss_cold, while ff_hot saturated at VDD with the same C1. The search script of this attempt was not kept.
   * - 3
     - an evolutionary search that scores the gain after sizing, with mkick added: ``tools/half_search.py 21 240 30 6``, 240 random sizings and 30 rounds of 30 mutations
     - The best score was 0.250 mV/mV. With mhold and mndisch as below, and after the sizing on commit 8dbbedb, the half reached 0.157 mV/mV at ss_cold, its worst corner, and 0.199 at tt, and its gain at tt changed by 51.5 % from -40 to 125 C.
   * - 4
     - the same search scoring the temperature row too, started from the ten best of attempt 3: ``tools/half_search.py 22 160 26 7 --temperature --start build/half_search/search_21.json``
     - The best score was 0.189 mV/mV. Its sizes are the committed ones, but for mhold and mndisch. After the sizing, the half reaches 0.122 mV/mV at ss_cold and 0.192 at tt, and its gain at tt changes by 15.2 % from -40 to 125 C.

The search holds mhold at 1 um by 0.13 um and mndisch at 0.5 um by 0.13 um. At ff_hot those let OUT drift over the 2 us hold by tens of millivolts, through the leakage of mhold, so the committed mhold is 0.3 um by 0.5 um and mndisch 0.3 um by 0.13 um. The sizing report gives the drift with these.

Where the design stands
-----------------------

The committed sizing is that of attempt 4, which traded gain for the temperature row. The half misses the gain row by a factor of four, and the temperature row by 0.2 points. In the search of attempt 4, 40 mV of shift changed the charge per pulse at ss_cold by 5.7 %, and in the sizing report the charge per pulse at ff_hot, which sets C1, is 2.3 times the charge at ss_cold. The sizing rule of case S1, with no read-out load, costs a further fifth of the gain, because the 50 fF of load then adds to a C1 that was sized without it.

The direction still open is a cascode on mp3, which would raise Vmax towards VDD and the gain with it. Attempt 3 shows that the search alone trades the two rows against each other.
