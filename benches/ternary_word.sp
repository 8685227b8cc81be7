Pulkey ternary word: one all-either word with its switch, reset, sense and the ternary replica
.include ../spice/pulkey_ternary_word.spice
.include ../spice/pulkey_ternary_replica.spice
.include ternary_word_harness.spice
.end
