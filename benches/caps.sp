cap_cmim unit array: capacitance of A and B and their ratio error

* One copy of the cell is driven on A and one on B, each with the other plate held,
* so that both capacitances come from the same AC run.
.param freq=1meg
Vaa aa 0 dc {vdd} ac 1
Vab ab 0 dc {vdd}
xa aa ab 0 cap_array_test
Vba ba 0 dc {vdd}
Vbb bb 0 dc {vdd} ac 1
xb ba bb 0 cap_array_test

* sense the source currents as voltages, which .meas reads in an AC run
Hia ia 0 Vaa 1
Hib ib 0 Vbb 1

.save all
.ac dec 10 100k 10meg
.meas ac i_a find vi(ia) at=1meg
.meas ac i_b find vi(ib) at=1meg
.meas ac c_a param='-i_a/(2*3.141592653589793*freq)*1e15'
.meas ac c_b param='-i_b/(2*3.141592653589793*freq)*1e15'
.meas ac ratio_error_pct param='abs(c_a/c_b-1)*100'
.end
