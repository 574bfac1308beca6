v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {R inverter} -60 -300 0 0 0.4 0.4 {}
T {C-element} 180 -300 0 0 0.4 0.4 {}
T {keeper} 420 -300 0 0 0.4 0.4 {}
T {Keeper PMOS are long to make them weak.
Keeper NMOS stay at 0.13u, because the kit's
NMOS leak more as L grows; we weaken them by
the narrow width and the stack of two instead.} 420 230 0 0 0.25 0.25 {}
N 20 -30 20 0 {lab=rb}
N 20 0 20 30 {lab=rb}
N 20 0 60 0 {lab=rb}
N -40 -60 -20 -60 {lab=R}
N -40 60 -20 60 {lab=R}
N -40 -60 -40 0 {lab=R}
N -40 0 -40 60 {lab=R}
N -60 0 -40 0 {lab=R}
N 20 -90 20 -60 {lab=VDD}
N 20 60 20 90 {lab=VSS}
N 20 -110 20 -90 {lab=VDD}
N 20 90 20 110 {lab=VSS}
N 280 -120 280 -105 {lab=pm}
N 280 -105 280 -90 {lab=pm}
N 280 90 280 105 {lab=nm}
N 280 105 280 120 {lab=nm}
N 280 -30 280 0 {lab=Y}
N 280 0 280 30 {lab=Y}
N 280 0 340 0 {lab=Y}
N 200 -60 240 -60 {lab=F}
N 200 60 240 60 {lab=F}
N 200 -60 200 0 {lab=F}
N 200 0 200 60 {lab=F}
N 180 0 200 0 {lab=F}
N 200 -150 240 -150 {lab=rb}
N 200 150 240 150 {lab=rb}
N 280 -180 280 -150 {lab=VDD}
N 280 -60 340 -60 {lab=VDD}
N 280 60 340 60 {lab=VSS}
N 280 150 280 180 {lab=VSS}
N 280 -200 280 -180 {lab=VDD}
N 280 180 280 200 {lab=VSS}
N 500 -30 500 0 {lab=yb}
N 500 0 500 30 {lab=yb}
N 500 0 540 0 {lab=yb}
N 440 -60 460 -60 {lab=Y}
N 440 60 460 60 {lab=Y}
N 440 -60 440 0 {lab=Y}
N 440 0 440 60 {lab=Y}
N 420 0 440 0 {lab=Y}
N 500 -90 500 -60 {lab=VDD}
N 500 60 500 90 {lab=VSS}
N 500 -110 500 -90 {lab=VDD}
N 500 90 500 110 {lab=VSS}
N 700 -60 700 -30 {lab=Y}
N 700 -30 700 0 {lab=Y}
N 700 -30 740 -30 {lab=Y}
N 700 60 700 75 {lab=fm}
N 700 75 700 90 {lab=fm}
N 640 -90 660 -90 {lab=yb}
N 640 30 660 30 {lab=yb}
N 640 120 660 120 {lab=yb}
N 640 -90 640 0 {lab=yb}
N 640 0 640 30 {lab=yb}
N 640 30 640 120 {lab=yb}
N 620 0 640 0 {lab=yb}
N 700 -120 700 -90 {lab=VDD}
N 700 30 760 30 {lab=VSS}
N 700 120 700 150 {lab=VSS}
N 700 -140 700 -120 {lab=VDD}
N 700 150 700 170 {lab=VSS}
C {iopin.sym} -220 -220 0 0 {name=p1 lab=VDD}
C {iopin.sym} -220 -190 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -150 0 0 {name=p3 lab=F}
C {ipin.sym} -200 -120 0 0 {name=p4 lab=R}
C {opin.sym} -220 -80 0 0 {name=p5 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=Mrp
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=Mrn
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} -60 0 0 0 {name=p6 lab=R}
C {lab_pin.sym} 60 0 2 0 {name=p7 lab=rb}
C {lab_pin.sym} 20 -110 1 0 {name=p10 lab=VDD}
C {lab_pin.sym} 20 110 3 0 {name=p11 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -150 0 0 {name=Mp1
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -60 0 0 {name=Mp2
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 60 0 0 {name=Mn2
l=0.13u
w=0.475u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 150 0 0 {name=Mn1
l=0.13u
w=0.475u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 280 -105 2 0 {name=p12 lab=pm}
C {lab_pin.sym} 280 105 2 0 {name=p13 lab=nm}
C {lab_pin.sym} 340 0 2 0 {name=p14 lab=Y}
C {lab_pin.sym} 180 0 0 0 {name=p15 lab=F}
C {lab_pin.sym} 200 -150 0 0 {name=p16 lab=rb}
C {lab_pin.sym} 200 150 0 0 {name=p17 lab=rb}
C {lab_pin.sym} 340 -60 2 0 {name=p19 lab=VDD}
C {lab_pin.sym} 340 60 2 0 {name=p20 lab=VSS}
C {lab_pin.sym} 280 -200 1 0 {name=p22 lab=VDD}
C {lab_pin.sym} 280 200 3 0 {name=p23 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -60 0 0 {name=Msp
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 60 0 0 {name=Msn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 420 0 0 0 {name=p24 lab=Y}
C {lab_pin.sym} 540 0 2 0 {name=p25 lab=yb}
C {lab_pin.sym} 500 -110 1 0 {name=p28 lab=VDD}
C {lab_pin.sym} 500 110 3 0 {name=p29 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 680 -90 0 0 {name=Mfp
l=0.5u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 30 0 0 {name=Mfn1
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 120 0 0 {name=Mfn2
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 740 -30 2 0 {name=p30 lab=Y}
C {lab_pin.sym} 700 75 2 0 {name=p31 lab=fm}
C {lab_pin.sym} 620 0 0 0 {name=p32 lab=yb}
C {lab_pin.sym} 760 30 2 0 {name=p34 lab=VSS}
C {lab_pin.sym} 700 -140 1 0 {name=p36 lab=VDD}
C {lab_pin.sym} 700 170 3 0 {name=p37 lab=VSS}
