# two_stage design variables of a smaller sizing, for the box-estimate check
topology: two_stage
pair: nmos
ibias_ua: 10
ratio_tail: 2
ratio_second: 10
cc_pf: 0.5
rz_gm6: 6
gm_id:     {pair: 16, mirror: 12, second: 12, bias: 9}
l_um:      {pair: 2, mirror: 0.8, second: 0.4, bias: 2}
finger_um: {pair: 4, mirror: 4, second: 4, bias: 5}
