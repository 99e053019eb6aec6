Sensor half
===========

One half of ``nbti_sensor`` is an inverter under test that is gated by MEAS, a semi-inverter with the resistor R1 in its pull-down, and an integrator that turns the pulse on R1 into charge on C1. The stressed and the reference half are the same circuit. The sensor shares one TEST gate and one bias between its two halves, and gives each half an input multiplexer. The netlist ``nbti_half`` holds one core, one multiplexer, a TEST gate and a bias of its own, so that one half can be simulated alone. The generator is ``tabcell/blocks/nbti_sensor.py``, the sizes are in ``tabcell/params/nbti_sensor.toml``, and ``make`` writes the netlist to ``build/netlist/nbti_half.spice``. The whole sensor is described in ``doc/nbti_sensor.rst``.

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
     - current source from the drain of mp3 towards OUT; its gate is VCASC, so it passes at most a set current into C1
   * - mcut
     - pMOS
     - joins the drain of mcasc to OUT; its gate is CUT, which opens it once the hold timer has run out
   * - mpark
     - pMOS
     - holds the drain of mcasc at the source of mp3 while mcut is open; its gate is PARK, CUT inverted
   * - mndisch
     - nMOS
     - resets C1 while MEAS is low; its source is LIFT, which is at VSS in stress mode and at VDD during a measurement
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

The input multiplexer ``nbti_mux`` is three NAND2 gates: TEST with MEAS, STRESS with MEAS inverted, and the two results into the inverter's input. The shared control ``nbti_control`` holds the NAND2 of TEST and MEAS, which drives TIE, the MEAS inverter, which drives MEASB, a second inverter from MEASB to LIFT, and the hold timer. All logic gates take the sizes of the ``[logic]`` table.

.. list-table:: Devices of the hold timer in ``nbti_control``
   :header-rows: 1

   * - device
     - type
     - function
   * - mtimer
     - pMOS
     - current source on VCASC that charges the node SLOW while MEAS is high
   * - mclear
     - nMOS
     - clears SLOW while TIE is high, that is while TEST is low or MEAS is low
   * - mdelay
     - nMOS
     - gate capacitor on SLOW, which sets the delay of the timer with mtimer
   * - inverter_park, inverter_cut
     - logic
     - turn SLOW into PARK and CUT

.. list-table:: Ports
   :header-rows: 1

   * - subcircuit
     - ports
   * - ``nbti_half_core``
     - VDD, VSS, IN, X, MEAS, MEASB, LIFT, TEST, TIE, CUT, PARK, VCASC, OUT, RET
   * - ``nbti_mux``
     - VDD, VSS, MEAS, MEASB, TEST, STRESS, IN
   * - ``nbti_control``
     - VDD, VSS, MEAS, TEST, VCASC, MEASB, LIFT, TIE, CUT, PARK
   * - ``nbti_bias``
     - VDD, VSS, MEAS, MEASB, RET, VCASC
   * - ``nbti_half``
     - VDD, VSS, MEAS, TEST, STRESS, OUT

IN is the input of the inverter under test and X its output. They are the nets ``str_in`` and ``str_out`` in ``nbti_half`` and in the stressed half of the sensor.

Every device is one side of a matched pair, so its finger is at least 0.30 um wide on the 10 nm grid and it has one finger, drawn A B between dummies, or an even count, drawn A B B A. mp3 repeats the finger of mp2, mdiode that of mn2 and mcasc that of mcascref, each a whole number of times, so that each pair is one matched primitive. ``tabcell.blocks.nbti_sensor.read`` refuses any other size.

Operation
---------

While MEAS is low, the multiplexer passes STRESS to the stressed inverter, mpm holds node x high, so mp1 rests, mndisch holds C1 at VSS through LIFT, mbias is off and mreturn holds the R1 return at VSS. VCASC then rests close to VDD, so mcascref, mcasc, mdecouple and mtimer rest too. TIE is high, so mtie rests and mclear holds SLOW at VSS. CUT is then low and PARK high, so mcut joins its source to OUT at VSS and rests, and mpark rests.

