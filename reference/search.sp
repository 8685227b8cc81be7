NOR reference search: complement, a full match of word 0, then single mismatches at its first and last bit
* Written by reference/make_reference.py; edit the script, not this file.
.include nor_macro.spice

* Supplies: one for each part of the split, and the pins' buffers and loads on vddl
vlines lines 0 {vdd}
vprecharge precharge 0 {vdd}
varray array 0 {vdd}
vsense sense 0 {vdd}
vddl vddl 0 {vdd}
* Keys, changed while lines_off holds every search line low
vkey0 p_key0 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n 0 35.5n 0 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key0 p_key0 0 0 vddl vddl key0 sky130_fd_sc_hd__buf_2
vkey1 p_key1 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key1 p_key1 0 0 vddl vddl key1 sky130_fd_sc_hd__buf_2
vkey2 p_key2 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key2 p_key2 0 0 vddl vddl key2 sky130_fd_sc_hd__buf_2
vkey3 p_key3 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key3 p_key3 0 0 vddl vddl key3 sky130_fd_sc_hd__buf_2
vkey4 p_key4 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key4 p_key4 0 0 vddl vddl key4 sky130_fd_sc_hd__buf_2
vkey5 p_key5 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key5 p_key5 0 0 vddl vddl key5 sky130_fd_sc_hd__buf_2
vkey6 p_key6 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key6 p_key6 0 0 vddl vddl key6 sky130_fd_sc_hd__buf_2
vkey7 p_key7 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key7 p_key7 0 0 vddl vddl key7 sky130_fd_sc_hd__buf_2
vkey8 p_key8 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key8 p_key8 0 0 vddl vddl key8 sky130_fd_sc_hd__buf_2
vkey9 p_key9 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key9 p_key9 0 0 vddl vddl key9 sky130_fd_sc_hd__buf_2
vkey10 p_key10 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key10 p_key10 0 0 vddl vddl key10 sky130_fd_sc_hd__buf_2
vkey11 p_key11 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key11 p_key11 0 0 vddl vddl key11 sky130_fd_sc_hd__buf_2
vkey12 p_key12 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n {vdd} 45.5n {vdd} 45.6n {vdd})
xdrive_key12 p_key12 0 0 vddl vddl key12 sky130_fd_sc_hd__buf_2
vkey13 p_key13 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key13 p_key13 0 0 vddl vddl key13 sky130_fd_sc_hd__buf_2
vkey14 p_key14 0 pwl(0n {vdd} 15.5n {vdd} 15.6n 0 25.5n 0 25.6n 0 35.5n 0 35.6n 0 45.5n 0 45.6n 0)
xdrive_key14 p_key14 0 0 vddl vddl key14 sky130_fd_sc_hd__buf_2
vkey15 p_key15 0 pwl(0n 0 15.5n 0 15.6n {vdd} 25.5n {vdd} 25.6n {vdd} 35.5n {vdd} 35.6n 0 45.5n 0 45.6n 0)
xdrive_key15 p_key15 0 0 vddl vddl key15 sky130_fd_sc_hd__buf_2
* Lower every search line, precharge, then apply the key
vlines_off p_lines_off 0 pwl(0n {vdd} 9.5n {vdd} 9.6n 0 15n 0 15.1n {vdd} 19.5n {vdd} 19.6n 0 25n 0 25.1n {vdd} 29.5n {vdd} 29.6n 0 35n 0 35.1n {vdd} 39.5n {vdd} 39.6n 0 45n 0 45.1n {vdd} 49.5n {vdd} 49.6n 0 55n 0 55.1n {vdd})
xdrive_lines_off p_lines_off 0 0 vddl vddl lines_off sky130_fd_sc_hd__buf_2
vprecharge_n p_precharge_n 0 pwl(0n {vdd} 6n {vdd} 6.1n 0 9n 0 9.1n {vdd} 16n {vdd} 16.1n 0 19n 0 19.1n {vdd} 26n {vdd} 26.1n 0 29n 0 29.1n {vdd} 36n {vdd} 36.1n 0 39n 0 39.1n {vdd} 46n {vdd} 46.1n 0 49n 0 49.1n {vdd})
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
* word 0: 9E37
.ic v(xref.xword0.xcell0.d)={vdd} v(xref.xword0.xcell0.db)=0 v(xref.xword0.xcell1.d)={vdd} v(xref.xword0.xcell1.db)=0 v(xref.xword0.xcell2.d)={vdd} v(xref.xword0.xcell2.db)=0 v(xref.xword0.xcell3.d)=0 v(xref.xword0.xcell3.db)={vdd}
.ic v(xref.xword0.xcell4.d)={vdd} v(xref.xword0.xcell4.db)=0 v(xref.xword0.xcell5.d)={vdd} v(xref.xword0.xcell5.db)=0 v(xref.xword0.xcell6.d)=0 v(xref.xword0.xcell6.db)={vdd} v(xref.xword0.xcell7.d)=0 v(xref.xword0.xcell7.db)={vdd}
.ic v(xref.xword0.xcell8.d)=0 v(xref.xword0.xcell8.db)={vdd} v(xref.xword0.xcell9.d)={vdd} v(xref.xword0.xcell9.db)=0 v(xref.xword0.xcell10.d)={vdd} v(xref.xword0.xcell10.db)=0 v(xref.xword0.xcell11.d)={vdd} v(xref.xword0.xcell11.db)=0
.ic v(xref.xword0.xcell12.d)={vdd} v(xref.xword0.xcell12.db)=0 v(xref.xword0.xcell13.d)=0 v(xref.xword0.xcell13.db)={vdd} v(xref.xword0.xcell14.d)=0 v(xref.xword0.xcell14.db)={vdd} v(xref.xword0.xcell15.d)={vdd} v(xref.xword0.xcell15.db)=0
* word 1: 346E
.ic v(xref.xword1.xcell0.d)=0 v(xref.xword1.xcell0.db)={vdd} v(xref.xword1.xcell1.d)={vdd} v(xref.xword1.xcell1.db)=0 v(xref.xword1.xcell2.d)={vdd} v(xref.xword1.xcell2.db)=0 v(xref.xword1.xcell3.d)={vdd} v(xref.xword1.xcell3.db)=0
.ic v(xref.xword1.xcell4.d)=0 v(xref.xword1.xcell4.db)={vdd} v(xref.xword1.xcell5.d)={vdd} v(xref.xword1.xcell5.db)=0 v(xref.xword1.xcell6.d)={vdd} v(xref.xword1.xcell6.db)=0 v(xref.xword1.xcell7.d)=0 v(xref.xword1.xcell7.db)={vdd}
.ic v(xref.xword1.xcell8.d)=0 v(xref.xword1.xcell8.db)={vdd} v(xref.xword1.xcell9.d)=0 v(xref.xword1.xcell9.db)={vdd} v(xref.xword1.xcell10.d)={vdd} v(xref.xword1.xcell10.db)=0 v(xref.xword1.xcell11.d)=0 v(xref.xword1.xcell11.db)={vdd}
.ic v(xref.xword1.xcell12.d)={vdd} v(xref.xword1.xcell12.db)=0 v(xref.xword1.xcell13.d)={vdd} v(xref.xword1.xcell13.db)=0 v(xref.xword1.xcell14.d)=0 v(xref.xword1.xcell14.db)={vdd} v(xref.xword1.xcell15.d)=0 v(xref.xword1.xcell15.db)={vdd}
* word 2: CAA5
.ic v(xref.xword2.xcell0.d)={vdd} v(xref.xword2.xcell0.db)=0 v(xref.xword2.xcell1.d)=0 v(xref.xword2.xcell1.db)={vdd} v(xref.xword2.xcell2.d)={vdd} v(xref.xword2.xcell2.db)=0 v(xref.xword2.xcell3.d)=0 v(xref.xword2.xcell3.db)={vdd}
.ic v(xref.xword2.xcell4.d)=0 v(xref.xword2.xcell4.db)={vdd} v(xref.xword2.xcell5.d)={vdd} v(xref.xword2.xcell5.db)=0 v(xref.xword2.xcell6.d)=0 v(xref.xword2.xcell6.db)={vdd} v(xref.xword2.xcell7.d)={vdd} v(xref.xword2.xcell7.db)=0
.ic v(xref.xword2.xcell8.d)=0 v(xref.xword2.xcell8.db)={vdd} v(xref.xword2.xcell9.d)={vdd} v(xref.xword2.xcell9.db)=0 v(xref.xword2.xcell10.d)=0 v(xref.xword2.xcell10.db)={vdd} v(xref.xword2.xcell11.d)={vdd} v(xref.xword2.xcell11.db)=0
.ic v(xref.xword2.xcell12.d)=0 v(xref.xword2.xcell12.db)={vdd} v(xref.xword2.xcell13.d)=0 v(xref.xword2.xcell13.db)={vdd} v(xref.xword2.xcell14.d)={vdd} v(xref.xword2.xcell14.db)=0 v(xref.xword2.xcell15.d)={vdd} v(xref.xword2.xcell15.db)=0
* word 3: 60DC
.ic v(xref.xword3.xcell0.d)=0 v(xref.xword3.xcell0.db)={vdd} v(xref.xword3.xcell1.d)=0 v(xref.xword3.xcell1.db)={vdd} v(xref.xword3.xcell2.d)={vdd} v(xref.xword3.xcell2.db)=0 v(xref.xword3.xcell3.d)={vdd} v(xref.xword3.xcell3.db)=0
.ic v(xref.xword3.xcell4.d)={vdd} v(xref.xword3.xcell4.db)=0 v(xref.xword3.xcell5.d)=0 v(xref.xword3.xcell5.db)={vdd} v(xref.xword3.xcell6.d)={vdd} v(xref.xword3.xcell6.db)=0 v(xref.xword3.xcell7.d)={vdd} v(xref.xword3.xcell7.db)=0
.ic v(xref.xword3.xcell8.d)=0 v(xref.xword3.xcell8.db)={vdd} v(xref.xword3.xcell9.d)=0 v(xref.xword3.xcell9.db)={vdd} v(xref.xword3.xcell10.d)=0 v(xref.xword3.xcell10.db)={vdd} v(xref.xword3.xcell11.d)=0 v(xref.xword3.xcell11.db)={vdd}
.ic v(xref.xword3.xcell12.d)=0 v(xref.xword3.xcell12.db)={vdd} v(xref.xword3.xcell13.d)={vdd} v(xref.xword3.xcell13.db)=0 v(xref.xword3.xcell14.d)={vdd} v(xref.xword3.xcell14.db)=0 v(xref.xword3.xcell15.d)=0 v(xref.xword3.xcell15.db)={vdd}
* word 4: 3713
.ic v(xref.xword4.xcell0.d)={vdd} v(xref.xword4.xcell0.db)=0 v(xref.xword4.xcell1.d)={vdd} v(xref.xword4.xcell1.db)=0 v(xref.xword4.xcell2.d)=0 v(xref.xword4.xcell2.db)={vdd} v(xref.xword4.xcell3.d)=0 v(xref.xword4.xcell3.db)={vdd}
.ic v(xref.xword4.xcell4.d)={vdd} v(xref.xword4.xcell4.db)=0 v(xref.xword4.xcell5.d)=0 v(xref.xword4.xcell5.db)={vdd} v(xref.xword4.xcell6.d)=0 v(xref.xword4.xcell6.db)={vdd} v(xref.xword4.xcell7.d)=0 v(xref.xword4.xcell7.db)={vdd}
.ic v(xref.xword4.xcell8.d)={vdd} v(xref.xword4.xcell8.db)=0 v(xref.xword4.xcell9.d)={vdd} v(xref.xword4.xcell9.db)=0 v(xref.xword4.xcell10.d)={vdd} v(xref.xword4.xcell10.db)=0 v(xref.xword4.xcell11.d)=0 v(xref.xword4.xcell11.db)={vdd}
.ic v(xref.xword4.xcell12.d)={vdd} v(xref.xword4.xcell12.db)=0 v(xref.xword4.xcell13.d)={vdd} v(xref.xword4.xcell13.db)=0 v(xref.xword4.xcell14.d)=0 v(xref.xword4.xcell14.db)={vdd} v(xref.xword4.xcell15.d)=0 v(xref.xword4.xcell15.db)={vdd}
* word 5: 9D4A
.ic v(xref.xword5.xcell0.d)=0 v(xref.xword5.xcell0.db)={vdd} v(xref.xword5.xcell1.d)={vdd} v(xref.xword5.xcell1.db)=0 v(xref.xword5.xcell2.d)=0 v(xref.xword5.xcell2.db)={vdd} v(xref.xword5.xcell3.d)={vdd} v(xref.xword5.xcell3.db)=0
.ic v(xref.xword5.xcell4.d)=0 v(xref.xword5.xcell4.db)={vdd} v(xref.xword5.xcell5.d)=0 v(xref.xword5.xcell5.db)={vdd} v(xref.xword5.xcell6.d)={vdd} v(xref.xword5.xcell6.db)=0 v(xref.xword5.xcell7.d)=0 v(xref.xword5.xcell7.db)={vdd}
.ic v(xref.xword5.xcell8.d)={vdd} v(xref.xword5.xcell8.db)=0 v(xref.xword5.xcell9.d)=0 v(xref.xword5.xcell9.db)={vdd} v(xref.xword5.xcell10.d)={vdd} v(xref.xword5.xcell10.db)=0 v(xref.xword5.xcell11.d)={vdd} v(xref.xword5.xcell11.db)=0
.ic v(xref.xword5.xcell12.d)={vdd} v(xref.xword5.xcell12.db)=0 v(xref.xword5.xcell13.d)=0 v(xref.xword5.xcell13.db)={vdd} v(xref.xword5.xcell14.d)=0 v(xref.xword5.xcell14.db)={vdd} v(xref.xword5.xcell15.d)={vdd} v(xref.xword5.xcell15.db)=0
* word 6: 6381
.ic v(xref.xword6.xcell0.d)={vdd} v(xref.xword6.xcell0.db)=0 v(xref.xword6.xcell1.d)=0 v(xref.xword6.xcell1.db)={vdd} v(xref.xword6.xcell2.d)=0 v(xref.xword6.xcell2.db)={vdd} v(xref.xword6.xcell3.d)=0 v(xref.xword6.xcell3.db)={vdd}
.ic v(xref.xword6.xcell4.d)=0 v(xref.xword6.xcell4.db)={vdd} v(xref.xword6.xcell5.d)=0 v(xref.xword6.xcell5.db)={vdd} v(xref.xword6.xcell6.d)=0 v(xref.xword6.xcell6.db)={vdd} v(xref.xword6.xcell7.d)={vdd} v(xref.xword6.xcell7.db)=0
.ic v(xref.xword6.xcell8.d)={vdd} v(xref.xword6.xcell8.db)=0 v(xref.xword6.xcell9.d)={vdd} v(xref.xword6.xcell9.db)=0 v(xref.xword6.xcell10.d)=0 v(xref.xword6.xcell10.db)={vdd} v(xref.xword6.xcell11.d)=0 v(xref.xword6.xcell11.db)={vdd}
.ic v(xref.xword6.xcell12.d)=0 v(xref.xword6.xcell12.db)={vdd} v(xref.xword6.xcell13.d)={vdd} v(xref.xword6.xcell13.db)=0 v(xref.xword6.xcell14.d)={vdd} v(xref.xword6.xcell14.db)=0 v(xref.xword6.xcell15.d)=0 v(xref.xword6.xcell15.db)={vdd}
* word 7: C9B8
.ic v(xref.xword7.xcell0.d)=0 v(xref.xword7.xcell0.db)={vdd} v(xref.xword7.xcell1.d)=0 v(xref.xword7.xcell1.db)={vdd} v(xref.xword7.xcell2.d)=0 v(xref.xword7.xcell2.db)={vdd} v(xref.xword7.xcell3.d)={vdd} v(xref.xword7.xcell3.db)=0
.ic v(xref.xword7.xcell4.d)={vdd} v(xref.xword7.xcell4.db)=0 v(xref.xword7.xcell5.d)={vdd} v(xref.xword7.xcell5.db)=0 v(xref.xword7.xcell6.d)=0 v(xref.xword7.xcell6.db)={vdd} v(xref.xword7.xcell7.d)={vdd} v(xref.xword7.xcell7.db)=0
.ic v(xref.xword7.xcell8.d)={vdd} v(xref.xword7.xcell8.db)=0 v(xref.xword7.xcell9.d)=0 v(xref.xword7.xcell9.db)={vdd} v(xref.xword7.xcell10.d)=0 v(xref.xword7.xcell10.db)={vdd} v(xref.xword7.xcell11.d)={vdd} v(xref.xword7.xcell11.db)=0
.ic v(xref.xword7.xcell12.d)=0 v(xref.xword7.xcell12.db)={vdd} v(xref.xword7.xcell13.d)=0 v(xref.xword7.xcell13.db)={vdd} v(xref.xword7.xcell14.d)={vdd} v(xref.xword7.xcell14.db)=0 v(xref.xword7.xcell15.d)={vdd} v(xref.xword7.xcell15.db)=0
* word 8: CFEF
.ic v(xref.xword8.xcell0.d)={vdd} v(xref.xword8.xcell0.db)=0 v(xref.xword8.xcell1.d)={vdd} v(xref.xword8.xcell1.db)=0 v(xref.xword8.xcell2.d)={vdd} v(xref.xword8.xcell2.db)=0 v(xref.xword8.xcell3.d)={vdd} v(xref.xword8.xcell3.db)=0
.ic v(xref.xword8.xcell4.d)=0 v(xref.xword8.xcell4.db)={vdd} v(xref.xword8.xcell5.d)={vdd} v(xref.xword8.xcell5.db)=0 v(xref.xword8.xcell6.d)={vdd} v(xref.xword8.xcell6.db)=0 v(xref.xword8.xcell7.d)={vdd} v(xref.xword8.xcell7.db)=0
.ic v(xref.xword8.xcell8.d)={vdd} v(xref.xword8.xcell8.db)=0 v(xref.xword8.xcell9.d)={vdd} v(xref.xword8.xcell9.db)=0 v(xref.xword8.xcell10.d)={vdd} v(xref.xword8.xcell10.db)=0 v(xref.xword8.xcell11.d)={vdd} v(xref.xword8.xcell11.db)=0
.ic v(xref.xword8.xcell12.d)=0 v(xref.xword8.xcell12.db)={vdd} v(xref.xword8.xcell13.d)=0 v(xref.xword8.xcell13.db)={vdd} v(xref.xword8.xcell14.d)={vdd} v(xref.xword8.xcell14.db)=0 v(xref.xword8.xcell15.d)={vdd} v(xref.xword8.xcell15.db)=0
* word 9: 6626
.ic v(xref.xword9.xcell0.d)=0 v(xref.xword9.xcell0.db)={vdd} v(xref.xword9.xcell1.d)={vdd} v(xref.xword9.xcell1.db)=0 v(xref.xword9.xcell2.d)={vdd} v(xref.xword9.xcell2.db)=0 v(xref.xword9.xcell3.d)=0 v(xref.xword9.xcell3.db)={vdd}
.ic v(xref.xword9.xcell4.d)=0 v(xref.xword9.xcell4.db)={vdd} v(xref.xword9.xcell5.d)={vdd} v(xref.xword9.xcell5.db)=0 v(xref.xword9.xcell6.d)=0 v(xref.xword9.xcell6.db)={vdd} v(xref.xword9.xcell7.d)=0 v(xref.xword9.xcell7.db)={vdd}
.ic v(xref.xword9.xcell8.d)=0 v(xref.xword9.xcell8.db)={vdd} v(xref.xword9.xcell9.d)={vdd} v(xref.xword9.xcell9.db)=0 v(xref.xword9.xcell10.d)={vdd} v(xref.xword9.xcell10.db)=0 v(xref.xword9.xcell11.d)=0 v(xref.xword9.xcell11.db)={vdd}
.ic v(xref.xword9.xcell12.d)=0 v(xref.xword9.xcell12.db)={vdd} v(xref.xword9.xcell13.d)={vdd} v(xref.xword9.xcell13.db)=0 v(xref.xword9.xcell14.d)={vdd} v(xref.xword9.xcell14.db)=0 v(xref.xword9.xcell15.d)=0 v(xref.xword9.xcell15.db)={vdd}
* word 10: 9C5D
.ic v(xref.xword10.xcell0.d)={vdd} v(xref.xword10.xcell0.db)=0 v(xref.xword10.xcell1.d)=0 v(xref.xword10.xcell1.db)={vdd} v(xref.xword10.xcell2.d)={vdd} v(xref.xword10.xcell2.db)=0 v(xref.xword10.xcell3.d)={vdd} v(xref.xword10.xcell3.db)=0
.ic v(xref.xword10.xcell4.d)={vdd} v(xref.xword10.xcell4.db)=0 v(xref.xword10.xcell5.d)=0 v(xref.xword10.xcell5.db)={vdd} v(xref.xword10.xcell6.d)={vdd} v(xref.xword10.xcell6.db)=0 v(xref.xword10.xcell7.d)=0 v(xref.xword10.xcell7.db)={vdd}
.ic v(xref.xword10.xcell8.d)=0 v(xref.xword10.xcell8.db)={vdd} v(xref.xword10.xcell9.d)=0 v(xref.xword10.xcell9.db)={vdd} v(xref.xword10.xcell10.d)={vdd} v(xref.xword10.xcell10.db)=0 v(xref.xword10.xcell11.d)={vdd} v(xref.xword10.xcell11.db)=0
.ic v(xref.xword10.xcell12.d)={vdd} v(xref.xword10.xcell12.db)=0 v(xref.xword10.xcell13.d)=0 v(xref.xword10.xcell13.db)={vdd} v(xref.xword10.xcell14.d)=0 v(xref.xword10.xcell14.db)={vdd} v(xref.xword10.xcell15.d)={vdd} v(xref.xword10.xcell15.db)=0
* word 11: 3294
.ic v(xref.xword11.xcell0.d)=0 v(xref.xword11.xcell0.db)={vdd} v(xref.xword11.xcell1.d)=0 v(xref.xword11.xcell1.db)={vdd} v(xref.xword11.xcell2.d)={vdd} v(xref.xword11.xcell2.db)=0 v(xref.xword11.xcell3.d)=0 v(xref.xword11.xcell3.db)={vdd}
.ic v(xref.xword11.xcell4.d)={vdd} v(xref.xword11.xcell4.db)=0 v(xref.xword11.xcell5.d)=0 v(xref.xword11.xcell5.db)={vdd} v(xref.xword11.xcell6.d)=0 v(xref.xword11.xcell6.db)={vdd} v(xref.xword11.xcell7.d)={vdd} v(xref.xword11.xcell7.db)=0
.ic v(xref.xword11.xcell8.d)=0 v(xref.xword11.xcell8.db)={vdd} v(xref.xword11.xcell9.d)={vdd} v(xref.xword11.xcell9.db)=0 v(xref.xword11.xcell10.d)=0 v(xref.xword11.xcell10.db)={vdd} v(xref.xword11.xcell11.d)=0 v(xref.xword11.xcell11.db)={vdd}
.ic v(xref.xword11.xcell12.d)={vdd} v(xref.xword11.xcell12.db)=0 v(xref.xword11.xcell13.d)={vdd} v(xref.xword11.xcell13.db)=0 v(xref.xword11.xcell14.d)=0 v(xref.xword11.xcell14.db)={vdd} v(xref.xword11.xcell15.d)=0 v(xref.xword11.xcell15.db)={vdd}
* word 12: 68CB
.ic v(xref.xword12.xcell0.d)={vdd} v(xref.xword12.xcell0.db)=0 v(xref.xword12.xcell1.d)={vdd} v(xref.xword12.xcell1.db)=0 v(xref.xword12.xcell2.d)=0 v(xref.xword12.xcell2.db)={vdd} v(xref.xword12.xcell3.d)={vdd} v(xref.xword12.xcell3.db)=0
.ic v(xref.xword12.xcell4.d)=0 v(xref.xword12.xcell4.db)={vdd} v(xref.xword12.xcell5.d)=0 v(xref.xword12.xcell5.db)={vdd} v(xref.xword12.xcell6.d)={vdd} v(xref.xword12.xcell6.db)=0 v(xref.xword12.xcell7.d)={vdd} v(xref.xword12.xcell7.db)=0
.ic v(xref.xword12.xcell8.d)=0 v(xref.xword12.xcell8.db)={vdd} v(xref.xword12.xcell9.d)=0 v(xref.xword12.xcell9.db)={vdd} v(xref.xword12.xcell10.d)=0 v(xref.xword12.xcell10.db)={vdd} v(xref.xword12.xcell11.d)={vdd} v(xref.xword12.xcell11.db)=0
.ic v(xref.xword12.xcell12.d)=0 v(xref.xword12.xcell12.db)={vdd} v(xref.xword12.xcell13.d)={vdd} v(xref.xword12.xcell13.db)=0 v(xref.xword12.xcell14.d)={vdd} v(xref.xword12.xcell14.db)=0 v(xref.xword12.xcell15.d)=0 v(xref.xword12.xcell15.db)={vdd}
* word 13: CF02
.ic v(xref.xword13.xcell0.d)=0 v(xref.xword13.xcell0.db)={vdd} v(xref.xword13.xcell1.d)={vdd} v(xref.xword13.xcell1.db)=0 v(xref.xword13.xcell2.d)=0 v(xref.xword13.xcell2.db)={vdd} v(xref.xword13.xcell3.d)=0 v(xref.xword13.xcell3.db)={vdd}
.ic v(xref.xword13.xcell4.d)=0 v(xref.xword13.xcell4.db)={vdd} v(xref.xword13.xcell5.d)=0 v(xref.xword13.xcell5.db)={vdd} v(xref.xword13.xcell6.d)=0 v(xref.xword13.xcell6.db)={vdd} v(xref.xword13.xcell7.d)=0 v(xref.xword13.xcell7.db)={vdd}
.ic v(xref.xword13.xcell8.d)={vdd} v(xref.xword13.xcell8.db)=0 v(xref.xword13.xcell9.d)={vdd} v(xref.xword13.xcell9.db)=0 v(xref.xword13.xcell10.d)={vdd} v(xref.xword13.xcell10.db)=0 v(xref.xword13.xcell11.d)={vdd} v(xref.xword13.xcell11.db)=0
.ic v(xref.xword13.xcell12.d)=0 v(xref.xword13.xcell12.db)={vdd} v(xref.xword13.xcell13.d)=0 v(xref.xword13.xcell13.db)={vdd} v(xref.xword13.xcell14.d)={vdd} v(xref.xword13.xcell14.db)=0 v(xref.xword13.xcell15.d)={vdd} v(xref.xword13.xcell15.db)=0
* word 14: 3539
.ic v(xref.xword14.xcell0.d)={vdd} v(xref.xword14.xcell0.db)=0 v(xref.xword14.xcell1.d)=0 v(xref.xword14.xcell1.db)={vdd} v(xref.xword14.xcell2.d)=0 v(xref.xword14.xcell2.db)={vdd} v(xref.xword14.xcell3.d)={vdd} v(xref.xword14.xcell3.db)=0
.ic v(xref.xword14.xcell4.d)={vdd} v(xref.xword14.xcell4.db)=0 v(xref.xword14.xcell5.d)={vdd} v(xref.xword14.xcell5.db)=0 v(xref.xword14.xcell6.d)=0 v(xref.xword14.xcell6.db)={vdd} v(xref.xword14.xcell7.d)=0 v(xref.xword14.xcell7.db)={vdd}
.ic v(xref.xword14.xcell8.d)={vdd} v(xref.xword14.xcell8.db)=0 v(xref.xword14.xcell9.d)=0 v(xref.xword14.xcell9.db)={vdd} v(xref.xword14.xcell10.d)={vdd} v(xref.xword14.xcell10.db)=0 v(xref.xword14.xcell11.d)=0 v(xref.xword14.xcell11.db)={vdd}
.ic v(xref.xword14.xcell12.d)={vdd} v(xref.xword14.xcell12.db)=0 v(xref.xword14.xcell13.d)={vdd} v(xref.xword14.xcell13.db)=0 v(xref.xword14.xcell14.d)=0 v(xref.xword14.xcell14.db)={vdd} v(xref.xword14.xcell15.d)=0 v(xref.xword14.xcell15.db)={vdd}
* word 15: 9B70
.ic v(xref.xword15.xcell0.d)=0 v(xref.xword15.xcell0.db)={vdd} v(xref.xword15.xcell1.d)=0 v(xref.xword15.xcell1.db)={vdd} v(xref.xword15.xcell2.d)=0 v(xref.xword15.xcell2.db)={vdd} v(xref.xword15.xcell3.d)=0 v(xref.xword15.xcell3.db)={vdd}
.ic v(xref.xword15.xcell4.d)={vdd} v(xref.xword15.xcell4.db)=0 v(xref.xword15.xcell5.d)={vdd} v(xref.xword15.xcell5.db)=0 v(xref.xword15.xcell6.d)={vdd} v(xref.xword15.xcell6.db)=0 v(xref.xword15.xcell7.d)=0 v(xref.xword15.xcell7.db)={vdd}
.ic v(xref.xword15.xcell8.d)={vdd} v(xref.xword15.xcell8.db)=0 v(xref.xword15.xcell9.d)={vdd} v(xref.xword15.xcell9.db)=0 v(xref.xword15.xcell10.d)=0 v(xref.xword15.xcell10.db)={vdd} v(xref.xword15.xcell11.d)={vdd} v(xref.xword15.xcell11.db)=0
.ic v(xref.xword15.xcell12.d)={vdd} v(xref.xword15.xcell12.db)=0 v(xref.xword15.xcell13.d)=0 v(xref.xword15.xcell13.db)={vdd} v(xref.xword15.xcell14.d)=0 v(xref.xword15.xcell14.db)={vdd} v(xref.xword15.xcell15.d)={vdd} v(xref.xword15.xcell15.db)=0
.ic v(lines_off)={vdd} v(precharge_n)={vdd} v(xref.precharge_line)={vdd}

