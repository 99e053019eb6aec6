Sensor half
===========

One half of ``nbti_sensor`` is an inverter under test that is gated by MEAS, a detector gate, and an output stage that charges the integrating capacitor C1 while the detector holds it on. The stressed and the reference half are the same circuit. The two halves share one replica ramp, which ends the charge of every pulse in both, and one pair of MEAS and LIFT inverters. The netlist ``nbti_half`` holds one core, one multiplexer, C1, and a control and a replica of its own, so that one half can be simulated alone. The generator is ``tabcell/blocks/nbti_sensor.py``, the sizes are in ``tabcell/params/nbti_sensor.toml``, and ``make`` writes the netlists to ``build/netlist/nbti_half.spice`` and ``build/netlist/nbti_sensor.spice``. The whole sensor is described in ``doc/nbti_sensor.rst``.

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
     - detector on node x; mp1 is long, and its gate is the drawn capacitance of node x
   * - mprun, mnrun
     - pMOS, nMOS
     - detector on RUN, the replica's output, which ends the charge
   * - mptest, mntest
     - pMOS, nMOS
     - detector on PICK, the multiplexer's NAND2 of TEST and MEAS, which ends the charge at the latest when TEST rises
   * - mpmeas, mnmeas
     - pMOS, nMOS
     - detector on MEAS, which holds DRIVE high in stress mode
   * - mhold
     - pMOS
     - joins the source of msource to VDD while TEST is low
   * - msource
     - pMOS
     - charges C1 while DRIVE, the detector's output, is low; its gate is at VSS then, so it is a current source of the inverter's kind
   * - mndisch
     - nMOS
     - resets C1 while MEAS is low; its source is LIFT, which is at VSS in stress mode and at VDD during a measurement
   * - mswitch
     - pMOS
     - starts the replica ramp while IN is low; in the stressed half its drain is on VDD and it only loads IN as in the reference half
   * - mreset, mresetm
     - nMOS
     - discharge the replica node while IN is high; in the stressed half their drain is on VSS
   * - c1
     - cap_cmim units
     - integrating capacitor from OUT to VSS

The detector is a NAND4 of x, RUN, PICK and MEAS, with x on the nMOS next to its output. Its output DRIVE falls once node x has crossed the threshold of mn1 against the long mp1, and rises again when RUN or PICK falls. mn1 sits at the top of the stack, so the stack under it is already discharged when x rises and the threshold is that of one device.

.. list-table:: Devices of the replica ramp, ``nbti_replica``, which the halves share
   :header-rows: 1

   * - device
     - type
     - function
   * - mramp
     - pMOS
     - current source of the inverter's kind, its gate on MEASB, which charges the replica node XR from RAMP while mswitch of the reference half is on
   * - mhigh
     - pMOS
     - holds XR high in stress mode, as mpm holds node x
   * - mp1r
     - pMOS
     - detector on XR, the finger of mp1, drawn in its matched row
   * - mpmeasr
     - pMOS
     - detector on MEAS, which holds RUN high in stress mode
   * - mn1r, mnmeasr
     - nMOS
     - detector stack, which pulls RUN low once XR has crossed its threshold

The input multiplexer ``nbti_mux`` is three NAND2 gates: TEST with MEAS, which gives PICK, STRESS with MEAS inverted, and the two results into the inverter's input. The shared control ``nbti_control`` holds the MEAS inverter, which drives MEASB, and a second inverter from MEASB to LIFT. All logic gates take the sizes of the ``[logic]`` table.

.. list-table:: Ports
   :header-rows: 1

   * - subcircuit
     - ports
   * - ``nbti_half_core``
     - VDD, VSS, IN, X, MEAS, MEASB, LIFT, TEST, PICK, RUN, RAMP, XR, OUT
   * - ``nbti_mux``
     - VDD, VSS, MEAS, MEASB, TEST, STRESS, PICK, IN
   * - ``nbti_control``
     - VDD, VSS, MEAS, MEASB, LIFT
   * - ``nbti_replica``
     - VDD, VSS, MEAS, MEASB, RAMP, XR, RUN
   * - ``nbti_half``
     - VDD, VSS, MEAS, TEST, STRESS, OUT

IN is the input of the inverter under test and X its output. They are the nets ``str_in`` and ``str_out`` in ``nbti_half`` and in the stressed half of the sensor.

Every device is one side of a matched pair, so its finger is at least 0.30 um wide on the 10 nm grid and it has one finger, drawn A B between dummies, or an even count, drawn A B B A. mp1r repeats the finger of mp1, so that the detectors of the halves and of the replica are drawn in one row. ``tabcell.blocks.nbti_sensor.read`` refuses any other size.

Conversion
----------

The charge of one pulse flows through msource while DRIVE is low. DRIVE falls when node x of the half crosses the detector's threshold, and rises when the replica node XR crosses the threshold of the same kind of detector. Both nodes ramp up from the falling edge of TEST: x through mpi into its own capacitance, XR through mramp, a long pMOS with its gate at VSS, into the capacitance of its detector. mramp is weaker than mpi for the capacitance that it charges, so XR crosses later than x at every corner, and the window between the two crossings is no longer than the x ramp. msource passes a current of the inverter's kind, so the charge of one pulse is

    Q = I(msource) * (t(XR) - t(x))

