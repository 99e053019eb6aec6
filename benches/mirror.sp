current mirror: output current against the input current with the output held at the input's gate voltage

.param ratio=1
Vdd vdd 0 {vdd}
Vinsense in sink 0
Iin sink 0 10u
xdut vdd in out current_mirror_test
Ehold hold 0 in 0 1
Voutsense hold out 0

.dc Iin 9u 11u 1u
.meas dc iin find i(Vinsense) at=10u
.meas dc iout find i(Voutsense) at=10u
.meas dc iin_ua param='iin*1e6'
.meas dc iout_ua param='-iout*1e6'
.meas dc ratio_error_pct param='abs(iout_ua/iin_ua - ratio)/ratio*100'
.end
