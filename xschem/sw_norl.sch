v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Fb and Rb inverters} -60 -220 0 0 0.4 0.4 {}
T {set gate S} 200 -300 0 0 0.4 0.4 {}
T {reset gate Z} 200 160 0 0 0.4 0.4 {}
T {Z inverter} 580 160 0 0 0.4 0.4 {}
T {latch drivers} 820 -220 0 0 0.4 0.4 {}
T {keeping pair} 1040 -220 0 0 0.4 0.4 {}
T {output} 1480 -220 0 0 0.4 0.4 {}
T {Left configuration: the PMOS of the forward-derived input
sits next to VDD in both NOR gates.} 200 640 0 0 0.3 0.3 {}
T {Only the keeping pair has long PMOS. Its NMOS
stay at 0.13u and are weakened by width and stacking.} 1040 300 0 0 0.25 0.25 {}
N -40 -80 -20 -80 {lab=F}
N 20 -130 20 -110 {lab=VDD}
N 20 -50 20 -30 {lab=fb}
N 20 -80 50 -80 {lab=VDD}
N -40 80 -20 80 {lab=F}
N 20 30 20 50 {lab=fb}
N 20 110 20 130 {lab=VSS}
N 20 80 50 80 {lab=VSS}
N -40 320 -20 320 {lab=R}
N 20 270 20 290 {lab=VDD}
N 20 350 20 370 {lab=rb}
N 20 320 50 320 {lab=VDD}
N -40 480 -20 480 {lab=R}
N 20 430 20 450 {lab=rb}
N 20 510 20 530 {lab=VSS}
N 20 480 50 480 {lab=VSS}
N 220 -160 240 -160 {lab=F}
N 280 -210 280 -190 {lab=VDD}
N 280 -130 280 -110 {lab=KS}
N 280 -160 310 -160 {lab=VDD}
N 220 -40 240 -40 {lab=rb}
N 280 -90 280 -70 {lab=KS}
N 280 -10 280 10 {lab=S}
N 280 -40 310 -40 {lab=VDD}
N 220 100 240 100 {lab=F}
N 280 50 280 70 {lab=S}
N 280 130 280 150 {lab=VSS}
N 280 100 310 100 {lab=VSS}
N 380 100 400 100 {lab=rb}
N 440 50 440 70 {lab=S}
N 440 130 440 150 {lab=VSS}
N 440 100 470 100 {lab=VSS}
N 220 240 240 240 {lab=fb}
N 280 190 280 210 {lab=VDD}
N 280 270 280 290 {lab=KZ}
N 280 240 310 240 {lab=VDD}
N 220 360 240 360 {lab=R}
N 280 310 280 330 {lab=KZ}
N 280 390 280 410 {lab=Z}
N 280 360 310 360 {lab=VDD}
N 220 500 240 500 {lab=fb}
N 280 450 280 470 {lab=Z}
N 280 530 280 550 {lab=VSS}
N 280 500 310 500 {lab=VSS}
N 380 500 400 500 {lab=R}
N 440 450 440 470 {lab=Z}
N 440 530 440 550 {lab=VSS}
N 440 500 470 500 {lab=VSS}
N 600 240 620 240 {lab=Z}
N 660 190 660 210 {lab=VDD}
N 660 270 660 290 {lab=zb}
N 660 240 690 240 {lab=VDD}
N 600 400 620 400 {lab=Z}
N 660 350 660 370 {lab=zb}
N 660 430 660 450 {lab=VSS}
N 660 400 690 400 {lab=VSS}
N 840 -80 860 -80 {lab=zb}
N 900 -130 900 -110 {lab=VDD}
N 900 -50 900 -30 {lab=yb}
N 900 -80 930 -80 {lab=VDD}
N 840 80 860 80 {lab=S}
N 900 30 900 50 {lab=yb}
N 900 110 900 130 {lab=VSS}
N 900 80 930 80 {lab=VSS}
N 1060 -80 1080 -80 {lab=yb}
N 1120 -130 1120 -110 {lab=VDD}
N 1120 -50 1120 -30 {lab=keep}
N 1120 -80 1150 -80 {lab=VDD}
N 1060 80 1080 80 {lab=yb}
N 1120 30 1120 50 {lab=keep}
N 1120 110 1120 130 {lab=VSS}
N 1120 80 1150 80 {lab=VSS}
N 1280 -80 1300 -80 {lab=keep}
N 1340 -130 1340 -110 {lab=VDD}
N 1340 -50 1340 -30 {lab=yb}
N 1340 -80 1370 -80 {lab=VDD}
N 1280 80 1300 80 {lab=keep}
N 1340 30 1340 50 {lab=yb}
N 1340 110 1340 130 {lab=fm}
N 1340 80 1370 80 {lab=VSS}
N 1280 200 1300 200 {lab=keep}
N 1340 150 1340 170 {lab=fm}
N 1340 230 1340 250 {lab=VSS}
N 1340 200 1370 200 {lab=VSS}
N 1500 -80 1520 -80 {lab=yb}
N 1560 -130 1560 -110 {lab=VDD}
N 1560 -50 1560 -30 {lab=Y}
N 1560 -80 1590 -80 {lab=VDD}
N 1500 80 1520 80 {lab=yb}
N 1560 30 1560 50 {lab=Y}
N 1560 110 1560 130 {lab=VSS}
N 1560 80 1590 80 {lab=VSS}
C {iopin.sym} -240 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=F}
C {ipin.sym} -240 -210 0 0 {name=p4 lab=R}
C {opin.sym} -240 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -240 -150 0 0 {name=p6 lab=KS}
C {iopin.sym} -240 -120 0 0 {name=p7 lab=KZ}
C {lab_pin.sym} -40 -80 0 0 {name=l1 lab=F}
C {lab_pin.sym} 20 -130 1 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -30 3 0 {name=l3 lab=fb}
C {lab_pin.sym} 50 -80 2 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -80 0 0 {name=Mfp
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -40 80 0 0 {name=l5 lab=F}
C {lab_pin.sym} 20 30 1 0 {name=l6 lab=fb}
C {lab_pin.sym} 20 130 3 0 {name=l7 lab=VSS}
C {lab_pin.sym} 50 80 2 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 80 0 0 {name=Mfn
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -40 320 0 0 {name=l9 lab=R}
C {lab_pin.sym} 20 270 1 0 {name=l10 lab=VDD}
C {lab_pin.sym} 20 370 3 0 {name=l11 lab=rb}
C {lab_pin.sym} 50 320 2 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=Mrp
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -40 480 0 0 {name=l13 lab=R}
C {lab_pin.sym} 20 430 1 0 {name=l14 lab=rb}
C {lab_pin.sym} 20 530 3 0 {name=l15 lab=VSS}
C {lab_pin.sym} 50 480 2 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=Mrn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 -160 0 0 {name=l17 lab=F}
C {lab_pin.sym} 280 -210 1 0 {name=l18 lab=VDD}
C {lab_pin.sym} 280 -110 3 0 {name=l19 lab=KS}
C {lab_pin.sym} 310 -160 2 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -160 0 0 {name=Msp1
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 -40 0 0 {name=l21 lab=rb}
C {lab_pin.sym} 280 -90 1 0 {name=l22 lab=KS}
C {lab_pin.sym} 280 10 3 0 {name=l23 lab=S}
C {lab_pin.sym} 310 -40 2 0 {name=l24 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -40 0 0 {name=Msp2
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 100 0 0 {name=l25 lab=F}
C {lab_pin.sym} 280 50 1 0 {name=l26 lab=S}
C {lab_pin.sym} 280 150 3 0 {name=l27 lab=VSS}
C {lab_pin.sym} 310 100 2 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 100 0 0 {name=Msn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 380 100 0 0 {name=l29 lab=rb}
C {lab_pin.sym} 440 50 1 0 {name=l30 lab=S}
C {lab_pin.sym} 440 150 3 0 {name=l31 lab=VSS}
C {lab_pin.sym} 470 100 2 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=Msn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 240 0 0 {name=l33 lab=fb}
C {lab_pin.sym} 280 190 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 280 290 3 0 {name=l35 lab=KZ}
C {lab_pin.sym} 310 240 2 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 240 0 0 {name=Mzp1
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 360 0 0 {name=l37 lab=R}
C {lab_pin.sym} 280 310 1 0 {name=l38 lab=KZ}
C {lab_pin.sym} 280 410 3 0 {name=l39 lab=Z}
C {lab_pin.sym} 310 360 2 0 {name=l40 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 360 0 0 {name=Mzp2
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 220 500 0 0 {name=l41 lab=fb}
C {lab_pin.sym} 280 450 1 0 {name=l42 lab=Z}
C {lab_pin.sym} 280 550 3 0 {name=l43 lab=VSS}
C {lab_pin.sym} 310 500 2 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 500 0 0 {name=Mzn1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 380 500 0 0 {name=l45 lab=R}
C {lab_pin.sym} 440 450 1 0 {name=l46 lab=Z}
C {lab_pin.sym} 440 550 3 0 {name=l47 lab=VSS}
C {lab_pin.sym} 470 500 2 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 500 0 0 {name=Mzn2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 600 240 0 0 {name=l49 lab=Z}
C {lab_pin.sym} 660 190 1 0 {name=l50 lab=VDD}
C {lab_pin.sym} 660 290 3 0 {name=l51 lab=zb}
C {lab_pin.sym} 690 240 2 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=Mzip
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 600 400 0 0 {name=l53 lab=Z}
C {lab_pin.sym} 660 350 1 0 {name=l54 lab=zb}
C {lab_pin.sym} 660 450 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 690 400 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=Mzin
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 -80 0 0 {name=l57 lab=zb}
C {lab_pin.sym} 900 -130 1 0 {name=l58 lab=VDD}
C {lab_pin.sym} 900 -30 3 0 {name=l59 lab=yb}
C {lab_pin.sym} 930 -80 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -80 0 0 {name=Mreset
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 80 0 0 {name=l61 lab=S}
C {lab_pin.sym} 900 30 1 0 {name=l62 lab=yb}
C {lab_pin.sym} 900 130 3 0 {name=l63 lab=VSS}
C {lab_pin.sym} 930 80 2 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 80 0 0 {name=Mset
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1060 -80 0 0 {name=l65 lab=yb}
C {lab_pin.sym} 1120 -130 1 0 {name=l66 lab=VDD}
C {lab_pin.sym} 1120 -30 3 0 {name=l67 lab=keep}
C {lab_pin.sym} 1150 -80 2 0 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -80 0 0 {name=Mksp
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1060 80 0 0 {name=l69 lab=yb}
C {lab_pin.sym} 1120 30 1 0 {name=l70 lab=keep}
C {lab_pin.sym} 1120 130 3 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1150 80 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=Mksn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1280 -80 0 0 {name=l73 lab=keep}
C {lab_pin.sym} 1340 -130 1 0 {name=l74 lab=VDD}
C {lab_pin.sym} 1340 -30 3 0 {name=l75 lab=yb}
C {lab_pin.sym} 1370 -80 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1320 -80 0 0 {name=Mkfp
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1280 80 0 0 {name=l77 lab=keep}
C {lab_pin.sym} 1340 30 1 0 {name=l78 lab=yb}
C {lab_pin.sym} 1340 130 3 0 {name=l79 lab=fm}
C {lab_pin.sym} 1370 80 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 80 0 0 {name=Mkfn1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1280 200 0 0 {name=l81 lab=keep}
C {lab_pin.sym} 1340 150 1 0 {name=l82 lab=fm}
C {lab_pin.sym} 1340 250 3 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1370 200 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 200 0 0 {name=Mkfn2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1500 -80 0 0 {name=l85 lab=yb}
C {lab_pin.sym} 1560 -130 1 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1560 -30 3 0 {name=l87 lab=Y}
C {lab_pin.sym} 1590 -80 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -80 0 0 {name=Mop
l=0.13u
w=0.8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1500 80 0 0 {name=l89 lab=yb}
C {lab_pin.sym} 1560 30 1 0 {name=l90 lab=Y}
C {lab_pin.sym} 1560 130 3 0 {name=l91 lab=VSS}
C {lab_pin.sym} 1590 80 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 80 0 0 {name=Mon
l=0.13u
w=0.96u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
