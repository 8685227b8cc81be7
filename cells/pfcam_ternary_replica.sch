v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfcam_ternary_replica: Ternary replica stage of the timer column} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Compare, always matching} -80 -150 0 0 0.45 0.45 {layer=4}
T {Match-chain stage} 770 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=tl sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=prev sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=next sim_pinnumber=3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=cb sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=pu sim_pinnumber=5}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MD1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 270 20 250 {lab=x}
N 20 330 20 350 {lab=n1}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l0g lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l0t lab=x}
C {lab_pin.sym} 20 350 0 1 {name=l0b lab=n1}
C {lab_pin.sym} 130 300 0 1 {name=l0k lab=vss}
T {Stored-one compare, always on,
as in an either cell.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 300 0 0 {name=MD0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 360 270 360 250 {lab=x}
N 360 330 360 350 {lab=n0}
N 360 300 470 300 {lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l1g lab=vdd}
C {lab_pin.sym} 360 250 0 1 {name=l1t lab=x}
C {lab_pin.sym} 360 350 0 1 {name=l1b lab=n0}
C {lab_pin.sym} 470 300 0 1 {name=l1k lab=vss}
T {Stored-zero compare, always on,
so n0 loads X as in an either cell.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MS1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 20 570 20 550 {lab=n1}
N 20 630 20 650 {lab=s}
N 20 600 130 600 {lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l2g lab=tl}
C {lab_pin.sym} 20 550 0 1 {name=l2t lab=n1}
C {lab_pin.sym} 20 650 0 1 {name=l2b lab=s}
C {lab_pin.sym} 130 600 0 1 {name=l2k lab=vss}
T {Gated by the timer column line,
which rises with sen as a search
line rises with its key.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 600 0 0 {name=MS0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 360 570 360 550 {lab=n0}
N 360 630 360 650 {lab=s}
N 360 600 470 600 {lab=vss}
C {lab_pin.sym} 320 600 0 0 {name=l3g lab=tl}
C {lab_pin.sym} 360 550 0 1 {name=l3t lab=n0}
C {lab_pin.sym} 360 650 0 1 {name=l3b lab=s}
C {lab_pin.sym} 470 600 0 1 {name=l3k lab=vss}
T {Also on the timer line, so n0
loads s as under a masked key bit.} 260 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 0 0 0 {name=MRS L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 870 -30 870 -50 {lab=vdd}
N 870 30 870 50 {lab=x}
N 870 0 980 0 {lab=vdd}
C {lab_pin.sym} 830 0 0 0 {name=l4g lab=prev}
C {lab_pin.sym} 870 -50 0 1 {name=l4t lab=vdd}
C {lab_pin.sym} 870 50 0 1 {name=l4b lab=x}
C {lab_pin.sym} 980 0 0 1 {name=l4k lab=vdd}
T {Restore of X, as in the word cell.} 770 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MEP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 270 870 250 {lab=s}
N 870 330 870 350 {lab=vss}
N 870 300 980 300 {lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l5g lab=prev}
C {lab_pin.sym} 870 250 0 1 {name=l5t lab=s}
C {lab_pin.sym} 870 350 0 1 {name=l5b lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l5k lab=vss}
T {Chain nMOS on the previous
segment, as in the word cell.} 770 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1190 0 0 0 {name=MPU L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1210 -30 1210 -50 {lab=pu}
N 1210 30 1210 50 {lab=next}
N 1210 0 1320 0 {lab=vdd}
C {lab_pin.sym} 1170 0 0 0 {name=l6g lab=x}
C {lab_pin.sym} 1210 -50 0 1 {name=l6t lab=pu}
C {lab_pin.sym} 1210 50 0 1 {name=l6b lab=next}
C {lab_pin.sym} 1320 0 0 1 {name=l6k lab=vdd}
T {Segment pull-up, as in the
word cell.} 1110 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MRT L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 270 1210 250 {lab=next}
N 1210 330 1210 350 {lab=vss}
N 1210 300 1320 300 {lab=vss}
C {lab_pin.sym} 1170 300 0 0 {name=l7g lab=cb}
C {lab_pin.sym} 1210 250 0 1 {name=l7t lab=next}
C {lab_pin.sym} 1210 350 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l7k lab=vss}
T {Reset, as in the word cell.} 1110 380 0 0 0.3 0.3 {layer=8}
