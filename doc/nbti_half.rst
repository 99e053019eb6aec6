Sensor half
===========

One half of ``nbti_sensor`` is an inverter under test that is gated by MEAS, a semi-inverter with the resistor R1 in its pull-down, and an integrator that turns the pulse on R1 into charge on C1. The stressed and the reference half are the same circuit. The sensor shares one TEST gate and one bias between its two halves, and gives each half an input multiplexer. The netlist ``nbti_half`` holds one core, one multiplexer, a TEST gate and a bias of its own, so that one half can be simulated alone. The generator is ``tabcell/blocks/nbti_sensor.py``, the sizes are in ``tabcell/params/nbti_sensor.toml``, and ``make`` writes the netlist to ``build/netlist/nbti_half.spice``.

Circuit
-------

.. list-table:: Devices of the core, ``nbti_half_core``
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
     - turns the rise of n1 into a current
   * - mp2, mp3
     - pMOS
     - mirror; mp2 is diode-connected on the drain of mn2, mp3 has its source on mhold and its drain on mcasc
   * - mhold
     - pMOS
     - joins the source of mp3 to VDD while TEST is low
   * - mtie
     - pMOS
     - ties the gate of mp3 to its source while TEST is high, so that mp3 stops at once; its gate is TIE, the NAND2 of TEST and MEAS
   * - mcasc
     - pMOS
     - current source from the drain of mp3 to OUT; its gate is VCASC, so it passes at most a set current into C1
   * - mndisch
     - nMOS
     - resets C1 while MEAS is low
   * - c1
     - cap_cmim units
     - integrating capacitor from OUT to VSS

.. list-table:: Devices of the bias, ``nbti_bias``, which the sensor shares
   :header-rows: 1

   * - device
     - type
     - function
   * - mcascref
     - pMOS
     - diode-connected copy of the finger of mcasc from VDD to VCASC
   * - mbias
     - pMOS
     - joins VCASC to the bias resistor while MEAS is high
   * - rbias
     - rppd
     - the bias resistor, from mbias to the R1 return
   * - mdiode
     - nMOS
     - diode-connected copy of the finger of mn2 that sets the R1 return
   * - mreturn
     - nMOS
     - holds the R1 return at VSS while MEAS is low
   * - mkick
     - nMOS
     - gate capacitor from MEAS to the R1 return, which lifts the return when MEAS rises
   * - mdecouple
     - pMOS
     - gate capacitor from VCASC to VDD

The input multiplexer ``nbti_mux`` is three NAND2 gates: TEST with MEAS, STRESS with MEAS inverted, and the two results into the inverter's input. The TEST gate ``nbti_control`` is a NAND2 of TEST and MEAS, which drives TIE, and the MEAS inverter, which drives MEASB. All logic gates take the sizes of the ``[logic]`` table.

.. list-table:: Ports
   :header-rows: 1

   * - subcircuit
     - ports
   * - ``nbti_half_core``
     - VDD, VSS, IN, MEAS, MEASB, TEST, TIE, VCASC, OUT, RET
   * - ``nbti_mux``
     - VDD, VSS, MEAS, MEASB, TEST, STRESS, IN
   * - ``nbti_control``
     - VDD, VSS, MEAS, TEST, MEASB, TIE
   * - ``nbti_bias``
     - VDD, VSS, MEAS, MEASB, RET, VCASC
   * - ``nbti_half``
     - VDD, VSS, MEAS, TEST, STRESS, OUT

IN is the input of the inverter under test and the net ``x`` of the core its output, ``str_in`` and ``str_out`` in the stressed half of the sensor.

Every device is one side of a matched pair, so its finger is at least 0.30 um wide on the 10 nm grid and it has one finger, drawn A B between dummies, or an even count, drawn A B B A. mp3 repeats the finger of mp2, mdiode that of mn2 and mcasc that of mcascref, each a whole number of times, so that each pair is one matched primitive. ``tabcell.blocks.nbti_sensor.read`` refuses any other size.

Operation
---------

While MEAS is low, the multiplexer passes STRESS to the stressed inverter, mpm holds node x high, so mp1 rests, mndisch holds C1 at VSS, mbias is off and mreturn holds the R1 return at VSS. VCASC then rests one pMOS threshold below VDD, so mcascref, mcasc and mdecouple rest too, and TIE is high, so mtie rests.

When MEAS rises, one current flows from VDD through mcascref, mbias, rbias and mdiode. It sets VCASC for the current sources of both halves and the R1 return for both mn2. mkick couples the MEAS edge onto the return, which the bias current alone would lift too slowly for the first pulse 2.5 ns later. Each falling edge of TEST turns mhold on and, one gate later, mtie off, and the multiplexer pulls IN low. Node x then rises at a rate set by mpi, mn1 follows it, and the current through R1 lifts n1 above the return. mn2 turns n1 into a current, and mp3 mirrors it through mcasc into C1. Once the mirrored current exceeds what mcasc passes at VCASC, C1 charges at that current until TEST rises, when mhold turns off and mtie stops mp3. An aged mpi slows node x, so the current starts later in each pulse and the stressed half collects less charge. OUTREF - OUTSTR therefore grows with the shift.

Because the charge of a pulse is close to a current limited by mcasc times the time left after the current starts, it depends on how long TEST stays low, and less on the steepness of the devices in the chain. The sizing report gives the gain at 5 % shorter and longer TEST-low time.

After the seventh pulse TEST stays high, mhold is off and mtie holds mp3 off, so OUT keeps its charge while MEAS stays high. When MEAS falls, mndisch resets C1.

The plan gave mcasc's gate to MEAS inverted and fed the return from two stacked pMOS. Both are changed here. With its gate on MEAS inverted, mcasc is a switch, the charge follows the steep rise of the mirrored current, and the charge at the slowest and at the fastest condition differ by a factor of five or more, so C1, which the condition of most charge sets, leaves the slow conditions with a small gain. A pMOS current source loses current at high temperature, and a current through a resistor from VCASC to the return gains it, which holds the gain at high temperature. Like the plan's mcasc, the current source rests in stress mode.

Sizing
------

``python -m tabcell.sizing`` fixes C1 and writes its unit count into the parameter file. It measures the charge per pulse against a held output at the five corners and at two crossings, ss at 125 C and ff at -40 C, and sizes C1 so that the seventh pulse ends below Vmax with no read-out load at the condition that needs the most units (second review, case 1, and third review, T10). ``doc/nbti_half_sizing.rst`` is its report, with the gain and each factor of it, the supply current of the half, the bias alone and the sensor, the TEST-timing runs and the hold.

Mismatch
--------

The gain spread and the zero-shift offset of the half come from signoff's mismatch samples on the half's design configuration ``signoff/nbti_half.toml``. Its bench ``python3 -m tabcell.benches.half`` runs seven pulses at 0 and at 40 mV of shift in one run, so that both see the same sample, with 50 fF on OUT, and prints the two-point gain and the zero-shift output. CI does not run this configuration, which has no locked limits.

    signoff sim signoff/nbti_half.toml mismatch --schematic --samples 40

MISMATCH_FIGURES

Design attempts
---------------

ATTEMPTS

Where the design stands
-----------------------

STANDING
