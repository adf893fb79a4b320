# two_stage design variables with a PMOS input pair
topology: two_stage
pair: pmos
ibias_ua: 10
ratio_tail: 2          # M5 / M8 fingers
ratio_second: 10       # M7 / M8 fingers
cc_pf: 0.73
rz_gm6: 7.9            # Rz x gm6 at tt_27
gm_id:     {pair: 16, mirror: 10, second: 12, bias: 10}   # S/A
l_um:      {pair: 2, mirror: 4, second: 1, bias: 2}
finger_um: {pair: 5, mirror: 5, second: 5, bias: 7}
