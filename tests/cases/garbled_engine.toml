# Sizing record with a broken table header, for the record tests
[device.MR
w = 4
