# Sizing record that lacks the M1 device, for the record tests
[device.MR]
w = 4
l = 4
fingers = 2
