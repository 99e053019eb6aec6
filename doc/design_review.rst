Design review
=============

The plan of the sensor was read twice before design work began. The first review (R1 to R11) found the faults below by reading and hand estimates, with no simulation, and the plan was changed for each of them. The second review (S1 to S4) found four more cases, again by reading. The third review (T1 to T10) read the plan again after the conversion of the half was redesigned. The fourth (U1 to U3) lists the three rows that the sensor as first built missed on the schematic, found by its sign-off run and by runs on copies of it. Each entry gives the failing case, its severity, the fix and the test or run that covers it. The two sections after those list the cases that the sensor's layout and its extraction must hold, and the sixth review the cases of the redesigned conversion. Where that test belongs to a part that is not built yet, the part is named, and the item is open in ``signoff/pending``.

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
     - ``python -m tabcell.benches.stress_bias``, run by ``make stress-bias`` in ``make check`` at the five corners, prints the source-gate voltage of every pMOS of the sensor in stress mode and fails when a device of the measured path other than the stressed Mpi sees more than half of VDD. The sets, with the reason for each device that may be stressed, are ``stress_sets`` of the generator. ``tests/test_stress_bias.py`` holds it to the sensor netlist with the reference's STRESS input on VSS and with the gate of the detector's pMOS on RUN at VSS, both of which must fail. ``make stress-bias`` runs it on the schematic and on the extracted netlist.
   * - R2
     - Halving C1 lowers the gain but hardly bends Vdiff, since OUTSTR moves only tens of millivolts over 0 to 40 mV of shift. Hand estimates gave 2 to 5 % of span, under the 10 % row, so the halve_c1 fault would pass unseen.
     - serious
     - The sizing script predicts the linearity with half of C1 at every corner and prints it. The design aims at a high gain, where the bend shows. A prediction under 10 % leaves the fault in place as a listed miss, and the design is not changed to catch it.
     - The sizing report ``doc/nbti_half_sizing.rst`` predicts at most 1.16 % with half of C1. The halve_c1 fault, ``tests/faults/halve_c1.patch`` with its ``[[fault]]`` entry in ``signoff/nbti_sensor.toml``, runs in ``signoff run``; its halved run printed at most 1.53 %, so it is a listed miss (``nbti_sensor:faults:halve_c1``).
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
     - ``tests/test_emulation.py::test_each_finger_order_is_shifted``, on a flat netlist with one finger in each order, one of them on ``NET__k`` pieces.
   * - R7
     - Where both halves are instances of one subcircuit, a source inserted inside it shifts the reference Mpi too. The gain reads near zero while the emulation bench still passes.
     - serious
     - ``shift_gate`` flattens the netlist before it inserts the source.
     - ``tests/test_emulation.py::test_the_reference_mpi_of_a_shared_subcircuit_stays_unshifted``, on a netlist whose halves share one subcircuit, and ``tests/test_nbti_sensor.py::test_the_generated_sensor_shifts_only_the_stressed_mpi`` on the generated sensor, whose halves are both ``nbti_side``.
   * - R8
     - The port table allows a 50 fF reader on each output, but no bench loaded the outputs. Charge sharing with a C1 of 100 to 300 fF leaves 0.67 to 0.86 of the benched gain, so a benched 0.55 mV/mV reads below 0.5.
     - serious
     - Every sensor bench loads each output with 50 fF, and the sizing counts that load.
     - The stimulus of every sensor bench. Parts: the sensor benches (``nbti_sensor:spec:*``). S1 below adds the case with no load.
   * - R9
     - Two Metal1 wires on the 0.42 um track pitch are 0.26 um apart. Moving one by 20 nm leaves 0.24 um, which is still above M1.b, so the narrow_spacing fault passes DRC.
     - minor
     - The fault sets the gap to M1.b less 10 nm, with M1.b read from the kit module.
     - The narrow_spacing fault of ``signoff/nbti_sensor.toml``, which adds a Metal1 tab M1.b less 10 nm from the ring above, the rule read from the kit module; DRC catches it (row L3).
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

