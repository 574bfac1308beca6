v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Written by xschem/ring.tcl: 17 sw_norl stages in a ring, stage i
taking F from Y(i-1) and R from Y(i+1). Edit the script, not this file.} 0 -260 0 0 0.3 0.3 {}
C {opin.sym} -200 -160 0 0 {name=p1 lab=Y0}
C {iopin.sym} -220 -120 0 0 {name=p2 lab=VDD}
C {iopin.sym} -220 -90 0 0 {name=p3 lab=VSS}
C {sw_norl.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -100 -20 0 0 {name=l1 lab=Y16}
C {lab_pin.sym} -100 20 0 0 {name=l2 lab=Y1}
C {lab_pin.sym} 100 -30 2 0 {name=l3 lab=Y0}
C {lab_pin.sym} 100 10 2 0 {name=l4 lab=KS0}
C {lab_pin.sym} 100 30 2 0 {name=l5 lab=KZ0}
C {lab_pin.sym} 0 -80 1 0 {name=l6 lab=VDD}
C {lab_pin.sym} 0 80 3 0 {name=l7 lab=VSS}
C {sw_norl.sym} 320 0 0 0 {name=x1}
C {lab_pin.sym} 220 -20 0 0 {name=l8 lab=Y0}
C {lab_pin.sym} 220 20 0 0 {name=l9 lab=Y2}
C {lab_pin.sym} 420 -30 2 0 {name=l10 lab=Y1}
C {lab_pin.sym} 420 10 2 0 {name=l11 lab=KS1}
C {lab_pin.sym} 420 30 2 0 {name=l12 lab=KZ1}
C {lab_pin.sym} 320 -80 1 0 {name=l13 lab=VDD}
C {lab_pin.sym} 320 80 3 0 {name=l14 lab=VSS}
C {sw_norl.sym} 640 0 0 0 {name=x2}
C {lab_pin.sym} 540 -20 0 0 {name=l15 lab=Y1}
C {lab_pin.sym} 540 20 0 0 {name=l16 lab=Y3}
C {lab_pin.sym} 740 -30 2 0 {name=l17 lab=Y2}
C {lab_pin.sym} 740 10 2 0 {name=l18 lab=KS2}
C {lab_pin.sym} 740 30 2 0 {name=l19 lab=KZ2}
C {lab_pin.sym} 640 -80 1 0 {name=l20 lab=VDD}
C {lab_pin.sym} 640 80 3 0 {name=l21 lab=VSS}
C {sw_norl.sym} 960 0 0 0 {name=x3}
C {lab_pin.sym} 860 -20 0 0 {name=l22 lab=Y2}
C {lab_pin.sym} 860 20 0 0 {name=l23 lab=Y4}
C {lab_pin.sym} 1060 -30 2 0 {name=l24 lab=Y3}
C {lab_pin.sym} 1060 10 2 0 {name=l25 lab=KS3}
C {lab_pin.sym} 1060 30 2 0 {name=l26 lab=KZ3}
C {lab_pin.sym} 960 -80 1 0 {name=l27 lab=VDD}
C {lab_pin.sym} 960 80 3 0 {name=l28 lab=VSS}
C {sw_norl.sym} 1280 0 0 0 {name=x4}
C {lab_pin.sym} 1180 -20 0 0 {name=l29 lab=Y3}
C {lab_pin.sym} 1180 20 0 0 {name=l30 lab=Y5}
C {lab_pin.sym} 1380 -30 2 0 {name=l31 lab=Y4}
C {lab_pin.sym} 1380 10 2 0 {name=l32 lab=KS4}
C {lab_pin.sym} 1380 30 2 0 {name=l33 lab=KZ4}
C {lab_pin.sym} 1280 -80 1 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1280 80 3 0 {name=l35 lab=VSS}
C {sw_norl.sym} 1600 0 0 0 {name=x5}
C {lab_pin.sym} 1500 -20 0 0 {name=l36 lab=Y4}
C {lab_pin.sym} 1500 20 0 0 {name=l37 lab=Y6}
C {lab_pin.sym} 1700 -30 2 0 {name=l38 lab=Y5}
C {lab_pin.sym} 1700 10 2 0 {name=l39 lab=KS5}
C {lab_pin.sym} 1700 30 2 0 {name=l40 lab=KZ5}
C {lab_pin.sym} 1600 -80 1 0 {name=l41 lab=VDD}
C {lab_pin.sym} 1600 80 3 0 {name=l42 lab=VSS}
C {sw_norl.sym} 1920 0 0 0 {name=x6}
C {lab_pin.sym} 1820 -20 0 0 {name=l43 lab=Y5}
C {lab_pin.sym} 1820 20 0 0 {name=l44 lab=Y7}
C {lab_pin.sym} 2020 -30 2 0 {name=l45 lab=Y6}
C {lab_pin.sym} 2020 10 2 0 {name=l46 lab=KS6}
C {lab_pin.sym} 2020 30 2 0 {name=l47 lab=KZ6}
C {lab_pin.sym} 1920 -80 1 0 {name=l48 lab=VDD}
C {lab_pin.sym} 1920 80 3 0 {name=l49 lab=VSS}
C {sw_norl.sym} 2240 0 0 0 {name=x7}
C {lab_pin.sym} 2140 -20 0 0 {name=l50 lab=Y6}
C {lab_pin.sym} 2140 20 0 0 {name=l51 lab=Y8}
C {lab_pin.sym} 2340 -30 2 0 {name=l52 lab=Y7}
C {lab_pin.sym} 2340 10 2 0 {name=l53 lab=KS7}
C {lab_pin.sym} 2340 30 2 0 {name=l54 lab=KZ7}
C {lab_pin.sym} 2240 -80 1 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2240 80 3 0 {name=l56 lab=VSS}
C {sw_norl.sym} 2560 0 0 0 {name=x8}
C {lab_pin.sym} 2460 -20 0 0 {name=l57 lab=Y7}
C {lab_pin.sym} 2460 20 0 0 {name=l58 lab=Y9}
C {lab_pin.sym} 2660 -30 2 0 {name=l59 lab=Y8}
C {lab_pin.sym} 2660 10 2 0 {name=l60 lab=KS8}
C {lab_pin.sym} 2660 30 2 0 {name=l61 lab=KZ8}
C {lab_pin.sym} 2560 -80 1 0 {name=l62 lab=VDD}
C {lab_pin.sym} 2560 80 3 0 {name=l63 lab=VSS}
C {sw_norl.sym} 0 320 0 0 {name=x9}
C {lab_pin.sym} -100 300 0 0 {name=l64 lab=Y8}
C {lab_pin.sym} -100 340 0 0 {name=l65 lab=Y10}
C {lab_pin.sym} 100 290 2 0 {name=l66 lab=Y9}
C {lab_pin.sym} 100 330 2 0 {name=l67 lab=KS9}
C {lab_pin.sym} 100 350 2 0 {name=l68 lab=KZ9}
C {lab_pin.sym} 0 240 1 0 {name=l69 lab=VDD}
C {lab_pin.sym} 0 400 3 0 {name=l70 lab=VSS}
C {sw_norl.sym} 320 320 0 0 {name=x10}
C {lab_pin.sym} 220 300 0 0 {name=l71 lab=Y9}
C {lab_pin.sym} 220 340 0 0 {name=l72 lab=Y11}
C {lab_pin.sym} 420 290 2 0 {name=l73 lab=Y10}
C {lab_pin.sym} 420 330 2 0 {name=l74 lab=KS10}
C {lab_pin.sym} 420 350 2 0 {name=l75 lab=KZ10}
C {lab_pin.sym} 320 240 1 0 {name=l76 lab=VDD}
C {lab_pin.sym} 320 400 3 0 {name=l77 lab=VSS}
C {sw_norl.sym} 640 320 0 0 {name=x11}
C {lab_pin.sym} 540 300 0 0 {name=l78 lab=Y10}
C {lab_pin.sym} 540 340 0 0 {name=l79 lab=Y12}
C {lab_pin.sym} 740 290 2 0 {name=l80 lab=Y11}
C {lab_pin.sym} 740 330 2 0 {name=l81 lab=KS11}
C {lab_pin.sym} 740 350 2 0 {name=l82 lab=KZ11}
C {lab_pin.sym} 640 240 1 0 {name=l83 lab=VDD}
C {lab_pin.sym} 640 400 3 0 {name=l84 lab=VSS}
C {sw_norl.sym} 960 320 0 0 {name=x12}
C {lab_pin.sym} 860 300 0 0 {name=l85 lab=Y11}
C {lab_pin.sym} 860 340 0 0 {name=l86 lab=Y13}
C {lab_pin.sym} 1060 290 2 0 {name=l87 lab=Y12}
C {lab_pin.sym} 1060 330 2 0 {name=l88 lab=KS12}
C {lab_pin.sym} 1060 350 2 0 {name=l89 lab=KZ12}
C {lab_pin.sym} 960 240 1 0 {name=l90 lab=VDD}
C {lab_pin.sym} 960 400 3 0 {name=l91 lab=VSS}
C {sw_norl.sym} 1280 320 0 0 {name=x13}
C {lab_pin.sym} 1180 300 0 0 {name=l92 lab=Y12}
C {lab_pin.sym} 1180 340 0 0 {name=l93 lab=Y14}
C {lab_pin.sym} 1380 290 2 0 {name=l94 lab=Y13}
C {lab_pin.sym} 1380 330 2 0 {name=l95 lab=KS13}
C {lab_pin.sym} 1380 350 2 0 {name=l96 lab=KZ13}
C {lab_pin.sym} 1280 240 1 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1280 400 3 0 {name=l98 lab=VSS}
C {sw_norl.sym} 1600 320 0 0 {name=x14}
C {lab_pin.sym} 1500 300 0 0 {name=l99 lab=Y13}
C {lab_pin.sym} 1500 340 0 0 {name=l100 lab=Y15}
C {lab_pin.sym} 1700 290 2 0 {name=l101 lab=Y14}
C {lab_pin.sym} 1700 330 2 0 {name=l102 lab=KS14}
C {lab_pin.sym} 1700 350 2 0 {name=l103 lab=KZ14}
C {lab_pin.sym} 1600 240 1 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1600 400 3 0 {name=l105 lab=VSS}
C {sw_norl.sym} 1920 320 0 0 {name=x15}
C {lab_pin.sym} 1820 300 0 0 {name=l106 lab=Y14}
C {lab_pin.sym} 1820 340 0 0 {name=l107 lab=Y16}
C {lab_pin.sym} 2020 290 2 0 {name=l108 lab=Y15}
C {lab_pin.sym} 2020 330 2 0 {name=l109 lab=KS15}
C {lab_pin.sym} 2020 350 2 0 {name=l110 lab=KZ15}
C {lab_pin.sym} 1920 240 1 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1920 400 3 0 {name=l112 lab=VSS}
C {sw_norl.sym} 2240 320 0 0 {name=x16}
C {lab_pin.sym} 2140 300 0 0 {name=l113 lab=Y15}
C {lab_pin.sym} 2140 340 0 0 {name=l114 lab=Y0}
C {lab_pin.sym} 2340 290 2 0 {name=l115 lab=Y16}
C {lab_pin.sym} 2340 330 2 0 {name=l116 lab=KS16}
C {lab_pin.sym} 2340 350 2 0 {name=l117 lab=KZ16}
C {lab_pin.sym} 2240 240 1 0 {name=l118 lab=VDD}
C {lab_pin.sym} 2240 400 3 0 {name=l119 lab=VSS}
