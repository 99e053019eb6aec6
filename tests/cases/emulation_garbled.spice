* a netlist cut off inside the top subcircuit
.subckt nbti_sensor VDD VSS
X0 str_out str_in VDD VDD sg13_lv_pmos w=0.3u l=1.82u ng=1
X1 str_out str_in
