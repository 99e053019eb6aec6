* a top with a resistor of 3 um from a to b, and a net c beside it
.subckt nbti_sensor a b c VSS
xr a b VSS rppd w='500n' l='3000n' m='1'
C1 c VSS 1f
.ends nbti_sensor
