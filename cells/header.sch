v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {header: Power-gating header} -360 -340 0 0 0.6 0.6 {}
T {Ports in the order of the .subckt line (sim_pinnumber).
nrd and nrs are 0.14/W, the model's own default, so the netlist matches the draft.} -360 -280 0 0 0.3 0.3 {}
T {Ports} -360 -150 0 0 0.45 0.45 {layer=4}
T {Weak and main stages} -80 -150 0 0 0.45 0.45 {layer=4}
T {Weak hvt stage, 16 um: limits in-rush
yet charges VDDP within one cycle,
before the main stage turns on.} -80 80 0 0 0.3 0.3 {layer=8}
T {Main hvt stage, 400 um for about
50 mV drop at 5 mA peak with
little off-current.} 260 80 0 0 0.3 0.3 {layer=8}
N 20 -30 20 -50 {lab=vdd}
N 20 30 20 50 {lab=vddp}
N 20 0 130 0 {lab=vdd}
N 360 -30 360 -50 {lab=vdd}
N 360 30 360 50 {lab=vddp}
N 360 0 470 0 {lab=vdd}
C {ipin.sym} -300 -100 0 0 {name=p1 lab=weak_n sim_pinnumber=1}
C {ipin.sym} -300 -60 0 0 {name=p2 lab=main_n sim_pinnumber=2}
C {iopin.sym} -300 -20 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -300 20 0 0 {name=p4 lab=vddp sim_pinnumber=4}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 0 0 0 {name=MW L=0.15 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=weak_n}
C {lab_pin.sym} 20 -50 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=vddp}
C {lab_pin.sym} 130 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 340 0 0 0 {name=MM L=0.15 W=400 nf=40 ad=58 as=60.9 pd=411.6 ps=432.2 nrd='0.14/W' nrs='0.14/W' mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 320 0 0 0 {name=l5 lab=main_n}
C {lab_pin.sym} 360 -50 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 360 50 0 1 {name=l7 lab=vddp}
C {lab_pin.sym} 470 0 0 1 {name=l8 lab=vdd}
