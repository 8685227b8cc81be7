Pulkey key-to-sen skew: stored 0001, searched 0001 then 0000, twice
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness_skewed.spice
.include preset_skew.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/skew.vvp"] delay=210p
* Keys arrive this much after sen; negative is sen after the keys
.param skew=0

.tran 50p 90n 0 200p uic
* Save only what is measured
.save v(xmacro.vddp)
* Report the switched rail while searching
.meas tran vddp_v avg v(xmacro.vddp) from=30n to=80n
.end
