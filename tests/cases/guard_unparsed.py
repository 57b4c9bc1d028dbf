# Stands in for the guard-ring rule: a line the wrapper does not know, then a clean summary.
print("device nmos nmosHV at (1.000, 1.000) ring ptap (0.000, 0.000; 2.000, 2.000) distance 1.000")
print("all devices look fine")
print("summary 1 devices 1 rings 0 violations")
