# ===========================================================================
# fill_garbled.toml  Sizes file that is not valid TOML
# ===========================================================================

[fill_cell
wp     = 2.0
wn     = 0.42 0.5