An aged mpi delays the crossing of x by about the fraction of its drive current that the shift takes, and the stressed half collects less charge. Because the window is no longer than the ramp, that delay is a large part of it, and the charge per pulse changes by 6.9 to 10.0 % for 40 mV at the seven conditions of the sizing with the first allowance (the column dQ/Q of ``doc/nbti_half_sizing.rst`` of commit 116298d). The gain is

    gain = 7 * I(msource) * dt(x) / (C1 + Cload) / 40 mV

which does not depend on when the window ends. Three properties follow, each of which the first conversion lacked (Margin against wiring, and attempts 1 to 13).

- On the schematic with the first allowance XR crosses well before TEST rises, and a shorter TEST-low time changes the gain by at most 0.2 % (Cliff runs). On the extraction the rise of TEST ends part of the charge at ss_cold and tt (``doc/nbti_sensor.rst``, Operation).
- The window tracks the ramp. XR ramps through a current source of the inverter's kind into the gate of the same detector, so the window scales with the x ramp over process, temperature and supply, and the charge per pulse lies between 7.7 and 10.5 fC at the seven conditions of the sizing with the first allowance (``doc/nbti_half_sizing.rst`` of commit 116298d). With the compact allowance it lies between 1.0 fC at ss and 125 C and 10.4 fC at ff at -40 C, since the rise of TEST then ends the window (Compact allowance).
- A delay common to both halves moves both ends of the window of both halves, and the difference of their outputs does not see it. Wiring on TEST, PICK, RUN or the logic lengthens or shortens the window and so the outputs, but not the gain, as long as the window stays open.

The drawn capacitance of node x is the gate of mp1, 0.30 by 1.00 um, with that of mn1, 0.60 by 0.13 um: 6.5 fF by the oxide capacitance of the kit's PSP cards (``tabcell.kits.sg13g2.gate_capacitance``), 3.5 times the 1.8 fF of the first allowance on ``str_out`` (Margin against wiring). mp1 is long so that its crowbar current while x ramps is small, and that length is what makes its gate the drawn share. The replica node carries the same detector gate, so wiring on x and on XR scales the two ramps alike.

Operation
---------

While MEAS is low, the multiplexer passes STRESS to the stressed inverter, mpm holds node x high and mhigh holds XR high, and MEAS holds DRIVE and RUN high through mpmeas and mpmeasr, so msource, mp1, mp1r, mprun and mptest rest. TEST is high outside a measurement, so mhold rests, MEASB is high, so mramp rests, and the reference input is high, so mswitch of the reference half rests. mndisch holds C1 at VSS through LIFT.

When MEAS rises, MEASB falls and puts the gates of mramp at VSS, and LIFT rises. Each falling edge of TEST raises PICK, the NAND2 of TEST and MEAS, and the multiplexer pulls IN low one gate later. mpi then charges node x, and mswitch of the reference half lets mramp charge XR. x crosses the detector's threshold first and DRIVE falls, so msource passes its current into C1 through mhold. XR crosses next, RUN falls and DRIVE rises, which ends the pulse. When TEST rises, mhold turns off at once, PICK falls, IN rises one gate later, and mni and mreset discharge x and XR for the next pulse.

After the seventh pulse TEST stays high, so mhold and msource are off and OUT keeps its charge while MEAS stays high, for at most 2 us. At ff_hot OUT rises about 9 mV over the 2 us through the leakage of msource and mhold, alike in both halves, in the sizing with the first allowance (``doc/nbti_half_sizing.rst`` of commit 116298d, Hold). When MEAS falls, LIFT falls and mndisch resets C1.

On the extraction the charge at ss_cold and tt moves with the TEST-low time (``doc/nbti_sensor.rst``, Operation). The sizing report gives the gain at 5 % shorter and longer TEST-low time.

Sizing
------

``python -m tabcell.sizing`` fixes C1 and writes its unit count into the parameter file. It runs the whole sensor with its C1 units taken out and the wiring allowance added (Wiring allowance below), measures the charge per pulse into OUTSTR held at fixed voltages at the five corners and at two crossings, ss at 125 C and ff at -40 C, and predicts from these curves the gain at each count of C1 units with no read-out load and with 50 fF. C1 saturates the reading when the least gain with no load falls below the least gain with 50 fF, and the sizing keeps the fewest units that do not saturate it (second review, case 1, third review, T10, and fourth review, U1). Each half fills two columns of the common-centroid array, so the count steps by two. ``doc/nbti_half_sizing.rst`` is its report, with the gain and each factor of it, the supply current, the TEST-timing runs and the hold. ``make sizing-check`` reruns the rule at the two conditions that set it, ff at -40 C and ff_hot, and fails unless two units fewer saturate the reading and the committed count does not.

Headroom
--------

