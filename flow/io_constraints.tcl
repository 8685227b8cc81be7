# Pulkey sequencer pin placement
# Sourced by the stock floorplan step (IO_CONSTRAINTS).

# Keep the loop's pins together
# done_n reaches sen's, cb's, the launch and the key gates, and its wire is part of the loop, so done_n,
# sen and cb share one edge and the placer keeps that logic near them.
set_io_pin_constraint -group -order -pin_names {sen done_n cb} -region left:*
