Pulkey search delay: complement, then a key that matches word 0 in all 16 bits
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/search.vvp"] delay=10p

.tran 20p 60n uic
.save v(sen) v(match_n0) v(done_n)
* Time the second search, accepted at 25 ns, from the sen pin
.meas tran t_sen when v(sen)='vdd/2' rise=1 td=20n
.meas tran t_match when v(match_n0)='vdd/2' fall=1 td=20n
.meas tran t_done when v(done_n)='vdd/2' fall=1 td=20n
.meas tran delay_ns param='(t_match - t_sen)*1e9'
.meas tran margin_ns param='(t_done - t_match)*1e9'
.end
