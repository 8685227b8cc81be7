v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfcam_cell: CAM cell with one match-chain segment} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Storage latch} -80 -150 0 0 0.45 0.45 {layer=4}
T {Write access and compare} 770 -150 0 0 0.45 0.45 {layer=4}
T {Match-chain stage} 1620 -150 0 0 0.45 0.45 {layer=4}
T {Storage pull-up, hvt minimum for
retention leakage.} -80 80 0 0 0.3 0.3 {layer=8}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} -80 380 0 0 0.3 0.3 {layer=8}
T {Storage pull-up, hvt minimum for
retention leakage.} 260 80 0 0 0.3 0.3 {layer=8}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} 260 380 0 0 0.3 0.3 {layer=8}
T {Access, minimum, write only
(search never reads through it);
stronger than the hvt pull-up.} 770 80 0 0 0.3 0.3 {layer=8}
T {Access, minimum, write only
(search never reads through it);
stronger than the hvt pull-up.} 1110 80 0 0 0.3 0.3 {layer=8}
T {Compare nMOS, minimum to keep
the search-line load low.} 770 380 0 0 0.3 0.3 {layer=8}
T {Compare nMOS, minimum to keep
the search-line load low.} 1110 380 0 0 0.3 0.3 {layer=8}
T {Restore of X, hvt minimum, only
has to hold X.} 1620 80 0 0 0.3 0.3 {layer=8}
T {Chain nMOS on M, lvt for speed
at 1.45 V; next to X so no stack
node shares charge.} 1620 380 0 0 0.3 0.3 {layer=8}
T {Chain nMOS on the previous
segment, twice minimum for stage
speed.} 1620 680 0 0 0.3 0.3 {layer=8}
T {Segment pull-up, standard Vt,
twice minimum, sets the stage
delay; the open word switch stops
its leakage in power-down.} 1960 80 0 0 0.3 0.3 {layer=8}
T {Reset, minimum; all segments
clear at once because the word
switch opens.} 1960 380 0 0 0.3 0.3 {layer=8}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=d}
N 20 0 130 0 {lab=vdd}
N 20 270 20 250 {lab=d}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=db}
N 360 0 470 0 {lab=vdd}
N 360 270 360 250 {lab=db}
N 360 330 360 350 {lab=vss}
N 360 300 470 300 {lab=vss}
N 870 -30 870 -50 {lab=bl}
N 870 30 870 50 {lab=d}
N 870 0 980 0 {lab=vss}
N 1210 -30 1210 -50 {lab=blb}
N 1210 30 1210 50 {lab=db}
N 1210 0 1320 0 {lab=vss}
N 870 270 870 250 {lab=sl}
N 870 330 870 350 {lab=m}
N 870 300 980 300 {lab=vss}
N 1210 270 1210 250 {lab=slb}
N 1210 330 1210 350 {lab=m}
N 1210 300 1320 300 {lab=vss}
N 1720 -30 1720 -50 {lab=vdd}
N 1720 30 1720 50 {lab=x}
N 1720 0 1830 0 {lab=vdd}
N 1720 270 1720 250 {lab=x}
N 1720 330 1720 350 {lab=s}
N 1720 300 1830 300 {lab=vss}
N 1720 570 1720 550 {lab=s}
N 1720 630 1720 650 {lab=vss}
N 1720 600 1830 600 {lab=vss}
N 2060 -30 2060 -50 {lab=pu}
N 2060 30 2060 50 {lab=next}
N 2060 0 2170 0 {lab=vdd}
N 2060 270 2060 250 {lab=next}
N 2060 330 2060 350 {lab=vss}
N 2060 300 2170 300 {lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=bl sim_pinnumber=1}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=blb sim_pinnumber=2}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=wl sim_pinnumber=3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=sl sim_pinnumber=4}
C {ipin.sym} -300 60 0 0 {name=p5 lab=slb sim_pinnumber=5}
C {ipin.sym} -300 100 0 0 {name=p6 lab=prev sim_pinnumber=6}
C {opin.sym} -300 140 0 0 {name=p7 lab=next sim_pinnumber=7}
C {ipin.sym} -300 180 0 0 {name=p8 lab=cb sim_pinnumber=8}
C {iopin.sym} -300 220 0 0 {name=p9 lab=pu sim_pinnumber=9}
C {iopin.sym} -300 260 0 0 {name=p10 lab=vdd sim_pinnumber=10}
C {iopin.sym} -300 300 0 0 {name=p11 lab=vss sim_pinnumber=11}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=db}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=d}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNL L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=db}
C {lab_pin.sym} 20 250 0 1 {name=l6 lab=d}
C {lab_pin.sym} 20 350 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 0 0 0 {name=MPR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l9 lab=d}
C {lab_pin.sym} 360 -50 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l11 lab=db}
C {lab_pin.sym} 470 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MNR L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 300 0 0 {name=l13 lab=d}
C {lab_pin.sym} 360 250 0 1 {name=l14 lab=db}
C {lab_pin.sym} 360 350 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MAL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 0 0 0 {name=l17 lab=wl}
C {lab_pin.sym} 870 -50 0 1 {name=l18 lab=bl}
C {lab_pin.sym} 870 50 0 1 {name=l19 lab=d}
C {lab_pin.sym} 980 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1190 0 0 0 {name=MAR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 0 0 0 {name=l21 lab=wl}
C {lab_pin.sym} 1210 -50 0 1 {name=l22 lab=blb}
C {lab_pin.sym} 1210 50 0 1 {name=l23 lab=db}
C {lab_pin.sym} 1320 0 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MC1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 830 300 0 0 {name=l25 lab=d}
C {lab_pin.sym} 870 250 0 1 {name=l26 lab=sl}
C {lab_pin.sym} 870 350 0 1 {name=l27 lab=m}
C {lab_pin.sym} 980 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MC0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1170 300 0 0 {name=l29 lab=db}
C {lab_pin.sym} 1210 250 0 1 {name=l30 lab=slb}
C {lab_pin.sym} 1210 350 0 1 {name=l31 lab=m}
C {lab_pin.sym} 1320 300 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 0 0 0 {name=MRS L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l33 lab=prev}
C {lab_pin.sym} 1720 -50 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1720 50 0 1 {name=l35 lab=x}
C {lab_pin.sym} 1830 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 300 0 0 {name=MEM L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1680 300 0 0 {name=l37 lab=m}
C {lab_pin.sym} 1720 250 0 1 {name=l38 lab=x}
C {lab_pin.sym} 1720 350 0 1 {name=l39 lab=s}
C {lab_pin.sym} 1830 300 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=MEP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l41 lab=prev}
C {lab_pin.sym} 1720 550 0 1 {name=l42 lab=s}
C {lab_pin.sym} 1720 650 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 1830 600 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=MPU L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 0 0 0 {name=l45 lab=x}
C {lab_pin.sym} 2060 -50 0 1 {name=l46 lab=pu}
C {lab_pin.sym} 2060 50 0 1 {name=l47 lab=next}
C {lab_pin.sym} 2170 0 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MRT L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 300 0 0 {name=l49 lab=cb}
C {lab_pin.sym} 2060 250 0 1 {name=l50 lab=next}
C {lab_pin.sym} 2060 350 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2170 300 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 850 550 0 0 {name=MT1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 870 520 870 500 {lab=sl}
N 870 580 870 600 {lab=m}
N 870 550 980 550 {lab=vdd}
C {lab_pin.sym} 830 550 0 0 {name=lMT1g lab=db}
C {lab_pin.sym} 870 500 0 1 {name=lMT1s lab=sl}
C {lab_pin.sym} 870 600 0 1 {name=lMT1d lab=m}
C {lab_pin.sym} 980 550 0 1 {name=lMT1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1190 550 0 0 {name=MT0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 1210 520 1210 500 {lab=slb}
N 1210 580 1210 600 {lab=m}
N 1210 550 1320 550 {lab=vdd}
C {lab_pin.sym} 1170 550 0 0 {name=lMT0g lab=d}
C {lab_pin.sym} 1210 500 0 1 {name=lMT0s lab=slb}
C {lab_pin.sym} 1210 600 0 1 {name=lMT0d lab=m}
C {lab_pin.sym} 1320 550 0 1 {name=lMT0b lab=vdd}
T {Compare pMOS, minimum; with its
nMOS it takes M to the full rail,
which 1.45 V at ss_cold needs.} 770 630 0 0 0.3 0.3 {layer=8}
T {Compare pMOS, minimum; with its
nMOS it takes M to the full rail,
which 1.45 V at ss_cold needs.} 1110 630 0 0 0.3 0.3 {layer=8}
