# A sizing with the driver alone
[driver]
w = 0.84
l = 0.15
