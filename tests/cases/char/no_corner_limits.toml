# ----------------------------------------------------------------------------
# no_corner_limits.toml      limits file without a corner table
# ----------------------------------------------------------------------------

kind = "cells"
kit  = "ihp-sg13g2"

[signoff]
vdd = 1.2