Each case held for the plan as written. S1 and S2 were first simulated on one sensor half, whose sizing report ``doc/nbti_half_sizing.rst`` gives the figures, and S1 to S3 are now checked by the sensor's benches on its schematic. S4 is covered by the crossing study on the extracted sensor, which has run once; its gain misses the row there as at the five corners.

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
     - ``tabcell.sizing`` sizes C1 with no read-out load and reports the unit count that the 50 fF load alone would allow. The gain bench, ``python3 -m tabcell.benches.gain``, runs every shift at 0 and at 50 fF and prints the worse gain and linearity, in ``signoff run signoff/nbti_sensor.toml`` at the five corners (figures in ``doc/nbti_sensor.rst``).
   * - S2
     - While MEAS is high, R1 returns to Mn2's threshold less 50 to 200 mV, so Mn2 conducts a subthreshold current between and after the pulses. At 0.5 uA less 100 mV that is some 33 nA, which raises both outputs by about 0.37 mV/ns into 90 fF. A read-out that samples 2 us after the seventh pulse finds both outputs near VDD. The settling bench stops at 200 ns and judges only the difference, in which the common rise cancels.
     - serious
     - The integrator holds its charge after the seventh pulse, for example by connecting Mp3 to C1 only while TEST is low. The datasheet states a longest MEAS-high time, and both outputs and Vdiff are checked at its end at every corner and with mismatch.
     - The half has mhold, which joins Mp3 to C1 only while TEST is low, and its sizing report gives the change of OUT over 2 us after the seventh pulse at every corner. The settle bench, ``python3 -m tabcell.benches.settle``, prints the hold change of both outputs and Vdiff at every corner in ``signoff run``, and in 5 fixed-seed samples at tt and at ff_hot through the printed row ``hold_vdiff_mismatch``. Since the repair of U3 Vdiff changes by at most 0.148 mV over the hold at the five corners, and by up to 0.641 mV in one sample at ff_hot; the figures are in ``doc/nbti_sensor.rst`` under Hold.
   * - S3
     - Gain, linearity and gain spread all remove the zero-shift value of Vdiff, so no row sees the offset of a fresh sensor. With outputs near 400 mV and 3 % sigma of charge per half, the offset has a sigma of about 17 mV, which reads as 34 mV of ageing at 0.5 mV/mV and may be negative.
     - serious
     - The mismatch bench prints the zero-shift Vdiff of all 40 samples, and the datasheet gives it. A reading is defined as the change from a stored fresh value at the same temperature, and the sizing keeps saturation margin for the offset.
     - The mismatch bench, ``python3 -m tabcell.benches.mismatch``, prints the zero-shift Vdiff of each of the 40 samples in ``signoff run``, and ``python -m tabcell.benches.offsets`` in ``make check`` tables them with their mean and sigma (49.4 mV at tt on the schematic). The datasheet is not written yet (``tabcell:view:datasheet``).
   * - S4
     - The remaining corner crossings, such as ss at 125 C, are checked with "the shortest bench", which is a .dc bench without test pulses. A gain that falls to 0.45 mV/mV at ss and 125 C would pass the gain row at ss_cold, the temperature row and the emulation row, and the corners would count as closed.
     - serious
     - The gain bench, with all its shifts, is the one run at every remaining crossing, and it is repeated on the final extracted netlist.
     - The crossing study: the gain bench on the extracted netlist at ss at 125 C, ff at -40 C, and at 1.08 and 1.32 V at tt, ss_cold and ff_hot, with the commands in ``doc/nbti_sensor.rst`` (Results after layout, Crossings). It runs outside CI.

Third review
------------

