Pulkey search delay: complement, then a key that matches word 0 in all 16 bits
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/search.vvp"] delay=60p

* Load done_n as the routed sequencer's done_n net does: 28 fF of wire and pins, from the flow's extraction
cwire_done_n done_n 0 28f

* Capture match_n0 in a kit flop clocked by the inverted done_n, as the sequencer does
xstrobe done_n 0 0 vddl vddl strobe sky130_fd_sc_hd__inv_1
xcapture strobe match_n0 0 0 vddl vddl captured sky130_fd_sc_hd__dfxtp_1

.tran 20p 70n 0 50p uic
.save v(sen) v(cb) v(match_n0) v(done_n) v(captured)
* Time the second search, accepted at 35 ns, from the sen pin
.meas tran t_sen when v(sen)='vdd/2' rise=1 td=34n
.meas tran t_match when v(match_n0)='vdd/2' fall=1 td=34n
.meas tran t_done when v(done_n)='vdd/2' fall=1 td=34n
.meas tran delay_ns param='(t_match - t_sen)*1e9'
.meas tran margin_ns param='(t_done - t_match)*1e9'
* Time the macro's part of the self-timed loop, and its reset half from the cb pin
.meas tran t_cb when v(cb)='vdd/2' rise=1 td=34n
.meas tran t_ready when v(done_n)='vdd/2' rise=1 td=34n
.meas tran reset_ns param='(t_ready - t_cb)*1e9'
.meas tran loop_ns param='(t_ready - t_sen)*1e9'
* Split the loop into its halves at the sen pin, and time done_n's low pulse
.meas tran t_sen_fall when v(sen)='vdd/2' fall=1 td=34n
.meas tran rise_half_ns param='(t_done - t_sen)*1e9'
.meas tran fall_half_ns param='(t_ready - t_sen_fall)*1e9'
.meas tran done_low_ns param='(t_ready - t_done)*1e9'
* Count flop captures that disagree: the complement misses at 34 ns, the key hits at 44 ns
.meas tran captured_miss find v(captured) at=34n
.meas tran captured_hit find v(captured) at=44n
.meas tran capture_errors param='(captured_miss < vdd/2 ? 1 : 0) + (captured_hit > vdd/2 ? 1 : 0)'
.end
