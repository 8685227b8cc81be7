v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfcam_replica: Replica cell of the timer column} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Compare junctions} -80 150 0 0 0.45 0.45 {layer=4}
T {Match-chain stage} 770 -150 0 0 0.45 0.45 {layer=4}
T {Feeds M from the timer column
line and is always on, so M
falls between searches like a
real cell's.} -80 380 0 0 0.3 0.3 {layer=8}
T {Off; matches a real cell's
second compare junction.} 260 380 0 0 0.3 0.3 {layer=8}
T {Restore of X, hvt minimum, only
has to hold X.} 770 80 0 0 0.3 0.3 {layer=8}
T {Chain nMOS on M, lvt for speed
at 1.45 V; next to X so no stack
node shares charge.} 770 380 0 0 0.3 0.3 {layer=8}
T {Chain nMOS on the previous
segment, twice minimum for stage
speed.} 770 680 0 0 0.3 0.3 {layer=8}
T {Segment pull-up, standard Vt,
twice minimum, sets the stage
delay; the open word switch stops
its leakage in power-down.} 1110 80 0 0 0.3 0.3 {layer=8}
T {Reset, minimum; all segments
clear at once because the word
switch opens.} 1110 380 0 0 0.3 0.3 {layer=8}
N 20 270 20 250 {lab=tl}
N 20 330 20 350 {lab=m}
N 20 300 130 300 {lab=vss}
N 360 270 360 250 {lab=tl}
N 360 330 360 350 {lab=m}
N 360 300 470 300 {lab=vss}
N 870 -30 870 -50 {lab=vdd}
N 870 30 870 50 {lab=x}
N 870 0 980 0 {lab=vdd}
N 870 270 870 250 {lab=x}
N 870 330 870 350 {lab=s}
N 870 300 980 300 {lab=vss}
N 870 570 870 550 {lab=s}
N 870 630 870 650 {lab=vss}
N 870 600 980 600 {lab=vss}
N 1210 -30 1210 -50 {lab=pu}
N 1210 30 1210 50 {lab=next}
N 1210 0 1320 0 {lab=vdd}
N 1210 270 1210 250 {lab=next}
N 1210 330 1210 350 {lab=vss}
N 1210 300 1320 300 {lab=vss}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=tl sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=prev sim_pinnumber=2}
C {opin.sym} -300 -20 0 0 {name=p3 lab=next sim_pinnumber=3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=cb sim_pinnumber=4}
C {iopin.sym} -300 60 0 0 {name=p5 lab=pu sim_pinnumber=5}
C {iopin.sym} -300 100 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MC1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=l2 lab=tl}
C {lab_pin.sym} 20 350 0 1 {name=l3 lab=m}
C {lab_pin.sym} 130 300 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MC0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 360 250 0 1 {name=l6 lab=tl}
C {lab_pin.sym} 360 350 0 1 {name=l7 lab=m}
C {lab_pin.sym} 470 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 850 0 0 0 {name=MRS L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l9 lab=prev}
C {lab_pin.sym} 870 -50 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 870 50 0 1 {name=l11 lab=x}
C {lab_pin.sym} 980 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 300 0 0 {name=MEM L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 830 300 0 0 {name=l13 lab=m}
C {lab_pin.sym} 870 250 0 1 {name=l14 lab=x}
C {lab_pin.sym} 870 350 0 1 {name=l15 lab=s}
C {lab_pin.sym} 980 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MEP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 600 0 0 {name=l17 lab=prev}
C {lab_pin.sym} 870 550 0 1 {name=l18 lab=s}
C {lab_pin.sym} 870 650 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1190 0 0 0 {name=MPU L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 0 0 0 {name=l21 lab=x}
C {lab_pin.sym} 1210 -50 0 1 {name=l22 lab=pu}
C {lab_pin.sym} 1210 50 0 1 {name=l23 lab=next}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MRT L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 300 0 0 {name=l25 lab=cb}
C {lab_pin.sym} 1210 250 0 1 {name=l26 lab=next}
C {lab_pin.sym} 1210 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=MT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 520 20 500 {lab=tl}
N 20 580 20 600 {lab=m}
N 20 550 130 550 {lab=vdd}
C {lab_pin.sym} -20 550 0 0 {name=lMT1g lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=lMT1s lab=tl}
C {lab_pin.sym} 20 600 0 1 {name=lMT1d lab=m}
C {lab_pin.sym} 130 550 0 1 {name=lMT1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 340 550 0 0 {name=MT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 360 520 360 500 {lab=tl}
N 360 580 360 600 {lab=m}
N 360 550 470 550 {lab=vdd}
C {lab_pin.sym} 320 550 0 0 {name=lMT0g lab=vdd}
C {lab_pin.sym} 360 500 0 1 {name=lMT0s lab=tl}
C {lab_pin.sym} 360 600 0 1 {name=lMT0d lab=m}
C {lab_pin.sym} 470 550 0 1 {name=lMT0b lab=vdd}
T {Always on; M follows the timer
line to the full rail, as in a
real cell's compare gate.} -80 630 0 0 0.3 0.3 {layer=8}
T {Off; matches a real cell's
second compare pMOS.} 260 630 0 0 0.3 0.3 {layer=8}
