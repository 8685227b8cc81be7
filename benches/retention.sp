Pulkey retention leakage: power-down, then the settled supply current
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_scattered.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/retention.vvp"] delay=510p

.tran 100p 330n 0 500p uic
.save i(vdd) v(xmacro.vddp)
* Average the macro supply after the rail has settled
.meas tran current avg i(vdd) from=250n to=320n
.meas tran leakage_ua param='-current*1e6'
.meas tran vddp_v find v(xmacro.vddp) at=320n
.end
