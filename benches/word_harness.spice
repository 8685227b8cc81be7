* Pulkey word bench harness
* Written by benches/make_benches.py; edit the script, not this file.

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* Periphery rail through the header, both stages on
xheader 0 0 vdd vddp header
vkey0 p_key0 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key0 p_key0 0 0 vddl vddl key0 sky130_fd_sc_hd__buf_2
vkey1 p_key1 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key1 p_key1 0 0 vddl vddl key1 sky130_fd_sc_hd__buf_2
vkey2 p_key2 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key2 p_key2 0 0 vddl vddl key2 sky130_fd_sc_hd__buf_2
vkey3 p_key3 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key3 p_key3 0 0 vddl vddl key3 sky130_fd_sc_hd__buf_2
vkey4 p_key4 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key4 p_key4 0 0 vddl vddl key4 sky130_fd_sc_hd__buf_2
vkey5 p_key5 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key5 p_key5 0 0 vddl vddl key5 sky130_fd_sc_hd__buf_2
vkey6 p_key6 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key6 p_key6 0 0 vddl vddl key6 sky130_fd_sc_hd__buf_2
vkey7 p_key7 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key7 p_key7 0 0 vddl vddl key7 sky130_fd_sc_hd__buf_2
vkey8 p_key8 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key8 p_key8 0 0 vddl vddl key8 sky130_fd_sc_hd__buf_2
vkey9 p_key9 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key9 p_key9 0 0 vddl vddl key9 sky130_fd_sc_hd__buf_2
vkey10 p_key10 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key10 p_key10 0 0 vddl vddl key10 sky130_fd_sc_hd__buf_2
vkey11 p_key11 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key11 p_key11 0 0 vddl vddl key11 sky130_fd_sc_hd__buf_2
vkey12 p_key12 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key12 p_key12 0 0 vddl vddl key12 sky130_fd_sc_hd__buf_2
vkey13 p_key13 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {1*vdd})
xdrive_key13 p_key13 0 0 vddl vddl key13 sky130_fd_sc_hd__buf_2
vkey14 p_key14 0 pwl(0n 0 5n {0*vdd} 5.1n {1*vdd} 25n {1*vdd} 25.1n {0*vdd} 45n {0*vdd} 45.1n {0*vdd} 65n {0*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {0*vdd} 125n {0*vdd} 125.1n {0*vdd})
xdrive_key14 p_key14 0 0 vddl vddl key14 sky130_fd_sc_hd__buf_2
vkey15 p_key15 0 pwl(0n 0 5n {0*vdd} 5.1n {0*vdd} 25n {0*vdd} 25.1n {1*vdd} 45n {1*vdd} 45.1n {1*vdd} 65n {1*vdd} 65.1n {0*vdd} 85n {0*vdd} 85.1n {1*vdd} 105n {1*vdd} 105.1n {1*vdd} 125n {1*vdd} 125.1n {0*vdd})
xdrive_key15 p_key15 0 0 vddl vddl key15 sky130_fd_sc_hd__buf_2
vsen p_sen 0 pwl(0n 0 5n 0 5.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 60n {vdd} 60.1n 0 65n 0 65.1n {vdd} 80n {vdd} 80.1n 0 85n 0 85.1n {vdd} 100n {vdd} 100.1n 0 105n 0 105.1n {vdd} 120n {vdd} 120.1n 0 125n 0 125.1n {vdd} 140n {vdd} 140.1n 0)
xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
vcb p_cb 0 pwl(0n {vdd} 5n {vdd} 5.1n 0 20n 0 20.1n {vdd} 25n {vdd} 25.1n 0 40n 0 40.1n {vdd} 45n {vdd} 45.1n 0 60n 0 60.1n {vdd} 65n {vdd} 65.1n 0 80n 0 80.1n {vdd} 85n {vdd} 85.1n 0 100n 0 100.1n {vdd} 105n {vdd} 105.1n 0 120n 0 120.1n {vdd} 125n {vdd} 125.1n 0 140n 0 140.1n {vdd})
xdrive_cb p_cb 0 0 vddl vddl cb sky130_fd_sc_hd__buf_2
* Search-line drivers, with the rest of each column as a load
xsl0 key0 0 sl0 slb0 vddp 0 sl_driver
cload_sl0 sl0 0 25.8f
cload_slb0 slb0 0 25.8f
xsl1 key1 0 sl1 slb1 vddp 0 sl_driver
cload_sl1 sl1 0 25.8f
cload_slb1 slb1 0 25.8f
xsl2 key2 0 sl2 slb2 vddp 0 sl_driver
cload_sl2 sl2 0 25.8f
cload_slb2 slb2 0 25.8f
xsl3 key3 0 sl3 slb3 vddp 0 sl_driver
cload_sl3 sl3 0 25.8f
cload_slb3 slb3 0 25.8f
xsl4 key4 0 sl4 slb4 vddp 0 sl_driver
cload_sl4 sl4 0 25.8f
cload_slb4 slb4 0 25.8f
xsl5 key5 0 sl5 slb5 vddp 0 sl_driver
cload_sl5 sl5 0 25.8f
cload_slb5 slb5 0 25.8f
xsl6 key6 0 sl6 slb6 vddp 0 sl_driver
cload_sl6 sl6 0 25.8f
cload_slb6 slb6 0 25.8f
xsl7 key7 0 sl7 slb7 vddp 0 sl_driver
cload_sl7 sl7 0 25.8f
cload_slb7 slb7 0 25.8f
xsl8 key8 0 sl8 slb8 vddp 0 sl_driver
cload_sl8 sl8 0 25.8f
cload_slb8 slb8 0 25.8f
xsl9 key9 0 sl9 slb9 vddp 0 sl_driver
cload_sl9 sl9 0 25.8f
cload_slb9 slb9 0 25.8f
xsl10 key10 0 sl10 slb10 vddp 0 sl_driver
cload_sl10 sl10 0 25.8f
cload_slb10 slb10 0 25.8f
xsl11 key11 0 sl11 slb11 vddp 0 sl_driver
cload_sl11 sl11 0 25.8f
cload_slb11 slb11 0 25.8f
xsl12 key12 0 sl12 slb12 vddp 0 sl_driver
cload_sl12 sl12 0 25.8f
cload_slb12 slb12 0 25.8f
xsl13 key13 0 sl13 slb13 vddp 0 sl_driver
cload_sl13 sl13 0 25.8f
cload_slb13 slb13 0 25.8f
xsl14 key14 0 sl14 slb14 vddp 0 sl_driver
cload_sl14 sl14 0 25.8f
cload_slb14 slb14 0 25.8f
xsl15 key15 0 sl15 slb15 vddp 0 sl_driver
cload_sl15 sl15 0 25.8f
cload_slb15 slb15 0 25.8f
* Timer column on the replica row, and the chain-head buffer
xtimer sen 0 tl vddp 0 timer_driver
xtimer_buffer tl sen sen_d vddp 0 timer_buffer
cload_tl tl 0 12.7f
cload_head sen_d 0 49.1f
* Segment reset, with the other words' reset gates as a load
xcb cb sen_d cbi vdd 0 cb_driver
cload_cb cbi 0 301.4f
* Word, replica and sense; the bitlines rest low as the idle write drivers hold them
xword 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 0 cbi sen_d match vdd 0 pulkey_word
xreplica tl cbi sen_d replica_done vdd 0 pulkey_replica
xsense match match_n vdd 0 match_sense
xsense_done replica_done done_sense vdd 0 done_sense
xdone_delay done_sense done_n vdd 0 done_delay
xload_match match_n 0 0 vddl vddl l_match sky130_fd_sc_hd__buf_1
* Capture the flag in a kit flop clocked by the inverted done_n, as the sequencer does
xstrobe done_n 0 0 vddl vddl strobe sky130_fd_sc_hd__inv_1
xcapture strobe match_n 0 0 vddl vddl captured sky130_fd_sc_hd__dfxtp_1
* Stored word
.ic v(xword.xcell0.d)={1*vdd} v(xword.xcell0.db)={0*vdd} v(xword.xcell1.d)={0*vdd} v(xword.xcell1.db)={1*vdd} v(xword.xcell2.d)={1*vdd} v(xword.xcell2.db)={0*vdd} v(xword.xcell3.d)={0*vdd} v(xword.xcell3.db)={1*vdd}
.ic v(xword.xcell4.d)={0*vdd} v(xword.xcell4.db)={1*vdd} v(xword.xcell5.d)={1*vdd} v(xword.xcell5.db)={0*vdd} v(xword.xcell6.d)={0*vdd} v(xword.xcell6.db)={1*vdd} v(xword.xcell7.d)={1*vdd} v(xword.xcell7.db)={0*vdd}
.ic v(xword.xcell8.d)={1*vdd} v(xword.xcell8.db)={0*vdd} v(xword.xcell9.d)={0*vdd} v(xword.xcell9.db)={1*vdd} v(xword.xcell10.d)={1*vdd} v(xword.xcell10.db)={0*vdd} v(xword.xcell11.d)={0*vdd} v(xword.xcell11.db)={1*vdd}
.ic v(xword.xcell12.d)={0*vdd} v(xword.xcell12.db)={1*vdd} v(xword.xcell13.d)={1*vdd} v(xword.xcell13.db)={0*vdd} v(xword.xcell14.d)={0*vdd} v(xword.xcell14.db)={1*vdd} v(xword.xcell15.d)={1*vdd} v(xword.xcell15.db)={0*vdd}
.tran 50p 145n 0 50p
.meas tran t_done1 when v(done_n)='vdd/2' fall=1
.meas tran flag1 find v(captured) at=24n
.meas tran t_done2 when v(done_n)='vdd/2' fall=2
.meas tran flag2 find v(captured) at=44n
.meas tran t_match1 when v(match_n)='vdd/2' fall=1
.meas tran t_done3 when v(done_n)='vdd/2' fall=3
.meas tran flag3 find v(captured) at=64n
.meas tran t_done4 when v(done_n)='vdd/2' fall=4
.meas tran flag4 find v(captured) at=84n
.meas tran t_done5 when v(done_n)='vdd/2' fall=5
.meas tran flag5 find v(captured) at=104n
.meas tran t_done6 when v(done_n)='vdd/2' fall=6
.meas tran flag6 find v(captured) at=124n
.meas tran t_match2 when v(match_n)='vdd/2' fall=2
.meas tran t_done7 when v(done_n)='vdd/2' fall=7
.meas tran flag7 find v(captured) at=144n
.meas tran errors param='(flag1 < vdd/2 ? 1 : 0) + (t_done1 > 20n ? 1 : 0) + (flag2 > vdd/2 ? 1 : 0) + (t_done2 > 40n ? 1 : 0) + (flag3 < vdd/2 ? 1 : 0) + (t_done3 > 60n ? 1 : 0) + (flag4 < vdd/2 ? 1 : 0) + (t_done4 > 80n ? 1 : 0) + (flag5 < vdd/2 ? 1 : 0) + (t_done5 > 100n ? 1 : 0) + (flag6 > vdd/2 ? 1 : 0) + (t_done6 > 120n ? 1 : 0) + (flag7 < vdd/2 ? 1 : 0) + (t_done7 > 140n ? 1 : 0)'
.meas tran margin_ns param='min((t_done2 - t_match1), (t_done6 - t_match2))*1e9'
