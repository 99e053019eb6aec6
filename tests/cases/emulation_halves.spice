* both halves are instances of one subcircuit, as the generator writes them; a source placed
* inside the subcircuit would shift the reference Mpi too
.SUBCKT inverter
+ VDD VSS IN X
* No parameters

xmpi
+ X IN VDD VDD
+ sg13_lv_pmos
+ w='300n' l='1820n' ng='1' m='1'

xmni
+ X IN VSS VSS
+ sg13_lv_nmos
+ w='940n' l='130n' ng='2' m='1'

.ENDS

.SUBCKT side
+ VDD VSS IN X
* No parameters

xcore
+ VDD VSS IN X
+ inverter

.ENDS

.SUBCKT nbti_sensor
+ VDD VSS STRESS
* No parameters

xstress
+ VDD VSS str_in str_out
+ side

xreference
+ VDD VSS ref_in ref_out
+ side

.ENDS
