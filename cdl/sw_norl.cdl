* Library Name: swdraft
* Cell Name:    sw_norl
* View Name:    schematic
* Source:       xschem/sw_norl.sch
* Written by cdl/from_xschem.tcl from the netlist xschem writes; do not edit

.SUBCKT sw_norl F R Y KS KZ VDD VSS
*.PININFO VDD:B VSS:B F:I R:I Y:O KS:B KZ:B
Mfp fb F VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
Mfn fb F VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
Mrp rb R VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
Mrn rb R VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Msp1 KS F VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
Msp2 S rb KS VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
Msn1 S F VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Msn2 S rb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mzp1 KZ fb VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
Mzp2 Z R KZ VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
Mzn1 Z fb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mzn2 Z R VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mzip zb Z VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
Mzin zb Z VSS VSS sg13_lv_nmos m=1 w=0.8u l=0.13u ng=1
Mreset yb zb VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
Mset yb S VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
Mksp keep yb VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
Mksn keep yb VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mkfp yb keep VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.5u ng=1
Mkfn1 yb keep fm VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mkfn2 fm keep VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mop Y yb VDD VDD sg13_lv_pmos m=1 w=0.8u l=0.13u ng=1
Mon Y yb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u ng=1
.ENDS
