# folded_cascode design variables, NMOS pair, found by a model-only search from a hand start
topology: folded_cascode
ibias_ua: 7.97
ratio_tail: 8          # XM11 / XB1 fingers
ratio_source: 5        # XM3 / XB3 fingers
vsd_source_v: 0.183    # XM3 VSD at tt_27, sets the vcp diode XB5
vds_mirror_v: 0.276    # XM9 VDS at tt_27, sets the vcn diode XB7
gm_id:     {pair: 24.44, source: 16.04, pcascode: 22, ncascode: 24, mirror: 7.8, bias: 13.34}   # S/A
l_um:      {pair: 1.17, source: 0.97, pcascode: 0.69, ncascode: 2.02, mirror: 0.51, bias: 2.1, vcp: 0.33, vcn: 0.67}
finger_um: {pair: 6, source: 6, pcascode: 5.62, ncascode: 5.69, mirror: 5.05, bias: 5.14}