When MEAS rises, one current flows from VDD through mcascref, mbias, rbias and mdiode. It sets VCASC for the current sources of both halves and the R1 return for both mn2. mkick couples the MEAS edge onto the return, which the bias current alone would lift too slowly for the first pulse 2.5 ns later. Each falling edge of TEST turns mhold on and, one gate later, mtie off, and the multiplexer pulls IN low. Node x then rises at a rate set by mpi, mn1 follows it, and the current through R1 lifts n1 above the return. mn2 turns n1 into a current, which mp2 and mp3 mirror into C1 through mcasc, and mcasc caps it at what it passes at VCASC. In this slow-ramp regime the current into C1 starts late in the TEST-low time, as the onset column of the sizing report shows. An aged mpi slows node x, so the current starts later and the stressed half collects less charge. OUTREF - OUTSTR therefore grows with the shift.

When TEST rises, mhold turns off at once and mtie ties the gate of mp3 to its source one gate later. The charge that mp3 has put on its drain node d3 then flows through mcasc into C1 over the next few nanoseconds, so most of each packet arrives after TEST rises: at ss_cold before this repair about five sixths of it (attempt 10 below). An output switch that opened with TEST would therefore lose most of the signal. VCASC, which rests close to VDD in stress mode, comes down only through the bias current of about 2 uA into mdecouple's gate of about 8 um2, which takes several nanoseconds by hand, so the first pulses deliver less charge than the later ones. In the committed sensor the first pulse delivers almost no charge at tt and the first two none at ss_cold, by ``tools/sensor_probe.py windows --units 8 --corner ss_cold tt ff_hot``, so the reading rests on the later pulses there, and the single-pulse figures of the sizing report are small except at ff_hot. Both effects are common to the two halves of the sensor.

The charge depends on how long TEST stays low. The sizing report gives the gain at 5 % shorter and longer TEST-low time.

After the seventh pulse TEST stays high, mhold is off and mtie holds mp3 off. While TEST is high, mtimer charges SLOW with a small copy of the bias current, and each falling edge of TEST clears it again, so SLOW stays low through the pulse train. After the last pulse SLOW keeps rising, and once it passes the threshold of inverter_park, 13 to 25 ns after TEST rose at the seven conditions of the sizing, CUT opens mcut and PARK lets mpark hold the drain of mcasc at the source of mp3. OUT is then joined only to the drain of the open mcut, whose gate at VDD lies above its source at the voltage of d2, and to mndisch, whose gate at VSS lies below both its diffusions, since LIFT is at VDD. OUT therefore keeps its charge while MEAS stays high, for at most 2 us. When MEAS falls, LIFT falls with one gate of delay, mndisch resets C1 through the LIFT inverter, and mclear resets the timer.

The plan gave mcasc's gate to MEAS inverted and fed the return from two stacked pMOS. Both are changed here, after attempts 5 to 9 below. With its gate on MEAS inverted mcasc is a switch, the charge follows the steep rise of the mirrored current, and C1, which the condition of most charge sets, leaves the slow conditions with a small gain. With mcasc as a current source the gains of the committed half at the seven conditions lie between 0.523 and 0.808 mV/mV with 50 fF in the sizing report, against 0.384 to 0.809 in attempt 5. The current through the resistor grows with temperature, since the gate voltages of mcascref and mdiode that it leaves of VDD fall, and the bias draws 1.32 uA at ss_cold and 2.00 uA at ss_hot in the sizing report, which holds the gain at 125 C. Like the plan's mcasc, the current source rests in stress mode.

Sizing
------

``python -m tabcell.sizing`` fixes C1 and writes its unit count into the parameter file. It measures the charge per pulse against a held output at the five corners and at two crossings, ss at 125 C and ff at -40 C, and predicts from these curves the gain of the half at each count of C1 units with no read-out load and with 50 fF. Without saturation the lighter load always reads more. C1 is therefore said to saturate the reading when the least gain with no load falls below the least gain with 50 fF, and the sizing counts down from the largest count it tries and keeps the fewest units that do not saturate (second review, case 1, third review, T10, and fourth review, U1). ``doc/nbti_half_sizing.rst`` is its report, with the gain and each factor of it, the supply current of the half, the bias alone and the sensor, the TEST-timing runs and the hold.

Mismatch
--------

The gain spread and the zero-shift offset of the half come from signoff's mismatch samples on the half's design configuration ``signoff/nbti_half.toml``. Its bench ``python3 -m tabcell.benches.half`` runs seven pulses at 0 and at 40 mV of shift in one run, so that both see the same sample, with 50 fF on OUT, and prints the two-point gain and the zero-shift output. CI does not run this configuration, which has no locked limits. The run is::

    signoff sim signoff/nbti_half.toml mismatch --schematic --samples 40

