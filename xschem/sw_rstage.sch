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
T {release, run = NOT RST} 580 160 0 0 0.4 0.4 {}
T {set driver, sb = NAND(S, run)} 820 -300 0 0 0.4 0.4 {}
T {output drivers} 820 180 0 0 0.4 0.4 {}
T {keeper} 1240 -420 0 0 0.4 0.4 {}
T {load, kb = NOT LD while RST is high} 1240 260 0 0 0.4 0.4 {}
T {Left configuration: the PMOS of the forward-derived input
sits next to VDD in both NOR gates, as in sw_norl.} 200 640 0 0 0.3 0.3 {}
T {Y is the latch node, driven on both edges by short-channel
devices. Mkz cuts the keeper PMOS while Z pulls Y down, so it
is short and strong: it pulls Y back soon after the set driver
turns off. Mkrun keeps it on while RST is high; Mksrun cuts the
sense NMOS then, so that the load PMOS need not overpower it.} 1240 760 0 0 0.25 0.25 {}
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
N 600 240 620 240 {lab=RST}
N 660 190 660 210 {lab=VDD}
N 660 270 660 290 {lab=run}
N 660 240 690 240 {lab=VDD}
N 600 400 620 400 {lab=RST}
N 660 350 660 370 {lab=run}
N 660 430 660 450 {lab=VSS}
N 660 400 690 400 {lab=VSS}
N 840 -160 860 -160 {lab=S}
N 900 -210 900 -190 {lab=VDD}
N 900 -130 900 -110 {lab=sb}
N 900 -160 930 -160 {lab=VDD}
N 1000 -160 1020 -160 {lab=run}
N 1060 -210 1060 -190 {lab=VDD}
N 1060 -130 1060 -110 {lab=sb}
N 1060 -160 1090 -160 {lab=VDD}
N 840 -20 860 -20 {lab=S}
N 900 -70 900 -50 {lab=sb}
N 900 10 900 30 {lab=nb}
N 900 -20 930 -20 {lab=VSS}
N 840 100 860 100 {lab=run}
N 900 50 900 70 {lab=nb}
N 900 130 900 150 {lab=VSS}
N 900 100 930 100 {lab=VSS}
N 840 300 860 300 {lab=sb}
N 900 250 900 270 {lab=VDD}
N 900 330 900 350 {lab=Y}
N 900 300 930 300 {lab=VDD}
N 840 440 860 440 {lab=Z}
N 900 390 900 410 {lab=Y}
N 900 470 900 490 {lab=nd}
N 900 440 930 440 {lab=VSS}
N 840 560 860 560 {lab=run}
N 900 510 900 530 {lab=nd}
N 900 590 900 610 {lab=VSS}
N 900 560 930 560 {lab=VSS}
N 1260 -280 1280 -280 {lab=Y}
N 1320 -330 1320 -310 {lab=VDD}
N 1320 -250 1320 -230 {lab=kb}
N 1320 -280 1350 -280 {lab=VDD}
N 1260 -160 1280 -160 {lab=Y}
N 1320 -210 1320 -190 {lab=kb}
N 1320 -130 1320 -110 {lab=sn}
N 1320 -160 1350 -160 {lab=VSS}
N 1260 -40 1280 -40 {lab=run}
N 1320 -90 1320 -70 {lab=sn}
N 1320 -10 1320 10 {lab=VSS}
N 1320 -40 1350 -40 {lab=VSS}
N 1500 -280 1520 -280 {lab=Z}
N 1560 -330 1560 -310 {lab=VDD}
N 1560 -250 1560 -230 {lab=kp}
N 1560 -280 1590 -280 {lab=VDD}
N 1660 -280 1680 -280 {lab=run}
N 1720 -330 1720 -310 {lab=VDD}
N 1720 -250 1720 -230 {lab=kp}
N 1720 -280 1750 -280 {lab=VDD}
N 1500 -160 1520 -160 {lab=kb}
N 1560 -210 1560 -190 {lab=kp}
N 1560 -130 1560 -110 {lab=Y}
N 1560 -160 1590 -160 {lab=VDD}
N 1500 -20 1520 -20 {lab=kb}
N 1560 -70 1560 -50 {lab=Y}
N 1560 10 1560 30 {lab=VSS}
N 1560 -20 1590 -20 {lab=VSS}
N 1260 340 1280 340 {lab=LD}
N 1320 290 1320 310 {lab=VDD}
N 1320 370 1320 390 {lab=lp}
N 1320 340 1350 340 {lab=VDD}
N 1260 460 1280 460 {lab=run}
N 1320 410 1320 430 {lab=lp}
N 1320 490 1320 510 {lab=kb}
N 1320 460 1350 460 {lab=VDD}
N 1260 580 1280 580 {lab=RST}
N 1320 530 1320 550 {lab=kb}
N 1320 610 1320 630 {lab=ln}
N 1320 580 1350 580 {lab=VSS}
N 1260 700 1280 700 {lab=LD}
N 1320 650 1320 670 {lab=ln}
N 1320 730 1320 750 {lab=VSS}
N 1320 700 1350 700 {lab=VSS}
C {iopin.sym} -240 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -240 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -240 -240 0 0 {name=p3 lab=F}
C {ipin.sym} -240 -210 0 0 {name=p4 lab=R}
C {opin.sym} -240 -180 0 0 {name=p5 lab=Y}
C {iopin.sym} -240 -150 0 0 {name=p6 lab=KS}
C {iopin.sym} -240 -120 0 0 {name=p7 lab=KZ}
C {ipin.sym} -240 -90 0 0 {name=p8 lab=RST}
C {ipin.sym} -240 -60 0 0 {name=p9 lab=LD}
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
C {lab_pin.sym} 600 240 0 0 {name=l49 lab=RST}
C {lab_pin.sym} 660 190 1 0 {name=l50 lab=VDD}
C {lab_pin.sym} 660 290 3 0 {name=l51 lab=run}
C {lab_pin.sym} 690 240 2 0 {name=l52 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 240 0 0 {name=Mrunp
l=0.13u
w=0.4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 600 400 0 0 {name=l53 lab=RST}
C {lab_pin.sym} 660 350 1 0 {name=l54 lab=run}
C {lab_pin.sym} 660 450 3 0 {name=l55 lab=VSS}
C {lab_pin.sym} 690 400 2 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=Mrunn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 -160 0 0 {name=l57 lab=S}
C {lab_pin.sym} 900 -210 1 0 {name=l58 lab=VDD}
C {lab_pin.sym} 900 -110 3 0 {name=l59 lab=sb}
C {lab_pin.sym} 930 -160 2 0 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -160 0 0 {name=Mbsp
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1000 -160 0 0 {name=l61 lab=run}
C {lab_pin.sym} 1060 -210 1 0 {name=l62 lab=VDD}
C {lab_pin.sym} 1060 -110 3 0 {name=l63 lab=sb}
C {lab_pin.sym} 1090 -160 2 0 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -160 0 0 {name=Mbrunp
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 -20 0 0 {name=l65 lab=S}
C {lab_pin.sym} 900 -70 1 0 {name=l66 lab=sb}
C {lab_pin.sym} 900 30 3 0 {name=l67 lab=nb}
C {lab_pin.sym} 930 -20 2 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -20 0 0 {name=Mbsn
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 100 0 0 {name=l69 lab=run}
C {lab_pin.sym} 900 50 1 0 {name=l70 lab=nb}
C {lab_pin.sym} 900 150 3 0 {name=l71 lab=VSS}
C {lab_pin.sym} 930 100 2 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 100 0 0 {name=Mbrunn
l=0.13u
w=0.7u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 300 0 0 {name=l73 lab=sb}
C {lab_pin.sym} 900 250 1 0 {name=l74 lab=VDD}
C {lab_pin.sym} 900 350 3 0 {name=l75 lab=Y}
C {lab_pin.sym} 930 300 2 0 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 300 0 0 {name=Mup
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 440 0 0 {name=l77 lab=Z}
C {lab_pin.sym} 900 390 1 0 {name=l78 lab=Y}
C {lab_pin.sym} 900 490 3 0 {name=l79 lab=nd}
C {lab_pin.sym} 930 440 2 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 440 0 0 {name=Mdz
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 840 560 0 0 {name=l81 lab=run}
C {lab_pin.sym} 900 510 1 0 {name=l82 lab=nd}
C {lab_pin.sym} 900 610 3 0 {name=l83 lab=VSS}
C {lab_pin.sym} 930 560 2 0 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 560 0 0 {name=Mdrun
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 -280 0 0 {name=l85 lab=Y}
C {lab_pin.sym} 1320 -330 1 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1320 -230 3 0 {name=l87 lab=kb}
C {lab_pin.sym} 1350 -280 2 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -280 0 0 {name=Mksp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 -160 0 0 {name=l89 lab=Y}
C {lab_pin.sym} 1320 -210 1 0 {name=l90 lab=kb}
C {lab_pin.sym} 1320 -110 3 0 {name=l91 lab=sn}
C {lab_pin.sym} 1350 -160 2 0 {name=l92 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -160 0 0 {name=Mksn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 -40 0 0 {name=l93 lab=run}
C {lab_pin.sym} 1320 -90 1 0 {name=l94 lab=sn}
C {lab_pin.sym} 1320 10 3 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1350 -40 2 0 {name=l96 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=Mksrun
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1500 -280 0 0 {name=l97 lab=Z}
C {lab_pin.sym} 1560 -330 1 0 {name=l98 lab=VDD}
C {lab_pin.sym} 1560 -230 3 0 {name=l99 lab=kp}
C {lab_pin.sym} 1590 -280 2 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -280 0 0 {name=Mkz
l=0.13u
w=0.9u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1660 -280 0 0 {name=l101 lab=run}
C {lab_pin.sym} 1720 -330 1 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1720 -230 3 0 {name=l103 lab=kp}
C {lab_pin.sym} 1750 -280 2 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -280 0 0 {name=Mkrun
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1500 -160 0 0 {name=l105 lab=kb}
C {lab_pin.sym} 1560 -210 1 0 {name=l106 lab=kp}
C {lab_pin.sym} 1560 -110 3 0 {name=l107 lab=Y}
C {lab_pin.sym} 1590 -160 2 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -160 0 0 {name=Mkfp
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1500 -20 0 0 {name=l109 lab=kb}
C {lab_pin.sym} 1560 -70 1 0 {name=l110 lab=Y}
C {lab_pin.sym} 1560 30 3 0 {name=l111 lab=VSS}
C {lab_pin.sym} 1590 -20 2 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -20 0 0 {name=Mkfn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 340 0 0 {name=l113 lab=LD}
C {lab_pin.sym} 1320 290 1 0 {name=l114 lab=VDD}
C {lab_pin.sym} 1320 390 3 0 {name=l115 lab=lp}
C {lab_pin.sym} 1350 340 2 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 340 0 0 {name=Mlldp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 460 0 0 {name=l117 lab=run}
C {lab_pin.sym} 1320 410 1 0 {name=l118 lab=lp}
C {lab_pin.sym} 1320 510 3 0 {name=l119 lab=kb}
C {lab_pin.sym} 1350 460 2 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 460 0 0 {name=Mlrun
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 580 0 0 {name=l121 lab=RST}
C {lab_pin.sym} 1320 530 1 0 {name=l122 lab=kb}
C {lab_pin.sym} 1320 630 3 0 {name=l123 lab=ln}
C {lab_pin.sym} 1350 580 2 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 580 0 0 {name=Mlrst
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
C {lab_pin.sym} 1260 700 0 0 {name=l125 lab=LD}
C {lab_pin.sym} 1320 650 1 0 {name=l126 lab=ln}
C {lab_pin.sym} 1320 750 3 0 {name=l127 lab=VSS}
C {lab_pin.sym} 1350 700 2 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 700 0 0 {name=Mlldn
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m"
}
