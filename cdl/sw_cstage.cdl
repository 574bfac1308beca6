* Library Name: swdraft
* Cell Name:    sw_cstage
* View Name:    schematic
* Source:       xschem/sw_cstage.sch
* Written by cdl/from_xschem.tcl from the netlist xschem writes; do not edit

.SUBCKT sw_cstage F R Y VDD VSS
*.PININFO VDD:B VSS:B F:I R:I Y:O
Mrp rb R VDD VDD sg13_lv_pmos m=1 w=0.6u l=0.13u ng=1
Mrn rb R VSS VSS sg13_lv_nmos m=1 w=0.4u l=0.13u ng=1
Mp1 pm rb VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
Mp2 Y F pm VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
Mn2 Y F nm VSS sg13_lv_nmos m=1 w=0.475u l=0.13u ng=1
Mn1 nm rb VSS VSS sg13_lv_nmos m=1 w=0.475u l=0.13u ng=1
Msp yb Y VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
Msn yb Y VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mfp Y yb VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
Mfn1 Y yb fm VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mfn2 fm yb VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
.ENDS
