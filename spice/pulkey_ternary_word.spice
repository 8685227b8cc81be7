* Pulkey ternary word
* Written by spice/make_levels.py; edit the script, not this file.

.subckt pulkey_ternary_word vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wl cb head match
xcell0 bl0 blb0 blzero0 blbzero0 wl sl0 slb0 head seg0 cb pu vdd vss pfcam_ternary_cell
xcell1 bl1 blb1 blzero1 blbzero1 wl sl1 slb1 seg0 seg1 cb pu vdd vss pfcam_ternary_cell
xcell2 bl2 blb2 blzero2 blbzero2 wl sl2 slb2 seg1 seg2 cb pu vdd vss pfcam_ternary_cell
xcell3 bl3 blb3 blzero3 blbzero3 wl sl3 slb3 seg2 seg3 cb pu vdd vss pfcam_ternary_cell
xcell4 bl4 blb4 blzero4 blbzero4 wl sl4 slb4 seg3 seg4 cb pu vdd vss pfcam_ternary_cell
xcell5 bl5 blb5 blzero5 blbzero5 wl sl5 slb5 seg4 seg5 cb pu vdd vss pfcam_ternary_cell
xcell6 bl6 blb6 blzero6 blbzero6 wl sl6 slb6 seg5 seg6 cb pu vdd vss pfcam_ternary_cell
xcell7 bl7 blb7 blzero7 blbzero7 wl sl7 slb7 seg6 seg7 cb pu vdd vss pfcam_ternary_cell
xcell8 bl8 blb8 blzero8 blbzero8 wl sl8 slb8 seg7 seg8 cb pu vdd vss pfcam_ternary_cell
xcell9 bl9 blb9 blzero9 blbzero9 wl sl9 slb9 seg8 seg9 cb pu vdd vss pfcam_ternary_cell
xcell10 bl10 blb10 blzero10 blbzero10 wl sl10 slb10 seg9 seg10 cb pu vdd vss pfcam_ternary_cell
xcell11 bl11 blb11 blzero11 blbzero11 wl sl11 slb11 seg10 seg11 cb pu vdd vss pfcam_ternary_cell
xcell12 bl12 blb12 blzero12 blbzero12 wl sl12 slb12 seg11 seg12 cb pu vdd vss pfcam_ternary_cell
xcell13 bl13 blb13 blzero13 blbzero13 wl sl13 slb13 seg12 seg13 cb pu vdd vss pfcam_ternary_cell
xcell14 bl14 blb14 blzero14 blbzero14 wl sl14 slb14 seg13 seg14 cb pu vdd vss pfcam_ternary_cell
xcell15 bl15 blb15 blzero15 blbzero15 wl sl15 slb15 seg14 match cb pu vdd vss pfcam_ternary_cell
* Word switch opens on cb, so every segment clears at once with no pull-up fighting its reset
xswitch pu cb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pulkey_ternary_word
