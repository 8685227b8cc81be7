* Pulkey ternary macro
* Written by spice/make_levels.py; edit the script, not this file.

.subckt pulkey_ternary_macro key0 key1 key2 key3 key4 key5 key6 key7 key8 key9 key10 key11 key12 key13 key14 key15 sen cb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wdata0 wdata1 wdata2 wdata3 wdata4 wdata5 wdata6 wdata7 wdata8 wdata9 wdata10 wdata11 wdata12 wdata13 wdata14 wdata15 wzero0 wzero1 wzero2 wzero3 wzero4 wzero5 wzero6 wzero7 wzero8 wzero9 wzero10 wzero11 wzero12 wzero13 wzero14 wzero15 wen hdr_weak_n hdr_main_n iso match_n0 match_n1 match_n2 match_n3 match_n4 match_n5 match_n6 match_n7 match_n8 match_n9 match_n10 match_n11 match_n12 match_n13 match_n14 match_n15 done_n vdd vss
* Switched periphery rail
xheader hdr_weak_n hdr_main_n vdd vddp header
* Search-line drivers
xsl0 key0 iso sl0 slb0 vddp vss sl_driver
xsl1 key1 iso sl1 slb1 vddp vss sl_driver
xsl2 key2 iso sl2 slb2 vddp vss sl_driver
xsl3 key3 iso sl3 slb3 vddp vss sl_driver
xsl4 key4 iso sl4 slb4 vddp vss sl_driver
xsl5 key5 iso sl5 slb5 vddp vss sl_driver
xsl6 key6 iso sl6 slb6 vddp vss sl_driver
xsl7 key7 iso sl7 slb7 vddp vss sl_driver
xsl8 key8 iso sl8 slb8 vddp vss sl_driver
xsl9 key9 iso sl9 slb9 vddp vss sl_driver
xsl10 key10 iso sl10 slb10 vddp vss sl_driver
xsl11 key11 iso sl11 slb11 vddp vss sl_driver
xsl12 key12 iso sl12 slb12 vddp vss sl_driver
xsl13 key13 iso sl13 slb13 vddp vss sl_driver
xsl14 key14 iso sl14 slb14 vddp vss sl_driver
xsl15 key15 iso sl15 slb15 vddp vss sl_driver
* Timer column, the tl half of a search-line driver on the replica row
xtimer sen iso tl vddp vss timer_driver
xtimer_buffer tl sen sen_d vddp vss timer_buffer
* Wordline and write drivers
xwl0 wl0 wli0 vddp vss wl_driver
xwl1 wl1 wli1 vddp vss wl_driver
xwl2 wl2 wli2 vddp vss wl_driver
xwl3 wl3 wli3 vddp vss wl_driver
xwl4 wl4 wli4 vddp vss wl_driver
xwl5 wl5 wli5 vddp vss wl_driver
xwl6 wl6 wli6 vddp vss wl_driver
xwl7 wl7 wli7 vddp vss wl_driver
xwl8 wl8 wli8 vddp vss wl_driver
xwl9 wl9 wli9 vddp vss wl_driver
xwl10 wl10 wli10 vddp vss wl_driver
xwl11 wl11 wli11 vddp vss wl_driver
xwl12 wl12 wli12 vddp vss wl_driver
xwl13 wl13 wli13 vddp vss wl_driver
xwl14 wl14 wli14 vddp vss wl_driver
xwl15 wl15 wli15 vddp vss wl_driver
xwrite0 wdata0 wen bl0 blb0 vddp vss write_driver
xwrite1 wdata1 wen bl1 blb1 vddp vss write_driver
xwrite2 wdata2 wen bl2 blb2 vddp vss write_driver
xwrite3 wdata3 wen bl3 blb3 vddp vss write_driver
xwrite4 wdata4 wen bl4 blb4 vddp vss write_driver
xwrite5 wdata5 wen bl5 blb5 vddp vss write_driver
xwrite6 wdata6 wen bl6 blb6 vddp vss write_driver
xwrite7 wdata7 wen bl7 blb7 vddp vss write_driver
xwrite8 wdata8 wen bl8 blb8 vddp vss write_driver
xwrite9 wdata9 wen bl9 blb9 vddp vss write_driver
xwrite10 wdata10 wen bl10 blb10 vddp vss write_driver
xwrite11 wdata11 wen bl11 blb11 vddp vss write_driver
xwrite12 wdata12 wen bl12 blb12 vddp vss write_driver
xwrite13 wdata13 wen bl13 blb13 vddp vss write_driver
xwrite14 wdata14 wen bl14 blb14 vddp vss write_driver
xwrite15 wdata15 wen bl15 blb15 vddp vss write_driver
* Write drivers of the zero latches, on the same wen, so a word and its mask land in one pulse
xwrite_zero0 wzero0 wen blzero0 blbzero0 vddp vss write_driver
xwrite_zero1 wzero1 wen blzero1 blbzero1 vddp vss write_driver
xwrite_zero2 wzero2 wen blzero2 blbzero2 vddp vss write_driver
xwrite_zero3 wzero3 wen blzero3 blbzero3 vddp vss write_driver
xwrite_zero4 wzero4 wen blzero4 blbzero4 vddp vss write_driver
xwrite_zero5 wzero5 wen blzero5 blbzero5 vddp vss write_driver
xwrite_zero6 wzero6 wen blzero6 blbzero6 vddp vss write_driver
xwrite_zero7 wzero7 wen blzero7 blbzero7 vddp vss write_driver
xwrite_zero8 wzero8 wen blzero8 blbzero8 vddp vss write_driver
xwrite_zero9 wzero9 wen blzero9 blbzero9 vddp vss write_driver
xwrite_zero10 wzero10 wen blzero10 blbzero10 vddp vss write_driver
xwrite_zero11 wzero11 wen blzero11 blbzero11 vddp vss write_driver
xwrite_zero12 wzero12 wen blzero12 blbzero12 vddp vss write_driver
xwrite_zero13 wzero13 wen blzero13 blbzero13 vddp vss write_driver
xwrite_zero14 wzero14 wen blzero14 blbzero14 vddp vss write_driver
xwrite_zero15 wzero15 wen blzero15 blbzero15 vddp vss write_driver
* Segment reset on the always-on rail, held until sen_d has fallen
xcb cb sen_d cbi vdd vss cb_driver
* Array with its replica row
xarray vdd vss bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 blzero0 blzero1 blzero2 blzero3 blzero4 blzero5 blzero6 blzero7 blzero8 blzero9 blzero10 blzero11 blzero12 blzero13 blzero14 blzero15 blbzero0 blbzero1 blbzero2 blbzero3 blbzero4 blbzero5 blbzero6 blbzero7 blbzero8 blbzero9 blbzero10 blbzero11 blbzero12 blbzero13 blbzero14 blbzero15 sl0 sl1 sl2 sl3 sl4 sl5 sl6 sl7 sl8 sl9 sl10 sl11 sl12 sl13 sl14 sl15 slb0 slb1 slb2 slb3 slb4 slb5 slb6 slb7 slb8 slb9 slb10 slb11 slb12 slb13 slb14 slb15 wli0 wli1 wli2 wli3 wli4 wli5 wli6 wli7 wli8 wli9 wli10 wli11 wli12 wli13 wli14 wli15 cbi sen_d tl seg0 seg1 seg2 seg3 seg4 seg5 seg6 seg7 seg8 seg9 seg10 seg11 seg12 seg13 seg14 seg15 replica_done pulkey_ternary_array
* Match sense
xsense0 seg0 match_n0 vdd vss match_sense
xsense1 seg1 match_n1 vdd vss match_sense
xsense2 seg2 match_n2 vdd vss match_sense
xsense3 seg3 match_n3 vdd vss match_sense
xsense4 seg4 match_n4 vdd vss match_sense
xsense5 seg5 match_n5 vdd vss match_sense
xsense6 seg6 match_n6 vdd vss match_sense
xsense7 seg7 match_n7 vdd vss match_sense
xsense8 seg8 match_n8 vdd vss match_sense
xsense9 seg9 match_n9 vdd vss match_sense
xsense10 seg10 match_n10 vdd vss match_sense
xsense11 seg11 match_n11 vdd vss match_sense
xsense12 seg12 match_n12 vdd vss match_sense
xsense13 seg13 match_n13 vdd vss match_sense
xsense14 seg14 match_n14 vdd vss match_sense
xsense15 seg15 match_n15 vdd vss match_sense
* Replica sense with a pull-up of its own, so done_n rises soon after the reset
xsense_done replica_done done_sense vdd vss done_sense
xdone_delay done_sense done_n vdd vss done_delay
* Power-down clamps
xclamp_wli0 iso wli0 vss pd_clamp
xclamp_wli1 iso wli1 vss pd_clamp
xclamp_wli2 iso wli2 vss pd_clamp
xclamp_wli3 iso wli3 vss pd_clamp
xclamp_wli4 iso wli4 vss pd_clamp
xclamp_wli5 iso wli5 vss pd_clamp
xclamp_wli6 iso wli6 vss pd_clamp
xclamp_wli7 iso wli7 vss pd_clamp
xclamp_wli8 iso wli8 vss pd_clamp
xclamp_wli9 iso wli9 vss pd_clamp
xclamp_wli10 iso wli10 vss pd_clamp
xclamp_wli11 iso wli11 vss pd_clamp
xclamp_wli12 iso wli12 vss pd_clamp
xclamp_wli13 iso wli13 vss pd_clamp
xclamp_wli14 iso wli14 vss pd_clamp
xclamp_wli15 iso wli15 vss pd_clamp
xclamp_sl0 iso sl0 vss pd_clamp
xclamp_sl1 iso sl1 vss pd_clamp
xclamp_sl2 iso sl2 vss pd_clamp
xclamp_sl3 iso sl3 vss pd_clamp
xclamp_sl4 iso sl4 vss pd_clamp
xclamp_sl5 iso sl5 vss pd_clamp
xclamp_sl6 iso sl6 vss pd_clamp
xclamp_sl7 iso sl7 vss pd_clamp
xclamp_sl8 iso sl8 vss pd_clamp
xclamp_sl9 iso sl9 vss pd_clamp
xclamp_sl10 iso sl10 vss pd_clamp
xclamp_sl11 iso sl11 vss pd_clamp
xclamp_sl12 iso sl12 vss pd_clamp
xclamp_sl13 iso sl13 vss pd_clamp
xclamp_sl14 iso sl14 vss pd_clamp
xclamp_sl15 iso sl15 vss pd_clamp
xclamp_slb0 iso slb0 vss pd_clamp
xclamp_slb1 iso slb1 vss pd_clamp
xclamp_slb2 iso slb2 vss pd_clamp
xclamp_slb3 iso slb3 vss pd_clamp
xclamp_slb4 iso slb4 vss pd_clamp
xclamp_slb5 iso slb5 vss pd_clamp
xclamp_slb6 iso slb6 vss pd_clamp
xclamp_slb7 iso slb7 vss pd_clamp
xclamp_slb8 iso slb8 vss pd_clamp
xclamp_slb9 iso slb9 vss pd_clamp
xclamp_slb10 iso slb10 vss pd_clamp
xclamp_slb11 iso slb11 vss pd_clamp
xclamp_slb12 iso slb12 vss pd_clamp
xclamp_slb13 iso slb13 vss pd_clamp
xclamp_slb14 iso slb14 vss pd_clamp
xclamp_slb15 iso slb15 vss pd_clamp
xclamp_tl iso tl vss pd_clamp
xclamp_sen_d iso sen_d vss pd_clamp
.ends pulkey_ternary_macro
