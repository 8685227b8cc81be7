* NOR reference macro
* Written by reference/make_reference.py; edit the script, not this file.

* Reference cell 2.4 x 5.24 um against Pulkey's 4.0 x 5.93 um; wire per cell pitch (fF): sl 1.0281, slb 0.9954, bl 1.004, blb 0.9389, ml 0.3658, precharge 1.0117
* Precharge line: 29.0 fF of wire and gates

* Precharge driver: Pulkey's cb_driver scaled to the precharge line's load
.subckt nor_precharge_driver in line vdd vss
xmap inb in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman inb in vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp line inb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.82 nf=1 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
xmbn line inb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nor_precharge_driver

* Sense inverter: match_n falls only while the matchline stays high
.subckt nor_sense ml match_n vdd vss
xmp match_n ml vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn match_n ml vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends nor_sense

* Word: 16 cells on one matchline with its precharge pMOS
.subckt nor_word vdd vss ml precharge_line wl bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15
xcell0 bl0 blb0 wl sl0 slb0 ml vdd vss nor_cell
xcell1 bl1 blb1 wl sl1 slb1 ml vdd vss nor_cell
xcell2 bl2 blb2 wl sl2 slb2 ml vdd vss nor_cell
xcell3 bl3 blb3 wl sl3 slb3 ml vdd vss nor_cell
xcell4 bl4 blb4 wl sl4 slb4 ml vdd vss nor_cell
xcell5 bl5 blb5 wl sl5 slb5 ml vdd vss nor_cell
xcell6 bl6 blb6 wl sl6 slb6 ml vdd vss nor_cell
xcell7 bl7 blb7 wl sl7 slb7 ml vdd vss nor_cell
xcell8 bl8 blb8 wl sl8 slb8 ml vdd vss nor_cell
xcell9 bl9 blb9 wl sl9 slb9 ml vdd vss nor_cell
xcell10 bl10 blb10 wl sl10 slb10 ml vdd vss nor_cell
xcell11 bl11 blb11 wl sl11 slb11 ml vdd vss nor_cell
xcell12 bl12 blb12 wl sl12 slb12 ml vdd vss nor_cell
xcell13 bl13 blb13 wl sl13 slb13 ml vdd vss nor_cell
xcell14 bl14 blb14 wl sl14 slb14 ml vdd vss nor_cell
xcell15 bl15 blb15 wl sl15 slb15 ml vdd vss nor_cell
xmpre ml precharge_line vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Add the matchline's wire of 16 cell widths; with no wire resistance, one capacitor stands for all
cwire_ml ml vss 5.853f
.ends nor_word

