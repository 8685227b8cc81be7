v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {done_delay: Capture strobe delay on the always-on rail} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Delay and pin stages} -80 -150 0 0 0.45 0.45 {layer=4}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=in sim_pinnumber=1}
C {opin.sym} -300 -60 0 0 {name=p2 lab=out sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vss sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP L=1.0 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=mid}
N 20 0 130 0 {lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l0g lab=in}
C {lab_pin.sym} 20 -50 0 1 {name=l0t lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l0b lab=mid}
C {lab_pin.sym} 130 0 0 1 {name=l0k lab=vdd}
T {Delay stage, L=1.0: holds the falling
done_n back so a kit flop's setup is
met at the fast corners too, and stands
in for the four stages that the replica
lost (20 to 16): about 0.55 ns more at
ss_cold. W=0.42 keeps its gate light.} -80 80 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MAN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 20 270 20 250 {lab=mid}
N 20 330 20 350 {lab=vss}
N 20 300 130 300 {lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l1g lab=in}
C {lab_pin.sym} 20 250 0 1 {name=l1t lab=mid}
C {lab_pin.sym} 20 350 0 1 {name=l1b lab=vss}
C {lab_pin.sym} 130 300 0 1 {name=l1k lab=vss}
T {Short and twice minimum: done_n rises
soon after the reset.} -80 380 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MBP L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8 spiceprefix=X}
N 20 570 20 550 {lab=vdd}
N 20 630 20 650 {lab=out}
N 20 600 130 600 {lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l2g lab=mid}
C {lab_pin.sym} 20 550 0 1 {name=l2t lab=vdd}
C {lab_pin.sym} 20 650 0 1 {name=l2b lab=out}
C {lab_pin.sym} 130 600 0 1 {name=l2k lab=vdd}
T {Pin driver, four times minimum.} -80 680 0 0 0.3 0.3 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MBN L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd='0.14/W' nrs='0.14/W' mult=1 model=nfet_01v8 spiceprefix=X}
N 360 -30 360 -50 {lab=out}
N 360 30 360 50 {lab=vss}
N 360 0 470 0 {lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l3g lab=mid}
C {lab_pin.sym} 360 -50 0 1 {name=l3t lab=out}
C {lab_pin.sym} 360 50 0 1 {name=l3b lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l3k lab=vss}
T {Pin driver.} 260 80 0 0 0.3 0.3 {layer=8}
