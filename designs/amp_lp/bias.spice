* bias current of amp_lp: sized by cutline size from specs/amp_lp.yaml, seed 1, 3000 trials, study amp_lp-t3000-81d90ac05f30, trial 2983
.param ibias_ua=1.45
