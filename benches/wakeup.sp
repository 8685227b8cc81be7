Pulkey wake-up: power-down, wake-up, then every stored word searched
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/wakeup.vvp"] delay=10p

.tran 50p 310n uic
.save i(vdd) v(vdd) v(xmacro.vddp) v(hdr_weak_n) v(hdr_main_n) v(match_n0)
* Time from the weak header enable to the first match flag
* Skip the first 30 ns, where the pins settle from their initial conditions and power-down begins.
.meas tran t_wake when v(hdr_weak_n)='vdd/2' fall=1 td=30n
.meas tran t_main when v(hdr_main_n)='vdd/2' fall=1 td=30n
.meas tran t_match when v(match_n0)='vdd/2' fall=1 td=30n
.meas tran wakeup_ns param='(t_match - t_wake)*1e9'
.meas tran vddp_asleep_v find v(xmacro.vddp) when v(hdr_weak_n)='vdd/2' fall=1 td=30n
.meas tran vddp_drop_mv find par('(v(vdd) - v(xmacro.vddp))*1e3') when v(hdr_main_n)='vdd/2' fall=1 td=30n
* Peak in-rush before the first search is accepted at 105 ns
.meas tran peak max par('-i(vdd)') from=80n to=104n
.meas tran inrush_ma param='peak*1e3'
.end