``tools/headroom.py`` solves the operating point of the schematic in a pulse, with TEST held low, node x of both halves, the replica node and both outputs held by sources, and lists what each device of each branch needs of the supply: a current source its saturation voltage and a switch the drop across it. Between the pulses no branch of the sensor conducts. The table below is written by ``python tools/headroom.py --corner ss_cold --vdd 1.14 --out 0.6 --x 0.6 --replica 0.3 --write doc/headroom_ss_cold.rst``, and ``tests/test_headroom.py`` holds it against a fresh operating point within 30 mV.

.. include:: headroom_ss_cold.rst

No branch stacks more than one saturation voltage and one switch (Supply window). At ss_cold and 1.14 V, mpi stays a current source until node x reaches 0.6 V, above the detector's threshold, and msource until OUT reaches 0.6 V, above the outputs of the gain bench with its load there (``doc/nbti_half_sizing.rst``). The detector passes no current of its own between its thresholds, so the headroom of the first semi-inverter (attempt 13) does not arise.

Wiring allowance
----------------

The design is judged on the schematic with a wiring allowance added. Since commit fd32f80 the allowance is the compact floorplan's own extraction (commit 80357c8) at 1.5 times, as the plan asks once that floorplan is drawn: ``tabcell/params/nbti_wiring_allowance.toml``, 386.5 fF on the present schematic, generated by ``python tools/wiring_study.py allowance --scale 1.5`` with the command and the commit in its first lines. Every net of the present schematic has entries of its own, so its map, ``tabcell/params/nbti_wiring_map.toml``, is empty. ``tests/test_wiring_study.py`` holds the table's capacitance on str_out against 1.5 times the extraction's capacitors on str_out, which ``tests/fixtures/magic_c_excerpt_compact_str_out.spice`` keeps, within 1 %. Compact allowance below gives the design's figures with it.

The conversion was designed against the first allowance, the extraction of the first layout (commit 66dd453) at a quarter, because that layout's 719 fF of wiring took every row that depends on the charge from the schematic's figures to a gain near zero (the plan, Margin against wiring, and design review X1). ``tabcell/params/nbti_wiring_allowance_first.toml`` is that table, generated by ``python tools/wiring_study.py allowance --scale 0.25`` with the command and the commit in its first lines. Each capacitor stays between its two nets. The table also holds the segments of R1 and of the bias resistor of the first design with the capacitance of their inner nets, so that the old schematic is simulated with its strings split. ``tabcell/params/nbti_wiring_map_first.toml``, written by hand beside it, names for each net of the present schematic that the first layout lacks the old net of its kind whose allowance it takes, and sends to VSS the capacitance of the old nets that nothing takes. The first net that stands for an old net takes its capacitors to their other nets, and a further one gets the old net's whole capacitance to VSS, so that no coupling is counted twice. ``tabcell.wiring`` reads a table and its map and fails, by name, on a net that has neither an entry nor a mapping. The first allowance puts 151.8 fF on the present schematic. Runs of commits before fd32f80 used it by default; a later run names it with ``--table tabcell/params/nbti_wiring_allowance_first.toml --map tabcell/params/nbti_wiring_map_first.toml``, and ``tools/window_study.py`` always uses it.

``python tools/wiring_study.py bench --allowance --scale K --corner C`` runs the gain bench with the allowance scaled to the fraction K of the wiring of the layout that the table comes from, which for the runs below is the first allowance and the first layout, and ``--extraction FILE --scale K`` with the capacitors of an extraction, the resistor strings split. Gains in mV/mV, the worse of the two loads:

.. list-table:: First design, schematic of commit 66dd453 with its extraction, strings split (``--extraction``)
   :header-rows: 1

   * - K (total wiring)
     - 0
     - 0.1 (73.2 fF)
     - 0.25 (183.0 fF)
     - 0.5 (366.0 fF)
     - 1 (732.0 fF)
   * - ss_cold
     - 0.577
     - 0.400
     - 0.005
     - 0.000
     - 0.000
   * - tt
     - 0.741
     - 0.718
     - 0.496
     - -0.101
     - -0.002
   * - ff_hot
     - 0.727
     - 0.693
     - 0.655
     - 0.497
     - 0.186

.. list-table:: Present design with the first allowance (``--allowance``), on commit 116298d
   :header-rows: 1

   * - K (total wiring)
     - 0
     - 0.1 (60.7 fF)
     - 0.25 (151.8 fF)
     - 0.5 (303.7 fF)
     - 1 (607.4 fF)
   * - ss_cold
     - 0.893
     - 0.885
     - 0.890
     - 0.927
     - 0.151
   * - tt
     - 0.853
     - 0.836
     - 0.834
     - 0.874
     - 0.147
   * - ff_hot
     - 0.774
     - 0.744
     - 0.741
     - 0.826
     - 0.144

Splitting the strings raised the first design's gain by 5 to 7 % against the table of the plan, which left them whole: the segments' end contacts make each string about 1 % more resistive. At K = 1 the present design falls to about 0.15 mV/mV at the three corners, because the replica node then crosses after TEST has risen and TEST, not the replica, ends the charge. The 101 fF that the first wiring study left out lies mostly on 28 floating pieces of the layout that Magic ties to ground through 1e15 ohm (88.5 fF), and only 13.8 fF on the inner nets of the strings. Adding the floating pieces moves the first design's gain at ff_hot and K = 1 by about 1 %.

