v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nor_cell: NOR-matchline reference CAM cell} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default. The compare
devices' junctions follow one strip: vss, slb gate, n1, d gate,
the shared ml contact, db gate, n0, sl gate, vss.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Storage latch, as in pfcam_cell} -80 -150 0 0 0.45 0.45 {layer=4}
T {Write access and compare pull-down} 770 -150 0 0 0.45 0.45 {layer=4}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=bl sim_pinnumber=1}
C {iopin.sym} -300 -60 0 0 {name=p2 lab=blb sim_pinnumber=2}
C {ipin.sym} -300 -20 0 0 {name=p3 lab=wl sim_pinnumber=3}
C {ipin.sym} -300 20 0 0 {name=p4 lab=sl sim_pinnumber=4}
C {ipin.sym} -300 60 0 0 {name=p5 lab=slb sim_pinnumber=5}
C {iopin.sym} -300 100 0 0 {name=p6 lab=ml sim_pinnumber=6}
C {iopin.sym} -300 140 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -300 180 0 0 {name=p8 lab=vss sim_pinnumber=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MPL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=d}
N 20 0 130 0 {lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=db}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=d}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vdd}
T {Storage pull-up, hvt minimum,
the same as Pulkey's storage.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNL L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=d}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=db}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=d}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Storage pull-down, L=0.18, the
same as Pulkey's storage.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 0 0 0 {name=MPR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=db}
N 360 0 470 0 {lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l2g lab=d}
C {lab_pin.sym} 360 -50 0 1 {name=l2t lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l2b lab=db}
C {lab_pin.sym} 470 0 0 1 {name=l2k lab=vdd}
T {Storage pull-up, hvt minimum,
the same as Pulkey's storage.} 260 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 300 0 0 {name=MNR L=0.18 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 270 360 250 {lab=db}
N 360 330 360 350 {lab=vss}
N 360 300 470 300 {lab=vss}
C {lab_pin.sym} 320 300 0 0 {name=l3g lab=d}
C {lab_pin.sym} 360 250 0 1 {name=l3t lab=db}
C {lab_pin.sym} 360 350 0 1 {name=l3b lab=vss}
C {lab_pin.sym} 470 300 0 1 {name=l3k lab=vss}
T {Storage pull-down, L=0.18, the
same as Pulkey's storage.} 260 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 0 0 0 {name=MAL L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 -30 870 -50 {lab=bl}
N 870 30 870 50 {lab=d}
N 870 0 980 0 {lab=vss}
C {lab_pin.sym} 830 0 0 0 {name=l4g lab=wl}
C {lab_pin.sym} 870 -50 0 1 {name=l4t lab=bl}
C {lab_pin.sym} 870 50 0 1 {name=l4b lab=d}
C {lab_pin.sym} 980 0 0 1 {name=l4k lab=vss}
T {Access, minimum, write only,
the same as Pulkey's storage.} 770 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 0 0 0 {name=MAR L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 -30 1210 -50 {lab=blb}
N 1210 30 1210 50 {lab=db}
N 1210 0 1320 0 {lab=vss}
C {lab_pin.sym} 1170 0 0 0 {name=l5g lab=wl}
C {lab_pin.sym} 1210 -50 0 1 {name=l5t lab=blb}
C {lab_pin.sym} 1210 50 0 1 {name=l5b lab=db}
C {lab_pin.sym} 1320 0 0 1 {name=l5k lab=vss}
T {Access, minimum, write only,
the same as Pulkey's storage.} 1110 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 300 0 0 {name=MD1 L=0.15 W=0.42 nf=1 ad=0.0588 as=0.0693 pd=0.70 ps=0.75 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 270 870 250 {lab=ml}
N 870 330 870 350 {lab=n1}
N 870 300 980 300 {lab=vss}
C {lab_pin.sym} 830 300 0 0 {name=l6g lab=d}
C {lab_pin.sym} 870 250 0 1 {name=l6t lab=ml}
C {lab_pin.sym} 870 350 0 1 {name=l6b lab=n1}
C {lab_pin.sym} 980 300 0 1 {name=l6k lab=vss}
T {Compare, stored bit, standard Vt
minimum: one series pair already
meets the search delay. The static
gate sits at the matchline, so n1
precharges with it and never shares
charge with a matching line.} 770 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 300 0 0 {name=MD0 L=0.15 W=0.42 nf=1 ad=0.0588 as=0.0693 pd=0.70 ps=0.75 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 270 1210 250 {lab=ml}
N 1210 330 1210 350 {lab=n0}
N 1210 300 1320 300 {lab=vss}
C {lab_pin.sym} 1170 300 0 0 {name=l7g lab=db}
C {lab_pin.sym} 1210 250 0 1 {name=l7t lab=ml}
C {lab_pin.sym} 1210 350 0 1 {name=l7b lab=n0}
C {lab_pin.sym} 1320 300 0 1 {name=l7k lab=vss}
T {Compare, stored complement,
standard Vt minimum, as MD1.} 1110 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 850 600 0 0 {name=MS1 L=0.15 W=0.42 nf=1 ad=0.0693 as=0.1197 pd=0.75 ps=1.41 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 870 570 870 550 {lab=n1}
N 870 630 870 650 {lab=vss}
N 870 600 980 600 {lab=vss}
C {lab_pin.sym} 830 600 0 0 {name=l8g lab=slb}
C {lab_pin.sym} 870 550 0 1 {name=l8t lab=n1}
C {lab_pin.sym} 870 650 0 1 {name=l8b lab=vss}
C {lab_pin.sym} 980 600 0 1 {name=l8k lab=vss}
T {Compare, complement search line,
standard Vt minimum: its gate is
the cell's whole load on slb.} 770 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1190 600 0 0 {name=MS0 L=0.15 W=0.42 nf=1 ad=0.0693 as=0.1197 pd=0.75 ps=1.41 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 1210 570 1210 550 {lab=n0}
N 1210 630 1210 650 {lab=vss}
N 1210 600 1320 600 {lab=vss}
C {lab_pin.sym} 1170 600 0 0 {name=l9g lab=sl}
C {lab_pin.sym} 1210 550 0 1 {name=l9t lab=n0}
C {lab_pin.sym} 1210 650 0 1 {name=l9b lab=vss}
C {lab_pin.sym} 1320 600 0 1 {name=l9k lab=vss}
T {Compare, search line, standard
Vt minimum, as MS1.} 1110 680 0 0 0.3 0.3 {layer=8}