The conversion was redesigned after the half as first built reached 0.122 mV/mV at ss_cold. The requirements, the locked limits and the plan were read again, with hand estimates only, and T10 was found afterwards by a crossing run. The plan was changed for each case. Where the test belongs to a part that is not built yet, its pending row is named.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - T1
     - The studied slow-ramp regime draws 21 to 33 uA a half, so the sensor would draw 48 to 62 uA against the 25 uA row. Most of it charges the gate of a wide Mn1 and feeds the diode side of a mirror whose input device is wider than its output.
     - serious
     - The supply current is a goal of equal rank with gain and temperature: a mirror with gain, less gate on node x, a longer R1 and a smaller C1. The TEST period stays at 5 ns.
     - ``tabcell.sizing`` measures the supply current of the half, the bias alone and the sensor's count at every condition, and ``tests/test_sizing.py`` holds it to a hand calculation from the charges per pulse. The sensor's supply bench judges the row in ``signoff run``, 24.4 uA at ff_hot on the schematic.
   * - T2
     - A TEST inverter on the gate of Mtie puts 0 V on it for the whole stress time, and Mcasc with its gate at VSS sits at about the threshold, so both age in both halves.
     - serious
     - Mtie is driven by a NAND2 of TEST and MEAS, which is high in stress mode. The plan put Mcasc's gate on MEAS inverted. The half as built makes Mcasc a current source whose gate is VCASC, which rests close to VDD while MEAS is low (1.15 V at tt in the test below), so it rests too.
     - The present conversion has no Mtie and no Mcasc: the detector's pMOS on RUN and on PICK and msource take their place, each with its gate at VDD in stress mode. The stress-mode bias check of R1 shows them at rest in both halves, which ``tests/test_stress_bias.py::test_the_sensor_rests_in_stress_mode`` asserts, and fails with the gate of the pMOS on RUN at VSS. The same check passes on the half alone in ``tests/test_nbti_half.py``.
   * - T3
     - The studied Mpi of 0.31 by 0.50 um can't be drawn by the matched-pair primitive, and rounding it up doubles the device that sets the charge.
     - serious
     - Every size of the half is given as a finger width on the 10 nm grid of at least 0.30 um and a finger count of 1 or an even number. A single finger is drawn in the order A B, which the matched-pair primitive now takes as a parameter. Mp3 repeats the finger of Mp2, the bias diode that of Mn2, and Mcasc that of its reference in the bias.
     - ``tabcell.blocks.nbti_sensor.read`` refuses any other size, with tests in ``tests/test_nbti_half.py``. ``inverter_pair_test`` draws the sensor's own Mpi and Mni, so the primitives' sign-off judges them.
   * - T4
     - 48 active 3 um units need about 930 um2 on their pitch, so the claim that the block stays near 400 um2 was wrong.
     - minor (stretch)
     - The plan states the expected area, and the area row stays a stretch row with its figure.
     - The area stretch row (``tabcell:stretch:area``), measured once the sensor is laid out.
   * - T5
     - With Mcasc in place Mp3's drain no longer touches C1, so the open_integrator_via fault named a via that does not exist.
     - minor
     - The fault removes the only via stack that joins one half's C1 to its OUT.
     - The open_integrator_via fault of ``signoff/nbti_sensor.toml``, which leaves out the one via stack from OUTSTR up to the bar of its C1; LVS catches it (row L3).
   * - T6
     - ``port makeall`` makes LEF pins of the plain labels str_in and str_out, and signoff's lef check would pass that LEF.
     - minor
     - The LEF flow makes ports by name from the port table only, and a test holds the PIN set to that table.
     - The LEF view and its test (``tabcell:view:lef``).
   * - T7
     - The count of about 235 transients is stale, since the gain bench runs two loads, faults re-run benches and the settle bench holds for 2 us.
     - minor
     - The count is redone from the bench table when the benches are written, with one extracted gain run timed first.
     - ``doc/nbti_sensor.rst`` under Run time counts the transients of the sensor's sign-off from the bench table and gives the ``signoff sim`` time of each bench on the schematic; ``.ci/run`` prints the time of every step. On the extracted netlist a 50 ns transient took about three times as long as on the schematic, so the benches' step went from 10 to 20 ps after a step study (``doc/nbti_sensor.rst``, Run time).
   * - T8
     - ngspice's default reltol of 1e-3 can leave 0.6 to 0.8 mV of error on an output near 0.7 V, while the resolution rests on about 0.27 mV.
     - minor
     - signoff's [spice] options set reltol to 1e-4, and one gain run is compared at a tighter tolerance.
     - ``signoff/nbti_sensor.toml`` sets reltol to 1e-4. ``python tools/step_study.py --reltol 1e-4 1e-5`` compares the gain bench at tt at both tolerances; the table in ``doc/nbti_sensor.rst`` gives the runs.
   * - T9
     - The first pulse always comes 2.5 ns after MEAS rises with STRESS high, but the datasheet allows 2 ns, and with STRESS low the stressed input switches later through the multiplexer.
     - minor
     - The gain bench runs once with 2.0 ns of TEST high and once with each STRESS level, and prints the change of Vdiff.
     - The timing bench, ``signoff sim signoff/nbti_sensor.toml timing --schematic --corner tt`` and ``--corner ss_cold``, with the figures in ``doc/nbti_sensor.rst``.
   * - T10
     - In the slow-ramp regime the charge rises towards cold, so ff at -40 C carries more charge than ff_hot, where C1 was sized. A drawable candidate reached 825 mV there against a Vmax near 0.73 V, and gave 0.450 mV/mV at ss and 125 C against 0.534 at ss_cold.
     - serious
     - C1 is sized at the condition that needs the most units, ff at -40 C among them, and the gain is reported at ss at 125 C and ff at -40 C beside the five corners.
     - ``tabcell.sizing`` and its report ``doc/nbti_half_sizing.rst``; the crossing study on the extracted sensor (``doc/nbti_sensor.rst``, Results after layout, Crossings).