.tran 20p 46n 0 50p uic
* match: key 9E37
.meas tran t_on1 when v(lines_off)='vdd/2' fall=1 td=19.3n
.meas tran peak1_0 max v(match_n0) from=19.5n to=24.8n
.meas tran t_flag1_1 when v(match_n1)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_2 when v(match_n2)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_3 when v(match_n3)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_4 when v(match_n4)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_5 when v(match_n5)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_6 when v(match_n6)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_7 when v(match_n7)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_8 when v(match_n8)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_9 when v(match_n9)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_10 when v(match_n10)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_11 when v(match_n11)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_12 when v(match_n12)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_13 when v(match_n13)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_14 when v(match_n14)='vdd/2' rise=1 td=19.3n
.meas tran t_flag1_15 when v(match_n15)='vdd/2' rise=1 td=19.3n
.meas tran last1 param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_flag1_1, t_flag1_2), t_flag1_3), t_flag1_4), t_flag1_5), t_flag1_6), t_flag1_7), t_flag1_8), t_flag1_9), t_flag1_10), t_flag1_11), t_flag1_12), t_flag1_13), t_flag1_14), t_flag1_15)'
.meas tran delay_match_ns param='(last1 - t_on1)*1e9'
.meas tran match_peak1_v param='peak1_0'
* first_bit: key 9E36
.meas tran t_on2 when v(lines_off)='vdd/2' fall=1 td=29.3n
.meas tran t_flag2_0 when v(match_n0)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_1 when v(match_n1)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_2 when v(match_n2)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_3 when v(match_n3)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_4 when v(match_n4)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_5 when v(match_n5)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_6 when v(match_n6)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_7 when v(match_n7)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_8 when v(match_n8)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_9 when v(match_n9)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_10 when v(match_n10)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_11 when v(match_n11)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_12 when v(match_n12)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_13 when v(match_n13)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_14 when v(match_n14)='vdd/2' rise=1 td=29.3n
.meas tran t_flag2_15 when v(match_n15)='vdd/2' rise=1 td=29.3n
.meas tran last2 param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_flag2_0, t_flag2_1), t_flag2_2), t_flag2_3), t_flag2_4), t_flag2_5), t_flag2_6), t_flag2_7), t_flag2_8), t_flag2_9), t_flag2_10), t_flag2_11), t_flag2_12), t_flag2_13), t_flag2_14), t_flag2_15)'
.meas tran delay_first_bit_ns param='(last2 - t_on2)*1e9'
.meas tran slow_word2_ns param='(t_flag2_0 - t_on2)*1e9'
* last_bit: key 1E37
.meas tran t_on3 when v(lines_off)='vdd/2' fall=1 td=39.3n
.meas tran t_flag3_0 when v(match_n0)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_1 when v(match_n1)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_2 when v(match_n2)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_3 when v(match_n3)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_4 when v(match_n4)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_5 when v(match_n5)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_6 when v(match_n6)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_7 when v(match_n7)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_8 when v(match_n8)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_9 when v(match_n9)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_10 when v(match_n10)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_11 when v(match_n11)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_12 when v(match_n12)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_13 when v(match_n13)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_14 when v(match_n14)='vdd/2' rise=1 td=39.3n
.meas tran t_flag3_15 when v(match_n15)='vdd/2' rise=1 td=39.3n
.meas tran last3 param='max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(t_flag3_0, t_flag3_1), t_flag3_2), t_flag3_3), t_flag3_4), t_flag3_5), t_flag3_6), t_flag3_7), t_flag3_8), t_flag3_9), t_flag3_10), t_flag3_11), t_flag3_12), t_flag3_13), t_flag3_14), t_flag3_15)'
.meas tran delay_last_bit_ns param='(last3 - t_on3)*1e9'
.meas tran slow_word3_ns param='(t_flag3_0 - t_on3)*1e9'
.meas tran delay_ns param='max(max(delay_match_ns, delay_first_bit_ns), delay_last_bit_ns)'
.meas tran restored1_0 find v(xref.ml0) at=19.5n
.meas tran restored1_1 find v(xref.ml1) at=19.5n
.meas tran restored1_2 find v(xref.ml2) at=19.5n
.meas tran restored1_3 find v(xref.ml3) at=19.5n
.meas tran restored1_4 find v(xref.ml4) at=19.5n
.meas tran restored1_5 find v(xref.ml5) at=19.5n
.meas tran restored1_6 find v(xref.ml6) at=19.5n
.meas tran restored1_7 find v(xref.ml7) at=19.5n
.meas tran restored1_8 find v(xref.ml8) at=19.5n
.meas tran restored1_9 find v(xref.ml9) at=19.5n
.meas tran restored1_10 find v(xref.ml10) at=19.5n
.meas tran restored1_11 find v(xref.ml11) at=19.5n
.meas tran restored1_12 find v(xref.ml12) at=19.5n
.meas tran restored1_13 find v(xref.ml13) at=19.5n
.meas tran restored1_14 find v(xref.ml14) at=19.5n
.meas tran restored1_15 find v(xref.ml15) at=19.5n
.meas tran restored2_0 find v(xref.ml0) at=29.5n
.meas tran restored2_1 find v(xref.ml1) at=29.5n
.meas tran restored2_2 find v(xref.ml2) at=29.5n
.meas tran restored2_3 find v(xref.ml3) at=29.5n
.meas tran restored2_4 find v(xref.ml4) at=29.5n
.meas tran restored2_5 find v(xref.ml5) at=29.5n
.meas tran restored2_6 find v(xref.ml6) at=29.5n
.meas tran restored2_7 find v(xref.ml7) at=29.5n
.meas tran restored2_8 find v(xref.ml8) at=29.5n
.meas tran restored2_9 find v(xref.ml9) at=29.5n
.meas tran restored2_10 find v(xref.ml10) at=29.5n
.meas tran restored2_11 find v(xref.ml11) at=29.5n
.meas tran restored2_12 find v(xref.ml12) at=29.5n
.meas tran restored2_13 find v(xref.ml13) at=29.5n
.meas tran restored2_14 find v(xref.ml14) at=29.5n
.meas tran restored2_15 find v(xref.ml15) at=29.5n
.meas tran restored3_0 find v(xref.ml0) at=39.5n
.meas tran restored3_1 find v(xref.ml1) at=39.5n
.meas tran restored3_2 find v(xref.ml2) at=39.5n
.meas tran restored3_3 find v(xref.ml3) at=39.5n
.meas tran restored3_4 find v(xref.ml4) at=39.5n
.meas tran restored3_5 find v(xref.ml5) at=39.5n
.meas tran restored3_6 find v(xref.ml6) at=39.5n
.meas tran restored3_7 find v(xref.ml7) at=39.5n
.meas tran restored3_8 find v(xref.ml8) at=39.5n
.meas tran restored3_9 find v(xref.ml9) at=39.5n
.meas tran restored3_10 find v(xref.ml10) at=39.5n
.meas tran restored3_11 find v(xref.ml11) at=39.5n
.meas tran restored3_12 find v(xref.ml12) at=39.5n
.meas tran restored3_13 find v(xref.ml13) at=39.5n
.meas tran restored3_14 find v(xref.ml14) at=39.5n
.meas tran restored3_15 find v(xref.ml15) at=39.5n
.meas tran precharge_min_v param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(restored1_0, restored1_1), restored1_2), restored1_3), restored1_4), restored1_5), restored1_6), restored1_7), restored1_8), restored1_9), restored1_10), restored1_11), restored1_12), restored1_13), restored1_14), restored1_15), restored2_0), restored2_1), restored2_2), restored2_3), restored2_4), restored2_5), restored2_6), restored2_7), restored2_8), restored2_9), restored2_10), restored2_11), restored2_12), restored2_13), restored2_14), restored2_15), restored3_0), restored3_1), restored3_2), restored3_3), restored3_4), restored3_5), restored3_6), restored3_7), restored3_8), restored3_9), restored3_10), restored3_11), restored3_12), restored3_13), restored3_14), restored3_15)'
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
.meas tran wrong0 param='(flag0_0 < vdd/2 ? 1 : 0) + (flag0_1 < vdd/2 ? 1 : 0) + (flag0_2 < vdd/2 ? 1 : 0) + (flag0_3 < vdd/2 ? 1 : 0) + (flag0_4 < vdd/2 ? 1 : 0) + (flag0_5 < vdd/2 ? 1 : 0) + (flag0_6 < vdd/2 ? 1 : 0) + (flag0_7 < vdd/2 ? 1 : 0) + (flag0_8 < vdd/2 ? 1 : 0) + (flag0_9 < vdd/2 ? 1 : 0) + (flag0_10 < vdd/2 ? 1 : 0) + (flag0_11 < vdd/2 ? 1 : 0) + (flag0_12 < vdd/2 ? 1 : 0) + (flag0_13 < vdd/2 ? 1 : 0) + (flag0_14 < vdd/2 ? 1 : 0) + (flag0_15 < vdd/2 ? 1 : 0)'
.meas tran wrong1 param='(flag1_0 > vdd/2 ? 1 : 0) + (flag1_1 < vdd/2 ? 1 : 0) + (flag1_2 < vdd/2 ? 1 : 0) + (flag1_3 < vdd/2 ? 1 : 0) + (flag1_4 < vdd/2 ? 1 : 0) + (flag1_5 < vdd/2 ? 1 : 0) + (flag1_6 < vdd/2 ? 1 : 0) + (flag1_7 < vdd/2 ? 1 : 0) + (flag1_8 < vdd/2 ? 1 : 0) + (flag1_9 < vdd/2 ? 1 : 0) + (flag1_10 < vdd/2 ? 1 : 0) + (flag1_11 < vdd/2 ? 1 : 0) + (flag1_12 < vdd/2 ? 1 : 0) + (flag1_13 < vdd/2 ? 1 : 0) + (flag1_14 < vdd/2 ? 1 : 0) + (flag1_15 < vdd/2 ? 1 : 0)'
.meas tran wrong2 param='(flag2_0 < vdd/2 ? 1 : 0) + (flag2_1 < vdd/2 ? 1 : 0) + (flag2_2 < vdd/2 ? 1 : 0) + (flag2_3 < vdd/2 ? 1 : 0) + (flag2_4 < vdd/2 ? 1 : 0) + (flag2_5 < vdd/2 ? 1 : 0) + (flag2_6 < vdd/2 ? 1 : 0) + (flag2_7 < vdd/2 ? 1 : 0) + (flag2_8 < vdd/2 ? 1 : 0) + (flag2_9 < vdd/2 ? 1 : 0) + (flag2_10 < vdd/2 ? 1 : 0) + (flag2_11 < vdd/2 ? 1 : 0) + (flag2_12 < vdd/2 ? 1 : 0) + (flag2_13 < vdd/2 ? 1 : 0) + (flag2_14 < vdd/2 ? 1 : 0) + (flag2_15 < vdd/2 ? 1 : 0)'
.meas tran wrong3 param='(flag3_0 < vdd/2 ? 1 : 0) + (flag3_1 < vdd/2 ? 1 : 0) + (flag3_2 < vdd/2 ? 1 : 0) + (flag3_3 < vdd/2 ? 1 : 0) + (flag3_4 < vdd/2 ? 1 : 0) + (flag3_5 < vdd/2 ? 1 : 0) + (flag3_6 < vdd/2 ? 1 : 0) + (flag3_7 < vdd/2 ? 1 : 0) + (flag3_8 < vdd/2 ? 1 : 0) + (flag3_9 < vdd/2 ? 1 : 0) + (flag3_10 < vdd/2 ? 1 : 0) + (flag3_11 < vdd/2 ? 1 : 0) + (flag3_12 < vdd/2 ? 1 : 0) + (flag3_13 < vdd/2 ? 1 : 0) + (flag3_14 < vdd/2 ? 1 : 0) + (flag3_15 < vdd/2 ? 1 : 0)'
.meas tran errors param='wrong0 + wrong1 + wrong2 + wrong3'
.end
