# Read port with the driver at half the signed-off width, the access as signed off, in um
[driver]
w = 0.42
l = 0.15

[access]
w = 0.84
l = 0.15
