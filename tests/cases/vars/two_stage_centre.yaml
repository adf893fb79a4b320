# two_stage variables from a model-only search of the design centre (doc/search.md), trial 0 of the re-size
topology: two_stage
pair: nmos
ibias_ua: 19.0
ratio_tail: 1          # M5 / M8 fingers
ratio_second: 4        # M7 / M8 fingers
cc_pf: 0.69
rz_gm6: 11.2           # Rz x gm6 at tt_27
gm_id:     {pair: 17.4, mirror: 21.4, second: 20.4, bias: 10.4}   # S/A
l_um:      {pair: 2.11, mirror: 1.22, second: 0.36, bias: 3.67}
finger_um: {pair: 5.0, mirror: 4.5, second: 7.0, bias: 4.5}
