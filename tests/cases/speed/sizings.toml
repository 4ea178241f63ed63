# two sizings for the driver's tests
chosen = "chosen"

[[sizing]]
name = "wide_pair"
about = "input pair at 120/1.5"

[sizing.preamp]
xinp = { w = 120, l = 1.5, ng = 24 }
xinn = { w = 120, l = 1.5, ng = 24 }

[[sizing]]
name = "chosen"
about = "the cells as they stand"
