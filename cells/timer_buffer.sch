v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_buffer: Timer column buffer} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Input, delay, gate and output stages} -80 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=sen sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=out sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddp sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=inb}
N 20 0 130 0 {lab=vddp}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=inb}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vddp}
T {Input, minimum, at the
far end of tl.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=inb}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=inb}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Input, minimum.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MD1P L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=vddp}
N 20 630 20 650 {lab=delayed}
N 20 600 130 600 {lab=vddp}
C {lab_pin.sym} -20 600 0 0 {name=l2g lab=inb}
C {lab_pin.sym} 20 550 0 1 {name=l2t lab=vddp}
C {lab_pin.sym} 20 650 0 1 {name=l2b lab=delayed}
C {lab_pin.sym} 130 600 0 1 {name=l2k lab=vddp}
T {Delay stage, L=0.5: holds sen_d
back until a key bit 0.3 ns
late has settled, at ff_hot too.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MD1N L=0.5 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -30 360 -50 {lab=delayed}
N 360 30 360 50 {lab=vss}
N 360 0 470 0 {lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l3g lab=inb}
C {lab_pin.sym} 360 -50 0 1 {name=l3t lab=delayed}
C {lab_pin.sym} 360 50 0 1 {name=l3b lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l3k lab=vss}
T {Delay stage, L=0.5.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=MGP1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=vddp}
N 360 330 360 350 {lab=gate}
N 360 300 470 300 {lab=vddp}
C {lab_pin.sym} 320 300 0 0 {name=l4g lab=delayed}
C {lab_pin.sym} 360 250 0 1 {name=l4t lab=vddp}
C {lab_pin.sym} 360 350 0 1 {name=l4b lab=gate}
C {lab_pin.sym} 470 300 0 1 {name=l4k lab=vddp}
T {NAND, slow on the delayed
input (L=0.5) as the second
delay stage was.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 600 0 0 {name=MGP2 L=0.15 W=2.52 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 570 360 550 {lab=vddp}
N 360 630 360 650 {lab=gate}
N 360 600 470 600 {lab=vddp}
C {lab_pin.sym} 320 600 0 0 {name=l5g lab=sen}
C {lab_pin.sym} 360 550 0 1 {name=l5t lab=vddp}
C {lab_pin.sym} 360 650 0 1 {name=l5b lab=gate}
C {lab_pin.sym} 470 600 0 1 {name=l5k lab=vddp}
T {NAND, fast on sen, so sen_d
falls within two gates of sen
and before cb can rise; six
times minimum, since the reset
waits for this edge.} 260 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MGN1 L=0.5 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 -30 700 -50 {lab=gate}
N 700 30 700 50 {lab=stack}
N 700 0 810 0 {lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l6g lab=delayed}
C {lab_pin.sym} 700 -50 0 1 {name=l6t lab=gate}
C {lab_pin.sym} 700 50 0 1 {name=l6b lab=stack}
C {lab_pin.sym} 810 0 0 1 {name=l6k lab=vss}
T {NAND stack, slow input.} 600 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MGN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 270 700 250 {lab=stack}
N 700 330 700 350 {lab=vss}
N 700 300 810 300 {lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l7g lab=sen}
C {lab_pin.sym} 700 250 0 1 {name=l7t lab=stack}
C {lab_pin.sym} 700 350 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 810 300 0 1 {name=l7k lab=vss}
T {NAND stack, sen input.} 600 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MBP L=0.15 W=4.0 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 700 570 700 550 {lab=vddp}
N 700 630 700 650 {lab=out}
N 700 600 810 600 {lab=vddp}
C {lab_pin.sym} 660 600 0 0 {name=l8g lab=gate}
C {lab_pin.sym} 700 550 0 1 {name=l8t lab=vddp}
C {lab_pin.sym} 700 650 0 1 {name=l8b lab=out}
C {lab_pin.sym} 810 600 0 1 {name=l8k lab=vddp}
T {Drives 17 chain heads and
the wire.} 600 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MBN L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1040 -30 1040 -50 {lab=out}
N 1040 30 1040 50 {lab=vss}
N 1040 0 1150 0 {lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l9g lab=gate}
C {lab_pin.sym} 1040 -50 0 1 {name=l9t lab=out}
C {lab_pin.sym} 1040 50 0 1 {name=l9b lab=vss}
C {lab_pin.sym} 1150 0 0 1 {name=l9k lab=vss}
T {Drives 17 chain heads and
the wire.} 940 80 0 0 0.3 0.3 {layer=8}
