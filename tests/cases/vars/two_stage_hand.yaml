# two_stage design variables close to the hand sizing (doc/two_stage-hand.md)
topology: two_stage
pair: nmos
ibias_ua: 10
ratio_tail: 2          # M5 / M8 fingers
ratio_second: 10       # M7 / M8 fingers
cc_pf: 0.73
rz_gm6: 7.9            # Rz x gm6 at tt_27
gm_id:     {pair: 14.9, mirror: 11.4, second: 14.3, bias: 10}   # S/A
l_um:      {pair: 4, mirror: 1, second: 0.5, bias: 4}
finger_um: {pair: 5, mirror: 5, second: 5, bias: 7}
