Pulkey smoke run: four writes and six searches through the sequencer
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_zero.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/smoke.vvp"] delay=210p

.tran 50p 230n 0 200p uic
* Save only what is measured
.save v(xmacro.vddp)
* Report the switched rail while searching
.meas tran vddp_v avg v(xmacro.vddp) from=30n to=200n
.end
