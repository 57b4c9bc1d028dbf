# not TOML: an unclosed table header and a key without a value
[loop
a1 = 1.0
osr =
