// Pulkey model parameters
// Written by model/characterise.py from the model bench's block deck at tt and kept by
// make model; edit the script, not this file. WAKE_NS and RETENTION_UA are carried from the
// wake-up and retention benches (see the script).

// Delays (ns)
parameter real TIMER_NS         = 0.6637,  // sen pin to the chain heads (timer column and buffer)
parameter real STAGE_NS         = 0.1150,  // one matching bit of a word's chain
parameter real SENSE_NS         = 0.0277,  // last segment to the match_n pin
parameter real REPLICA_STAGE_NS = 0.1102,  // one stage of the replica chain
parameter real STROBE_NS        = 0.6954,  // replica end to done_n falling (done_sense and done_delay)
parameter real RESET_NS         = 0.7569,  // cb pin rising to done_n rising
parameter real WAKE_NS          = 22.77,  // header enable to the first correct flag

// Energies (pJ)
parameter real SEARCH_LINE_PJ   = 0.1180,  // one search line pair that changes
parameter real CB_PJ            = 1.2033,  // one cb pulse
parameter real SEGMENT_PJ       = 0.0298,  // one matchline segment charged
parameter real TIMER_PJ         = 0.3732,  // timer column and its buffer
parameter real REPLICA_PJ       = 0.6076,  // replica row and its sense
parameter real FLAG_PJ          = 0.0098,  // one match flag lowered

// Currents (uA)
// The retention figure is the ff_hot one, the corner where its limit is set.
parameter real RETENTION_UA     = 0.53
