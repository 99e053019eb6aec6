* ngspice wrdata output of an RC low-pass driven by one pulse
Vin a 0 pulse(0 1 2n 1n 1n 3n 10n)
R1 a b 1k
C1 b 0 1p
.control
tran 1n 10n
wrdata wrdata_pulse_rc.txt v(a) v(b)
wrdata wrdata_unknown_vector.txt v(a) v(c)
.endc
.end