The run on the sizes of commit ff1c238, those of the sizing report, gave the following.

.. list-table::
   :header-rows: 1

   * - figure over 40 samples at tt
     - value
   * - gain, sigma over mean
     - 2.55 %
   * - gain, least to greatest
     - 0.709 to 0.794 mV/mV
   * - zero-shift output, sigma
     - 36.8 mV

The zero-shift output is that of one half. The sensor's offset is the difference of two halves, so its sigma is about 1.4 times this, some 52 mV, and the sensor's mismatch bench gives 49.4 mV, which reads as about 70 mV of shift at the gain of tt. A reading is therefore the change of Vdiff from a value stored when the sensor was fresh (second review, case 3).

Design attempts
---------------

The first half built (attempts 1 to 4) followed the paper's regime, in which the inverter's edge is fast and the n1 pulse is short. Its gain stayed near a quarter of the row, because 40 mV of shift changed the charge per pulse by only about 5 %, and C1, which the condition of most charge sets, left the slow corners with a small output. Studies of copies of that half outside the project then found the slow-ramp regime, in which node x is still rising when TEST returns high. Attempts 5 to 9 are of this half, in the slow-ramp regime, with the multiplexer and TEST gate of the sensor in the netlist.

The searches of attempts 6 to 9 rank each candidate by ``tools/conversion_search.py``, a screen that runs seven pulses into a held output at ss_cold, ff_hot, ss_hot, ff_cold and tt at -40, 27 and 125 C, with and without 40 mV of shift, and predicts the gain after sizing. It also estimates the gain spread from a one-sigma threshold offset on each device of the half, one at a time. The screen uses a 10 ps step, where the sizing uses 5 ps, so its figures are estimates. A search runs as ``tools/conversion_search.py SEED INITIAL ROUNDS WORKERS``, and its start files are in ``tools/search_starts/``. Each gain below is of the half alone, before layout, and the supply current is that of the sensor counted from the half.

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
     - The best score was 0.189 mV/mV. After the sizing, the half reached 0.122 mV/mV at ss_cold and 0.192 at tt, and its gain at tt changed by 15.2 % from -40 to 125 C.
   * - 5
     - The drawable sizes of the studies, with the plan's output stage (mhold on the source of mp3, mtie on TIE, mcasc with its gate on MEAS inverted), the return fed by two stacked 0.30 by 4.00 um pMOS, mp3 drawn as twice mp2, and the half's own multiplexer and TEST gate: ``tools/conversion_search.py --evaluate tabcell/params/nbti_sensor.toml 8`` on commit 7229070
     - 0.384 mV/mV at ss_hot, 0.534 at ss_cold and 0.662 at tt; a gain change of 21.3 % from -40 to 125 C; 49.2 uA; a spread estimate of 3.2 %; C1 of 20 units. The studies' row gave 0.534 at ss_cold and 16.4 % without the crossing, the multiplexer and the TEST gate.
   * - 6
     - a search of the sizes in the topology of attempt 5: ``tools/conversion_search.py 6 30 25 5`` on commit 7229070, stopped after 7 of 25 rounds
     - Near 25 uA the search kept at most 0.282 mV/mV at the worst condition, ss_hot, with 26.8 uA and a change of 4.5 % over temperature, and 0.127 mV/mV with 23.7 uA. The charge at ss_hot stayed a small part of the charge at ff_cold, which sets C1.
   * - 7
     - mcasc as a current source whose gate is VCASC, a diode-connected copy of its finger in the bias, fed from a branch that copies the return's diode current, while the return is fed through an rppd resistor from VDD; the logic at 0.30 um: ``tools/conversion_search.py 71 20 30 3 --start tools/search_starts/attempt7_search71.json`` on commit 318c906, stopped after 6 rounds, and from its population ``tools/conversion_search.py 72 20 30 5 --start tools/search_starts/attempt7_search72.json``, stopped after 4 rounds without a better candidate
     - 0.370 mV/mV at ss_hot and 0.49 at tt, 11.2 % over temperature, 23.2 uA, a spread estimate of 5.6 %. The gains of the five conditions lay within 30 % of each other, against a factor of 1.7 in attempt 5, but the two bias branches drew 5 uA. The start of search 71 came from a search of the same generator that was stopped after one round, started in turn from a search on a working copy that was not committed.
   * - 8
     - mp2 as a current source with its gate on VCASC, so that mn2 and mp2 compare currents and mp3 switches fully on, with a gate capacitor on VCASC: ``tools/conversion_search.py 8 24 30 5 --start tools/search_starts/attempt8_search8.json`` on commit 84d77d2, stopped after 4 rounds
     - No candidate passed 0.14 mV/mV at the worst condition. Probes of the start candidate at tt and ss_hot showed the trip point so late at the slow conditions that little current-limited time was left before TEST rose. This topology was not taken further.
   * - 9
     - one bias current from VDD through the diode-connected mcascref, mbias, the bias resistor and mdiode, which sets both VCASC and the return and saves attempt 7's second branch, with the gate capacitor on VCASC: ``tools/conversion_search.py 9 20 30 3 --start tools/search_starts/attempt9_search9.json`` on commit edccc23 (4 rounds); ``tools/conversion_search.py 91 20 30 5 --start tools/search_starts/attempt9_search91.json --supply-target 30`` on commit db64754 (4 rounds); ``tools/conversion_search.py 93 20 30 7 --start tools/search_starts/attempt9_search93.json --supply-target 24`` on commit e9bbc70 (6 rounds); ``tools/conversion_search.py 94 20 30 7 --start tools/search_starts/attempt9_search94.json --supply-target 24`` on commit dfc90c1
     - Search 9 reached 0.384 mV/mV at ss_cold with 11.0 %, 22.8 uA and a spread estimate of 3.2 %. With 30 uA allowed, search 91 reached 0.559 mV/mV at all five conditions with 8.0 %, 29.0 uA and 2.7 %, which shows what the supply row costs. Search 93 came back to 24.0 uA at 0.495 mV/mV, 12.5 % and 2.8 %, but its screen took Vmax as 0.8 V, and the sizing's 2 % rule gave 0.605 V at ff_cold for its best candidate and 11 units of C1 where the screen had counted 8. Search 94 screens with the sizing's rule and, in 3 rounds, found nothing better than the best of search 93, which it scored at 0.422 mV/mV. That candidate, with C1 of 11 units, is the committed half (commit 5810678).
   * - 10
     - The hold at 125 C. ``tools/sensor_probe.py leakage --netlist OLD --volts 0.4166`` on the netlist of commit 2402b82, with OUTSTR held at its value after the seventh pulse at ff_hot, gave the current of each device on OUT: Mcasc passed 2922 pA into it from the drain of Mp3, and Mndisch took 1108 pA to VSS. Three changes followed, each run with ``signoff sim signoff/nbti_sensor.toml settle --schematic --corner ff_hot`` in 5 samples: Mndisch returned to LIFT, which is at VDD in a measurement, on a working copy that was not committed; then a switch Mcut between Mcasc and OUT that opened with TEST (CUT = TIE inverted), on another working copy; and then the hold timer of ``nbti_control``, which opens Mcut once TEST has stayed high for a set time, and Mpark, which holds the drain of Mcasc while Mcut is open (commit bb386a9). ``tools/sensor_probe.py windows`` splits each pulse's charge into what arrives while TEST is low and what arrives after it rises
     - The net 1814 pA over 2 us into the 176 fF of the output gives 20.6 mV, against the 23.9 mV that the settle bench gave for OUTSTR, a factor of 1.16. The LIFT change alone cut the sigma of the hold change of Vdiff at ff_hot from 12.2 to 3.5 mV. The cut on TEST lost most of the signal: the gain at ss_cold fell from 0.334 to 0.112 mV/mV and at tt to 0.300, since on commit 2402b82 the fourth pulse at ss_cold gives 0.52 fC while TEST is low and 2.58 fC after it rises (1.89 and 4.22 fC at tt, 6.11 and 6.46 fC at ff_hot). With the timer the valid time was 35 to 38 ns at the five corners. A first timer with a long pMOS on TIE cost 4.5 uA, and a current source on VCASC took its place.
   * - 11
     - The temperature at sf. ``tools/sensor_probe.py ramp --corner sf --netlist OLD`` on the netlist of commit 2402b82 gives node x of both halves when TEST rises in the fifth pulse at 40 mV of shift, and the step of each output in that pulse. Single changes to that design were then screened with ``tools/sensor_screen.py --evaluate FILE`` on parameter files that were not kept: the bias resistor at half its length, R1 1.4 times longer, a mirror ratio of 4 to 6 with one finger of Mn2, and a longer Mpi
     - At -40 C node x has nearly finished its ramp when TEST rises, at 1.141 V in the stressed half and 1.152 V in the reference, 11 mV apart. At 125 C it is at 0.975 and 1.007 V, 32 mV apart. The step of OUTREF less that of OUTSTR in the fifth pulse is 2.29 mV at -40 C and 2.66 mV at 125 C, so the shift costs less charge at -40 C. The shorter bias resistor brought sf to 12.8 %. R1 and the mirror ratio brought sf to about 5 %, but the ss corners then changed by 17 to 29 % and their gain fell at 125 C. A Mpi of 2.5 um gave 0.047 mV/mV at ss_cold, and of 3.5 um nothing. The longer R1 and a mirror ratio of 5 with one finger of Mn2 are in the sizes of attempt 12. On the netlist of commit ff1c238, ``tools/sensor_probe.py ramp --corner sf`` gives node x 9 mV apart at -40 C and 27 mV apart at 125 C, much as before, but the difference of the steps is now 4.06 mV at -40 C and 4.37 mV at 125 C, 7.6 % apart against 16 %.
   * - 12
     - The sizes of the whole sensor against gain, temperature and supply together, with the cut of attempt 10, by ``tools/sensor_screen.py``, which runs the sensor with one C1 unit drawn and the rest of C1 and the load as ideal capacitors, so that one run gives every C1 count. Searches ``tools/sensor_screen.py --search 2 25 --start tools/screen_starts/w1.toml``, stopped after 23 rounds, and ``--search 4 19 --start tools/screen_starts/z4.toml`` and ``--search 5 19 --start tools/screen_starts/z4.toml``, each changing one size a round; then single changes by hand from the best of search 5, which led to ``tools/screen_starts/h1.toml``. The committed sizes are h1 with Mndisch of two fingers, for the reset row (commit ff1c238)
     - The screen scored the start w1 at 0.588 mV/mV at its worst condition, ss_hot with 50 fF, with C1 of 8 units, but at 28.5 uA, above the supply row. Search 2 kept candidates of up to 0.59 mV/mV near 28.4 uA and up to 0.62 mV/mV above 30 uA. Searches 4 and 5 started from z4, which scored 0.488 mV/mV at 25.0 uA and 10.6 %, and search 5 came to 0.510 mV/mV at 24.97 uA and 9.5 %. The supply at ff_hot of the half breaks down into about 1.9 uA in Mpi, 1.1 in Mp1, 1.2 to 2.4 in Mp2, 2.9 to 3.9 in the output stage, 2.4 in the multiplexer, 3.5 to 4.1 in the bias and 1 in the control. A narrower Mcascref with Mcasc and fewer Mdiode fingers scaled the bias down, and a wider Mcut and Mhold raised the headroom at ff_hot. Mn1's width trades gain against supply. The sign-off figures of the committed sensor are under Where the design stands.
   * - 13
     - Studies of issue 22 on commit 376c1ec, each a netlist written by ``python tools/netlist_variant.py build/netlist/nbti_sensor.spice OUT CHANGE...`` and run by ``python tools/wiring_study.py bench --schematic OUT --corner C --vdd V``, with ``--extraction build/extracted/nbti_sensor.spice`` where the figure is after layout. The figures were made with working copies of these two tools, which were then committed with the same changes under the names used here. Gains are the worse of the two loads, in mV/mV
     - After layout, the TIE wiring is the largest single cause: without its capacitors the extraction reads 0.597 at tt, 0.266 at ff_hot and 0 at ss_cold. TIE rises about 1 ns after TEST falls, while mhold has already joined s3 to VDD, so mtie pulls d2 towards VDD at the start of each pulse. ``tie_driver=1200`` alone gives 0.032 at tt, and with ``hold_gate=600``, which turns mhold on only after TIE has risen, a probe with a local inverter in place of the NAND2 gave 0.40 at tt and 0.32 at ff_hot. Every variant stays at 0 at ss_cold, where node x reaches 0.86 V at the end of the TEST-low time against 1.11 V on the schematic, and the headroom table shows that the semi-inverter there runs on the charge of y alone. On the schematic, ``split_bias=16 rbias.length=700000`` (the bias resistor fed from VDD and VCASC set by its own branch) raised ss_cold at 1.14 V from 0.317 to 0.374 and ss at 125 C from 0.511 to 0.592, but ff_hot at 1.26 V fell from 0.609 to 0.324 as C1 saturated; with 1100 um the gain fell at every condition (ss_cold 0.288). ``vcasc_kick=4000,1000,4`` lowered ss_cold at 1.2 V to 0.506 and at 1.14 V to 0.268. ``tie_driver=1200 hold_gate=600`` on the schematic gave 0.002 at ss_cold and 1.14 V. None was kept; the committed sizes are those of attempt 12.


