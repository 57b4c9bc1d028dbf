# Stands in for the guard-ring rule: a device line, then a crash before the summary.
print("device nmos nmosHV at (1.000, 1.000) ring ptap (0.000, 0.000; 2.000, 2.000) distance 1.000")
raise RuntimeError("stand-in crash")
