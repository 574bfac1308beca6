v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 80 -70 80 70 {}
L 4 80 70 -80 70 {}
L 4 -80 70 -80 -70 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 -30 100 -30 {}
L 4 80 10 100 10 {}
L 4 80 30 100 30 {}
L 4 0 -90 0 -70 {}
L 4 0 70 0 90 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=F dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=R dir=in}
B 5 97.5 -32.5 102.5 -27.5 {name=Y dir=out}
B 5 97.5 7.5 102.5 12.5 {name=KS dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=KZ dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=RST dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=LD dir=in}
B 5 -2.5 -92.5 2.5 -87.5 {name=VDD dir=inout}
B 5 -2.5 87.5 2.5 92.5 {name=VSS dir=inout}
T {@symname} 0 -8 0 0 0.25 0.25 {hcenter=true}
T {@name} 82 -88 0 0 0.2 0.2 {}
T {F} -75 -47 0 0 0.2 0.2 {}
T {R} -75 -27 0 0 0.2 0.2 {}
T {RST} -75 13 0 0 0.2 0.2 {}
T {LD} -75 33 0 0 0.2 0.2 {}
T {Y} 75 -37 0 1 0.2 0.2 {}
T {KS} 75 3 0 1 0.2 0.2 {}
T {KZ} 75 23 0 1 0.2 0.2 {}
T {VDD} 0 -67 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 54 0 0 0.2 0.2 {hcenter=true}