Fourth review
-------------

The sensor as first built, at commit 2402b82, missed the gain row at every corner, the temperature row at sf and the valid time at ff_hot on the schematic. The three cases below come from its sign-off run and from runs of its benches on copies with one size changed. The repair is recorded as attempts 10 to 12 in ``doc/nbti_half.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - U1
     - C1 was sized so that the seventh pulse stays below the output at which the charge per pulse has fallen by 2 %, at the condition of most charge. That gave 11 units, and the gain at ss_cold was 0.334 mV/mV, while 5 units met the row at every corner. The rule guarded a bend of the curve that this integrator does not show: when it saturates the gain collapses and the line stays straight.
     - serious
     - The sizing defines saturation by the reading. It predicts the gain at each count with no load and with 50 fF, and C1 saturates when the least no-load gain falls below the least loaded gain. The count is the fewest units that do not saturate, found by counting down, and the report gives the least gain at one unit fewer and more. The aim of 10 % margin on the gain row is not met, see the sensor's results.
     - ``tests/test_sizing.py`` tests the rule just past its limit, in both orders, with missing and garbled curves, and the count-down. ``make sizing-check`` reruns the rule at ff_hot and ss_cold, where it is set, for the committed count and one fewer. The gain bench in ``signoff run`` judges the row at the five corners, and ``signoff sim ... gain --at temp=...`` gives the two crossings.
   * - U2
     - At sf the gain changed by 21.7 % from -40 to 125 C. Node x nearly completes its ramp at -40 C in both halves, so the shift makes less difference there, and the gain rose from 0.336 mV/mV at -40 C to 0.423 at 125 C.
     - serious
     - R1 is 1.4 times longer, and Mp3 mirrors Mp2 five times with one finger of Mn2. With these sizes the difference of the two outputs' steps in one pulse at sf changes by 7.6 % from -40 to 125 C, against 16 % before. The sizes came from the sensor screen of attempt 12.
     - The temperature bench in ``signoff run`` at the five corners, and ``tools/sensor_probe.py ramp --corner sf`` (retired with the first conversion; it is at commit 66dd453) for node x and the step of each output at three temperatures.
   * - U3
     - At 125 C each output rose by 10 to 33 mV over the 2 us hold in mismatch samples, and Vdiff moved by up to 17 mV, against a reading of 18 mV at 40 mV of shift. The current came from the drain of Mcasc, which the subthreshold current of Mp3 and the junctions feed, less what Mndisch took to VSS.
     - serious
     - Mndisch returns to LIFT, which is at VDD during a measurement. A hold timer opens Mcut between Mcasc and OUT once TEST has stayed high for 13 to 25 ns after the last pulse, and Mpark then holds the drain of Mcasc at the source of Mp3. A cut that opened with TEST lost most of the signal, since most of each packet reaches OUT after TEST rises.
     - ``tests/test_sensor_checks.py`` compares the hold drift at ff_hot with the leakage into OUT from an operating point, within a factor of 1.5. The settle bench judges valid_time at the five corners, and the printed row ``hold_vdiff_mismatch`` runs it in 5 samples at tt and at ff_hot.

Layout
------