The schematic of the first design with all of its extraction's wiring added and the strings split reads 0.186 mV/mV at ff_hot, against 0.137 on the extraction itself (``bench --netlist EXTRACTION --as-is``), 36 % apart where 10 % was asked. The difference is not wiring: the schematic's transistors use the kit's default ``pre_layout=1``, which adds estimated diffusion capacitance, while Magic writes ``pre_layout=0`` with the drawn areas. The same schematic with every transistor at ``pre_layout=0`` reads 0.112. The first design sits on a cliff at K = 1, where such device detail moves the gain by tens of percent. The comparison stays a listed miss.

.. list-table:: Further runs of the present design with the first allowance at K = 0.25, on commit fd5dac6
   :header-rows: 1

   * - run
     - command
     - figures
   * - the gain at the remaining corners and crossings
     - ``bench --allowance --corner C``
     - sf 0.827, fs 0.841, ss at 125 C 0.812, ff at -40 C 0.819 mV/mV
   * - the supply window
     - ``bench --allowance --corner C --vdd V``
     - ss_cold 0.940 at 1.14 V and 0.846 at 1.26 V; ss at 125 C 0.864 at 1.14 V; tt 0.878 at 1.14 V; ff_hot 0.775 at 1.14 V and 0.712 at 1.26 V
   * - the allowance on x and the control nets alone
     - ``bench --allowance --corner C --only str_out ref_out MEAS measb lift TEST run``
     - tt 0.906, ss_cold 0.969, ff_hot 0.818, sf 0.905, fs 0.909 mV/mV
   * - the temperature bench
     - ``bench --allowance --bench temperature --corner C``
     - gain change 10.2 % at tt, 8.9 % at ss_cold, 9.7 % at ff_hot, 8.5 % at sf, 11.8 % at fs
   * - the temperature bench at K = 0.5
     - ``bench --allowance --scale 0.5 --bench temperature --corner C``
     - 7.9 % at tt, 23.6 % at ss_cold, 1.6 % at ff_hot, 10.0 % at sf, 7.2 % at fs
   * - the gain at K = 0.5
     - ``bench --allowance --scale 0.5 --corner C``
     - sf 0.875, fs 0.876 mV/mV; the other corners as in the table above
   * - the supply bench
     - ``bench --allowance --bench supply --corner C --vdd V``
     - 23.72 uA at tt, 23.52 at ss_cold, 24.53 at ff_hot, 24.11 at sf, 23.37 at fs; 26.06 uA at ff_hot and 1.26 V

At ss_cold with K = 0.5 the gain at 85 C rises to 1.15 mV/mV against 0.93 at -40 C, so the temperature change there is 23.6 %. The cause was not separated by a run. A gain that rises with more wiring points to the end of the window coming near the rise of TEST, which K = 1 reaches at every corner. The supply current with the allowance meets the row at 1.2 V at every corner, but not at ff_hot and 1.26 V (26.06 uA against 25). Both aims stay open in ``signoff/pending``.

Sensitivity by net
------------------

Before the compact floorplan was drawn, each net of both halves and each shared net was given 1 fF more to VSS on the schematic with the first allowance, one net a run, to tell the floorplan which nets must be short. The ports that the benches drive from sources (VDD, VSS, MEAS, TEST and STRESS) are left out, since a capacitor on them changes nothing. The gain table was made at ss_cold, where wiring hurts most, and the supply table at ff_hot, where the supply row is tightest. Both ran on the schematic of commit 0afaf13, which the floorplan work did not change, with the working copy of the tool that was then committed in a19fe14::

    python tools/wiring_study.py sensitivity --corner ss_cold --table tabcell/params/nbti_wiring_allowance_first.toml --map tabcell/params/nbti_wiring_map_first.toml
    python tools/wiring_study.py sensitivity --bench supply --corner ff_hot --table tabcell/params/nbti_wiring_allowance_first.toml --map tabcell/params/nbti_wiring_map_first.toml

With the first allowance alone the gain at ss_cold is 0.8903 mV/mV, the worse of the two loads, with a zero-shift Vdiff of -1.645 mV, and the supply current at ff_hot is 24.53 uA. Each row below gives the gain with 1 fF more on the net, its change, and the change of the zero-shift Vdiff of the same load, largest change of the gain first.

