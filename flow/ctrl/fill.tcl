# fillers before detailed routing; the later fill step then finds no gap
filler_placement $::env(FILL_CELLS)
global_connect
check_placement