The sensor's layout must hold the three cases below. They come from the plan's layout section and its list of planted faults, and each names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - L1
     - A reading is the difference of two halves, so any wiring that one half has and the other lacks reads as a shift. Two separate layouts of the halves, or a floorplan that routes OUTSTR and OUTREF apart, would give them different capacitance to different neighbours.
     - serious
     - Each pair of like devices of the two halves is one matched row, A B where a device has one finger and A B B A otherwise, inside its own closed ring. Each net of the stressed half has its spine left of the centre line and its partner the mirrored spine on the right. In rows of A B the tracks of both halves share one height; in rows of A B B A they stack symmetrically about the most sensitive pair. C1 is one array in the columns A B B A B A A B, which maps A onto B under a half turn.
     - ``tests/test_sensor_layout.py``: one instance of each matched row inside a ring, and equal Metal2, Metal3 and TopMetal2 on OUTSTR and OUTREF, node x and the inverter inputs; Metal1 differs and is a listed miss there. The extraction of ``signoff run`` gives the wiring of each net in ``doc/nbti_sensor.rst``: 22.6 and 24.2 fF on the outputs and 7.33 and 7.63 fF on node x.
   * - L2
     - The NBTI emulation finds the stressed Mpi by the nets ``str_in`` and ``str_out``. Magic names an unlabelled net by its place, so without labels in the top cell shift_gate finds no device in the extracted netlist and every sensor bench stops.
     - serious
     - ``str_in``, ``str_out``, ``ref_in`` and ``ref_out`` carry plain Metal3 labels on their spines in the top cell, with no pin, so they keep their names in the extraction and do not become ports.
     - ``tests/test_sensor_layout.py`` holds the labels of the top cell to the port table and these four names, with a pin under each port label and under no inner label. The emulation bench of ``signoff run`` passes on the extracted netlist.
   * - L3
     - A fault in the layout that the checks do not see: a missing via between one C1 and its output, two Metal1 wires closer than M1.b, or a matched row without its ring.
     - serious
     - The three planted faults open_integrator_via, narrow_spacing and drop_guard_ring are patches in ``tests/faults/`` that say in their first lines that they are deliberate test bugs. The first drops the only via stack from OUTSTR to its C1, the second adds a Metal1 tab M1.b less 10 nm from the ring above, with the rule read from the kit module, and the third draws the row of Mpi without its ring.
     - The ``[[fault]]`` entries of ``signoff/nbti_sensor.toml``: LVS must fail the first, DRC the second, and ``make check-rings`` the third, which it does by naming mpi_matched.

After extraction
----------------

Every row of the sensor is judged on the netlist that signoff extracts from the layout with Magic. The cases below must hold there, and each names the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P1
     - The emulation finds the stressed Mpi by its nets. Magic's flat netlist names a net by the top cell's label and, with "rc" parasitics, splits it into ``NET__k`` pieces, and it writes source and drain of a finger in the order of the drawing. A selection that reads only the schematic's names and order would shift no finger, or only some of them, and every bench on the extraction would read a sensor with less shift than it was given.
     - serious
     - ``shift_gate`` matches a net by its pieces and takes either order of the diffusions, and fails when it selects no device.
     - ``tests/test_emulation.py`` on ``tests/fixtures/magic_rc_excerpt.spice``, an excerpt of Magic's own "rc" netlist of the sensor: only the stressed Mpi is shifted, and the reference Mpi, which Magic wrote with VDD first, is found when its nets are named. The emulation row of ``signoff run`` passes on the extracted netlist.
   * - P2
     - A short between OUTSTR and OUTREF, such as a Metal3 bridge where both pins leave the upper edge, makes both outputs one net, so Vdiff is zero at every shift while each output alone still looks sound.
     - serious
     - The planted fault ``tests/faults/short_outputs.patch`` draws that bridge in the layout generator. It has two ``[[fault]]`` entries in ``signoff/nbti_sensor.toml``.
     - LVS must fail ``short_outputs_lvs``, and the gain row, run at every corner on the extraction of the patched layout, must fail ``short_outputs_gain``. The first is caught on commit 797cef9. The second can catch nothing while the extracted gain fails without it, so it stands in ``signoff/pending``. On the patched layout signoff refuses to extract the cell, since two of its ports are one net, so the gain row gets no value there rather than a gain of zero (``doc/nbti_sensor.rst``, Checks of the layout).
   * - P3
     - After extraction TEST's rise ends part of the charge at ss_cold and tt, and with unloaded outputs the valid time fails also at ff_hot and fs.
     - serious
     - ``doc/nbti_sensor.rst``, Operation, states the TEST-low time to hold.
     - ``signoff/pending``, valid_time and window_cliff.

Sixth review
------------

