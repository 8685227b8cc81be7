v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {done_sense: Replica sense inverter} -360 -340 0 0 0.6 0.6 {}
T {On the always-on rail VDD.
Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Sense inverter} -80 -150 0 0 0.45 0.45 {layer=4}
T {Pull-down as in match_sense, so the
replica's rising segment is seen as
early as a word's.} -80 380 0 0 0.3 0.3 {layer=8}
T {Standard-threshold, short and three
times minimum, unlike match_sense: its
weak hvt pull-up took 0.5 ns to raise
the output after the reset at sf_cold.} -80 80 0 0 0.3 0.3 {layer=8}
N 20 270 20 250 {lab=out}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=out}
N 20 0 130 0 {lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -300 -60 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP L=0.15 W=1.26 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=out}
C {lab_pin.sym} 130 0 0 1 {name=l8 lab=vdd}
