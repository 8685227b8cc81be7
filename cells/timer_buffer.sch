v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_buffer: Timer column buffer} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Input, delay and output stages} -80 -150 0 0 0.45 0.45 {layer=4}
T {Input, minimum, at the column's
far end.} -80 380 0 0 0.3 0.3 {layer=8}
T {Input, minimum, at the column's
far end.} -80 80 0 0 0.3 0.3 {layer=8}
T {Drives 17 chain heads and the
wire.} 260 380 0 0 0.3 0.3 {layer=8}
T {Drives 17 chain heads and the
wire.} 260 80 0 0 0.3 0.3 {layer=8}
N 20 270 20 250 {lab=inb}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=inb}
N 20 0 130 0 {lab=vddp}
N 360 270 360 250 {lab=out}
N 360 330 360 350 {lab=vss}
N 360 300 470 300 {lab=vss}
N 360 -30 360 -50 {lab=vddp}
N 360 30 360 50 {lab=out}
N 360 0 470 0 {lab=vddp}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -300 -60 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vddp sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=inb}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=inb}
C {lab_pin.sym} 130 0 0 1 {name=l8 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MBN L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 360 250 0 1 {name=l10 lab=out}
C {lab_pin.sym} 360 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MBP L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=n2}
C {lab_pin.sym} 360 -50 0 1 {name=l14 lab=vddp}
C {lab_pin.sym} 360 50 0 1 {name=l15 lab=out}
C {lab_pin.sym} 470 0 0 1 {name=l16 lab=vddp}
N 700 270 700 250 {lab=n1}
N 700 330 700 350 {lab=vss}
N 700 300 810 300 {lab=vss}
N 700 -30 700 -50 {lab=vddp}
N 700 30 700 50 {lab=n1}
N 700 0 810 0 {lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MD1N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 300 0 0 {name=l17 lab=inb}
C {lab_pin.sym} 700 250 0 1 {name=l18 lab=n1}
C {lab_pin.sym} 700 350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 810 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MD1P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 0 0 0 {name=l21 lab=inb}
C {lab_pin.sym} 700 -50 0 1 {name=l22 lab=vddp}
C {lab_pin.sym} 700 50 0 1 {name=l23 lab=n1}
C {lab_pin.sym} 810 0 0 1 {name=l24 lab=vddp}
N 1040 270 1040 250 {lab=n2}
N 1040 330 1040 350 {lab=vss}
N 1040 300 1150 300 {lab=vss}
N 1040 -30 1040 -50 {lab=vddp}
N 1040 30 1040 50 {lab=n2}
N 1040 0 1150 0 {lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MD2N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 300 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1040 250 0 1 {name=l26 lab=n2}
C {lab_pin.sym} 1040 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1150 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MD2P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 0 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 1040 -50 0 1 {name=l30 lab=vddp}
C {lab_pin.sym} 1040 50 0 1 {name=l31 lab=n2}
C {lab_pin.sym} 1150 0 0 1 {name=l32 lab=vddp}
T {Delay stages, L=0.5: hold sen_d
back until a key bit that arrives
0.3 ns after sen has settled, at
ff_hot too.} 680 380 0 0 0.3 0.3 {layer=8}
T {Delay stages, L=0.5.} 680 80 0 0 0.3 0.3 {layer=8}
