* a flat netlist as an "rc" extraction writes it: the stressed Mpi in two fingers whose source and
* drain come in either order, one of them on NET__k pieces, and devices that must not be shifted
.subckt nbti_sensor VDD VSS STRESS OUTSTR
X0 str_out str_in VDD VDD sg13_lv_pmos w=0.3u l=1.82u ng=1
X1 VDD__label2xt0 str_in__a_12_40t0 str_out__label5xt1 VDD sg13_lv_pmos w=0.3u l=1.82u ng=1
X2 str_out str_in mid VSS sg13_lv_nmos w=0.47u l=0.13u ng=1
X3 y str_in VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
X4 str_out str_input VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
X5 str_in STRESS VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Rw0 str_in str_in__a_12_40t0 12.5
Rw1 str_out str_out__label5xt1 8.2
Rw2 VDD VDD__label2xt0 3.1
C0 str_out VSS 0.41f
.ends nbti_sensor
