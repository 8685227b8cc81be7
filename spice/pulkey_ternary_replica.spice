* Pulkey ternary replica word
* Written by spice/make_levels.py; edit the script, not this file.

.subckt pulkey_ternary_replica tl cb head done vdd vss
xstage0 tl head seg0 cb pu vdd vss pfcam_ternary_replica
xstage1 tl seg0 seg1 cb pu vdd vss pfcam_ternary_replica
xstage2 tl seg1 seg2 cb pu vdd vss pfcam_ternary_replica
xstage3 tl seg2 seg3 cb pu vdd vss pfcam_ternary_replica
xstage4 tl seg3 seg4 cb pu vdd vss pfcam_ternary_replica
xstage5 tl seg4 seg5 cb pu vdd vss pfcam_ternary_replica
xstage6 tl seg5 seg6 cb pu vdd vss pfcam_ternary_replica
xstage7 tl seg6 seg7 cb pu vdd vss pfcam_ternary_replica
xstage8 tl seg7 seg8 cb pu vdd vss pfcam_ternary_replica
xstage9 tl seg8 seg9 cb pu vdd vss pfcam_ternary_replica
xstage10 tl seg9 seg10 cb pu vdd vss pfcam_ternary_replica
xstage11 tl seg10 seg11 cb pu vdd vss pfcam_ternary_replica
xstage12 tl seg11 seg12 cb pu vdd vss pfcam_ternary_replica
xstage13 tl seg12 seg13 cb pu vdd vss pfcam_ternary_replica
xstage14 tl seg13 seg14 cb pu vdd vss pfcam_ternary_replica
xstage15 tl seg14 done cb pu vdd vss pfcam_ternary_replica
xswitch pu cb vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pulkey_ternary_replica
