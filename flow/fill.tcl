# fillers go in ahead of the router, so it sees their rails
filler_placement $::env(FILL_CELLS)
check_placement
