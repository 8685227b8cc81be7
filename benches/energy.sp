Pulkey search energy: two warm-up searches, then ten back-to-back searches for stored keys of random unique words
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include ../spice/pulkey_array.spice
.include ../spice/pulkey_macro.spice
.include harness.spice
.include preset_random.spice
* Delay the logic's outputs by more than the largest step, so that d_cosim never cuts a step that the
* solver may then back up behind the logic, which cannot follow it back
.model program d_cosim simulation="ivlng" sim_args=["$ROOT/build/benches/energy.vvp"] delay=60p

.tran 20p 180n 0 50p uic
* Split the supply by block over the ten searches accepted from 45 ns, after two warm-up searches
.include energy_probes.spice
.meas tran idle_charge integ i(vdd) from=160n to=170n
.meas tran idle_pj param='-idle_charge*vdd*1e12'
.end
