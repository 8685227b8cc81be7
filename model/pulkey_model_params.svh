// Pulkey model parameters
// Hand-set tt defaults from the README figures, not yet written by a
// generator; a later step writes this file from the block benches.

// Delays (ns)
parameter real TIMER_NS  = 0.45,  // sen pin to the chain heads (timer column and buffer)
parameter real STAGE_NS  = 0.10,  // one matching bit of a chain
parameter real SENSE_NS  = 0.50,  // last segment to the match_n pin
parameter real STROBE_NS = 0.20,  // replica sense to done_n (done_delay)
parameter real RESET_NS  = 0.70,  // cb pin rising to done_n rising
parameter real WAKE_NS   = 22.7,  // header enable to the first correct flag

// Energies (pJ)
parameter real SEARCH_LINE_PJ = 0.144,  // one search line pair that changes
parameter real CB_PJ          = 1.21,   // one cb pulse
parameter real SEGMENT_PJ     = 0.043,  // one matchline segment charged
parameter real TIMER_PJ       = 0.47,   // timer column and its buffer
parameter real REPLICA_PJ     = 0.07,   // replica row and its sense

// Currents (uA)
// The retention figure is the ff_hot one, the corner where its limit is set.
parameter real RETENTION_UA = 0.58
