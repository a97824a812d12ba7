# ===========================================================================
# fill_sizes.toml  Known sizes for the fill tests
# ===========================================================================

[fill_cell]
wp     = 2.0
wn     = 0.42
length = 0.1234567
units  = 8

[fill_other]
wide   = 1234567.0
