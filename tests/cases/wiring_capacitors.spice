* capacitors as Magic writes them, one pair in both orders and one capacitor on a single net
.subckt nbti_sensor VDD VSS OUTSTR OUTREF
X0 OUTSTR str_out VDD VDD sg13_lv_pmos w=0.3u l=0.13u
C0 OUTSTR VSS 1.2e-15
C1 VSS OUTSTR 0.3f
C2 OUTSTR OUTREF 2.5e-16
C3 OUTREF VSS 4f
C4 VSS VSS 9f
.ends
