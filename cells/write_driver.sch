v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {write_driver: Bitline write driver} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Data inverter} -80 -150 0 0 0.45 0.45 {layer=4}
T {NAND of data and wen} 430 -150 0 0 0.45 0.45 {layer=4}
T {NAND of inverted data and wen} 1110 -150 0 0 0.45 0.45 {layer=4}
T {Bitline drivers} 1960 -150 0 0 0.45 0.45 {layer=4}
T {Data inverter.} -80 380 0 0 0.3 0.3 {layer=8}
T {Data inverter.} -80 80 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the data.} 430 380 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the data.} 430 680 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the data.} 430 80 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the data.} 770 80 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the
inverted data.} 1110 380 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the
inverted data.} 1110 680 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the
inverted data.} 1110 80 0 0 0.3 0.3 {layer=8}
T {NAND gate of wen with the
inverted data.} 1450 80 0 0 0.3 0.3 {layer=8}
T {Bitline driver for 16 access
drains and the column wire.} 1960 380 0 0 0.3 0.3 {layer=8}
T {Bitline driver for 16 access
drains and the column wire.} 1960 80 0 0 0.3 0.3 {layer=8}
T {Bitline driver for 16 access
drains and the column wire.} 2300 380 0 0 0.3 0.3 {layer=8}
T {Bitline driver for 16 access
drains and the column wire.} 2300 80 0 0 0.3 0.3 {layer=8}
N 20 270 20 250 {lab=wdatab}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=wdatab}
N 20 0 130 0 {lab=vddp}
N 530 270 530 250 {lab=nb}
N 530 330 530 350 {lab=n1}
N 530 300 640 300 {lab=vss}
N 530 570 530 550 {lab=n1}
N 530 630 530 650 {lab=vss}
N 530 600 640 600 {lab=vss}
N 530 -30 530 -50 {lab=vddp}
N 530 30 530 50 {lab=nb}
N 530 0 640 0 {lab=vddp}
N 870 -30 870 -50 {lab=vddp}
N 870 30 870 50 {lab=nb}
N 870 0 980 0 {lab=vddp}
N 1210 270 1210 250 {lab=nbb}
N 1210 330 1210 350 {lab=n2}
N 1210 300 1320 300 {lab=vss}
N 1210 570 1210 550 {lab=n2}
N 1210 630 1210 650 {lab=vss}
N 1210 600 1320 600 {lab=vss}
N 1210 -30 1210 -50 {lab=vddp}
N 1210 30 1210 50 {lab=nbb}
N 1210 0 1320 0 {lab=vddp}
N 1550 -30 1550 -50 {lab=vddp}
N 1550 30 1550 50 {lab=nbb}
N 1550 0 1660 0 {lab=vddp}
N 2060 270 2060 250 {lab=bl}
N 2060 330 2060 350 {lab=vss}
N 2060 300 2170 300 {lab=vss}
N 2060 -30 2060 -50 {lab=vddp}
N 2060 30 2060 50 {lab=bl}
N 2060 0 2170 0 {lab=vddp}
N 2400 270 2400 250 {lab=blb}
N 2400 330 2400 350 {lab=vss}
N 2400 300 2510 300 {lab=vss}
N 2400 -30 2400 -50 {lab=vddp}
N 2400 30 2400 50 {lab=blb}
N 2400 0 2510 0 {lab=vddp}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=wdata sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=wen sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=bl sim_pinnumber=3}
C {opin.sym} -300 20 0 0 {name=p4 lab=blb sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vddp sim_pinnumber=5}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MIN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=wdata}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=wdatab}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=wdata}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=wdatab}
C {lab_pin.sym} 130 0 0 1 {name=l8 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 510 300 0 0 {name=MN1N L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 300 0 0 {name=l9 lab=wdata}
C {lab_pin.sym} 530 250 0 1 {name=l10 lab=nb}
C {lab_pin.sym} 530 350 0 1 {name=l11 lab=n1}
C {lab_pin.sym} 640 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 510 600 0 0 {name=MN1W L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 600 0 0 {name=l13 lab=wen}
C {lab_pin.sym} 530 550 0 1 {name=l14 lab=n1}
C {lab_pin.sym} 530 650 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 640 600 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 510 0 0 0 {name=MN1PA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 490 0 0 0 {name=l17 lab=wdata}
C {lab_pin.sym} 530 -50 0 1 {name=l18 lab=vddp}
C {lab_pin.sym} 530 50 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 640 0 0 1 {name=l20 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MN1PB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l21 lab=wen}
C {lab_pin.sym} 870 -50 0 1 {name=l22 lab=vddp}
C {lab_pin.sym} 870 50 0 1 {name=l23 lab=nb}
C {lab_pin.sym} 980 0 0 1 {name=l24 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MN2N L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 300 0 0 {name=l25 lab=wdatab}
C {lab_pin.sym} 1210 250 0 1 {name=l26 lab=nbb}
C {lab_pin.sym} 1210 350 0 1 {name=l27 lab=n2}
C {lab_pin.sym} 1320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1190 600 0 0 {name=MN2W L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 600 0 0 {name=l29 lab=wen}
C {lab_pin.sym} 1210 550 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 1210 650 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1190 0 0 0 {name=MN2PA L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 0 0 0 {name=l33 lab=wdatab}
C {lab_pin.sym} 1210 -50 0 1 {name=l34 lab=vddp}
C {lab_pin.sym} 1210 50 0 1 {name=l35 lab=nbb}
C {lab_pin.sym} 1320 0 0 1 {name=l36 lab=vddp}
C {sky130_fd_pr/pfet_01v8.sym} 1530 0 0 0 {name=MN2PB L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1510 0 0 0 {name=l37 lab=wen}
C {lab_pin.sym} 1550 -50 0 1 {name=l38 lab=vddp}
C {lab_pin.sym} 1550 50 0 1 {name=l39 lab=nbb}
C {lab_pin.sym} 1660 0 0 1 {name=l40 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MON L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 300 0 0 {name=l41 lab=nb}
C {lab_pin.sym} 2060 250 0 1 {name=l42 lab=bl}
C {lab_pin.sym} 2060 350 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 2170 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=MOP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 0 0 0 {name=l45 lab=nb}
C {lab_pin.sym} 2060 -50 0 1 {name=l46 lab=vddp}
C {lab_pin.sym} 2060 50 0 1 {name=l47 lab=bl}
C {lab_pin.sym} 2170 0 0 1 {name=l48 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 2380 300 0 0 {name=MOBN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 300 0 0 {name=l49 lab=nbb}
C {lab_pin.sym} 2400 250 0 1 {name=l50 lab=blb}
C {lab_pin.sym} 2400 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2510 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=MOBP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2360 0 0 0 {name=l53 lab=nbb}
C {lab_pin.sym} 2400 -50 0 1 {name=l54 lab=vddp}
C {lab_pin.sym} 2400 50 0 1 {name=l55 lab=blb}
C {lab_pin.sym} 2510 0 0 1 {name=l56 lab=vddp}
