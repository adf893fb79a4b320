# two_stage variables chosen on ngspice runs of the loop bench at both ends of the input range, trial 0 of the re-size
topology: two_stage
pair: nmos
ibias_ua: 12.2
ratio_tail: 2          # M5 / M8 fingers
ratio_second: 6        # M7 / M8 fingers
cc_pf: 1.0
rz_gm6: 5.3            # Rz x gm6 at tt_27
gm_id:     {pair: 20.0, mirror: 22.0, second: 24.0, bias: 9.6}   # S/A
l_um:      {pair: 2.0, mirror: 0.73, second: 0.4, bias: 4.0}
finger_um: {pair: 4.5, mirror: 5.5, second: 4.5, bias: 5.5}
