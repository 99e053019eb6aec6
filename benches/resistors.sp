resistor string: ratio of the interleaved resistors A and B

Vdd vdd 0 {vdd}
xdut vdd enda vdd endb 0 resistor_string_test
Vsensea enda 0 0
Vsenseb endb 0 0

.tran 1n 2n
.meas tran r_a find par('v(vdd)/i(vsensea)') at=1n
.meas tran r_b find par('v(vdd)/i(vsenseb)') at=1n
.meas tran ratio_error_pct param='abs(r_a/r_b-1)*100'
.end
