# TOML spec with the string on line 2 left open
topology = "two_stage
supply_v = 1.2
