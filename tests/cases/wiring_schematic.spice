* a two-level schematic whose top has the nets OUTSTR, OUTREF and VSS, and n inside x1
.subckt inner A VSS
R1 A n 1k
R2 n VSS 1k
.ends inner
.subckt nbti_sensor OUTSTR OUTREF VSS
x1 OUTSTR VSS inner
C1 OUTREF VSS 10f
.ends nbti_sensor