Headroom
--------

``tools/headroom.py`` solves two operating points of the schematic and lists, for each branch from VDD down, what each device needs of the supply: a diode its gate-source voltage, a current source its saturation voltage and a switch the drop across it. The bias resistor takes what the rest leaves, which sets the bias current. Between pulses MEAS and TEST are high. In a pulse TEST is held low, node x of both halves is held at 0.7 V and both outputs at 0.6 V. The semi-inverter conducts only while Mp1 and Mn1 are both on, so that branch needs the threshold of each, with the source of Mn1 lifted to the R1 return. The table below is written by ``python tools/headroom.py --corner ss_cold --vdd 1.14 --out 0.6 --x 0.7 --write doc/headroom_ss_cold.rst``, and ``tests/test_headroom.py`` holds it against a fresh operating point within 30 mV.

.. include:: headroom_ss_cold.rst

Two branches run out of supply at ss_cold. The bias stacks the diode-connected Mcascref and Mdiode, 0.93 V of the 1.14 V, so the bias resistor keeps only 0.092 V, against 0.137 V at 1.2 V, and the bias current falls by a third. The semi-inverter needs the threshold of Mp1, that of Mn1 and the return, 1.35 V, which is more than the supply even at 1.2 V (1.36 V there). At ss_cold Mp1 and Mn1 are therefore never on together, and the charge of each pulse comes from the charge that y holds when Mn1 turns on. At tt and 1.2 V the same branch leaves 0.091 V. The mirror and the output stage leave more than 0.3 V at ss_cold and 1.14 V.

