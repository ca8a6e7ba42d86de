# Filler cells before detailed routing, so that the router sees them (`signoff help closing`,
# ihp-sg13g2: placed before detailed routing, they are clean). FILL_CELLS holds no decap.
filler_placement $::env(FILL_CELLS)
check_placement
