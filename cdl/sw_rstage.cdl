* Library Name: swdraft
* Cell Name:    sw_rstage
* View Name:    schematic
* Source:       xschem/sw_rstage.sch
* Written by cdl/from_xschem.tcl from the netlist xschem writes; do not edit

.SUBCKT sw_rstage F R Y KS KZ RST LD VDD VSS
*.PININFO VDD:B VSS:B F:I R:I Y:O KS:B KZ:B RST:I LD:I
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
Mrunp run RST VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
Mrunn run RST VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mbsp sb S VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
Mbrunp sb run VDD VDD sg13_lv_pmos m=1 w=0.15u l=0.13u ng=1
Mbsn sb S nb VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
Mbrunn nb run VSS VSS sg13_lv_nmos m=1 w=0.7u l=0.13u ng=1
Mup Y sb VDD VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
Mdz Y Z nd VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
Mdrun nd run VSS VSS sg13_lv_nmos m=1 w=0.9u l=0.13u ng=1
Mksp kb Y VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
Mksn kb Y sn VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mksrun sn run VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
Mkz kp Z VDD VDD sg13_lv_pmos m=1 w=0.9u l=0.13u ng=1
Mkrun kp run VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
Mkfp Y kb kp VDD sg13_lv_pmos m=1 w=1.2u l=0.13u ng=1
Mkfn Y kb VSS VSS sg13_lv_nmos m=1 w=0.15u l=0.13u ng=1
Mlldp lp LD VDD VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
Mlrun kb run lp VDD sg13_lv_pmos m=1 w=0.5u l=0.13u ng=1
Mlrst kb RST ln VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
Mlldn ln LD VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
.ENDS
