Design review
=============

The plan of the sensor was read twice before design work began. The first review (R1 to R11) found the faults below by reading and hand estimates, with no simulation, and the plan was changed for each of them. The second review (S1 to S4) found four more cases, again by reading. Each entry gives the failing case, its severity, the fix and the test or run that covers it. Where that test belongs to a part that is not built yet, the part is named, and the item is open in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - In DC stress the reference inverter's output sits low, so the Mp1 of the reference semi-inverter has its full gate drive for as long as the stressed Mpi. It ages by a similar amount, narrows the reference pulse and cancels part of Vdiff, and no bench shifts it.
     - serious
     - The inverter under test becomes a NAND2 with MEAS. Mpm holds both inverter outputs high in stress mode, so neither Mp1 is stressed.
     - A stress-mode operating-point bench that prints the gate-source voltage of every pMOS and allows stress only on the stressed Mpi and the two Mpm. Part: the sensor schematic (``tabcell:schematic:nbti_sensor``).
   * - R2
     - Halving C1 lowers the gain but hardly bends Vdiff, since OUTSTR moves only tens of millivolts over 0 to 40 mV of shift. Hand estimates gave 2 to 5 % of span, under the 10 % row, so the halve_c1 fault would pass unseen.
     - serious
     - The sizing script predicts the linearity with half of C1 at every corner and prints it. The design aims at a high gain, where the bend shows. A prediction under 10 % leaves the fault in place as a listed miss, and the design is not changed to catch it.
     - The sizing report and the halve_c1 fault. Parts: the sizing script (``tabcell:sizing:integrator``) and the fault (``tabcell:fault:halve_c1``).
   * - R3
     - With OUTSTR shorted to OUTREF in the layout, only nets labelled in the top cell keep their names, so the gate-side shift finds no device and the gain bench crashes. Had it run, Vdiff would be zero and linearity and resolution would divide by zero. A crash does not count as a catch.
     - serious
     - ``str_in`` and ``str_out`` are labelled in the top cell. A bench prints each figure it can compute, leaves out an undefined one and exits non-zero only when a simulation fails, so a zero span gives a gain of 0.
     - A test of ``tabcell.measure`` on a zero-span curve and the short_outputs_gain fault. Parts: the measurement functions and the fault (``tabcell:fault:short_outputs``).
   * - R4
     - The charge-model check, the Verilog-A comparison and the datasheet read ``report.json``. Run before sign-off, they find no report on a fresh clone and a stale, better one on a working copy, so a halved gain would pass.
     - serious
     - These checks run after both sign-off runs, read only the report just written, and fail when it is missing or older than the netlist.
     - A test of the model check on a missing report and on one older than the netlist. Part: the charge model (``tabcell:proof:charge_model``).
   * - R5
     - A wildcard pending row such as ``primitives:drc:*`` also covers a cell that used to pass, so a regression ends in SIGNOFF OPEN and CI stays green.
     - serious
     - The locked pending list names every item. A row is dropped as soon as nothing fails under it and never covers more than what fails.
     - ``signoff lock`` and the lock check of every ``signoff run``, which compare ``signoff/pending`` with the locked list. In place now.
   * - R6
     - Magic writes source and drain of mirrored fingers in either order. Matching the stressed Mpi by gate and drain misses the fingers whose drain is written on VDD, so the shift fails or covers half the width and halves the gain.
     - serious
     - ``shift_gate`` selects the pMOS devices whose gate is on ``str_in`` and whose two diffusions are on ``str_out`` and VDD, in either order.
     - A ``shift_gate`` test with one finger in each order. Part: the emulation (``nbti_sensor:spec:emulation``).
   * - R7
     - Where both halves are instances of one subcircuit, a source inserted inside it shifts the reference Mpi too. The gain reads near zero while the emulation bench still passes.
     - serious
     - ``shift_gate`` flattens the netlist before it inserts the source.
     - A ``shift_gate`` test on a hierarchical netlist whose reference Mpi must stay unshifted. Part: the emulation (``nbti_sensor:spec:emulation``).
   * - R8
     - The port table allows a 50 fF reader on each output, but no bench loaded the outputs. Charge sharing with a C1 of 100 to 300 fF leaves 0.67 to 0.86 of the benched gain, so a benched 0.55 mV/mV reads below 0.5.
     - serious
     - Every sensor bench loads each output with 50 fF, and the sizing counts that load.
     - The stimulus of every sensor bench. Parts: the sensor benches (``nbti_sensor:spec:*``). S1 below adds the case with no load.
   * - R9
     - Two Metal1 wires on the 0.42 um track pitch are 0.26 um apart. Moving one by 20 nm leaves 0.24 um, which is still above M1.b, so the narrow_spacing fault passes DRC.
     - minor
     - The fault sets the gap to M1.b less 10 nm, with M1.b read from the kit module.
     - The narrow_spacing fault. Part: the sensor layout (``tabcell:fault:narrow_spacing``).
   * - R10
     - The 400 um2 goal leaves room for only about 40 fF of C1 per half once the dummy ring and the MIM spacings are counted, and the next unit size does not fit.
     - minor
     - The C1 budget is stated, so the gain has to come from the charge per pulse rather than from a large C1.
     - The area stretch row. Part: the sensor layout (``tabcell:stretch:area``).
   * - R11
     - The CI budget assumes about 235 transients, but no run had been timed. At 12 s for each extracted 50 ns transient on 2 cores, the sensor's 30 minutes are used up.
     - minor
     - A pre-layout stand-in of both halves was timed at 2 s for a 50 ns transient on one thread. One extracted gain run is timed with ``signoff sim`` before the bench counts are fixed, and ``.ci/run`` prints how long each step took.
     - The step times that ``.ci/run`` prints. The extracted gain run belongs to the gain bench (``nbti_sensor:spec:gain``).

