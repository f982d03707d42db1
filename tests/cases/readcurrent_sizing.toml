# Read port of the signed-off 8T sizing, widths and lengths in um, until designs/cell8t.toml carries it
[driver]
w = 0.84
l = 0.15

[access]
w = 0.84
l = 0.15
