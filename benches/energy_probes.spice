* Pulkey energy probes
* Written by benches/make_benches.py; edit the script, not this file.

.save i(vdd) @m.xmacro.xtimer.xmip.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer.xmbp1.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer.xmbp2.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer.xmsp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer_buffer.xmap.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer_buffer.xmd1p.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer_buffer.xmgp1.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer_buffer.xmgp2.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xtimer_buffer.xmbp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xcb.xmhp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xcb.xmap1.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xcb.xmap2.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xcb.xmbp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xsense0.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense1.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense2.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense3.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense4.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense5.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense6.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense7.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense8.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense9.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense10.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense11.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense12.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense13.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense14.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense15.xmp.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xsense_done.xmp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xdone_delay.xmap.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xdone_delay.xmbp.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xheader.xmw.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xheader.xmm.msky130_fd_pr__pfet_01v8_hvt[id]
.save v(xmacro.xarray.xword0_pu) v(xmacro.xarray.xword1_pu) v(xmacro.xarray.xword2_pu) v(xmacro.xarray.xword3_pu) v(xmacro.xarray.xword4_pu) v(xmacro.xarray.xword5_pu) v(xmacro.xarray.xword6_pu) v(xmacro.xarray.xword7_pu) v(xmacro.xarray.xword8_pu) v(xmacro.xarray.xword9_pu) v(xmacro.xarray.xword10_pu) v(xmacro.xarray.xword11_pu) v(xmacro.xarray.xword12_pu) v(xmacro.xarray.xword13_pu) v(xmacro.xarray.xword14_pu) v(xmacro.xarray.xword15_pu) v(xmacro.xarray.xreplica_pu)
* Integrate the macro supply over the search cycles
.meas tran charge integ i(vdd) from=39.9n to=144.9n
.meas tran header_q0 integ @m.xmacro.xheader.xmw.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran header_q1 integ @m.xmacro.xheader.xmm.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran header_charge param='header_q0 + header_q1'
.meas tran timer_q0 integ @m.xmacro.xtimer.xmip.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran timer_q1 integ @m.xmacro.xtimer.xmbp1.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran timer_q2 integ @m.xmacro.xtimer.xmbp2.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran timer_q3 integ @m.xmacro.xtimer.xmsp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran timer_charge param='timer_q0 + timer_q1 + timer_q2 + timer_q3'
.meas tran buffer_q0 integ @m.xmacro.xtimer_buffer.xmap.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran buffer_q1 integ @m.xmacro.xtimer_buffer.xmd1p.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran buffer_q2 integ @m.xmacro.xtimer_buffer.xmgp1.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran buffer_q3 integ @m.xmacro.xtimer_buffer.xmgp2.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran buffer_q4 integ @m.xmacro.xtimer_buffer.xmbp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran buffer_charge param='buffer_q0 + buffer_q1 + buffer_q2 + buffer_q3 + buffer_q4'
.meas tran cb_q0 integ @m.xmacro.xcb.xmhp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran cb_q1 integ @m.xmacro.xcb.xmap1.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran cb_q2 integ @m.xmacro.xcb.xmap2.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran cb_q3 integ @m.xmacro.xcb.xmbp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran cb_charge param='cb_q0 + cb_q1 + cb_q2 + cb_q3'
.meas tran sense_q0 integ @m.xmacro.xsense0.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q1 integ @m.xmacro.xsense1.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q2 integ @m.xmacro.xsense2.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q3 integ @m.xmacro.xsense3.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q4 integ @m.xmacro.xsense4.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q5 integ @m.xmacro.xsense5.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q6 integ @m.xmacro.xsense6.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q7 integ @m.xmacro.xsense7.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q8 integ @m.xmacro.xsense8.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q9 integ @m.xmacro.xsense9.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q10 integ @m.xmacro.xsense10.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q11 integ @m.xmacro.xsense11.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q12 integ @m.xmacro.xsense12.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q13 integ @m.xmacro.xsense13.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q14 integ @m.xmacro.xsense14.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q15 integ @m.xmacro.xsense15.xmp.msky130_fd_pr__pfet_01v8_hvt[id] from=39.9n to=144.9n
.meas tran sense_q16 integ @m.xmacro.xsense_done.xmp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran sense_q17 integ @m.xmacro.xdone_delay.xmap.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran sense_q18 integ @m.xmacro.xdone_delay.xmbp.msky130_fd_pr__pfet_01v8[id] from=39.9n to=144.9n
.meas tran sense_charge param='sense_q0 + sense_q1 + sense_q2 + sense_q3 + sense_q4 + sense_q5 + sense_q6 + sense_q7 + sense_q8 + sense_q9 + sense_q10 + sense_q11 + sense_q12 + sense_q13 + sense_q14 + sense_q15 + sense_q16 + sense_q17 + sense_q18'
.meas tran energy_pj param='-charge*vdd/10*1e12'
.meas tran periphery_pj param='header_charge*vdd/10*1e12'
.meas tran timer_pj param='timer_charge*vdd/10*1e12'
.meas tran timer_buffer_pj param='buffer_charge*vdd/10*1e12'
.meas tran search_lines_pj param='periphery_pj - timer_pj - timer_buffer_pj'
.meas tran cb_driver_pj param='cb_charge*vdd/10*1e12'
.meas tran sense_pj param='sense_charge*vdd/10*1e12'
.meas tran array_pj param='energy_pj - periphery_pj - cb_driver_pj - sense_pj'
* Lowest pull-up rail of any word and of the replica
.meas tran pu_word0 min v(xmacro.xarray.xword0_pu) from=39.9n to=144.9n
.meas tran pu_word1 min v(xmacro.xarray.xword1_pu) from=39.9n to=144.9n
.meas tran pu_word2 min v(xmacro.xarray.xword2_pu) from=39.9n to=144.9n
.meas tran pu_word3 min v(xmacro.xarray.xword3_pu) from=39.9n to=144.9n
.meas tran pu_word4 min v(xmacro.xarray.xword4_pu) from=39.9n to=144.9n
.meas tran pu_word5 min v(xmacro.xarray.xword5_pu) from=39.9n to=144.9n
.meas tran pu_word6 min v(xmacro.xarray.xword6_pu) from=39.9n to=144.9n
.meas tran pu_word7 min v(xmacro.xarray.xword7_pu) from=39.9n to=144.9n
.meas tran pu_word8 min v(xmacro.xarray.xword8_pu) from=39.9n to=144.9n
.meas tran pu_word9 min v(xmacro.xarray.xword9_pu) from=39.9n to=144.9n
.meas tran pu_word10 min v(xmacro.xarray.xword10_pu) from=39.9n to=144.9n
.meas tran pu_word11 min v(xmacro.xarray.xword11_pu) from=39.9n to=144.9n
.meas tran pu_word12 min v(xmacro.xarray.xword12_pu) from=39.9n to=144.9n
.meas tran pu_word13 min v(xmacro.xarray.xword13_pu) from=39.9n to=144.9n
.meas tran pu_word14 min v(xmacro.xarray.xword14_pu) from=39.9n to=144.9n
.meas tran pu_word15 min v(xmacro.xarray.xword15_pu) from=39.9n to=144.9n
.meas tran pu_replica min v(xmacro.xarray.xreplica_pu) from=39.9n to=144.9n
.meas tran word_pu_min_v param='min(min(min(min(min(min(min(min(min(min(min(min(min(min(min(pu_word0, pu_word1), pu_word2), pu_word3), pu_word4), pu_word5), pu_word6), pu_word7), pu_word8), pu_word9), pu_word10), pu_word11), pu_word12), pu_word13), pu_word14), pu_word15)'
.meas tran replica_pu_min_v param='pu_replica'