Where the design stands
-----------------------

With the sizes of attempt 12 and C1 of 8 units the sensor meets the gain, temperature and valid-time rows on the schematic at the five corners, and keeps the rows that it met before. The figures come from ``signoff run signoff/nbti_sensor.toml`` on the sizes of commit ff1c238, and ``doc/nbti_sensor.rst`` gives them by corner.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - sensor, schematic
     - met
   * - gain
     - at least 0.5 mV/mV at every corner, and at the two crossings
     - 0.541 at ss_cold, 0.648 at sf, 0.706 at tt, 0.717 at ff_hot, 0.747 at fs; 0.510 at ss at 125 C and 0.693 at ff at -40 C
     - yes
   * - gain_temperature
     - at most 15 %
     - 13.1 % at sf, 4.5 to 7.8 % at the other corners
     - yes
   * - valid_time
     - at most 100 ns
     - 35.2 to 36.8 ns
     - yes
   * - supply_current
     - at most 25 uA
     - 24.4 uA at ff_hot
     - yes
   * - gain_spread
     - sigma over mean at most 5 %
     - 3.3 % over 40 samples at tt, 8.2 % at ss_cold
     - at tt

Four figures stay short of what the repair aimed for. The gain has 8 % of margin at ss_cold and 2 % at ss at 125 C, where 10 % was the aim. The sizing's rule chose 8 units because the charge curves of the half predict 0.500 mV/mV at ff_hot with no load at 7 units, while ``tools/sensor_screen.py --evaluate tools/screen_starts/h1.toml`` gives 0.565 mV/mV as the least gain of the whole sensor at 7 units over its conditions, and 0.521 at 8, where the gain bench's least figure over the five corners and both crossings is 0.510, at ss at 125 C. Near saturation the prediction is not close: at 8 units it gives 1.018 mV/mV at ff_hot with no load against 0.716 from the transient of the sizing report. A rule that runs on the sensor rather than on the half would likely choose one unit fewer. The gain spread at ss_cold misses its limit. ``doc/nbti_sensor.rst`` relates it under Mismatch to the first pulses, which deliver no charge there. In one of the 5 mismatch samples at ff_hot, Vdiff changes by 0.64 mV over the hold, most of it before the hold timer opens Mcut. And the supply current leaves 2.5 % of margin at ff_hot.

Two directions would serve the first two of these. VCASC could be settled before the first pulse, as mkick does for the return, so that every pulse carries charge at ss_cold. And the sizing could predict from runs of the whole sensor, with its shared bias, in place of the half.
