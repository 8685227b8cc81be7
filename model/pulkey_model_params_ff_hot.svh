// Pulkey model parameters
// Written by model/characterise.py from the model bench's block deck at ff_hot and kept by
// make model_corners; edit the script, not this file. WAKE_NS and RETENTION_UA are carried from the
// wake-up and retention benches (see the script).

// Delays (ns)
parameter real TIMER_NS         = 0.5297,  // sen pin to the chain heads (timer column and buffer)
parameter real STAGE_NS         = 0.0847,  // one matching bit of a word's chain
parameter real SENSE_NS         = 0.0177,  // last segment to the match_n pin
parameter real REPLICA_STAGE_NS = 0.0811,  // one stage of the replica chain
parameter real STROBE_NS        = 0.5061,  // replica end to done_n falling (done_sense and done_delay)
parameter real RESET_NS         = 0.5885,  // cb pin rising to done_n rising
parameter real WAKE_NS          = 22.10,  // header enable to the first correct flag

// Energies (pJ)
parameter real SEARCH_LINE_PJ   = 0.1610,  // one search line pair that changes
parameter real CB_PJ            = 1.5446,  // one cb pulse
parameter real SEGMENT_PJ       = 0.0369,  // one matchline segment charged
parameter real TIMER_PJ         = 0.4935,  // timer column and its buffer
parameter real REPLICA_PJ       = 0.7829,  // replica row and its sense
parameter real FLAG_PJ          = 0.0123,  // one match flag lowered

// Currents (uA)
// The retention figure is the ff_hot one, the corner where its limit is set.
parameter real RETENTION_UA     = 0.53
