* operating conditions of amp_lp: written by cutline from its spec
.param cload_pf=0.5
.param vcm_v=0.6
.param step_lo_v=0.6
.param step_hi_v=0.75
.param slew_lo_v=0.3
.param slew_hi_v=0.9