.. list-table:: Gain at ss_cold for 1 fF more on each net
   :header-rows: 1

   * - net
     - gain (mV/mV)
     - gain change per fF (%)
     - zero-shift Vdiff change per fF (mV)
   * - ``str_out``
     - 1.0342
     - +16.16
     - +52.233
   * - ``xr``
     - 0.8705
     - -2.22
     - -0.127
   * - ``xstress_xcore_drive``
     - 0.9046
     - +1.61
     - +20.867
   * - ``ref_out``
     - 0.9018
     - +1.29
     - -52.297
   * - ``xstress_xcore_stack1``
     - 0.8970
     - +0.75
     - -3.193
   * - ``str_in``
     - 0.8965
     - +0.70
     - +12.430
   * - ``OUTSTR``
     - 0.8843
     - -0.68
     - +3.194
   * - ``xreference_pick``
     - 0.8867
     - -0.41
     - -12.317
   * - ``ref_in``
     - 0.8869
     - -0.38
     - -12.351
   * - ``xreference_xcore_drive``
     - 0.8889
     - -0.16
     - -20.788
   * - ``xstress_pick``
     - 0.8914
     - +0.12
     - +12.306
   * - ``xstress_xmux_xnand_test_stack``
     - 0.8893
     - -0.11
     - -0.340
   * - ``xstress_xmux_xnand_out_stack``
     - 0.8912
     - +0.10
     - +0.134
   * - ``run``
     - 0.8895
     - -0.10
     - -0.012
   * - ``ramp``
     - 0.8895
     - -0.09
     - +0.026
   * - ``xstress_xcore_stack2``
     - 0.8896
     - -0.08
     - -0.313
   * - ``xstress_xcore_mid``
     - 0.8896
     - -0.08
     - -0.027
   * - ``lift``
     - 0.8898
     - -0.05
     - +0.004
   * - ``xstress_xmux_pick_stress``
     - 0.8899
     - -0.05
     - -0.104
   * - ``xreference_xcore_stack3``
     - 0.8899
     - -0.04
     - -0.206
   * - ``OUTREF``
     - 0.8907
     - +0.04
     - -3.178
   * - ``xreference_xcore_mid``
     - 0.8900
     - -0.04
     - +0.030
   * - ``xreplica_foot``
     - 0.8900
     - -0.03
     - +0.001
   * - ``xreference_xmux_xnand_out_stack``
     - 0.8900
     - -0.03
     - -0.135
   * - ``xstress_xcore_low``
     - 0.8900
     - -0.03
     - -0.002
   * - ``xreference_xcore_top``
     - 0.8900
     - -0.03
     - +0.032
   * - ``xreference_xmux_xnand_test_stack``
     - 0.8900
     - -0.03
     - +0.371
   * - ``xstress_xmux_xnand_stress_stack``
     - 0.8901
     - -0.03
     - +0.000
   * - ``measb``
     - 0.8901
     - -0.03
     - -0.002
   * - ``xreference_xcore_stack1``
     - 0.8901
     - -0.02
     - +3.114
   * - ``xreference_xmux_pick_stress``
     - 0.8901
     - -0.02
     - +0.097
   * - ``xreference_xcore_stack2``
     - 0.8901
     - -0.02
     - +0.279
   * - ``xreference_xcore_low``
     - 0.8901
     - -0.02
     - +0.003
   * - ``xstress_xcore_top``
     - 0.8901
     - -0.02
     - -0.023
   * - ``xstress_xcore_stack3``
     - 0.8904
     - +0.02
     - +0.184
   * - ``xreference_xmux_xnand_stress_stack``
     - 0.8902
     - -0.01
     - -0.004

Node x of the stressed half sets the gain: 1 fF more on ``str_out`` raises it by 16 %, about the share of 1 fF in the 6.5 fF of drawn capacitance on x, since the delay that the shift causes grows with the capacitance that mpi charges. The same fF moves the zero-shift Vdiff by 52 mV, so a difference of 0.1 fF between the two x is an offset of 5 mV. The replica node lowers the gain by 2.2 % per fF, and DRIVE of the stressed half, its input and the stack under mn1 move it by 0.7 to 1.6 %. The nets of the reference half move the offset about as much as those of the stressed half and the gain much less (1.3 % per fF on ``ref_out``), and every other net moves the gain by less than 0.5 % per fF.

.. list-table:: Supply current at ff_hot for 1 fF more on each net, the twelve largest changes
   :header-rows: 1

   * - net
     - supply current (uA)
     - change per fF (%)
     - change per fF (uA)
   * - ``xr``
     - 25.410
     - +3.58
     - +0.878
   * - ``xreference_pick``
     - 24.813
     - +1.14
     - +0.280
   * - ``ref_in``
     - 24.753
     - +0.90
     - +0.221
   * - ``xstress_pick``
     - 24.747
     - +0.88
     - +0.215
   * - ``xreference_xcore_stack1``
     - 24.724
     - +0.78
     - +0.192
   * - ``str_in``
     - 24.722
     - +0.77
     - +0.189
   * - ``xstress_xcore_stack1``
     - 24.718
     - +0.76
     - +0.186
   * - ``run``
     - 24.693
     - +0.65
     - +0.161
   * - ``xstress_xcore_drive``
     - 24.673
     - +0.57
     - +0.141
   * - ``xreference_xcore_drive``
     - 24.672
     - +0.57
     - +0.140
   * - ``ramp``
     - 24.616
     - +0.34
     - +0.083
   * - ``xreference_xmux_pick_stress``
     - 24.570
     - +0.15
     - +0.038

