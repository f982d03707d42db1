# The signed-off sense amplifier with the narrowest kickback-cancelling pair we may choose
cell = "senseamp"

[input]
w = 3.0
l = 0.3
fingers = 4

[tail]
w = 2.0
l = 0.15
fingers = 4

[latch_n]
w = 2.0
l = 0.15
fingers = 4

[latch_p]
w = 1.0
l = 0.15
fingers = 4

[reset]
w = 1.0
l = 0.15
fingers = 1

[inverter_n]
w = 1.0
l = 0.15
fingers = 2

[inverter_p]
w = 2.0
l = 0.15
fingers = 2

[comp]
w = 0.75
l = 0.3
fingers = 2
