* the resistor of wiring_string_schematic.spice drawn as three segments of 1 um from a to b through the
* inner nets n1 and n2, written out of order and one of them turned, with a dummy and a floating piece
.subckt nbti_sensor a b c VSS
X1 n2 n1 VSS rppd l=1u w=0.5u b=0
X2 a n1 VSS rppd l=1u w=0.5u b=0
X3 n2 b VSS rppd l=1u w=0.5u b=0
X4 VSS VSS VSS rppd l=1u w=0.5u b=0
C1 a VSS 2f
C2 n1 VSS 0.4f
C3 c n1 0.2f
C4 n2 VSS 0.4f
C5 a piece 1f
Rfloat0 piece 0 1e15
.ends nbti_sensor