The conversion was redesigned after the first layout's extraction read no gain. The cases below are those of the plan's sixth review. Each names the run or row that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - X1
     - After extraction the gain of the first conversion was near zero. With a tenth of the first layout's wiring the gain at ss_cold fell from 0.541 to 0.371 mV/mV, with a quarter to 0.004, because the charge of a pulse was set by how far node x rose before TEST rose again, a timing edge that any delay moves.
     - serious
     - The charge of a pulse now flows from the crossing of node x to the crossing of a shared replica ramp, both well inside the TEST-low time, and the design is judged with the wiring allowance (``doc/nbti_half.rst``, Conversion and Wiring allowance).
     - The K tables of ``doc/nbti_half.rst`` for the first and the present design (``tools/wiring_study.py bench --extraction`` and ``--allowance --scale K``), and the cliff runs there, which change the gain by at most 0.2 % with the allowance. After extraction of the column layout the cliff change is -13.5 to -73.0 % (``tabcell:robustness:window_cliff``).
   * - X2
     - The floorplan's limit of 2 fF on x counted total capacitance, but a capacitor to a net that swings against x, such as its inverter's input, costs Mpi about twice its value. Shares of the allowance also offset each other (at tt the wiring of x, n1 and d2 together gave 0.907 mV/mV, x alone 0.328), so a layout that spreads its wiring otherwise may do worse than the allowance.
     - serious
     - Each x is held to 2 fF of wiring with a capacitor to its inverter's input or to its detector's output DRIVE counted twice and one to the other x once. The gain row is also run with the allowance on x and the control nets alone, and the compact floorplan's own extraction at 1.5 times is the allowance now (``doc/nbti_half.rst``, Wiring allowance).
     - ``python tools/wiring_study.py table`` prints each x so weighted beside its allowance, and ``tests/test_wiring_study.py`` holds the weighting. On the extraction of commit 1588442 str_out carries 8.03 fF and ref_out 8.29 fF so counted, against 2 fF (``tabcell:layout:compact``, ``doc/nbti_sensor.rst``, Wiring after extraction). The subset run gave 0.818 to 0.969 mV/mV with the first allowance (``doc/nbti_half.rst``, Further runs).
   * - X3
     - The wiring study left out the 101 fF on inner nodes of the resistor strings, so the allowance might miss a delay of the return or of VCASC.
     - serious
     - ``tabcell/params/nbti_wiring_allowance_first.toml`` keeps the strings' segments and their inner nets, and the wiring study splits the strings of a schematic that has them. The run found only 13.8 fF on the strings' inner nets; 88.5 fF lies on floating pieces of the layout. The present design has no resistor.
     - ``tests/test_wiring_study.py``; the comparison of the first design's schematic with all of its extraction's wiring, strings split, against the extraction at ff_hot gave 0.186 against 0.137 mV/mV, 36 % apart, from the transistors' diffusion model and not from wiring left out (``doc/nbti_half.rst``, Wiring allowance). This comparison is a listed miss.
   * - X4
     - The margin against wiring was proven at 1.2 V only, while wiring hurts most at slow, cold conditions and a low supply.
     - serious
     - The allowance runs at ss_cold and 1.14 V and at ss and 125 C, and the gain and temperature rows at K = 0.5.
     - ``doc/nbti_half.rst``, Wiring allowance: the gain with the allowance is 0.940 mV/mV at ss_cold and 1.14 V and 0.812 at ss and 125 C; at K = 0.5 the gain holds at the five corners, but the temperature change at ss_cold is 23.6 % (``tabcell:robustness:wiring_margin``).
   * - X5
     - Drawn capacitance on every node whose delay sets the charge would add 12 to 18 uA at ff_hot.
     - serious
     - The only drawn capacitance is the gate of the detector's long mp1 on node x, which also limits its crowbar current, and the same gate on the replica node. No other net carries a drawn capacitor.
     - The supply bench with the allowance: 24.53 uA at ff_hot and 1.2 V, 26.06 uA at 1.26 V against the row of 25 uA (``tabcell:robustness:supply_window``).
   * - X6
     - The allowance was keyed by the first layout's net names, so a net that the redesign adds would carry no wiring in the loop.
     - serious
     - ``tabcell/params/nbti_wiring_map_first.toml`` names for each new net the old net of its kind, and ``tabcell.wiring`` fails on a net that has neither an entry nor a mapping.
     - ``tests/test_wiring_study.py``: a net without entry or mapping fails by name, and the map covers the generated sensor.
