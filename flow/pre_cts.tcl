# Pulkey pre-CTS constraints
# Sourced by the stock CTS step (PRE_CTS_TCL). The tree builder follows done_n through the logic
# that takes it as data and would buffer those nets as clock nets; set_sense does not stop it. The
# gated clocks' ways out through sen's gate and mkey's selects would reach the ports.

# Disable the logic's done_n pins while the tree is built
# flow/post_cts.tcl enables them again before it reads the SDC.
source $::env(PULKEY_SDC)
set ::pulkey_disabled_pins [concat $done_n_logic $launch_logic $key_clock_pins]
puts "pre_cts: disable [llength $done_n_logic] done_n, [llength $launch_logic] gated clock logic and [llength $key_clock_pins] key gate clock pins for the tree builder"
set_disable_timing $::pulkey_disabled_pins
