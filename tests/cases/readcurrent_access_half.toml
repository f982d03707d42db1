# Read port with the access at half the signed-off width, the driver as signed off, in um
[access]
w = 0.42
l = 0.15

[driver]
w = 0.84
l = 0.15
