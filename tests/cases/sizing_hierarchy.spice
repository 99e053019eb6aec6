* two subcircuits that both hold an xmpi, in the layout that Hdl21 writes
.SUBCKT other_cell
+ VDD IN X
xmpi
+ X IN VDD VDD
+ sg13_lv_pmos
+ w='300n' l='130n' ng='1' m='1'
.ENDS

.SUBCKT nbti_half_core
+ VDD VSS IN MEAS MEASB TEST OUT RET
xmpi
+ x IN VDD VDD
+ sg13_lv_pmos
+ w='310n' l='350n' ng='1' m='1'
xmni
+ x IN mid VSS
+ sg13_lv_nmos
+ w='1970n' l='130n' ng='1' m='1'
.ENDS
