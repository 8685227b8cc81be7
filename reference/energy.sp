NOR reference search energy: two warm-up searches, then ten searches for the stored keys of Pulkey's energy bench
* Written by reference/make_reference.py; edit the script, not this file.
.include nor_macro.spice

* Supplies: one for each part of the split, and the pins' buffers and loads on vddl
vlines lines 0 {vdd}
vprecharge precharge 0 {vdd}
varray array 0 {vdd}
vsense sense 0 {vdd}
vddl vddl 0 {vdd}
* Keys, changed while lines_off holds every search line low
vkey0 p_key0 0 pwl(0n {vdd} 15.5n {vdd} 15.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n 0)
xdrive_key0 p_key0 0 0 vddl vddl key0 sky130_fd_sc_hd__buf_2
vkey1 p_key1 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key1 p_key1 0 0 vddl vddl key1 sky130_fd_sc_hd__buf_2
vkey2 p_key2 0 pwl(0n 0 15.5n 0 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n {vdd} 75.5n {vdd} 75.6n 0 85.5n 0 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n 0 115.5n 0 115.6n 0 125.5n 0 125.6n 0)
xdrive_key2 p_key2 0 0 vddl vddl key2 sky130_fd_sc_hd__buf_2
vkey3 p_key3 0 pwl(0n 0 15.5n 0 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n 0 65.5n 0 65.6n {vdd} 75.5n {vdd} 75.6n 0 85.5n 0 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n 0)
xdrive_key3 p_key3 0 0 vddl vddl key3 sky130_fd_sc_hd__buf_2
vkey4 p_key4 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n {vdd} 115.5n {vdd} 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key4 p_key4 0 0 vddl vddl key4 sky130_fd_sc_hd__buf_2
vkey5 p_key5 0 pwl(0n {vdd} 15.5n {vdd} 15.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0 55.5n 0 55.6n 0 65.5n 0 65.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n 0)
xdrive_key5 p_key5 0 0 vddl vddl key5 sky130_fd_sc_hd__buf_2
vkey6 p_key6 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n 0 115.5n 0 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key6 p_key6 0 0 vddl vddl key6 sky130_fd_sc_hd__buf_2
vkey7 p_key7 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n 0 65.5n 0 65.6n {vdd} 75.5n {vdd} 75.6n {vdd} 85.5n {vdd} 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0 115.6n 0 125.5n 0 125.6n 0)
xdrive_key7 p_key7 0 0 vddl vddl key7 sky130_fd_sc_hd__buf_2
vkey8 p_key8 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n {vdd} 85.5n {vdd} 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n 0 115.5n 0 115.6n 0 125.5n 0 125.6n 0)
xdrive_key8 p_key8 0 0 vddl vddl key8 sky130_fd_sc_hd__buf_2
vkey9 p_key9 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n {vdd} 115.5n {vdd} 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key9 p_key9 0 0 vddl vddl key9 sky130_fd_sc_hd__buf_2
vkey10 p_key10 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n 0 55.5n 0 55.6n 0 65.5n 0 65.6n {vdd} 75.5n {vdd} 75.6n {vdd} 85.5n {vdd} 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n 0)
xdrive_key10 p_key10 0 0 vddl vddl key10 sky130_fd_sc_hd__buf_2
vkey11 p_key11 0 pwl(0n 0 15.5n 0 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n 0 115.5n 0 115.6n 0 125.5n 0 125.6n 0)
xdrive_key11 p_key11 0 0 vddl vddl key11 sky130_fd_sc_hd__buf_2
vkey12 p_key12 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n {vdd} 75.5n {vdd} 75.6n 0 85.5n 0 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n 0 115.5n 0 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key12 p_key12 0 0 vddl vddl key12 sky130_fd_sc_hd__buf_2
vkey13 p_key13 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n {vdd} 75.5n {vdd} 75.6n 0 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n {vdd} 115.5n {vdd} 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key13 p_key13 0 0 vddl vddl key13 sky130_fd_sc_hd__buf_2
vkey14 p_key14 0 pwl(0n 0 15.5n 0 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n {vdd} 55.5n {vdd} 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n 0 95.5n 0 95.6n 0 105.5n 0 105.6n {vdd} 115.5n {vdd} 115.6n {vdd} 125.5n {vdd} 125.6n {vdd})
xdrive_key14 p_key14 0 0 vddl vddl key14 sky130_fd_sc_hd__buf_2
vkey15 p_key15 0 pwl(0n 0 15.5n 0 15.6n 0 25.5n 0 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n 0 55.5n 0 55.6n {vdd} 65.5n {vdd} 65.6n 0 75.5n 0 75.6n 0 85.5n 0 85.6n {vdd} 95.5n {vdd} 95.6n {vdd} 105.5n {vdd} 105.6n {vdd} 115.5n {vdd} 115.6n 0 125.5n 0 125.6n 0)
xdrive_key15 p_key15 0 0 vddl vddl key15 sky130_fd_sc_hd__buf_2
* Lower every search line, precharge, then apply the key
vlines_off p_lines_off 0 pwl(0n {vdd} 9.5n {vdd} 9.6n 0 15n 0 15.1n {vdd} 19.5n {vdd} 19.6n 0 25n 0 25.1n {vdd} 29.5n {vdd} 29.6n 0 35n 0 35.1n {vdd} 39.5n {vdd} 39.6n 0 45n 0 45.1n {vdd} 49.5n {vdd} 49.6n 0 55n 0 55.1n {vdd} 59.5n {vdd} 59.6n 0 65n 0 65.1n {vdd} 69.5n {vdd} 69.6n 0 75n 0 75.1n {vdd} 79.5n {vdd} 79.6n 0 85n 0 85.1n {vdd} 89.5n {vdd} 89.6n 0 95n 0 95.1n {vdd} 99.5n {vdd} 99.6n 0 105n 0 105.1n {vdd} 109.5n {vdd} 109.6n 0 115n 0 115.1n {vdd} 119.5n {vdd} 119.6n 0 125n 0 125.1n {vdd} 129.5n {vdd} 129.6n 0 135n 0 135.1n {vdd})
xdrive_lines_off p_lines_off 0 0 vddl vddl lines_off sky130_fd_sc_hd__buf_2
vprecharge_n p_precharge_n 0 pwl(0n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 16n {vdd} 16.1n 0 19n 0 19.1n {vdd} 26n {vdd} 26.1n 0 29n 0 29.1n {vdd} 36n {vdd} 36.1n 0 39n 0 39.1n {vdd} 46n {vdd} 46.1n 0 49n 0 49.1n {vdd} 56n {vdd} 56.1n 0 59n 0 59.1n {vdd} 66n {vdd} 66.1n 0 69n 0 69.1n {vdd} 76n {vdd} 76.1n 0 79n 0 79.1n {vdd} 86n {vdd} 86.1n 0 89n 0 89.1n {vdd} 96n {vdd} 96.1n 0 99n 0 99.1n {vdd} 106n {vdd} 106.1n 0 109n 0 109.1n {vdd} 116n {vdd} 116.1n 0 119n 0 119.1n {vdd} 126n {vdd} 126.1n 0 129n 0 129.1n {vdd})
xdrive_precharge_n p_precharge_n 0 0 vddl vddl precharge_n sky130_fd_sc_hd__buf_2
* Macro, every flag loaded with a kit buffer
xref lines precharge array sense 0 key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 lines_off precharge_n match_n0 match_n1 match_n2 match_n3 match_n4 match_n5 match_n6 match_n7 match_n8 match_n9 match_n10 match_n11 match_n12 match_n13 match_n14 match_n15 nor_macro
xload0 match_n0 0 0 vddl vddl l_match_n0 sky130_fd_sc_hd__buf_1
xload1 match_n1 0 0 vddl vddl l_match_n1 sky130_fd_sc_hd__buf_1
xload2 match_n2 0 0 vddl vddl l_match_n2 sky130_fd_sc_hd__buf_1
xload3 match_n3 0 0 vddl vddl l_match_n3 sky130_fd_sc_hd__buf_1
xload4 match_n4 0 0 vddl vddl l_match_n4 sky130_fd_sc_hd__buf_1
xload5 match_n5 0 0 vddl vddl l_match_n5 sky130_fd_sc_hd__buf_1
xload6 match_n6 0 0 vddl vddl l_match_n6 sky130_fd_sc_hd__buf_1
xload7 match_n7 0 0 vddl vddl l_match_n7 sky130_fd_sc_hd__buf_1
xload8 match_n8 0 0 vddl vddl l_match_n8 sky130_fd_sc_hd__buf_1
xload9 match_n9 0 0 vddl vddl l_match_n9 sky130_fd_sc_hd__buf_1
xload10 match_n10 0 0 vddl vddl l_match_n10 sky130_fd_sc_hd__buf_1
xload11 match_n11 0 0 vddl vddl l_match_n11 sky130_fd_sc_hd__buf_1
xload12 match_n12 0 0 vddl vddl l_match_n12 sky130_fd_sc_hd__buf_1
xload13 match_n13 0 0 vddl vddl l_match_n13 sky130_fd_sc_hd__buf_1
xload14 match_n14 0 0 vddl vddl l_match_n14 sky130_fd_sc_hd__buf_1
xload15 match_n15 0 0 vddl vddl l_match_n15 sky130_fd_sc_hd__buf_1
* Stored words, and the pins at their starting levels
* word 0: 3CFD
.ic v(xref.xword0.xcell0.d)={vdd} v(xref.xword0.xcell0.db)=0 v(xref.xword0.xcell1.d)=0 v(xref.xword0.xcell1.db)={vdd} v(xref.xword0.xcell2.d)={vdd} v(xref.xword0.xcell2.db)=0 v(xref.xword0.xcell3.d)={vdd} v(xref.xword0.xcell3.db)=0
.ic v(xref.xword0.xcell4.d)={vdd} v(xref.xword0.xcell4.db)=0 v(xref.xword0.xcell5.d)={vdd} v(xref.xword0.xcell5.db)=0 v(xref.xword0.xcell6.d)={vdd} v(xref.xword0.xcell6.db)=0 v(xref.xword0.xcell7.d)={vdd} v(xref.xword0.xcell7.db)=0
.ic v(xref.xword0.xcell8.d)=0 v(xref.xword0.xcell8.db)={vdd} v(xref.xword0.xcell9.d)=0 v(xref.xword0.xcell9.db)={vdd} v(xref.xword0.xcell10.d)={vdd} v(xref.xword0.xcell10.db)=0 v(xref.xword0.xcell11.d)={vdd} v(xref.xword0.xcell11.db)=0
.ic v(xref.xword0.xcell12.d)={vdd} v(xref.xword0.xcell12.db)=0 v(xref.xword0.xcell13.d)={vdd} v(xref.xword0.xcell13.db)=0 v(xref.xword0.xcell14.d)=0 v(xref.xword0.xcell14.db)={vdd} v(xref.xword0.xcell15.d)=0 v(xref.xword0.xcell15.db)={vdd}
* word 1: A393
.ic v(xref.xword1.xcell0.d)={vdd} v(xref.xword1.xcell0.db)=0 v(xref.xword1.xcell1.d)={vdd} v(xref.xword1.xcell1.db)=0 v(xref.xword1.xcell2.d)=0 v(xref.xword1.xcell2.db)={vdd} v(xref.xword1.xcell3.d)=0 v(xref.xword1.xcell3.db)={vdd}
.ic v(xref.xword1.xcell4.d)={vdd} v(xref.xword1.xcell4.db)=0 v(xref.xword1.xcell5.d)=0 v(xref.xword1.xcell5.db)={vdd} v(xref.xword1.xcell6.d)=0 v(xref.xword1.xcell6.db)={vdd} v(xref.xword1.xcell7.d)={vdd} v(xref.xword1.xcell7.db)=0
.ic v(xref.xword1.xcell8.d)={vdd} v(xref.xword1.xcell8.db)=0 v(xref.xword1.xcell9.d)={vdd} v(xref.xword1.xcell9.db)=0 v(xref.xword1.xcell10.d)=0 v(xref.xword1.xcell10.db)={vdd} v(xref.xword1.xcell11.d)=0 v(xref.xword1.xcell11.db)={vdd}
.ic v(xref.xword1.xcell12.d)=0 v(xref.xword1.xcell12.db)={vdd} v(xref.xword1.xcell13.d)={vdd} v(xref.xword1.xcell13.db)=0 v(xref.xword1.xcell14.d)=0 v(xref.xword1.xcell14.db)={vdd} v(xref.xword1.xcell15.d)={vdd} v(xref.xword1.xcell15.db)=0
* word 2: 348C
.ic v(xref.xword2.xcell0.d)=0 v(xref.xword2.xcell0.db)={vdd} v(xref.xword2.xcell1.d)=0 v(xref.xword2.xcell1.db)={vdd} v(xref.xword2.xcell2.d)={vdd} v(xref.xword2.xcell2.db)=0 v(xref.xword2.xcell3.d)={vdd} v(xref.xword2.xcell3.db)=0
.ic v(xref.xword2.xcell4.d)=0 v(xref.xword2.xcell4.db)={vdd} v(xref.xword2.xcell5.d)=0 v(xref.xword2.xcell5.db)={vdd} v(xref.xword2.xcell6.d)=0 v(xref.xword2.xcell6.db)={vdd} v(xref.xword2.xcell7.d)={vdd} v(xref.xword2.xcell7.db)=0
.ic v(xref.xword2.xcell8.d)=0 v(xref.xword2.xcell8.db)={vdd} v(xref.xword2.xcell9.d)=0 v(xref.xword2.xcell9.db)={vdd} v(xref.xword2.xcell10.d)={vdd} v(xref.xword2.xcell10.db)=0 v(xref.xword2.xcell11.d)=0 v(xref.xword2.xcell11.db)={vdd}
.ic v(xref.xword2.xcell12.d)={vdd} v(xref.xword2.xcell12.db)=0 v(xref.xword2.xcell13.d)={vdd} v(xref.xword2.xcell13.db)=0 v(xref.xword2.xcell14.d)=0 v(xref.xword2.xcell14.db)={vdd} v(xref.xword2.xcell15.d)=0 v(xref.xword2.xcell15.db)={vdd}
* word 3: 7252
.ic v(xref.xword3.xcell0.d)=0 v(xref.xword3.xcell0.db)={vdd} v(xref.xword3.xcell1.d)={vdd} v(xref.xword3.xcell1.db)=0 v(xref.xword3.xcell2.d)=0 v(xref.xword3.xcell2.db)={vdd} v(xref.xword3.xcell3.d)=0 v(xref.xword3.xcell3.db)={vdd}
.ic v(xref.xword3.xcell4.d)={vdd} v(xref.xword3.xcell4.db)=0 v(xref.xword3.xcell5.d)=0 v(xref.xword3.xcell5.db)={vdd} v(xref.xword3.xcell6.d)={vdd} v(xref.xword3.xcell6.db)=0 v(xref.xword3.xcell7.d)=0 v(xref.xword3.xcell7.db)={vdd}
.ic v(xref.xword3.xcell8.d)=0 v(xref.xword3.xcell8.db)={vdd} v(xref.xword3.xcell9.d)={vdd} v(xref.xword3.xcell9.db)=0 v(xref.xword3.xcell10.d)=0 v(xref.xword3.xcell10.db)={vdd} v(xref.xword3.xcell11.d)=0 v(xref.xword3.xcell11.db)={vdd}
.ic v(xref.xword3.xcell12.d)={vdd} v(xref.xword3.xcell12.db)=0 v(xref.xword3.xcell13.d)={vdd} v(xref.xword3.xcell13.db)=0 v(xref.xword3.xcell14.d)={vdd} v(xref.xword3.xcell14.db)=0 v(xref.xword3.xcell15.d)=0 v(xref.xword3.xcell15.db)={vdd}
* word 4: D75A
.ic v(xref.xword4.xcell0.d)=0 v(xref.xword4.xcell0.db)={vdd} v(xref.xword4.xcell1.d)={vdd} v(xref.xword4.xcell1.db)=0 v(xref.xword4.xcell2.d)=0 v(xref.xword4.xcell2.db)={vdd} v(xref.xword4.xcell3.d)={vdd} v(xref.xword4.xcell3.db)=0
.ic v(xref.xword4.xcell4.d)={vdd} v(xref.xword4.xcell4.db)=0 v(xref.xword4.xcell5.d)=0 v(xref.xword4.xcell5.db)={vdd} v(xref.xword4.xcell6.d)={vdd} v(xref.xword4.xcell6.db)=0 v(xref.xword4.xcell7.d)=0 v(xref.xword4.xcell7.db)={vdd}
.ic v(xref.xword4.xcell8.d)={vdd} v(xref.xword4.xcell8.db)=0 v(xref.xword4.xcell9.d)={vdd} v(xref.xword4.xcell9.db)=0 v(xref.xword4.xcell10.d)={vdd} v(xref.xword4.xcell10.db)=0 v(xref.xword4.xcell11.d)=0 v(xref.xword4.xcell11.db)={vdd}
.ic v(xref.xword4.xcell12.d)={vdd} v(xref.xword4.xcell12.db)=0 v(xref.xword4.xcell13.d)=0 v(xref.xword4.xcell13.db)={vdd} v(xref.xword4.xcell14.d)={vdd} v(xref.xword4.xcell14.db)=0 v(xref.xword4.xcell15.d)={vdd} v(xref.xword4.xcell15.db)=0
* word 5: FB57
.ic v(xref.xword5.xcell0.d)={vdd} v(xref.xword5.xcell0.db)=0 v(xref.xword5.xcell1.d)={vdd} v(xref.xword5.xcell1.db)=0 v(xref.xword5.xcell2.d)={vdd} v(xref.xword5.xcell2.db)=0 v(xref.xword5.xcell3.d)=0 v(xref.xword5.xcell3.db)={vdd}
.ic v(xref.xword5.xcell4.d)={vdd} v(xref.xword5.xcell4.db)=0 v(xref.xword5.xcell5.d)=0 v(xref.xword5.xcell5.db)={vdd} v(xref.xword5.xcell6.d)={vdd} v(xref.xword5.xcell6.db)=0 v(xref.xword5.xcell7.d)=0 v(xref.xword5.xcell7.db)={vdd}
.ic v(xref.xword5.xcell8.d)={vdd} v(xref.xword5.xcell8.db)=0 v(xref.xword5.xcell9.d)={vdd} v(xref.xword5.xcell9.db)=0 v(xref.xword5.xcell10.d)=0 v(xref.xword5.xcell10.db)={vdd} v(xref.xword5.xcell11.d)={vdd} v(xref.xword5.xcell11.db)=0
.ic v(xref.xword5.xcell12.d)={vdd} v(xref.xword5.xcell12.db)=0 v(xref.xword5.xcell13.d)={vdd} v(xref.xword5.xcell13.db)=0 v(xref.xword5.xcell14.d)={vdd} v(xref.xword5.xcell14.db)=0 v(xref.xword5.xcell15.d)={vdd} v(xref.xword5.xcell15.db)=0
* word 6: E1D7
.ic v(xref.xword6.xcell0.d)={vdd} v(xref.xword6.xcell0.db)=0 v(xref.xword6.xcell1.d)={vdd} v(xref.xword6.xcell1.db)=0 v(xref.xword6.xcell2.d)={vdd} v(xref.xword6.xcell2.db)=0 v(xref.xword6.xcell3.d)=0 v(xref.xword6.xcell3.db)={vdd}
.ic v(xref.xword6.xcell4.d)={vdd} v(xref.xword6.xcell4.db)=0 v(xref.xword6.xcell5.d)=0 v(xref.xword6.xcell5.db)={vdd} v(xref.xword6.xcell6.d)={vdd} v(xref.xword6.xcell6.db)=0 v(xref.xword6.xcell7.d)={vdd} v(xref.xword6.xcell7.db)=0
.ic v(xref.xword6.xcell8.d)={vdd} v(xref.xword6.xcell8.db)=0 v(xref.xword6.xcell9.d)=0 v(xref.xword6.xcell9.db)={vdd} v(xref.xword6.xcell10.d)=0 v(xref.xword6.xcell10.db)={vdd} v(xref.xword6.xcell11.d)=0 v(xref.xword6.xcell11.db)={vdd}
.ic v(xref.xword6.xcell12.d)=0 v(xref.xword6.xcell12.db)={vdd} v(xref.xword6.xcell13.d)={vdd} v(xref.xword6.xcell13.db)=0 v(xref.xword6.xcell14.d)={vdd} v(xref.xword6.xcell14.db)=0 v(xref.xword6.xcell15.d)={vdd} v(xref.xword6.xcell15.db)=0
* word 7: 7AD8
.ic v(xref.xword7.xcell0.d)=0 v(xref.xword7.xcell0.db)={vdd} v(xref.xword7.xcell1.d)=0 v(xref.xword7.xcell1.db)={vdd} v(xref.xword7.xcell2.d)=0 v(xref.xword7.xcell2.db)={vdd} v(xref.xword7.xcell3.d)={vdd} v(xref.xword7.xcell3.db)=0
.ic v(xref.xword7.xcell4.d)={vdd} v(xref.xword7.xcell4.db)=0 v(xref.xword7.xcell5.d)=0 v(xref.xword7.xcell5.db)={vdd} v(xref.xword7.xcell6.d)={vdd} v(xref.xword7.xcell6.db)=0 v(xref.xword7.xcell7.d)={vdd} v(xref.xword7.xcell7.db)=0
.ic v(xref.xword7.xcell8.d)=0 v(xref.xword7.xcell8.db)={vdd} v(xref.xword7.xcell9.d)={vdd} v(xref.xword7.xcell9.db)=0 v(xref.xword7.xcell10.d)=0 v(xref.xword7.xcell10.db)={vdd} v(xref.xword7.xcell11.d)={vdd} v(xref.xword7.xcell11.db)=0
.ic v(xref.xword7.xcell12.d)={vdd} v(xref.xword7.xcell12.db)=0 v(xref.xword7.xcell13.d)={vdd} v(xref.xword7.xcell13.db)=0 v(xref.xword7.xcell14.d)={vdd} v(xref.xword7.xcell14.db)=0 v(xref.xword7.xcell15.d)=0 v(xref.xword7.xcell15.db)={vdd}
* word 8: 014C
.ic v(xref.xword8.xcell0.d)=0 v(xref.xword8.xcell0.db)={vdd} v(xref.xword8.xcell1.d)=0 v(xref.xword8.xcell1.db)={vdd} v(xref.xword8.xcell2.d)={vdd} v(xref.xword8.xcell2.db)=0 v(xref.xword8.xcell3.d)={vdd} v(xref.xword8.xcell3.db)=0
.ic v(xref.xword8.xcell4.d)=0 v(xref.xword8.xcell4.db)={vdd} v(xref.xword8.xcell5.d)=0 v(xref.xword8.xcell5.db)={vdd} v(xref.xword8.xcell6.d)={vdd} v(xref.xword8.xcell6.db)=0 v(xref.xword8.xcell7.d)=0 v(xref.xword8.xcell7.db)={vdd}
.ic v(xref.xword8.xcell8.d)={vdd} v(xref.xword8.xcell8.db)=0 v(xref.xword8.xcell9.d)=0 v(xref.xword8.xcell9.db)={vdd} v(xref.xword8.xcell10.d)=0 v(xref.xword8.xcell10.db)={vdd} v(xref.xword8.xcell11.d)=0 v(xref.xword8.xcell11.db)={vdd}
.ic v(xref.xword8.xcell12.d)=0 v(xref.xword8.xcell12.db)={vdd} v(xref.xword8.xcell13.d)=0 v(xref.xword8.xcell13.db)={vdd} v(xref.xword8.xcell14.d)=0 v(xref.xword8.xcell14.db)={vdd} v(xref.xword8.xcell15.d)=0 v(xref.xword8.xcell15.db)={vdd}
* word 9: 2954
.ic v(xref.xword9.xcell0.d)=0 v(xref.xword9.xcell0.db)={vdd} v(xref.xword9.xcell1.d)=0 v(xref.xword9.xcell1.db)={vdd} v(xref.xword9.xcell2.d)={vdd} v(xref.xword9.xcell2.db)=0 v(xref.xword9.xcell3.d)=0 v(xref.xword9.xcell3.db)={vdd}
.ic v(xref.xword9.xcell4.d)={vdd} v(xref.xword9.xcell4.db)=0 v(xref.xword9.xcell5.d)=0 v(xref.xword9.xcell5.db)={vdd} v(xref.xword9.xcell6.d)={vdd} v(xref.xword9.xcell6.db)=0 v(xref.xword9.xcell7.d)=0 v(xref.xword9.xcell7.db)={vdd}
.ic v(xref.xword9.xcell8.d)={vdd} v(xref.xword9.xcell8.db)=0 v(xref.xword9.xcell9.d)=0 v(xref.xword9.xcell9.db)={vdd} v(xref.xword9.xcell10.d)=0 v(xref.xword9.xcell10.db)={vdd} v(xref.xword9.xcell11.d)={vdd} v(xref.xword9.xcell11.db)=0
.ic v(xref.xword9.xcell12.d)=0 v(xref.xword9.xcell12.db)={vdd} v(xref.xword9.xcell13.d)={vdd} v(xref.xword9.xcell13.db)=0 v(xref.xword9.xcell14.d)=0 v(xref.xword9.xcell14.db)={vdd} v(xref.xword9.xcell15.d)=0 v(xref.xword9.xcell15.db)={vdd}
* word 10: 38B2
.ic v(xref.xword10.xcell0.d)=0 v(xref.xword10.xcell0.db)={vdd} v(xref.xword10.xcell1.d)={vdd} v(xref.xword10.xcell1.db)=0 v(xref.xword10.xcell2.d)=0 v(xref.xword10.xcell2.db)={vdd} v(xref.xword10.xcell3.d)=0 v(xref.xword10.xcell3.db)={vdd}
.ic v(xref.xword10.xcell4.d)={vdd} v(xref.xword10.xcell4.db)=0 v(xref.xword10.xcell5.d)={vdd} v(xref.xword10.xcell5.db)=0 v(xref.xword10.xcell6.d)=0 v(xref.xword10.xcell6.db)={vdd} v(xref.xword10.xcell7.d)={vdd} v(xref.xword10.xcell7.db)=0
.ic v(xref.xword10.xcell8.d)=0 v(xref.xword10.xcell8.db)={vdd} v(xref.xword10.xcell9.d)=0 v(xref.xword10.xcell9.db)={vdd} v(xref.xword10.xcell10.d)=0 v(xref.xword10.xcell10.db)={vdd} v(xref.xword10.xcell11.d)={vdd} v(xref.xword10.xcell11.db)=0
.ic v(xref.xword10.xcell12.d)={vdd} v(xref.xword10.xcell12.db)=0 v(xref.xword10.xcell13.d)={vdd} v(xref.xword10.xcell13.db)=0 v(xref.xword10.xcell14.d)=0 v(xref.xword10.xcell14.db)={vdd} v(xref.xword10.xcell15.d)=0 v(xref.xword10.xcell15.db)={vdd}
* word 11: 9311
.ic v(xref.xword11.xcell0.d)={vdd} v(xref.xword11.xcell0.db)=0 v(xref.xword11.xcell1.d)=0 v(xref.xword11.xcell1.db)={vdd} v(xref.xword11.xcell2.d)=0 v(xref.xword11.xcell2.db)={vdd} v(xref.xword11.xcell3.d)=0 v(xref.xword11.xcell3.db)={vdd}
.ic v(xref.xword11.xcell4.d)={vdd} v(xref.xword11.xcell4.db)=0 v(xref.xword11.xcell5.d)=0 v(xref.xword11.xcell5.db)={vdd} v(xref.xword11.xcell6.d)=0 v(xref.xword11.xcell6.db)={vdd} v(xref.xword11.xcell7.d)=0 v(xref.xword11.xcell7.db)={vdd}
.ic v(xref.xword11.xcell8.d)={vdd} v(xref.xword11.xcell8.db)=0 v(xref.xword11.xcell9.d)={vdd} v(xref.xword11.xcell9.db)=0 v(xref.xword11.xcell10.d)=0 v(xref.xword11.xcell10.db)={vdd} v(xref.xword11.xcell11.d)=0 v(xref.xword11.xcell11.db)={vdd}
.ic v(xref.xword11.xcell12.d)={vdd} v(xref.xword11.xcell12.db)=0 v(xref.xword11.xcell13.d)=0 v(xref.xword11.xcell13.db)={vdd} v(xref.xword11.xcell14.d)=0 v(xref.xword11.xcell14.db)={vdd} v(xref.xword11.xcell15.d)={vdd} v(xref.xword11.xcell15.db)=0
* word 12: 3233
.ic v(xref.xword12.xcell0.d)={vdd} v(xref.xword12.xcell0.db)=0 v(xref.xword12.xcell1.d)={vdd} v(xref.xword12.xcell1.db)=0 v(xref.xword12.xcell2.d)=0 v(xref.xword12.xcell2.db)={vdd} v(xref.xword12.xcell3.d)=0 v(xref.xword12.xcell3.db)={vdd}
.ic v(xref.xword12.xcell4.d)={vdd} v(xref.xword12.xcell4.db)=0 v(xref.xword12.xcell5.d)={vdd} v(xref.xword12.xcell5.db)=0 v(xref.xword12.xcell6.d)=0 v(xref.xword12.xcell6.db)={vdd} v(xref.xword12.xcell7.d)=0 v(xref.xword12.xcell7.db)={vdd}
.ic v(xref.xword12.xcell8.d)=0 v(xref.xword12.xcell8.db)={vdd} v(xref.xword12.xcell9.d)={vdd} v(xref.xword12.xcell9.db)=0 v(xref.xword12.xcell10.d)=0 v(xref.xword12.xcell10.db)={vdd} v(xref.xword12.xcell11.d)=0 v(xref.xword12.xcell11.db)={vdd}
.ic v(xref.xword12.xcell12.d)={vdd} v(xref.xword12.xcell12.db)=0 v(xref.xword12.xcell13.d)={vdd} v(xref.xword12.xcell13.db)=0 v(xref.xword12.xcell14.d)=0 v(xref.xword12.xcell14.db)={vdd} v(xref.xword12.xcell15.d)=0 v(xref.xword12.xcell15.db)={vdd}
* word 13: E639
.ic v(xref.xword13.xcell0.d)={vdd} v(xref.xword13.xcell0.db)=0 v(xref.xword13.xcell1.d)=0 v(xref.xword13.xcell1.db)={vdd} v(xref.xword13.xcell2.d)=0 v(xref.xword13.xcell2.db)={vdd} v(xref.xword13.xcell3.d)={vdd} v(xref.xword13.xcell3.db)=0
.ic v(xref.xword13.xcell4.d)={vdd} v(xref.xword13.xcell4.db)=0 v(xref.xword13.xcell5.d)={vdd} v(xref.xword13.xcell5.db)=0 v(xref.xword13.xcell6.d)=0 v(xref.xword13.xcell6.db)={vdd} v(xref.xword13.xcell7.d)=0 v(xref.xword13.xcell7.db)={vdd}
.ic v(xref.xword13.xcell8.d)=0 v(xref.xword13.xcell8.db)={vdd} v(xref.xword13.xcell9.d)={vdd} v(xref.xword13.xcell9.db)=0 v(xref.xword13.xcell10.d)={vdd} v(xref.xword13.xcell10.db)=0 v(xref.xword13.xcell11.d)=0 v(xref.xword13.xcell11.db)={vdd}
.ic v(xref.xword13.xcell12.d)=0 v(xref.xword13.xcell12.db)={vdd} v(xref.xword13.xcell13.d)={vdd} v(xref.xword13.xcell13.db)=0 v(xref.xword13.xcell14.d)={vdd} v(xref.xword13.xcell14.db)=0 v(xref.xword13.xcell15.d)={vdd} v(xref.xword13.xcell15.db)=0
* word 14: 05E1
.ic v(xref.xword14.xcell0.d)={vdd} v(xref.xword14.xcell0.db)=0 v(xref.xword14.xcell1.d)=0 v(xref.xword14.xcell1.db)={vdd} v(xref.xword14.xcell2.d)=0 v(xref.xword14.xcell2.db)={vdd} v(xref.xword14.xcell3.d)=0 v(xref.xword14.xcell3.db)={vdd}
.ic v(xref.xword14.xcell4.d)=0 v(xref.xword14.xcell4.db)={vdd} v(xref.xword14.xcell5.d)={vdd} v(xref.xword14.xcell5.db)=0 v(xref.xword14.xcell6.d)={vdd} v(xref.xword14.xcell6.db)=0 v(xref.xword14.xcell7.d)={vdd} v(xref.xword14.xcell7.db)=0
.ic v(xref.xword14.xcell8.d)={vdd} v(xref.xword14.xcell8.db)=0 v(xref.xword14.xcell9.d)=0 v(xref.xword14.xcell9.db)={vdd} v(xref.xword14.xcell10.d)={vdd} v(xref.xword14.xcell10.db)=0 v(xref.xword14.xcell11.d)=0 v(xref.xword14.xcell11.db)={vdd}
.ic v(xref.xword14.xcell12.d)=0 v(xref.xword14.xcell12.db)={vdd} v(xref.xword14.xcell13.d)=0 v(xref.xword14.xcell13.db)={vdd} v(xref.xword14.xcell14.d)=0 v(xref.xword14.xcell14.db)={vdd} v(xref.xword14.xcell15.d)=0 v(xref.xword14.xcell15.db)={vdd}
* word 15: FB06
.ic v(xref.xword15.xcell0.d)=0 v(xref.xword15.xcell0.db)={vdd} v(xref.xword15.xcell1.d)={vdd} v(xref.xword15.xcell1.db)=0 v(xref.xword15.xcell2.d)={vdd} v(xref.xword15.xcell2.db)=0 v(xref.xword15.xcell3.d)=0 v(xref.xword15.xcell3.db)={vdd}
.ic v(xref.xword15.xcell4.d)=0 v(xref.xword15.xcell4.db)={vdd} v(xref.xword15.xcell5.d)=0 v(xref.xword15.xcell5.db)={vdd} v(xref.xword15.xcell6.d)=0 v(xref.xword15.xcell6.db)={vdd} v(xref.xword15.xcell7.d)=0 v(xref.xword15.xcell7.db)={vdd}
.ic v(xref.xword15.xcell8.d)={vdd} v(xref.xword15.xcell8.db)=0 v(xref.xword15.xcell9.d)={vdd} v(xref.xword15.xcell9.db)=0 v(xref.xword15.xcell10.d)=0 v(xref.xword15.xcell10.db)={vdd} v(xref.xword15.xcell11.d)={vdd} v(xref.xword15.xcell11.db)=0
.ic v(xref.xword15.xcell12.d)={vdd} v(xref.xword15.xcell12.db)=0 v(xref.xword15.xcell13.d)={vdd} v(xref.xword15.xcell13.db)=0 v(xref.xword15.xcell14.d)={vdd} v(xref.xword15.xcell14.db)=0 v(xref.xword15.xcell15.d)={vdd} v(xref.xword15.xcell15.db)=0
.ic v(lines_off)={vdd} v(precharge_n)={vdd} v(xref.precharge_line)={vdd}

