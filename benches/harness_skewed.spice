* Pulkey bench harness with skew
* Written by benches/make_benches.py; edit the script, not this file.

* Supplies: the macro alone on vdd, the program's drivers and loads on vddl
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
* Program with the sequencer, in Icarus; vectors are listed MSB first
aprogram [d_match_n15 d_match_n14 d_match_n13 d_match_n12 d_match_n11 d_match_n10 d_match_n9 d_match_n8 d_match_n7 d_match_n6 d_match_n5 d_match_n4 d_match_n3 d_match_n2 d_match_n1 d_match_n0 d_done_n] [d_key15 d_key14 d_key13 d_key12 d_key11 d_key10 d_key9 d_key8 d_key7 d_key6 d_key5 d_key4 d_key3 d_key2 d_key1 d_key0 d_sen d_cb_n d_wl15 d_wl14 d_wl13 d_wl12 d_wl11 d_wl10 d_wl9 d_wl8 d_wl7 d_wl6 d_wl5 d_wl4 d_wl3 d_wl2 d_wl1 d_wl0 d_wdata15 d_wdata14 d_wdata13 d_wdata12 d_wdata11 d_wdata10 d_wdata9 d_wdata8 d_wdata7 d_wdata6 d_wdata5 d_wdata4 d_wdata3 d_wdata2 d_wdata1 d_wdata0 d_wen d_hdr_weak d_hdr_main d_iso_n d_clk d_valid d_hit] null program
* Convert the program's outputs
* Delay the keys by key_lead, then the keys or sen by the skew parameter, 10 ps at the least
adelay_key0 d_key0 s_key0 key_delay
adelay_key1 d_key1 s_key1 key_delay
adelay_key2 d_key2 s_key2 key_delay
adelay_key3 d_key3 s_key3 key_delay
adelay_key4 d_key4 s_key4 key_delay
adelay_key5 d_key5 s_key5 key_delay
adelay_key6 d_key6 s_key6 key_delay
adelay_key7 d_key7 s_key7 key_delay
adelay_key8 d_key8 s_key8 key_delay
adelay_key9 d_key9 s_key9 key_delay
adelay_key10 d_key10 s_key10 key_delay
adelay_key11 d_key11 s_key11 key_delay
adelay_key12 d_key12 s_key12 key_delay
adelay_key13 d_key13 s_key13 key_delay
adelay_key14 d_key14 s_key14 key_delay
adelay_key15 d_key15 s_key15 key_delay
adelay_sen d_sen s_sen sen_delay
.model key_delay d_buffer rise_delay={10p + key_lead + max(skew, 0)} fall_delay={10p + key_lead + max(skew, 0)}
.model sen_delay d_buffer rise_delay={10p + max(-skew, 0)} fall_delay={10p + max(-skew, 0)}
adac [s_key0 s_key1 s_key2 s_key3 s_key4 s_key5 s_key6 s_key7 s_key8 s_key9 s_key10 s_key11 s_key12 s_key13 s_key14 s_key15 s_sen d_cb_n d_wl0 d_wl1 d_wl2 d_wl3 d_wl4 d_wl5 d_wl6 d_wl7 d_wl8 d_wl9 d_wl10 d_wl11 d_wl12 d_wl13 d_wl14 d_wl15 d_wdata0 d_wdata1 d_wdata2 d_wdata3 d_wdata4 d_wdata5 d_wdata6 d_wdata7 d_wdata8 d_wdata9 d_wdata10 d_wdata11 d_wdata12 d_wdata13 d_wdata14 d_wdata15 d_wen d_hdr_weak d_hdr_main d_iso_n d_clk d_valid d_hit] [p_key0 p_key1 p_key2 p_key3 p_key4 p_key5 p_key6 p_key7 p_key8 p_key9 p_key10 p_key11 p_key12 p_key13 p_key14 p_key15 p_sen p_cb_n p_wl0 p_wl1 p_wl2 p_wl3 p_wl4 p_wl5 p_wl6 p_wl7 p_wl8 p_wl9 p_wl10 p_wl11 p_wl12 p_wl13 p_wl14 p_wl15 p_wdata0 p_wdata1 p_wdata2 p_wdata3 p_wdata4 p_wdata5 p_wdata6 p_wdata7 p_wdata8 p_wdata9 p_wdata10 p_wdata11 p_wdata12 p_wdata13 p_wdata14 p_wdata15 p_wen p_hdr_weak p_hdr_main p_iso_n clk valid hit] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
* Drive every pin through a kit buffer on the logic supply, or a kit inverter where it rests high
xdrive_key0 p_key0 0 0 vddl vddl key0 sky130_fd_sc_hd__buf_2
xdrive_key1 p_key1 0 0 vddl vddl key1 sky130_fd_sc_hd__buf_2
xdrive_key2 p_key2 0 0 vddl vddl key2 sky130_fd_sc_hd__buf_2
xdrive_key3 p_key3 0 0 vddl vddl key3 sky130_fd_sc_hd__buf_2
xdrive_key4 p_key4 0 0 vddl vddl key4 sky130_fd_sc_hd__buf_2
xdrive_key5 p_key5 0 0 vddl vddl key5 sky130_fd_sc_hd__buf_2
xdrive_key6 p_key6 0 0 vddl vddl key6 sky130_fd_sc_hd__buf_2
xdrive_key7 p_key7 0 0 vddl vddl key7 sky130_fd_sc_hd__buf_2
xdrive_key8 p_key8 0 0 vddl vddl key8 sky130_fd_sc_hd__buf_2
xdrive_key9 p_key9 0 0 vddl vddl key9 sky130_fd_sc_hd__buf_2
xdrive_key10 p_key10 0 0 vddl vddl key10 sky130_fd_sc_hd__buf_2
xdrive_key11 p_key11 0 0 vddl vddl key11 sky130_fd_sc_hd__buf_2
xdrive_key12 p_key12 0 0 vddl vddl key12 sky130_fd_sc_hd__buf_2
xdrive_key13 p_key13 0 0 vddl vddl key13 sky130_fd_sc_hd__buf_2
xdrive_key14 p_key14 0 0 vddl vddl key14 sky130_fd_sc_hd__buf_2
xdrive_key15 p_key15 0 0 vddl vddl key15 sky130_fd_sc_hd__buf_2
xdrive_sen p_sen 0 0 vddl vddl sen sky130_fd_sc_hd__buf_2
xdrive_cb p_cb_n 0 0 vddl vddl cb sky130_fd_sc_hd__inv_2
xdrive_wl0 p_wl0 0 0 vddl vddl wl0 sky130_fd_sc_hd__buf_2
xdrive_wl1 p_wl1 0 0 vddl vddl wl1 sky130_fd_sc_hd__buf_2
xdrive_wl2 p_wl2 0 0 vddl vddl wl2 sky130_fd_sc_hd__buf_2
xdrive_wl3 p_wl3 0 0 vddl vddl wl3 sky130_fd_sc_hd__buf_2
xdrive_wl4 p_wl4 0 0 vddl vddl wl4 sky130_fd_sc_hd__buf_2
xdrive_wl5 p_wl5 0 0 vddl vddl wl5 sky130_fd_sc_hd__buf_2
xdrive_wl6 p_wl6 0 0 vddl vddl wl6 sky130_fd_sc_hd__buf_2
xdrive_wl7 p_wl7 0 0 vddl vddl wl7 sky130_fd_sc_hd__buf_2
xdrive_wl8 p_wl8 0 0 vddl vddl wl8 sky130_fd_sc_hd__buf_2
xdrive_wl9 p_wl9 0 0 vddl vddl wl9 sky130_fd_sc_hd__buf_2
xdrive_wl10 p_wl10 0 0 vddl vddl wl10 sky130_fd_sc_hd__buf_2
xdrive_wl11 p_wl11 0 0 vddl vddl wl11 sky130_fd_sc_hd__buf_2
xdrive_wl12 p_wl12 0 0 vddl vddl wl12 sky130_fd_sc_hd__buf_2
xdrive_wl13 p_wl13 0 0 vddl vddl wl13 sky130_fd_sc_hd__buf_2
xdrive_wl14 p_wl14 0 0 vddl vddl wl14 sky130_fd_sc_hd__buf_2
xdrive_wl15 p_wl15 0 0 vddl vddl wl15 sky130_fd_sc_hd__buf_2
xdrive_wdata0 p_wdata0 0 0 vddl vddl wdata0 sky130_fd_sc_hd__buf_2
xdrive_wdata1 p_wdata1 0 0 vddl vddl wdata1 sky130_fd_sc_hd__buf_2
xdrive_wdata2 p_wdata2 0 0 vddl vddl wdata2 sky130_fd_sc_hd__buf_2
xdrive_wdata3 p_wdata3 0 0 vddl vddl wdata3 sky130_fd_sc_hd__buf_2
xdrive_wdata4 p_wdata4 0 0 vddl vddl wdata4 sky130_fd_sc_hd__buf_2
xdrive_wdata5 p_wdata5 0 0 vddl vddl wdata5 sky130_fd_sc_hd__buf_2
xdrive_wdata6 p_wdata6 0 0 vddl vddl wdata6 sky130_fd_sc_hd__buf_2
xdrive_wdata7 p_wdata7 0 0 vddl vddl wdata7 sky130_fd_sc_hd__buf_2
xdrive_wdata8 p_wdata8 0 0 vddl vddl wdata8 sky130_fd_sc_hd__buf_2
xdrive_wdata9 p_wdata9 0 0 vddl vddl wdata9 sky130_fd_sc_hd__buf_2
xdrive_wdata10 p_wdata10 0 0 vddl vddl wdata10 sky130_fd_sc_hd__buf_2
xdrive_wdata11 p_wdata11 0 0 vddl vddl wdata11 sky130_fd_sc_hd__buf_2
xdrive_wdata12 p_wdata12 0 0 vddl vddl wdata12 sky130_fd_sc_hd__buf_2
xdrive_wdata13 p_wdata13 0 0 vddl vddl wdata13 sky130_fd_sc_hd__buf_2
xdrive_wdata14 p_wdata14 0 0 vddl vddl wdata14 sky130_fd_sc_hd__buf_2
xdrive_wdata15 p_wdata15 0 0 vddl vddl wdata15 sky130_fd_sc_hd__buf_2
xdrive_wen p_wen 0 0 vddl vddl wen sky130_fd_sc_hd__buf_2
xdrive_hdr_weak_n p_hdr_weak 0 0 vddl vddl hdr_weak_n sky130_fd_sc_hd__inv_2
xdrive_hdr_main_n p_hdr_main 0 0 vddl vddl hdr_main_n sky130_fd_sc_hd__inv_2
xdrive_iso p_iso_n 0 0 vddl vddl iso sky130_fd_sc_hd__inv_2
* Macro
xmacro key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 sen cb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wen hdr_weak_n hdr_main_n iso match_n0 match_n1 match_n2 match_n3 match_n4 match_n5 match_n6 match_n7 match_n8 match_n9 match_n10 match_n11 match_n12 match_n13 match_n14 match_n15 done_n vdd 0 pulkey_macro
* Load every flag with a kit buffer, and read it back
* Start the pins at their reset levels: power-down, header off, segments in reset
.ic v(hdr_weak_n)={vdd} v(hdr_main_n)={vdd} v(iso)={vdd} v(cb)={vdd}
xload_match_n0 match_n0 0 0 vddl vddl l_match_n0 sky130_fd_sc_hd__buf_1
xload_match_n1 match_n1 0 0 vddl vddl l_match_n1 sky130_fd_sc_hd__buf_1
xload_match_n2 match_n2 0 0 vddl vddl l_match_n2 sky130_fd_sc_hd__buf_1
xload_match_n3 match_n3 0 0 vddl vddl l_match_n3 sky130_fd_sc_hd__buf_1
xload_match_n4 match_n4 0 0 vddl vddl l_match_n4 sky130_fd_sc_hd__buf_1
xload_match_n5 match_n5 0 0 vddl vddl l_match_n5 sky130_fd_sc_hd__buf_1
xload_match_n6 match_n6 0 0 vddl vddl l_match_n6 sky130_fd_sc_hd__buf_1
xload_match_n7 match_n7 0 0 vddl vddl l_match_n7 sky130_fd_sc_hd__buf_1
xload_match_n8 match_n8 0 0 vddl vddl l_match_n8 sky130_fd_sc_hd__buf_1
xload_match_n9 match_n9 0 0 vddl vddl l_match_n9 sky130_fd_sc_hd__buf_1
xload_match_n10 match_n10 0 0 vddl vddl l_match_n10 sky130_fd_sc_hd__buf_1
xload_match_n11 match_n11 0 0 vddl vddl l_match_n11 sky130_fd_sc_hd__buf_1
xload_match_n12 match_n12 0 0 vddl vddl l_match_n12 sky130_fd_sc_hd__buf_1
xload_match_n13 match_n13 0 0 vddl vddl l_match_n13 sky130_fd_sc_hd__buf_1
xload_match_n14 match_n14 0 0 vddl vddl l_match_n14 sky130_fd_sc_hd__buf_1
xload_match_n15 match_n15 0 0 vddl vddl l_match_n15 sky130_fd_sc_hd__buf_1
xload_done_n done_n 0 0 vddl vddl l_done_n sky130_fd_sc_hd__buf_1
aadc [l_match_n0 l_match_n1 l_match_n2 l_match_n3 l_match_n4 l_match_n5 l_match_n6 l_match_n7 l_match_n8 l_match_n9 l_match_n10 l_match_n11 l_match_n12 l_match_n13 l_match_n14 l_match_n15 l_done_n] [d_match_n0 d_match_n1 d_match_n2 d_match_n3 d_match_n4 d_match_n5 d_match_n6 d_match_n7 d_match_n8 d_match_n9 d_match_n10 d_match_n11 d_match_n12 d_match_n13 d_match_n14 d_match_n15 d_done_n] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