The other nets of the table change the supply current by less than 0.03 uA per fF. The replica node costs 0.88 uA per fF: a slower replica ramp lengthens the window of both halves, and with it the current of msource and the crossing current of the replica's detector. PICK, the inputs, the stacks under mn1, RUN and DRIVE cost 0.14 to 0.28 uA per fF each, about the charge of a full swing in every pulse. Node x costs nothing, since its slope sets the start of the window but not its length. The supply table was compared once with the extraction of floorplan attempt 1 (``doc/nbti_sensor.rst``), a working copy: taking the 35.8 fF on the two PICK nets out of it (``bench --bench supply --extraction E --without xstress_pick xreference_pick`` at ff_hot) lowered the supply current by 6.65 uA, where the table's 0.215 and 0.280 uA per fF predict 8.8 uA, a factor of 1.32 apart. The floorplan search weights the nets by these two tables (Layout of ``doc/nbti_sensor.rst``).

The tables were checked once against the runs of the conversion with the allowance on x alone. With the first allowance on ``str_out`` and ``ref_out`` alone (``bench --allowance --corner ss_cold --only str_out ref_out`` with ``--table`` and ``--map`` of the first allowance, 3.0 fF) the gain at ss_cold is 1.0922 mV/mV against 0.8925 on the bare schematic (``bench --corner ss_cold``), a change of 0.1997 mV/mV. The allowance on x is 1.833 fF on ``str_out`` and 1.907 fF on ``ref_out``, of which 0.695 fF lies between the two x. Without that capacitor, whose two ends swing together, the per-fF figures of the table predict 0.1439 mV/mV per fF times 1.138 fF plus 0.0115 times 1.212 fF, 0.178 mV/mV, so the run and the prediction lie a factor of 1.12 apart, inside the factor of 1.5 that was asked. Taking x's allowance away from the whole allowance (``--without str_out ref_out``) lowers the gain by only 0.0833 mV/mV, a factor of 2.1 below the same prediction: with the whole allowance on, the gain rises faster with more capacitance on x than it falls with less.

Compact allowance
-----------------

With the compact allowance the present design does not hold its rows. ``python tools/wiring_study.py bench --allowance --scale K --corner C`` now scales the allowance to the fraction K of the compact floorplan's wiring, so that K = 1 puts the extraction's wiring on the schematic and K = 1.5 is the allowance. Gains in mV/mV, the worse of the two loads, on commit fd32f80:

.. list-table:: Present design with the compact allowance
   :header-rows: 1

   * - K (total wiring)
     - 0
     - 0.5 (128.8 fF)
     - 1 (257.6 fF)
     - 1.5 (386.5 fF)
   * - ss_cold
     - 0.893
     - 0.803
     - 0.929
     - 0.507
   * - tt
     - 0.853
     - 0.740
     - 0.832
     - 0.662
   * - ff_hot
     - 0.774
     - 0.654
     - 0.630
     - 0.416

.. list-table:: Runs with the compact allowance, on commit fd32f80
   :header-rows: 1

   * - run
     - command
     - figures
   * - the cliff run
     - ``bench --bench cliff --allowance --corner C --vdd V``
     - the gain changes by -90.1 % at ss_cold, -138.0 % at ss_cold and 1.14 V (from 0.150 mV/mV), -123.5 % at ss and 125 C (from 0.086 mV/mV), -76.8 % at tt, -42.5 % at ff_hot, -76.2 % at sf and -77.0 % at fs
   * - the temperature bench
     - ``bench --allowance --bench temperature --corner C``
     - 92.9 % at tt, 198.4 % at ss_cold, 57.2 % at ff_hot, 95.9 % at sf, 90.5 % at fs
   * - the supply bench
     - ``bench --allowance --bench supply --corner C``
     - 45.32 uA at tt, 44.31 at ss_cold, 45.04 at ff_hot, 45.62 at sf, 44.96 at fs

With half as much wiring again as the compact floorplan draws, the rise of TEST ends most of the charge at every condition, and the gain row fails at ff_hot, at ss_cold and 1.14 V and at ss and 125 C. Between K = 1 and K = 1.5 the design leaves the window that the conversion was built on. The edges bench of the wiring study shows why (``doc/nbti_sensor.rst``, Results after layout): the logic gates, the detector's stack and the replica's detector are of minimum size, and the compact floorplan's wiring on the inputs, on DRIVE and on RUN delays every step of the chain. Attempts 17 and 18 are the first steps towards a design that holds with this allowance. The sizing report, ``doc/nbti_half_sizing.rst``, is written with it and still chooses 6 units of C1. Its gains, taken from OUTSTR alone with the reference half unshifted, read 0.902 to 1.363 mV/mV at the five corners, well above the gain bench's 0.416 to 0.667 with the same allowance; the two measures agreed within 25 % with the first allowance and were not reconciled with this one, and ``tests/test_sensor_benches.py`` lists the comparison at tt as a miss.

Cliff runs
----------

