Pulkey word: one word with its switch, reset, sense and the replica
.include ../spice/pulkey_word.spice
.include ../spice/pulkey_replica.spice
.include word_harness.spice
.end