Second review
-------------

Each case held for the plan as written. S1 and S2 were simulated on one sensor half, whose sizing report ``doc/nbti_half_sizing.rst`` gives the figures. S3 and S4 concern parts of the sensor that are not built yet. Each case stays open in ``signoff/pending`` under the sensor bench or study that will carry its check.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - The sizing counts the full 50 fF of read-out load as integrating capacitance and ends the seventh pulse just below Vmax at ff_hot. A 5 fF comparator, or a sample switch that closes only after the seventh pulse, leaves C1 of about 40 fF to integrate alone. The same charge then asks for about twice Vmax, Mp3 leaves saturation and Vdiff collapses, while every bench with its fixed 50 fF passes.
     - serious
     - C1 is sized so that Mp3 stays saturated at ff_hot with no external load. The gain bench runs at 0 and 50 fF and prints the worse gain and linearity.
     - ``tabcell.sizing`` sizes C1 with no read-out load and reports the unit count that the 50 fF load alone would allow. The gain bench at 0 and 50 fF is not written yet (``nbti_sensor:spec:gain``, ``nbti_sensor:spec:linearity``).
   * - S2
     - While MEAS is high, R1 returns to Mn2's threshold less 50 to 200 mV, so Mn2 conducts a subthreshold current between and after the pulses. At 0.5 uA less 100 mV that is some 33 nA, which raises both outputs by about 0.37 mV/ns into 90 fF. A read-out that samples 2 us after the seventh pulse finds both outputs near VDD. The settling bench stops at 200 ns and judges only the difference, in which the common rise cancels.
     - serious
     - The integrator holds its charge after the seventh pulse, for example by connecting Mp3 to C1 only while TEST is low. The datasheet states a longest MEAS-high time, and both outputs and Vdiff are checked at its end at every corner and with mismatch.
     - The half has mhold, which joins Mp3 to C1 only while TEST is low, and its sizing report gives the change of OUT over 2 us after the seventh pulse at every corner. The check of both outputs and Vdiff in the settling bench, with mismatch, is not written yet (``nbti_sensor:spec:valid_time``).
   * - S3
     - Gain, linearity and gain spread all remove the zero-shift value of Vdiff, so no row sees the offset of a fresh sensor. With outputs near 400 mV and 3 % sigma of charge per half, the offset has a sigma of about 17 mV, which reads as 34 mV of ageing at 0.5 mV/mV and may be negative.
     - serious
     - The mismatch bench prints the zero-shift Vdiff of all 40 samples, and the datasheet gives it. A reading is defined as the change from a stored fresh value at the same temperature, and the sizing keeps saturation margin for the offset.
     - The mismatch bench (``nbti_sensor:spec:gain_spread``) and the datasheet (``tabcell:view:datasheet``).
   * - S4
     - The remaining corner crossings, such as ss at 125 C, are checked with "the shortest bench", which is a .dc bench without test pulses. A gain that falls to 0.45 mV/mV at ss and 125 C would pass the gain row at ss_cold, the temperature row and the emulation row, and the corners would count as closed.
     - serious
     - The gain bench, with all its shifts, is the one run at every remaining crossing, and it is repeated on the final extracted netlist.
     - The crossing study (``tabcell:crossings:nbti_sensor``).
