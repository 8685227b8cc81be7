v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {timer_driver: Timer column driver} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.
The tl half of sl_driver, device for device: the timer
column has no complement line.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Iso gating and line driver} -80 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=sen sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=iso sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=tl sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddp sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=isob}
N 20 0 130 0 {lab=vddp}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=iso}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=isob}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vddp}
T {Iso inverter, minimum; iso
holds tl low.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=isob}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=iso}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=isob}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Iso inverter, minimum.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 -30 360 -50 {lab=vddp}
N 360 30 360 50 {lab=ptl}
N 360 0 470 0 {lab=vddp}
C {lab_pin.sym} 320 0 0 0 {name=l4g lab=sen}
C {lab_pin.sym} 360 -50 0 1 {name=l4t lab=vddp}
C {lab_pin.sym} 360 50 0 1 {name=l4b lab=ptl}
C {lab_pin.sym} 470 0 0 1 {name=l4k lab=vddp}
T {NAND of sen and isob,
minimum pMOS.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=vddp}
N 360 330 360 350 {lab=ptl}
N 360 300 470 300 {lab=vddp}
C {lab_pin.sym} 320 300 0 0 {name=l5g lab=isob}
C {lab_pin.sym} 360 250 0 1 {name=l5t lab=vddp}
C {lab_pin.sym} 360 350 0 1 {name=l5b lab=ptl}
C {lab_pin.sym} 470 300 0 1 {name=l5k lab=vddp}
T {NAND of sen and isob.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 -30 700 -50 {lab=ptl}
N 700 30 700 50 {lab=btl}
N 700 0 810 0 {lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l6g lab=sen}
C {lab_pin.sym} 700 -50 0 1 {name=l6t lab=ptl}
C {lab_pin.sym} 700 50 0 1 {name=l6b lab=btl}
C {lab_pin.sym} 810 0 0 1 {name=l6k lab=vss}
T {NAND stack, twice minimum
for a stack of two.} 600 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 270 700 250 {lab=btl}
N 700 330 700 350 {lab=vss}
N 700 300 810 300 {lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l7g lab=isob}
C {lab_pin.sym} 700 250 0 1 {name=l7t lab=btl}
C {lab_pin.sym} 700 350 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 810 300 0 1 {name=l7k lab=vss}
T {NAND stack.} 600 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MSP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1040 -30 1040 -50 {lab=vddp}
N 1040 30 1040 50 {lab=tl}
N 1040 0 1150 0 {lab=vddp}
C {lab_pin.sym} 1000 0 0 0 {name=l12g lab=ptl}
C {lab_pin.sym} 1040 -50 0 1 {name=l12t lab=vddp}
C {lab_pin.sym} 1040 50 0 1 {name=l12b lab=tl}
C {lab_pin.sym} 1150 0 0 1 {name=l12k lab=vddp}
T {Line driver, as in sl_driver,
into the replica row and the
timer buffer.} 940 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MSN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1040 270 1040 250 {lab=tl}
N 1040 330 1040 350 {lab=vss}
N 1040 300 1150 300 {lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l13g lab=ptl}
C {lab_pin.sym} 1040 250 0 1 {name=l13t lab=tl}
C {lab_pin.sym} 1040 350 0 1 {name=l13b lab=vss}
C {lab_pin.sym} 1150 300 0 1 {name=l13k lab=vss}
T {Line driver.} 940 380 0 0 0.3 0.3 {layer=8}