.tran 20p 127n 0 50p uic
* Integrate each supply over the ten searches from 25 ns, each from its search lines' fall
* to the end of its evaluation
.meas tran search_lines_charge integ i(vlines) from=25n to=125n
.meas tran search_lines_pj param='-search_lines_charge*vdd/10*1e12'
.meas tran precharge_charge integ i(vprecharge) from=25n to=125n
.meas tran precharge_pj param='-precharge_charge*vdd/10*1e12'
.meas tran matchlines_charge integ i(varray) from=25n to=125n
.meas tran matchlines_pj param='-matchlines_charge*vdd/10*1e12'
.meas tran sense_charge integ i(vsense) from=25n to=125n
.meas tran sense_pj param='-sense_charge*vdd/10*1e12'
.meas tran energy_pj param='search_lines_pj + precharge_pj + matchlines_pj + sense_pj'
.meas tran hold2 min v(xref.ml4) from=29.5n to=35n
.meas tran hold3 min v(xref.ml2) from=39.5n to=45n
.meas tran hold4 min v(xref.ml3) from=49.5n to=55n
.meas tran hold5 min v(xref.ml5) from=59.5n to=65n
.meas tran hold6 min v(xref.ml2) from=69.5n to=75n
.meas tran hold7 min v(xref.ml14) from=79.5n to=85n
.meas tran hold8 min v(xref.ml1) from=89.5n to=95n
.meas tran hold9 min v(xref.ml1) from=99.5n to=105n
.meas tran hold10 min v(xref.ml13) from=109.5n to=115n
.meas tran hold11 min v(xref.ml3) from=119.5n to=125n
.meas tran match_line_min_v param='min(min(min(min(min(min(min(min(min(hold2, hold3), hold4), hold5), hold6), hold7), hold8), hold9), hold10), hold11)'
* Read every flag before the next cycle lowers the search lines
.meas tran flag0_0 find v(match_n0) at=14.8n
.meas tran flag0_1 find v(match_n1) at=14.8n
.meas tran flag0_2 find v(match_n2) at=14.8n
.meas tran flag0_3 find v(match_n3) at=14.8n
.meas tran flag0_4 find v(match_n4) at=14.8n
.meas tran flag0_5 find v(match_n5) at=14.8n
.meas tran flag0_6 find v(match_n6) at=14.8n
.meas tran flag0_7 find v(match_n7) at=14.8n
.meas tran flag0_8 find v(match_n8) at=14.8n
.meas tran flag0_9 find v(match_n9) at=14.8n
.meas tran flag0_10 find v(match_n10) at=14.8n
.meas tran flag0_11 find v(match_n11) at=14.8n
.meas tran flag0_12 find v(match_n12) at=14.8n
.meas tran flag0_13 find v(match_n13) at=14.8n
.meas tran flag0_14 find v(match_n14) at=14.8n
.meas tran flag0_15 find v(match_n15) at=14.8n
.meas tran flag1_0 find v(match_n0) at=24.8n
.meas tran flag1_1 find v(match_n1) at=24.8n
.meas tran flag1_2 find v(match_n2) at=24.8n
.meas tran flag1_3 find v(match_n3) at=24.8n
.meas tran flag1_4 find v(match_n4) at=24.8n
.meas tran flag1_5 find v(match_n5) at=24.8n
.meas tran flag1_6 find v(match_n6) at=24.8n
.meas tran flag1_7 find v(match_n7) at=24.8n
.meas tran flag1_8 find v(match_n8) at=24.8n
.meas tran flag1_9 find v(match_n9) at=24.8n
.meas tran flag1_10 find v(match_n10) at=24.8n
.meas tran flag1_11 find v(match_n11) at=24.8n
.meas tran flag1_12 find v(match_n12) at=24.8n
.meas tran flag1_13 find v(match_n13) at=24.8n
.meas tran flag1_14 find v(match_n14) at=24.8n
.meas tran flag1_15 find v(match_n15) at=24.8n
.meas tran flag2_0 find v(match_n0) at=34.8n
.meas tran flag2_1 find v(match_n1) at=34.8n
.meas tran flag2_2 find v(match_n2) at=34.8n
.meas tran flag2_3 find v(match_n3) at=34.8n
.meas tran flag2_4 find v(match_n4) at=34.8n
.meas tran flag2_5 find v(match_n5) at=34.8n
.meas tran flag2_6 find v(match_n6) at=34.8n
.meas tran flag2_7 find v(match_n7) at=34.8n
.meas tran flag2_8 find v(match_n8) at=34.8n
.meas tran flag2_9 find v(match_n9) at=34.8n
.meas tran flag2_10 find v(match_n10) at=34.8n
.meas tran flag2_11 find v(match_n11) at=34.8n
.meas tran flag2_12 find v(match_n12) at=34.8n
.meas tran flag2_13 find v(match_n13) at=34.8n
.meas tran flag2_14 find v(match_n14) at=34.8n
.meas tran flag2_15 find v(match_n15) at=34.8n
.meas tran flag3_0 find v(match_n0) at=44.8n
.meas tran flag3_1 find v(match_n1) at=44.8n
.meas tran flag3_2 find v(match_n2) at=44.8n
.meas tran flag3_3 find v(match_n3) at=44.8n
.meas tran flag3_4 find v(match_n4) at=44.8n
.meas tran flag3_5 find v(match_n5) at=44.8n
.meas tran flag3_6 find v(match_n6) at=44.8n
.meas tran flag3_7 find v(match_n7) at=44.8n
.meas tran flag3_8 find v(match_n8) at=44.8n
.meas tran flag3_9 find v(match_n9) at=44.8n
.meas tran flag3_10 find v(match_n10) at=44.8n
.meas tran flag3_11 find v(match_n11) at=44.8n
.meas tran flag3_12 find v(match_n12) at=44.8n
.meas tran flag3_13 find v(match_n13) at=44.8n
.meas tran flag3_14 find v(match_n14) at=44.8n
.meas tran flag3_15 find v(match_n15) at=44.8n
.meas tran flag4_0 find v(match_n0) at=54.8n
.meas tran flag4_1 find v(match_n1) at=54.8n
.meas tran flag4_2 find v(match_n2) at=54.8n
.meas tran flag4_3 find v(match_n3) at=54.8n
.meas tran flag4_4 find v(match_n4) at=54.8n
.meas tran flag4_5 find v(match_n5) at=54.8n
.meas tran flag4_6 find v(match_n6) at=54.8n
.meas tran flag4_7 find v(match_n7) at=54.8n
.meas tran flag4_8 find v(match_n8) at=54.8n
.meas tran flag4_9 find v(match_n9) at=54.8n
.meas tran flag4_10 find v(match_n10) at=54.8n
.meas tran flag4_11 find v(match_n11) at=54.8n
.meas tran flag4_12 find v(match_n12) at=54.8n
.meas tran flag4_13 find v(match_n13) at=54.8n
.meas tran flag4_14 find v(match_n14) at=54.8n
.meas tran flag4_15 find v(match_n15) at=54.8n
.meas tran flag5_0 find v(match_n0) at=64.8n
.meas tran flag5_1 find v(match_n1) at=64.8n
.meas tran flag5_2 find v(match_n2) at=64.8n
.meas tran flag5_3 find v(match_n3) at=64.8n
.meas tran flag5_4 find v(match_n4) at=64.8n
.meas tran flag5_5 find v(match_n5) at=64.8n
.meas tran flag5_6 find v(match_n6) at=64.8n
.meas tran flag5_7 find v(match_n7) at=64.8n
.meas tran flag5_8 find v(match_n8) at=64.8n
.meas tran flag5_9 find v(match_n9) at=64.8n
.meas tran flag5_10 find v(match_n10) at=64.8n
.meas tran flag5_11 find v(match_n11) at=64.8n
.meas tran flag5_12 find v(match_n12) at=64.8n
.meas tran flag5_13 find v(match_n13) at=64.8n
.meas tran flag5_14 find v(match_n14) at=64.8n
.meas tran flag5_15 find v(match_n15) at=64.8n
.meas tran flag6_0 find v(match_n0) at=74.8n
.meas tran flag6_1 find v(match_n1) at=74.8n
.meas tran flag6_2 find v(match_n2) at=74.8n
.meas tran flag6_3 find v(match_n3) at=74.8n
.meas tran flag6_4 find v(match_n4) at=74.8n
.meas tran flag6_5 find v(match_n5) at=74.8n
.meas tran flag6_6 find v(match_n6) at=74.8n
.meas tran flag6_7 find v(match_n7) at=74.8n
.meas tran flag6_8 find v(match_n8) at=74.8n
.meas tran flag6_9 find v(match_n9) at=74.8n
.meas tran flag6_10 find v(match_n10) at=74.8n
.meas tran flag6_11 find v(match_n11) at=74.8n
.meas tran flag6_12 find v(match_n12) at=74.8n
.meas tran flag6_13 find v(match_n13) at=74.8n
.meas tran flag6_14 find v(match_n14) at=74.8n
.meas tran flag6_15 find v(match_n15) at=74.8n
.meas tran flag7_0 find v(match_n0) at=84.8n
.meas tran flag7_1 find v(match_n1) at=84.8n
.meas tran flag7_2 find v(match_n2) at=84.8n
.meas tran flag7_3 find v(match_n3) at=84.8n
.meas tran flag7_4 find v(match_n4) at=84.8n
.meas tran flag7_5 find v(match_n5) at=84.8n
.meas tran flag7_6 find v(match_n6) at=84.8n
.meas tran flag7_7 find v(match_n7) at=84.8n
.meas tran flag7_8 find v(match_n8) at=84.8n
.meas tran flag7_9 find v(match_n9) at=84.8n
.meas tran flag7_10 find v(match_n10) at=84.8n
.meas tran flag7_11 find v(match_n11) at=84.8n
.meas tran flag7_12 find v(match_n12) at=84.8n
.meas tran flag7_13 find v(match_n13) at=84.8n
.meas tran flag7_14 find v(match_n14) at=84.8n
.meas tran flag7_15 find v(match_n15) at=84.8n
.meas tran flag8_0 find v(match_n0) at=94.8n
.meas tran flag8_1 find v(match_n1) at=94.8n
.meas tran flag8_2 find v(match_n2) at=94.8n
.meas tran flag8_3 find v(match_n3) at=94.8n
.meas tran flag8_4 find v(match_n4) at=94.8n
.meas tran flag8_5 find v(match_n5) at=94.8n
.meas tran flag8_6 find v(match_n6) at=94.8n
.meas tran flag8_7 find v(match_n7) at=94.8n
.meas tran flag8_8 find v(match_n8) at=94.8n
.meas tran flag8_9 find v(match_n9) at=94.8n
.meas tran flag8_10 find v(match_n10) at=94.8n
.meas tran flag8_11 find v(match_n11) at=94.8n
.meas tran flag8_12 find v(match_n12) at=94.8n
.meas tran flag8_13 find v(match_n13) at=94.8n
.meas tran flag8_14 find v(match_n14) at=94.8n
.meas tran flag8_15 find v(match_n15) at=94.8n
.meas tran flag9_0 find v(match_n0) at=104.8n
.meas tran flag9_1 find v(match_n1) at=104.8n
.meas tran flag9_2 find v(match_n2) at=104.8n
.meas tran flag9_3 find v(match_n3) at=104.8n
.meas tran flag9_4 find v(match_n4) at=104.8n
.meas tran flag9_5 find v(match_n5) at=104.8n
.meas tran flag9_6 find v(match_n6) at=104.8n
.meas tran flag9_7 find v(match_n7) at=104.8n
.meas tran flag9_8 find v(match_n8) at=104.8n
.meas tran flag9_9 find v(match_n9) at=104.8n
.meas tran flag9_10 find v(match_n10) at=104.8n
.meas tran flag9_11 find v(match_n11) at=104.8n
.meas tran flag9_12 find v(match_n12) at=104.8n
.meas tran flag9_13 find v(match_n13) at=104.8n
.meas tran flag9_14 find v(match_n14) at=104.8n
.meas tran flag9_15 find v(match_n15) at=104.8n
.meas tran flag10_0 find v(match_n0) at=114.8n
.meas tran flag10_1 find v(match_n1) at=114.8n
.meas tran flag10_2 find v(match_n2) at=114.8n
.meas tran flag10_3 find v(match_n3) at=114.8n
.meas tran flag10_4 find v(match_n4) at=114.8n
.meas tran flag10_5 find v(match_n5) at=114.8n
.meas tran flag10_6 find v(match_n6) at=114.8n
.meas tran flag10_7 find v(match_n7) at=114.8n
.meas tran flag10_8 find v(match_n8) at=114.8n
.meas tran flag10_9 find v(match_n9) at=114.8n
.meas tran flag10_10 find v(match_n10) at=114.8n
.meas tran flag10_11 find v(match_n11) at=114.8n
.meas tran flag10_12 find v(match_n12) at=114.8n
.meas tran flag10_13 find v(match_n13) at=114.8n
.meas tran flag10_14 find v(match_n14) at=114.8n
.meas tran flag10_15 find v(match_n15) at=114.8n
.meas tran flag11_0 find v(match_n0) at=124.8n
.meas tran flag11_1 find v(match_n1) at=124.8n
.meas tran flag11_2 find v(match_n2) at=124.8n
.meas tran flag11_3 find v(match_n3) at=124.8n
.meas tran flag11_4 find v(match_n4) at=124.8n
.meas tran flag11_5 find v(match_n5) at=124.8n
.meas tran flag11_6 find v(match_n6) at=124.8n
.meas tran flag11_7 find v(match_n7) at=124.8n
.meas tran flag11_8 find v(match_n8) at=124.8n
.meas tran flag11_9 find v(match_n9) at=124.8n
.meas tran flag11_10 find v(match_n10) at=124.8n
.meas tran flag11_11 find v(match_n11) at=124.8n
.meas tran flag11_12 find v(match_n12) at=124.8n
.meas tran flag11_13 find v(match_n13) at=124.8n
.meas tran flag11_14 find v(match_n14) at=124.8n
.meas tran flag11_15 find v(match_n15) at=124.8n
.meas tran wrong0 param='(flag0_0 < vdd/2 ? 1 : 0) + (flag0_1 < vdd/2 ? 1 : 0) + (flag0_2 < vdd/2 ? 1 : 0) + (flag0_3 < vdd/2 ? 1 : 0) + (flag0_4 < vdd/2 ? 1 : 0) + (flag0_5 < vdd/2 ? 1 : 0) + (flag0_6 < vdd/2 ? 1 : 0) + (flag0_7 < vdd/2 ? 1 : 0) + (flag0_8 < vdd/2 ? 1 : 0) + (flag0_9 < vdd/2 ? 1 : 0) + (flag0_10 < vdd/2 ? 1 : 0) + (flag0_11 < vdd/2 ? 1 : 0) + (flag0_12 > vdd/2 ? 1 : 0) + (flag0_13 < vdd/2 ? 1 : 0) + (flag0_14 < vdd/2 ? 1 : 0) + (flag0_15 < vdd/2 ? 1 : 0)'
.meas tran wrong1 param='(flag1_0 < vdd/2 ? 1 : 0) + (flag1_1 < vdd/2 ? 1 : 0) + (flag1_2 < vdd/2 ? 1 : 0) + (flag1_3 < vdd/2 ? 1 : 0) + (flag1_4 < vdd/2 ? 1 : 0) + (flag1_5 < vdd/2 ? 1 : 0) + (flag1_6 < vdd/2 ? 1 : 0) + (flag1_7 < vdd/2 ? 1 : 0) + (flag1_8 < vdd/2 ? 1 : 0) + (flag1_9 < vdd/2 ? 1 : 0) + (flag1_10 < vdd/2 ? 1 : 0) + (flag1_11 < vdd/2 ? 1 : 0) + (flag1_12 < vdd/2 ? 1 : 0) + (flag1_13 < vdd/2 ? 1 : 0) + (flag1_14 > vdd/2 ? 1 : 0) + (flag1_15 < vdd/2 ? 1 : 0)'
.meas tran wrong2 param='(flag2_0 < vdd/2 ? 1 : 0) + (flag2_1 < vdd/2 ? 1 : 0) + (flag2_2 < vdd/2 ? 1 : 0) + (flag2_3 < vdd/2 ? 1 : 0) + (flag2_4 > vdd/2 ? 1 : 0) + (flag2_5 < vdd/2 ? 1 : 0) + (flag2_6 < vdd/2 ? 1 : 0) + (flag2_7 < vdd/2 ? 1 : 0) + (flag2_8 < vdd/2 ? 1 : 0) + (flag2_9 < vdd/2 ? 1 : 0) + (flag2_10 < vdd/2 ? 1 : 0) + (flag2_11 < vdd/2 ? 1 : 0) + (flag2_12 < vdd/2 ? 1 : 0) + (flag2_13 < vdd/2 ? 1 : 0) + (flag2_14 < vdd/2 ? 1 : 0) + (flag2_15 < vdd/2 ? 1 : 0)'
.meas tran wrong3 param='(flag3_0 < vdd/2 ? 1 : 0) + (flag3_1 < vdd/2 ? 1 : 0) + (flag3_2 > vdd/2 ? 1 : 0) + (flag3_3 < vdd/2 ? 1 : 0) + (flag3_4 < vdd/2 ? 1 : 0) + (flag3_5 < vdd/2 ? 1 : 0) + (flag3_6 < vdd/2 ? 1 : 0) + (flag3_7 < vdd/2 ? 1 : 0) + (flag3_8 < vdd/2 ? 1 : 0) + (flag3_9 < vdd/2 ? 1 : 0) + (flag3_10 < vdd/2 ? 1 : 0) + (flag3_11 < vdd/2 ? 1 : 0) + (flag3_12 < vdd/2 ? 1 : 0) + (flag3_13 < vdd/2 ? 1 : 0) + (flag3_14 < vdd/2 ? 1 : 0) + (flag3_15 < vdd/2 ? 1 : 0)'
.meas tran wrong4 param='(flag4_0 < vdd/2 ? 1 : 0) + (flag4_1 < vdd/2 ? 1 : 0) + (flag4_2 < vdd/2 ? 1 : 0) + (flag4_3 > vdd/2 ? 1 : 0) + (flag4_4 < vdd/2 ? 1 : 0) + (flag4_5 < vdd/2 ? 1 : 0) + (flag4_6 < vdd/2 ? 1 : 0) + (flag4_7 < vdd/2 ? 1 : 0) + (flag4_8 < vdd/2 ? 1 : 0) + (flag4_9 < vdd/2 ? 1 : 0) + (flag4_10 < vdd/2 ? 1 : 0) + (flag4_11 < vdd/2 ? 1 : 0) + (flag4_12 < vdd/2 ? 1 : 0) + (flag4_13 < vdd/2 ? 1 : 0) + (flag4_14 < vdd/2 ? 1 : 0) + (flag4_15 < vdd/2 ? 1 : 0)'
.meas tran wrong5 param='(flag5_0 < vdd/2 ? 1 : 0) + (flag5_1 < vdd/2 ? 1 : 0) + (flag5_2 < vdd/2 ? 1 : 0) + (flag5_3 < vdd/2 ? 1 : 0) + (flag5_4 < vdd/2 ? 1 : 0) + (flag5_5 > vdd/2 ? 1 : 0) + (flag5_6 < vdd/2 ? 1 : 0) + (flag5_7 < vdd/2 ? 1 : 0) + (flag5_8 < vdd/2 ? 1 : 0) + (flag5_9 < vdd/2 ? 1 : 0) + (flag5_10 < vdd/2 ? 1 : 0) + (flag5_11 < vdd/2 ? 1 : 0) + (flag5_12 < vdd/2 ? 1 : 0) + (flag5_13 < vdd/2 ? 1 : 0) + (flag5_14 < vdd/2 ? 1 : 0) + (flag5_15 < vdd/2 ? 1 : 0)'
.meas tran wrong6 param='(flag6_0 < vdd/2 ? 1 : 0) + (flag6_1 < vdd/2 ? 1 : 0) + (flag6_2 > vdd/2 ? 1 : 0) + (flag6_3 < vdd/2 ? 1 : 0) + (flag6_4 < vdd/2 ? 1 : 0) + (flag6_5 < vdd/2 ? 1 : 0) + (flag6_6 < vdd/2 ? 1 : 0) + (flag6_7 < vdd/2 ? 1 : 0) + (flag6_8 < vdd/2 ? 1 : 0) + (flag6_9 < vdd/2 ? 1 : 0) + (flag6_10 < vdd/2 ? 1 : 0) + (flag6_11 < vdd/2 ? 1 : 0) + (flag6_12 < vdd/2 ? 1 : 0) + (flag6_13 < vdd/2 ? 1 : 0) + (flag6_14 < vdd/2 ? 1 : 0) + (flag6_15 < vdd/2 ? 1 : 0)'
.meas tran wrong7 param='(flag7_0 < vdd/2 ? 1 : 0) + (flag7_1 < vdd/2 ? 1 : 0) + (flag7_2 < vdd/2 ? 1 : 0) + (flag7_3 < vdd/2 ? 1 : 0) + (flag7_4 < vdd/2 ? 1 : 0) + (flag7_5 < vdd/2 ? 1 : 0) + (flag7_6 < vdd/2 ? 1 : 0) + (flag7_7 < vdd/2 ? 1 : 0) + (flag7_8 < vdd/2 ? 1 : 0) + (flag7_9 < vdd/2 ? 1 : 0) + (flag7_10 < vdd/2 ? 1 : 0) + (flag7_11 < vdd/2 ? 1 : 0) + (flag7_12 < vdd/2 ? 1 : 0) + (flag7_13 < vdd/2 ? 1 : 0) + (flag7_14 > vdd/2 ? 1 : 0) + (flag7_15 < vdd/2 ? 1 : 0)'
.meas tran wrong8 param='(flag8_0 < vdd/2 ? 1 : 0) + (flag8_1 > vdd/2 ? 1 : 0) + (flag8_2 < vdd/2 ? 1 : 0) + (flag8_3 < vdd/2 ? 1 : 0) + (flag8_4 < vdd/2 ? 1 : 0) + (flag8_5 < vdd/2 ? 1 : 0) + (flag8_6 < vdd/2 ? 1 : 0) + (flag8_7 < vdd/2 ? 1 : 0) + (flag8_8 < vdd/2 ? 1 : 0) + (flag8_9 < vdd/2 ? 1 : 0) + (flag8_10 < vdd/2 ? 1 : 0) + (flag8_11 < vdd/2 ? 1 : 0) + (flag8_12 < vdd/2 ? 1 : 0) + (flag8_13 < vdd/2 ? 1 : 0) + (flag8_14 < vdd/2 ? 1 : 0) + (flag8_15 < vdd/2 ? 1 : 0)'
.meas tran wrong9 param='(flag9_0 < vdd/2 ? 1 : 0) + (flag9_1 > vdd/2 ? 1 : 0) + (flag9_2 < vdd/2 ? 1 : 0) + (flag9_3 < vdd/2 ? 1 : 0) + (flag9_4 < vdd/2 ? 1 : 0) + (flag9_5 < vdd/2 ? 1 : 0) + (flag9_6 < vdd/2 ? 1 : 0) + (flag9_7 < vdd/2 ? 1 : 0) + (flag9_8 < vdd/2 ? 1 : 0) + (flag9_9 < vdd/2 ? 1 : 0) + (flag9_10 < vdd/2 ? 1 : 0) + (flag9_11 < vdd/2 ? 1 : 0) + (flag9_12 < vdd/2 ? 1 : 0) + (flag9_13 < vdd/2 ? 1 : 0) + (flag9_14 < vdd/2 ? 1 : 0) + (flag9_15 < vdd/2 ? 1 : 0)'
.meas tran wrong10 param='(flag10_0 < vdd/2 ? 1 : 0) + (flag10_1 < vdd/2 ? 1 : 0) + (flag10_2 < vdd/2 ? 1 : 0) + (flag10_3 < vdd/2 ? 1 : 0) + (flag10_4 < vdd/2 ? 1 : 0) + (flag10_5 < vdd/2 ? 1 : 0) + (flag10_6 < vdd/2 ? 1 : 0) + (flag10_7 < vdd/2 ? 1 : 0) + (flag10_8 < vdd/2 ? 1 : 0) + (flag10_9 < vdd/2 ? 1 : 0) + (flag10_10 < vdd/2 ? 1 : 0) + (flag10_11 < vdd/2 ? 1 : 0) + (flag10_12 < vdd/2 ? 1 : 0) + (flag10_13 > vdd/2 ? 1 : 0) + (flag10_14 < vdd/2 ? 1 : 0) + (flag10_15 < vdd/2 ? 1 : 0)'
.meas tran wrong11 param='(flag11_0 < vdd/2 ? 1 : 0) + (flag11_1 < vdd/2 ? 1 : 0) + (flag11_2 < vdd/2 ? 1 : 0) + (flag11_3 > vdd/2 ? 1 : 0) + (flag11_4 < vdd/2 ? 1 : 0) + (flag11_5 < vdd/2 ? 1 : 0) + (flag11_6 < vdd/2 ? 1 : 0) + (flag11_7 < vdd/2 ? 1 : 0) + (flag11_8 < vdd/2 ? 1 : 0) + (flag11_9 < vdd/2 ? 1 : 0) + (flag11_10 < vdd/2 ? 1 : 0) + (flag11_11 < vdd/2 ? 1 : 0) + (flag11_12 < vdd/2 ? 1 : 0) + (flag11_13 < vdd/2 ? 1 : 0) + (flag11_14 < vdd/2 ? 1 : 0) + (flag11_15 < vdd/2 ? 1 : 0)'
.meas tran errors param='wrong0 + wrong1 + wrong2 + wrong3 + wrong4 + wrong5 + wrong6 + wrong7 + wrong8 + wrong9 + wrong10 + wrong11'
.end
