# ===========================================================================
# fill_flag.toml  Sizes with a width given as a boolean
# ===========================================================================

[fill_cell]
wp     = true
wn     = 0.42
length = 0.35
units  = 8
