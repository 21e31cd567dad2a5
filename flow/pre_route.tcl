# Fill cells (no decap) before detailed routing, so the router draws around them.
filler_placement $::env(FILL_CELLS)
check_placement
