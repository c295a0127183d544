# filler before detailed routing, so the router sees the final rows
filler_placement $::env(FILL_CELLS)
check_placement
