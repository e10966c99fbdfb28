# ----------------------------------------------------------------------------
# garbled_limits.toml      limits file with a unit after a number
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2 V
temp    = 25