``python tools/wiring_study.py bench --bench cliff --allowance --corner C --vdd V`` runs the gain bench under the bench stimulus and again with the TEST-low time shortened by 20 %, to 2.0 ns at half VDD, with the TEST-high time kept at 2.5 ns, and prints the change of the gain. ``tests/test_sensor_benches.py`` measures the shortened stimulus in the waveform of its deck: low for 2.0 ns and high for 2.5 ns at half VDD. The timing bench of ``signoff/nbti_sensor.toml`` prints the same change of the two-point gain as ``cliff_gain_change_pct`` at every corner.

.. list-table:: Cliff runs with the first allowance, on commit 116298d
   :header-rows: 1

   * - condition
     - gain, bench stimulus (mV/mV)
     - gain, TEST-low time 20 % shorter (mV/mV)
     - change
   * - ss_cold, 1.2 V
     - 0.890
     - 0.890
     - 0.0 %
   * - ss_cold, 1.14 V
     - 0.940
     - 0.940
     - 0.0 %
   * - ss at 125 C
     - 0.812
     - 0.811
     - -0.1 %
   * - tt
     - 0.834
     - 0.834
     - 0.0 %
   * - ff_hot
     - 0.741
     - 0.741
     - -0.1 %

The committed sizes of the first design with a quarter of its first layout's wiring fell from 0.428 to 0.002 mV/mV at tt in the same run. The present design's charge is complete inside its window at every condition of the table.

Mismatch
--------

The gain spread and the zero-shift offset come from signoff's mismatch samples. ``signoff sim signoff/nbti_sensor.toml mismatch --schematic --corner tt --samples 40``, run on the working tree before commit 116298d, whose schematic netlist is the same, gave a gain spread of 3.02 % (sigma over mean), gains of 0.801 to 0.903 mV/mV in the 40 samples, and a zero-shift Vdiff of -27.5 to 24.1 mV with a sigma of 14.3 mV, against 49.4 mV for the first design. A reading is the change of Vdiff from a value stored when the sensor was fresh (second review, case 3). The half's design configuration ``signoff/nbti_half.toml`` and its bench ``python3 -m tabcell.benches.half`` run one half with its own replica, outside CI.

Design attempts
---------------

