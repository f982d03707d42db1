# The review's failing case: a 0.42 um port at half width, below the nfet models' 0.42 um
[driver]
w = 0.21
l = 0.15

[access]
w = 0.42
l = 0.15
