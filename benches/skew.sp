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
* The sequencer loads each key as clk falls, half a cycle before sen rises, so the keys are first held
* back by that half cycle: a skew of zero then puts each key change with sen, as at the latest done_n.
.param key_lead=5n
.param skew=0

.tran 50p 150n 0 200p uic
* Save only what is measured
.save v(xmacro.vddp) v(sen) v(key0)
* Report the switched rail while searching
.meas tran vddp_v avg v(xmacro.vddp) from=30n to=140n
* Time the second search's key against its sen: key0 falls from 0001 to 0000
.meas tran t_sen_second when v(sen)='vdd/2' rise=2
.meas tran t_key_second when v(key0)='vdd/2' fall=1
.meas tran key_lag_ns param='(t_key_second - t_sen_second)*1e9'
.end
