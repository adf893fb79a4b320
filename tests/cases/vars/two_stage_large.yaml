# two_stage design variables of a larger sizing, for the box-estimate check
topology: two_stage
pair: nmos
ibias_ua: 8
ratio_tail: 3
ratio_second: 12
cc_pf: 1.0
rz_gm6: 8
gm_id:     {pair: 14, mirror: 10, second: 14, bias: 8}
l_um:      {pair: 3, mirror: 2, second: 0.6, bias: 3}
finger_um: {pair: 6, mirror: 5, second: 6, bias: 6}
