v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: Search-line driver} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Input, iso gating and line drivers} -80 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=key sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=iso sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=sl sim_pinnumber=3}
C {opin.sym} -300 20 0 0 {name=p4 lab=slb sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vddp sim_pinnumber=5}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=isob}
N 20 0 130 0 {lab=vddp}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=iso}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=isob}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vddp}
T {Iso inverter, minimum; iso
holds both lines low.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=isob}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=iso}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=isob}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Iso inverter, minimum.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MAP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=vddp}
N 20 630 20 650 {lab=keyb}
N 20 600 130 600 {lab=vddp}
C {lab_pin.sym} -20 600 0 0 {name=l2g lab=key}
C {lab_pin.sym} 20 550 0 1 {name=l2t lab=vddp}
C {lab_pin.sym} 20 650 0 1 {name=l2b lab=keyb}
C {lab_pin.sym} 130 600 0 1 {name=l2k lab=vddp}
T {Input inverter, minimum, a
small pin load.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -30 360 -50 {lab=keyb}
N 360 30 360 50 {lab=vss}
N 360 0 470 0 {lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l3g lab=key}
C {lab_pin.sym} 360 -50 0 1 {name=l3t lab=keyb}
C {lab_pin.sym} 360 50 0 1 {name=l3b lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l3k lab=vss}
T {Input inverter, minimum.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 300 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=vddp}
N 360 330 360 350 {lab=psl}
N 360 300 470 300 {lab=vddp}
C {lab_pin.sym} 320 300 0 0 {name=l4g lab=key}
C {lab_pin.sym} 360 250 0 1 {name=l4t lab=vddp}
C {lab_pin.sym} 360 350 0 1 {name=l4b lab=psl}
C {lab_pin.sym} 470 300 0 1 {name=l4k lab=vddp}
T {NAND of key and isob,
minimum pMOS.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 340 600 0 0 {name=MBP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 570 360 550 {lab=vddp}
N 360 630 360 650 {lab=psl}
N 360 600 470 600 {lab=vddp}
C {lab_pin.sym} 320 600 0 0 {name=l5g lab=isob}
C {lab_pin.sym} 360 550 0 1 {name=l5t lab=vddp}
C {lab_pin.sym} 360 650 0 1 {name=l5b lab=psl}
C {lab_pin.sym} 470 600 0 1 {name=l5k lab=vddp}
T {NAND of key and isob.} 260 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MBN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 -30 700 -50 {lab=psl}
N 700 30 700 50 {lab=bsl}
N 700 0 810 0 {lab=vss}
C {lab_pin.sym} 660 0 0 0 {name=l6g lab=key}
C {lab_pin.sym} 700 -50 0 1 {name=l6t lab=psl}
C {lab_pin.sym} 700 50 0 1 {name=l6b lab=bsl}
C {lab_pin.sym} 810 0 0 1 {name=l6k lab=vss}
T {NAND stack, twice minimum
for a stack of two.} 600 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 680 300 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 700 270 700 250 {lab=bsl}
N 700 330 700 350 {lab=vss}
N 700 300 810 300 {lab=vss}
C {lab_pin.sym} 660 300 0 0 {name=l7g lab=isob}
C {lab_pin.sym} 700 250 0 1 {name=l7t lab=bsl}
C {lab_pin.sym} 700 350 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 810 300 0 1 {name=l7k lab=vss}
T {NAND stack.} 600 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 680 600 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 700 570 700 550 {lab=vddp}
N 700 630 700 650 {lab=pslb}
N 700 600 810 600 {lab=vddp}
C {lab_pin.sym} 660 600 0 0 {name=l8g lab=keyb}
C {lab_pin.sym} 700 550 0 1 {name=l8t lab=vddp}
C {lab_pin.sym} 700 650 0 1 {name=l8b lab=pslb}
C {lab_pin.sym} 810 600 0 1 {name=l8k lab=vddp}
T {NAND of keyb and isob.} 600 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MCP2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1040 -30 1040 -50 {lab=vddp}
N 1040 30 1040 50 {lab=pslb}
N 1040 0 1150 0 {lab=vddp}
C {lab_pin.sym} 1000 0 0 0 {name=l9g lab=isob}
C {lab_pin.sym} 1040 -50 0 1 {name=l9t lab=vddp}
C {lab_pin.sym} 1040 50 0 1 {name=l9b lab=pslb}
C {lab_pin.sym} 1150 0 0 1 {name=l9k lab=vddp}
T {NAND of keyb and isob.} 940 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1020 300 0 0 {name=MCN1 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1040 270 1040 250 {lab=pslb}
N 1040 330 1040 350 {lab=bslb}
N 1040 300 1150 300 {lab=vss}
C {lab_pin.sym} 1000 300 0 0 {name=l10g lab=keyb}
C {lab_pin.sym} 1040 250 0 1 {name=l10t lab=pslb}
C {lab_pin.sym} 1040 350 0 1 {name=l10b lab=bslb}
C {lab_pin.sym} 1150 300 0 1 {name=l10k lab=vss}
T {NAND stack.} 940 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1020 600 0 0 {name=MCN2 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1040 570 1040 550 {lab=bslb}
N 1040 630 1040 650 {lab=vss}
N 1040 600 1150 600 {lab=vss}
C {lab_pin.sym} 1000 600 0 0 {name=l11g lab=isob}
C {lab_pin.sym} 1040 550 0 1 {name=l11t lab=bslb}
C {lab_pin.sym} 1040 650 0 1 {name=l11b lab=vss}
C {lab_pin.sym} 1150 600 0 1 {name=l11k lab=vss}
T {NAND stack.} 940 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1360 0 0 0 {name=MSP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 -30 1380 -50 {lab=vddp}
N 1380 30 1380 50 {lab=sl}
N 1380 0 1490 0 {lab=vddp}
C {lab_pin.sym} 1340 0 0 0 {name=l12g lab=psl}
C {lab_pin.sym} 1380 -50 0 1 {name=l12t lab=vddp}
C {lab_pin.sym} 1380 50 0 1 {name=l12b lab=sl}
C {lab_pin.sym} 1490 0 0 1 {name=l12k lab=vddp}
T {Line driver at fan-out about 6
into about 30 fF of gates and wire.} 1280 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1360 300 0 0 {name=MSN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1380 270 1380 250 {lab=sl}
N 1380 330 1380 350 {lab=vss}
N 1380 300 1490 300 {lab=vss}
C {lab_pin.sym} 1340 300 0 0 {name=l13g lab=psl}
C {lab_pin.sym} 1380 250 0 1 {name=l13t lab=sl}
C {lab_pin.sym} 1380 350 0 1 {name=l13b lab=vss}
C {lab_pin.sym} 1490 300 0 1 {name=l13k lab=vss}
T {Line driver.} 1280 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1360 600 0 0 {name=MTP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1380 570 1380 550 {lab=vddp}
N 1380 630 1380 650 {lab=slb}
N 1380 600 1490 600 {lab=vddp}
C {lab_pin.sym} 1340 600 0 0 {name=l14g lab=pslb}
C {lab_pin.sym} 1380 550 0 1 {name=l14t lab=vddp}
C {lab_pin.sym} 1380 650 0 1 {name=l14b lab=slb}
C {lab_pin.sym} 1490 600 0 1 {name=l14k lab=vddp}
T {Line driver at fan-out about 6
into about 30 fF of gates and wire.} 1280 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MTN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 -30 1720 -50 {lab=slb}
N 1720 30 1720 50 {lab=vss}
N 1720 0 1830 0 {lab=vss}
C {lab_pin.sym} 1680 0 0 0 {name=l15g lab=pslb}
C {lab_pin.sym} 1720 -50 0 1 {name=l15t lab=slb}
C {lab_pin.sym} 1720 50 0 1 {name=l15b lab=vss}
C {lab_pin.sym} 1830 0 0 1 {name=l15k lab=vss}
T {Line driver.} 1620 80 0 0 0.3 0.3 {layer=8}
