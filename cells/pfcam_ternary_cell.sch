v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pfcam_ternary_cell: Ternary CAM cell with one match-chain segment} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.
Stored (one, zero): (1,0) one, (0,1) zero, (1,1) either, (0,0) never.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Storage latches one and zero} -80 -150 0 0 0.45 0.45 {layer=4}
T {Write access and compare} 770 -150 0 0 0.45 0.45 {layer=4}
T {Match-chain stage} 1620 -150 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=bl1 sim_pinnumber=1}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=blb1 sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=bl0 sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=blb0 sim_pinnumber=4}
C {ipin.sym} -300 60 0 0 {name=p5 lab=wl sim_pinnumber=5}
C {ipin.sym} -300 100 0 0 {name=p6 lab=sl sim_pinnumber=6}
C {ipin.sym} -300 140 0 0 {name=p7 lab=slb sim_pinnumber=7}
C {ipin.sym} -300 180 0 0 {name=p8 lab=prev sim_pinnumber=8}
C {opin.sym} -300 220 0 0 {name=p9 lab=next sim_pinnumber=9}
C {ipin.sym} -300 260 0 0 {name=p10 lab=cb sim_pinnumber=10}
C {iopin.sym} -300 300 0 0 {name=p11 lab=pu sim_pinnumber=11}
C {iopin.sym} -300 340 0 0 {name=p12 lab=vdd sim_pinnumber=12}
C {iopin.sym} -300 380 0 0 {name=p13 lab=vss sim_pinnumber=13}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=one}
N 20 0 130 0 {lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=oneb}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=one}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vdd}
T {Storage pull-up, hvt minimum for
retention leakage.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNL L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=one}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=oneb}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=one}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 0 0 0 {name=MPR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=oneb}
N 360 0 470 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l2g lab=one}
C {lab_pin.sym} 360 -50 0 1 {name=l2t lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l2b lab=oneb}
C {lab_pin.sym} 470 0 0 1 {name=l2k lab=vdd}
T {Storage pull-up, hvt minimum for
retention leakage.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MNR L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=oneb}
N 360 330 360 350 {lab=vss}
N 360 300 470 300 {lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l3g lab=one}
C {lab_pin.sym} 360 250 0 1 {name=l3t lab=oneb}
C {lab_pin.sym} 360 350 0 1 {name=l3b lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l3k lab=vss}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPL0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 20 570 20 550 {lab=vdd}
N 20 630 20 650 {lab=zero}
N 20 600 130 600 {lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l4g lab=zerob}
C {lab_pin.sym} 20 550 0 1 {name=l4t lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l4b lab=zero}
C {lab_pin.sym} 130 600 0 1 {name=l4k lab=vdd}
T {Storage pull-up, hvt minimum for
retention leakage.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MNL0 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 870 20 850 {lab=zero}
N 20 930 20 950 {lab=vss}
N 20 900 130 900 {lab=vss}
C {lab_pin.sym} -20 900 0 0 {name=l5g lab=zerob}
C {lab_pin.sym} 20 850 0 1 {name=l5t lab=zero}
C {lab_pin.sym} 20 950 0 1 {name=l5b lab=vss}
C {lab_pin.sym} 130 900 0 1 {name=l5k lab=vss}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} -80 980 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 600 0 0 {name=MPR0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 360 570 360 550 {lab=vdd}
N 360 630 360 650 {lab=zerob}
N 360 600 470 600 {lab=vdd}
C {lab_pin.sym} 320 600 0 0 {name=l6g lab=zero}
C {lab_pin.sym} 360 550 0 1 {name=l6t lab=vdd}
C {lab_pin.sym} 360 650 0 1 {name=l6b lab=zerob}
C {lab_pin.sym} 470 600 0 1 {name=l6k lab=vdd}
T {Storage pull-up, hvt minimum for
retention leakage.} 260 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 900 0 0 {name=MNR0 L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 870 360 850 {lab=zerob}
N 360 930 360 950 {lab=vss}
N 360 900 470 900 {lab=vss}
C {lab_pin.sym} 320 900 0 0 {name=l7g lab=zero}
C {lab_pin.sym} 360 850 0 1 {name=l7t lab=zerob}
C {lab_pin.sym} 360 950 0 1 {name=l7b lab=vss}
C {lab_pin.sym} 470 900 0 1 {name=l7k lab=vss}
T {Storage pull-down, L=0.18 longer
than minimum to cut leakage.} 260 980 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MAL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 -30 870 -50 {lab=bl1}
N 870 30 870 50 {lab=one}
N 870 0 980 0 {lab=vss}
C {lab_pin.sym} 830 0 0 0 {name=l8g lab=wl}
C {lab_pin.sym} 870 -50 0 1 {name=l8t lab=bl1}
C {lab_pin.sym} 870 50 0 1 {name=l8b lab=one}
C {lab_pin.sym} 980 0 0 1 {name=l8k lab=vss}
T {Access, minimum, write only;
stronger than the hvt pull-up.} 770 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 0 0 0 {name=MAR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 -30 1210 -50 {lab=blb1}
N 1210 30 1210 50 {lab=oneb}
N 1210 0 1320 0 {lab=vss}
C {lab_pin.sym} 1170 0 0 0 {name=l9g lab=wl}
C {lab_pin.sym} 1210 -50 0 1 {name=l9t lab=blb1}
C {lab_pin.sym} 1210 50 0 1 {name=l9b lab=oneb}
C {lab_pin.sym} 1320 0 0 1 {name=l9k lab=vss}
T {Access, minimum, write only;
stronger than the hvt pull-up.} 1110 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MAL0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 270 870 250 {lab=bl0}
N 870 330 870 350 {lab=zero}
N 870 300 980 300 {lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l10g lab=wl}
C {lab_pin.sym} 870 250 0 1 {name=l10t lab=bl0}
C {lab_pin.sym} 870 350 0 1 {name=l10b lab=zero}
C {lab_pin.sym} 980 300 0 1 {name=l10k lab=vss}
T {Access, minimum, on the same wl,
so data and mask land in one pulse.} 770 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MAR0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 270 1210 250 {lab=blb0}
N 1210 330 1210 350 {lab=zerob}
N 1210 300 1320 300 {lab=vss}
C {lab_pin.sym} 1170 300 0 0 {name=l11g lab=wl}
C {lab_pin.sym} 1210 250 0 1 {name=l11t lab=blb0}
C {lab_pin.sym} 1210 350 0 1 {name=l11b lab=zerob}
C {lab_pin.sym} 1320 300 0 1 {name=l11k lab=vss}
T {Access, minimum, write only;
stronger than the hvt pull-up.} 1110 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 600 0 0 {name=MD1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 870 570 870 550 {lab=x}
N 870 630 870 650 {lab=n1}
N 870 600 980 600 {lab=vss}
C {lab_pin.sym} 830 600 0 0 {name=l12g lab=one}
C {lab_pin.sym} 870 550 0 1 {name=l12t lab=x}
C {lab_pin.sym} 870 650 0 1 {name=l12b lab=n1}
C {lab_pin.sym} 980 600 0 1 {name=l12k lab=vss}
T {Compare, stored one, lvt minimum.
Static gate, so its node n1 is part
of X and never shares charge.} 770 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 600 0 0 {name=MD0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1210 570 1210 550 {lab=x}
N 1210 630 1210 650 {lab=n0}
N 1210 600 1320 600 {lab=vss}
C {lab_pin.sym} 1170 600 0 0 {name=l13g lab=zero}
C {lab_pin.sym} 1210 550 0 1 {name=l13t lab=x}
C {lab_pin.sym} 1210 650 0 1 {name=l13b lab=n0}
C {lab_pin.sym} 1320 600 0 1 {name=l13k lab=vss}
T {Compare, stored zero, lvt minimum.
In an either cell n0 is part of X
too, about 0.4 fF more on X.} 1110 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 900 0 0 {name=MS1 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 870 870 870 850 {lab=n1}
N 870 930 870 950 {lab=s}
N 870 900 980 900 {lab=vss}
C {lab_pin.sym} 830 900 0 0 {name=l14g lab=sl}
C {lab_pin.sym} 870 850 0 1 {name=l14t lab=n1}
C {lab_pin.sym} 870 950 0 1 {name=l14b lab=s}
C {lab_pin.sym} 980 900 0 1 {name=l14k lab=vss}
T {Compare, search line, lvt minimum:
its gate is the whole load the cell
puts on sl, so no node swings with it.} 770 980 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1190 900 0 0 {name=MS0 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 1210 870 1210 850 {lab=n0}
N 1210 930 1210 950 {lab=s}
N 1210 900 1320 900 {lab=vss}
C {lab_pin.sym} 1170 900 0 0 {name=l15g lab=slb}
C {lab_pin.sym} 1210 850 0 1 {name=l15t lab=n0}
C {lab_pin.sym} 1210 950 0 1 {name=l15b lab=s}
C {lab_pin.sym} 1320 900 0 1 {name=l15k lab=vss}
T {Compare, complement search line,
lvt minimum; with a masked key n0
is part of s too.} 1110 980 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 0 0 0 {name=MRS L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 1720 -30 1720 -50 {lab=vdd}
N 1720 30 1720 50 {lab=x}
N 1720 0 1830 0 {lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l16g lab=prev}
C {lab_pin.sym} 1720 -50 0 1 {name=l16t lab=vdd}
C {lab_pin.sym} 1720 50 0 1 {name=l16b lab=x}
C {lab_pin.sym} 1830 0 0 1 {name=l16k lab=vdd}
T {Restore of X, hvt minimum, only
has to hold X.} 1620 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MEP L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1720 270 1720 250 {lab=s}
N 1720 330 1720 350 {lab=vss}
N 1720 300 1830 300 {lab=vss}
C {lab_pin.sym} 1680 300 0 0 {name=l17g lab=prev}
C {lab_pin.sym} 1720 250 0 1 {name=l17t lab=s}
C {lab_pin.sym} 1720 350 0 1 {name=l17b lab=vss}
C {lab_pin.sym} 1830 300 0 1 {name=l17k lab=vss}
T {Chain nMOS on the previous segment,
at the foot so X only falls once
the segment before it is high.} 1620 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2040 0 0 0 {name=MPU L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 2060 -30 2060 -50 {lab=pu}
N 2060 30 2060 50 {lab=next}
N 2060 0 2170 0 {lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l18g lab=x}
C {lab_pin.sym} 2060 -50 0 1 {name=l18t lab=pu}
C {lab_pin.sym} 2060 50 0 1 {name=l18b lab=next}
C {lab_pin.sym} 2170 0 0 1 {name=l18k lab=vdd}
T {Segment pull-up, standard Vt,
twice minimum, sets the stage delay;
the word switch stops its leakage.} 1960 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 2040 300 0 0 {name=MRT L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 2060 270 2060 250 {lab=next}
N 2060 330 2060 350 {lab=vss}
N 2060 300 2170 300 {lab=vss}
C {lab_pin.sym} 2020 300 0 0 {name=l19g lab=cb}
C {lab_pin.sym} 2060 250 0 1 {name=l19t lab=next}
C {lab_pin.sym} 2060 350 0 1 {name=l19b lab=vss}
C {lab_pin.sym} 2170 300 0 1 {name=l19k lab=vss}
T {Reset, minimum; all segments clear
at once because the word switch opens.} 1960 380 0 0 0.3 0.3 {layer=8}