* Macro: each supply feeds one part of the split
.subckt nor_macro lines precharge array sense vss key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 lines_off precharge_n match_n0 match_n1 match_n2 match_n3 match_n4 match_n5 match_n6 match_n7 match_n8 match_n9 match_n10 match_n11 match_n12 match_n13 match_n14 match_n15
* Search-line drivers, Pulkey's own; lines_off holds every line low
xsl0 key0 lines_off sl0 slb0 lines vss sl_driver
xsl1 key1 lines_off sl1 slb1 lines vss sl_driver
xsl2 key2 lines_off sl2 slb2 lines vss sl_driver
xsl3 key3 lines_off sl3 slb3 lines vss sl_driver
xsl4 key4 lines_off sl4 slb4 lines vss sl_driver
xsl5 key5 lines_off sl5 slb5 lines vss sl_driver
xsl6 key6 lines_off sl6 slb6 lines vss sl_driver
xsl7 key7 lines_off sl7 slb7 lines vss sl_driver
xsl8 key8 lines_off sl8 slb8 lines vss sl_driver
xsl9 key9 lines_off sl9 slb9 lines vss sl_driver
xsl10 key10 lines_off sl10 slb10 lines vss sl_driver
xsl11 key11 lines_off sl11 slb11 lines vss sl_driver
xsl12 key12 lines_off sl12 slb12 lines vss sl_driver
xsl13 key13 lines_off sl13 slb13 lines vss sl_driver
xsl14 key14 lines_off sl14 slb14 lines vss sl_driver
xsl15 key15 lines_off sl15 slb15 lines vss sl_driver
* Hold the bitlines low with idle write drivers, and the wordlines low, as through a search
xwrite0 vss vss bl0 blb0 lines vss write_driver
xwrite1 vss vss bl1 blb1 lines vss write_driver
xwrite2 vss vss bl2 blb2 lines vss write_driver
xwrite3 vss vss bl3 blb3 lines vss write_driver
xwrite4 vss vss bl4 blb4 lines vss write_driver
xwrite5 vss vss bl5 blb5 lines vss write_driver
xwrite6 vss vss bl6 blb6 lines vss write_driver
xwrite7 vss vss bl7 blb7 lines vss write_driver
xwrite8 vss vss bl8 blb8 lines vss write_driver
xwrite9 vss vss bl9 blb9 lines vss write_driver
xwrite10 vss vss bl10 blb10 lines vss write_driver
xwrite11 vss vss bl11 blb11 lines vss write_driver
xwrite12 vss vss bl12 blb12 lines vss write_driver
xwrite13 vss vss bl13 blb13 lines vss write_driver
xwrite14 vss vss bl14 blb14 lines vss write_driver
xwrite15 vss vss bl15 blb15 lines vss write_driver
* Precharge line and its driver
xprecharge precharge_n precharge_line precharge vss nor_precharge_driver
* Add each column's wire of 16 cell heights; with no wire resistance, one capacitor stands for all
cwire_precharge precharge_line vss 16.187f
cwire_sl0 sl0 vss 16.450f
cwire_slb0 slb0 vss 15.926f
cwire_bl0 bl0 vss 16.064f
cwire_blb0 blb0 vss 15.022f
cwire_sl1 sl1 vss 16.450f
cwire_slb1 slb1 vss 15.926f
cwire_bl1 bl1 vss 16.064f
cwire_blb1 blb1 vss 15.022f
cwire_sl2 sl2 vss 16.450f
cwire_slb2 slb2 vss 15.926f
cwire_bl2 bl2 vss 16.064f
cwire_blb2 blb2 vss 15.022f
cwire_sl3 sl3 vss 16.450f
cwire_slb3 slb3 vss 15.926f
cwire_bl3 bl3 vss 16.064f
cwire_blb3 blb3 vss 15.022f
cwire_sl4 sl4 vss 16.450f
cwire_slb4 slb4 vss 15.926f
cwire_bl4 bl4 vss 16.064f
cwire_blb4 blb4 vss 15.022f
cwire_sl5 sl5 vss 16.450f
cwire_slb5 slb5 vss 15.926f
cwire_bl5 bl5 vss 16.064f
cwire_blb5 blb5 vss 15.022f
cwire_sl6 sl6 vss 16.450f
cwire_slb6 slb6 vss 15.926f
cwire_bl6 bl6 vss 16.064f
cwire_blb6 blb6 vss 15.022f
cwire_sl7 sl7 vss 16.450f
cwire_slb7 slb7 vss 15.926f
cwire_bl7 bl7 vss 16.064f
cwire_blb7 blb7 vss 15.022f
cwire_sl8 sl8 vss 16.450f
cwire_slb8 slb8 vss 15.926f
cwire_bl8 bl8 vss 16.064f
cwire_blb8 blb8 vss 15.022f
cwire_sl9 sl9 vss 16.450f
cwire_slb9 slb9 vss 15.926f
cwire_bl9 bl9 vss 16.064f
cwire_blb9 blb9 vss 15.022f
cwire_sl10 sl10 vss 16.450f
cwire_slb10 slb10 vss 15.926f
cwire_bl10 bl10 vss 16.064f
cwire_blb10 blb10 vss 15.022f
cwire_sl11 sl11 vss 16.450f
cwire_slb11 slb11 vss 15.926f
cwire_bl11 bl11 vss 16.064f
cwire_blb11 blb11 vss 15.022f
cwire_sl12 sl12 vss 16.450f
cwire_slb12 slb12 vss 15.926f
cwire_bl12 bl12 vss 16.064f
cwire_blb12 blb12 vss 15.022f
cwire_sl13 sl13 vss 16.450f
cwire_slb13 slb13 vss 15.926f
cwire_bl13 bl13 vss 16.064f
cwire_blb13 blb13 vss 15.022f
cwire_sl14 sl14 vss 16.450f
cwire_slb14 slb14 vss 15.926f
cwire_bl14 bl14 vss 16.064f
cwire_blb14 blb14 vss 15.022f
cwire_sl15 sl15 vss 16.450f
cwire_slb15 slb15 vss 15.926f
cwire_bl15 bl15 vss 16.064f
cwire_blb15 blb15 vss 15.022f
* Words and their sense
xword0 array vss ml0 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense0 ml0 match_n0 sense vss nor_sense
xword1 array vss ml1 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense1 ml1 match_n1 sense vss nor_sense
xword2 array vss ml2 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense2 ml2 match_n2 sense vss nor_sense
xword3 array vss ml3 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense3 ml3 match_n3 sense vss nor_sense
xword4 array vss ml4 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense4 ml4 match_n4 sense vss nor_sense
xword5 array vss ml5 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense5 ml5 match_n5 sense vss nor_sense
xword6 array vss ml6 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense6 ml6 match_n6 sense vss nor_sense
xword7 array vss ml7 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense7 ml7 match_n7 sense vss nor_sense
xword8 array vss ml8 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense8 ml8 match_n8 sense vss nor_sense
xword9 array vss ml9 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense9 ml9 match_n9 sense vss nor_sense
xword10 array vss ml10 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense10 ml10 match_n10 sense vss nor_sense
xword11 array vss ml11 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense11 ml11 match_n11 sense vss nor_sense
xword12 array vss ml12 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense12 ml12 match_n12 sense vss nor_sense
xword13 array vss ml13 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense13 ml13 match_n13 sense vss nor_sense
xword14 array vss ml14 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense14 ml14 match_n14 sense vss nor_sense
xword15 array vss ml15 precharge_line vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 nor_word
xsense15 ml15 match_n15 sense vss nor_sense
.ends nor_macro
