# ----------------------------------------------------------------------------
# no_vdd_limits.toml      limits file with a corner short of vdd
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
temp    = 125
