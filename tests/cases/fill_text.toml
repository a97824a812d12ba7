# ===========================================================================
# fill_text.toml  Sizes with a width given as text
# ===========================================================================

[fill_cell]
wp     = "2.0"
wn     = 0.42
length = 0.35
units  = 8
