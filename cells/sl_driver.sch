v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sl_driver: Search-line driver} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Input stage} -80 -150 0 0 0.45 0.45 {layer=4}
T {Line drivers} 770 -150 0 0 0.45 0.45 {layer=4}
T {Input stage, minimum, a small
pin load.} -80 380 0 0 0.3 0.3 {layer=8}
T {Input stage, minimum, a small
pin load.} -80 80 0 0 0.3 0.3 {layer=8}
T {Input stage, minimum, a small
pin load.} 260 380 0 0 0.3 0.3 {layer=8}
T {Input stage, minimum, a small
pin load.} 260 80 0 0 0.3 0.3 {layer=8}
T {Line driver at fan-out about 6
into about 25 fF.} 770 380 0 0 0.3 0.3 {layer=8}
T {Line driver at fan-out about 6
into about 25 fF.} 770 80 0 0 0.3 0.3 {layer=8}
T {Line driver at fan-out about 6
into about 25 fF.} 1110 380 0 0 0.3 0.3 {layer=8}
T {Line driver at fan-out about 6
into about 25 fF.} 1110 80 0 0 0.3 0.3 {layer=8}
N 20 270 20 250 {lab=keyb}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
N 20 -30 20 -50 {lab=vddp}
N 20 30 20 50 {lab=keyb}
N 20 0 130 0 {lab=vddp}
N 360 270 360 250 {lab=keyt}
N 360 330 360 350 {lab=vss}
N 360 300 470 300 {lab=vss}
N 360 -30 360 -50 {lab=vddp}
N 360 30 360 50 {lab=keyt}
N 360 0 470 0 {lab=vddp}
N 870 270 870 250 {lab=sl}
N 870 330 870 350 {lab=vss}
N 870 300 980 300 {lab=vss}
N 870 -30 870 -50 {lab=vddp}
N 870 30 870 50 {lab=sl}
N 870 0 980 0 {lab=vddp}
N 1210 270 1210 250 {lab=slb}
N 1210 330 1210 350 {lab=vss}
N 1210 300 1320 300 {lab=vss}
N 1210 -30 1210 -50 {lab=vddp}
N 1210 30 1210 50 {lab=slb}
N 1210 0 1320 0 {lab=vddp}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=key sim_pinnumber=1}
C {opin.sym} -300 -60 0 0 {name=p2 lab=sl sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=slb sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddp sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MAN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=key}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=keyb}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=key}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=vddp}
C {lab_pin.sym} 20 50 0 1 {name=l7 lab=keyb}
C {lab_pin.sym} 130 0 0 1 {name=l8 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MBN L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l9 lab=keyb}
C {lab_pin.sym} 360 250 0 1 {name=l10 lab=keyt}
C {lab_pin.sym} 360 350 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MBP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=keyb}
C {lab_pin.sym} 360 -50 0 1 {name=l14 lab=vddp}
C {lab_pin.sym} 360 50 0 1 {name=l15 lab=keyt}
C {lab_pin.sym} 470 0 0 1 {name=l16 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MSN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 300 0 0 {name=l17 lab=keyb}
C {lab_pin.sym} 870 250 0 1 {name=l18 lab=sl}
C {lab_pin.sym} 870 350 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 0 0 0 {name=MSP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l21 lab=keyb}
C {lab_pin.sym} 870 -50 0 1 {name=l22 lab=vddp}
C {lab_pin.sym} 870 50 0 1 {name=l23 lab=sl}
C {lab_pin.sym} 980 0 0 1 {name=l24 lab=vddp}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MTN L=0.15 W=1.0 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 300 0 0 {name=l25 lab=keyt}
C {lab_pin.sym} 1210 250 0 1 {name=l26 lab=slb}
C {lab_pin.sym} 1210 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1190 0 0 0 {name=MTP L=0.15 W=2.0 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 0 0 0 {name=l29 lab=keyt}
C {lab_pin.sym} 1210 -50 0 1 {name=l30 lab=vddp}
C {lab_pin.sym} 1210 50 0 1 {name=l31 lab=slb}
C {lab_pin.sym} 1320 0 0 1 {name=l32 lab=vddp}
