* operating conditions of two_stage: written by cutline from its spec
.param cload_pf=2
.param vcm_v=0.6
.param step_lo_v=0.6
.param step_hi_v=0.75
.param slew_lo_v=0.3
.param slew_hi_v=0.9