Attempts 1 to 13 are of the first conversion, in which the charge of a pulse came from the semi-inverter with R1 in its pull-down, through Mn2 and a mirror into C1. The first half built (attempts 1 to 4) followed the paper's regime, in which the inverter's edge is fast and the n1 pulse is short. Its gain stayed near a quarter of the row, because 40 mV of shift changed the charge per pulse by only about 5 %. Attempts 5 to 13 are of the slow-ramp regime, in which node x is still rising when TEST returns high. That regime met the rows on the schematic but lost its gain to the first layout's wiring (design review X1). The scripts that these attempts name were retired with that topology and stay at the commits that the attempts name. Attempts 14 to 16 are of the present window conversion, each screened with the wiring allowance by ``tools/window_study.py``, which writes the study's netlists itself and runs seven pulses at 0 and 40 mV of shift with no load and with 50 fF at tt, ss_cold, ff_hot, ss at 125 C and ff at -40 C, and the supply bench at ff_hot.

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
   * - 14
     - The window conversion, in ``tools/window_study.py three_switches``: the charge of a pulse flows through mhold on TEST, mswitch on a NAND2 detector of node x and mstop on the output of a replica inverter with its own NAND-NAND input, in series above a long pMOS whose gate is MEASB, with the hold timer, mcut and mpark of attempt 12. Then ``three_switches_without_timer``, without the timer, mcut and mpark and with a weaker replica; ``dynamic_detector``, whose detectors are precharged by TIE in place of a pMOS on the ramp; and ``high_trip``, in which a second detector on the reference half's own node x, tripping near VDD less a pMOS threshold, ends the window in place of a replica. Each with the allowance at the five conditions of the screen, ``python tools/window_study.py VARIANT`` with the code of commit 116298d
     - The first variant reached 1.019 mV/mV at its worst (ff_hot, 50 fF) against the slow-ramp half's zero after layout, but drew 37.5 uA at ff_hot. Without the timer and with the weaker replica the outputs rose to 1.1 to 1.3 V with no load, C1 saturated and the worst gain was 0.130 (ff_cold), at 37.8 uA. The dynamic detectors fought their precharge after TEST rose and reached 0.422 at ff_hot, at 34.7 uA. The high threshold moved with the threshold of the pMOS and the nMOS apart, so the window nearly closed at ss_cold (0.380) and ss at 125 C and opened wide at tt (2.37): that variant was dropped.
   * - 15
     - One switch in the output path under a NAND4 of node x, the replica's detector, pick_test and MEAS, with a replica node charged by a long pMOS on MEASB through a switch on the reference input, and mcasc on MEASB under mswitch: ``cascode_source`` (mcasc two fingers of 0.30 by 1.00 um) and ``long_cascode_source`` (one finger of 0.30 by 2.00 um), with the code of commit 116298d
     - ``cascode_source`` reached 0.777 mV/mV at its worst with 32.7 uA, with no-load outputs near 0.9 V. ``long_cascode_source`` fell to 0.185: the channel charge of the long mcasc, whose gate stays at VSS, drains into OUT for over a nanosecond after the window has closed, a third or more of each packet and the same for any shift. That was seen in a transient probe whose deck was not kept.
   * - 16
     - msource switched at its gate by the detector, under mhold on TEST, so that no node between the source and OUT keeps charge after the window: ``gate_switched_source``, with a buffered NAND4 on the replica node, and ``gate_switched_source_lean``, with a NAND2 detector of a wider nMOS on the replica node, a weaker mramp (0.30 by 1.50 um) and a narrower detector stack, with the code of commit 116298d. The lean variant is the committed circuit, moved into the generator with mswitch and mreset in both halves for equal input loads, and sized by ``python -m tabcell.sizing`` on commit 116298d, which chose 6 units of C1
     - 0.772 mV/mV at its worst with 28.2 uA, then 0.785 with 24.9 uA for the lean variant. The committed sensor with the allowance reaches 0.741 to 0.890 mV/mV at the five corners and 0.812 and 0.819 at the crossings, 8.5 to 11.8 % over temperature, 23.4 to 24.5 uA at 1.2 V, and a cliff change of at most 0.2 % (Wiring allowance and Cliff runs). After the column layout's extraction its rows that depend on the charge fail (``doc/nbti_sensor.rst``, Results after layout).
   * - 17
     - The window with the compact allowance (Compact allowance): a faster replica ramp, mramp 0.30 by 1.20 um (``doc/attempts/attempt17_mramp_1.20.toml``), and less drawn capacitance on x and on the replica node, mp1 and mp1r 0.30 by 0.60 um (``doc/attempts/attempt17_mp1_0.60.toml``). Each parameter file was run with ``python tools/wiring_study.py bench --parameters FILE --bench cliff --allowance --corner C`` at the five corners and with ``--bench supply`` at ff_hot, with the allowance of commit fd32f80, C1 at 6 units
     - The committed sizes change by -42.5 to -90.1 % in the cliff run (Compact allowance). With the faster replica, XR crossed before node x at ff_hot and the gain there fell to 0.087 mV/mV, while the other corners still changed by -59 to -92 %, at 41.7 uA. The shorter mp1 raised the gain at ff_hot to 0.590 mV/mV but changed by -43 to -84 %, at 47.9 uA. The ramps themselves are not what arrives late.
   * - 18
     - The gates that drive the chain, with the same commands: the logic's pMOS and nMOS 0.60 um wide (``doc/attempts/attempt18_logic.toml``); with them the detector's stack wider, mn1 1.20 um and mnrun, mntest and mnmeas 0.90 um (``doc/attempts/attempt18_logic_stack.toml``); and with both mramp 0.30 by 1.30 um (``doc/attempts/attempt18_logic_stack_mramp_1.30.toml``). ``python tools/wiring_study.py bench --bench edges --allowance --corner ss_cold``, with ``--parameters`` for the variant, gave the times of the chain
     - The wider logic brought ff_hot to -7.4 % but left -46 to -58 % at the other corners, at 48.0 uA. With the wider stack too the cliff change is -17.3 to -20.8 % at all five corners, with gains of 0.739 to 0.860 mV/mV, at 53.2 uA. The faster replica on top raised the gains to 0.657 to 1.193 mV/mV but the change to -27.6 to -42.0 %. At ss_cold the input falls at 0.38 ns against 0.67 ns for the committed sizes and DRIVE at 1.68 against 2.16 ns, but RUN still falls 0.61 ns after XR crosses half VDD, at 2.55 ns, after TEST rises at 2.51 ns. None was kept: each variant costs 3 to 8 uA more at ff_hot against a supply row that the committed sizes already miss after extraction, and RUN, which the widened mnrun loads more, ends the window late. A design that holds with this allowance needs a faster chain, RUN above all, at less current.

Where the design stands
-----------------------

On the schematic with the first allowance the present conversion meets the gain, temperature and supply rows at the five corners, the gain row also at ss_cold and 1.14 V and at ss and 125 C with more than 10 % of margin, and the gain row at K = 0.5, and the cliff runs move the gain by at most 0.2 %. The compact floorplan (``doc/nbti_sensor.rst``, Layout) meets the gain, linearity, reset and emulation rows after extraction at the five corners and the gain row at the crossings, with 16 % of margin at ff_hot. Its extraction misses the spread (6.13 % at tt), the temperature row at ss_cold, ff_hot and sf (25.9 % at worst), the valid time at ss_cold (415 ns) and the supply current (36.0 uA), because the logic and detector gates of minimum size are slow with its wiring and the rise of TEST ends part of the charge at ss_cold and tt. With that extraction at 1.5 times, the allowance now, the design fails its rows at every condition (Compact allowance); attempts 17 and 18 show that the chain, and RUN above all, must get faster without more supply current. On the bare schematic the valid-time and reset rows are met (``signoff sim ... --schematic``), and the gain spread at tt is 3.02 %. Every open item is in ``signoff/pending``.
