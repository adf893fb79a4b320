* bias current of two_stage: sized by cutline size from specs/two_stage.yaml, seed 3, 2000 trials, study two_stage-t2000-2873e168ddde-p1t692, trial 1451
.param ibias_ua=11.6
