* Library Name: swdraft
* Cell Name:    sw_tapcap
* View Name:    schematic
* Source:       xschem/sw_tapcap.sch
* Written by cdl/from_xschem.tcl from the netlist xschem writes; do not edit

.SUBCKT sw_tapcap VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
