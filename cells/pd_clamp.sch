v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pd_clamp: Power-down clamp} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Clamp} -80 -150 0 0 0.45 0.45 {layer=4}
T {Minimum clamp nMOS, holds a
VDDP-driven net low in power-
down.} -80 80 0 0 0.3 0.3 {layer=8}
N 20 -30 20 -50 {lab=node}
N 20 30 20 50 {lab=vss}
N 20 0 130 0 {lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=iso sim_pinnumber=1}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=node sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MC L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=iso}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=node}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=vss}
