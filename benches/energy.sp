Pulkey search energy: ten back-to-back searches for stored keys
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/energy.vvp"] delay=10p

.tran 50p 150n uic
.save i(vdd) @m.xmacro.xheader.xmm.msky130_fd_pr__pfet_01v8_hvt[id] @m.xmacro.xheader.xmw.msky130_fd_pr__pfet_01v8_hvt[id]
* Integrate the macro supply over the ten search cycles, 15 ns to 115 ns
.meas tran charge integ i(vdd) from=14.9n to=114.9n
.meas tran energy_pj param='-charge*vdd/10*1e12'
.meas tran idle_charge integ i(vdd) from=130n to=140n
.meas tran idle_pj param='-idle_charge*vdd*1e12'
* Split off the switched periphery, fed through the two header stages
.meas tran charge_main integ @m.xmacro.xheader.xmm.msky130_fd_pr__pfet_01v8_hvt[id] from=14.9n to=114.9n
.meas tran charge_weak integ @m.xmacro.xheader.xmw.msky130_fd_pr__pfet_01v8_hvt[id] from=14.9n to=114.9n
.meas tran periphery_pj param='(charge_main + charge_weak)*vdd/10*1e12'
.meas tran always_on_pj param='energy_pj - periphery_pj'
.end
