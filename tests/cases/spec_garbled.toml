# Case: a TOML spec with one fault: the string on line 2 is left open.
topology = "two_stage
supply_v = 1.2
