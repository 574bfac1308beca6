v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {No devices: the layout only ties the well to VDD
and the substrate to VSS under the rails.} -100 -20 0 0 0.25 0.25 {}
C {iopin.sym} -80 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} -80 -70 0 0 {name=p2 lab=VSS}
