v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cb_driver: Chain reset driver on the always-on rail} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Hold inverter, gate and last stage} -80 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=hold sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=cb sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vdd sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MHP L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=holdb}
N 20 0 130 0 {lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=hold}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=holdb}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vdd}
T {Inverts sen_d; wide, so the
reset starts as sen_d falls.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MHN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=holdb}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=hold}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=holdb}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Inverts sen_d, minimum.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MAP1 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=vdd}
N 20 630 20 650 {lab=inb}
N 20 600 130 600 {lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l2g lab=in}
C {lab_pin.sym} 20 550 0 1 {name=l2t lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l2b lab=inb}
C {lab_pin.sym} 130 600 0 1 {name=l2k lab=vdd}
T {NAND of cb and not sen_d:
the reset waits until every
chain head is low.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MAP2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=inb}
N 360 0 470 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l3g lab=holdb}
C {lab_pin.sym} 360 -50 0 1 {name=l3t lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l3b lab=inb}
C {lab_pin.sym} 470 0 0 1 {name=l3k lab=vdd}
T {NAND, second input.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MAN1 L=0.15 W=3.0 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=inb}
N 360 330 360 350 {lab=stack}
N 360 300 470 300 {lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l4g lab=holdb}
C {lab_pin.sym} 360 250 0 1 {name=l4t lab=inb}
C {lab_pin.sym} 360 350 0 1 {name=l4b lab=stack}
C {lab_pin.sym} 470 300 0 1 {name=l4k lab=vss}
T {NAND stack, top: takes the late
input, holdb, so only inb is left
to discharge; twice as wide, with
no load added on the cb pin.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 600 0 0 {name=MAN2 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 570 360 550 {lab=stack}
N 360 630 360 650 {lab=vss}
N 360 600 470 600 {lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l5g lab=in}
C {lab_pin.sym} 360 550 0 1 {name=l5t lab=stack}
C {lab_pin.sym} 360 650 0 1 {name=l5b lab=vss}
C {lab_pin.sym} 470 600 0 1 {name=l5k lab=vss}
T {NAND stack, bottom: cb input.} 260 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MBP L=0.15 W=10.0 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 700 -30 700 -50 {lab=vdd}
N 700 30 700 50 {lab=cb}
N 700 0 810 0 {lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l6g lab=inb}
C {lab_pin.sym} 700 -50 0 1 {name=l6t lab=vdd}
C {lab_pin.sym} 700 50 0 1 {name=l6b lab=cb}
C {lab_pin.sym} 810 0 0 1 {name=l6k lab=vdd}
T {Last stage, fan-out about 8
into about 330 fF of reset gates,
word switches and wire.} 600 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MBN L=0.15 W=5.0 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 270 700 250 {lab=cb}
N 700 330 700 350 {lab=vss}
N 700 300 810 300 {lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l7g lab=inb}
C {lab_pin.sym} 700 250 0 1 {name=l7t lab=cb}
C {lab_pin.sym} 700 350 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 810 300 0 1 {name=l7k lab=vss}
T {Last stage.} 600 380 0 0 0.3 0.3 {layer=8}
