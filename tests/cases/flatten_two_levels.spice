* a cell of two inverters in the layout that Hdl21 writes, for the flattening tests
.SUBCKT inverter
+ VDD VSS A Y
* No parameters

xmp
+ Y A VDD VDD
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1'

xmn
+ Y A VSS VSS
+ sg13_lv_nmos
+ w='300n' l='130n' ng='1' m='1'

.ENDS

.SUBCKT buffer
+ VDD VSS IN OUT
* No parameters

xfirst
+ VDD VSS IN mid
+ inverter

xsecond
+ VDD VSS mid OUT
+ inverter

.ENDS
