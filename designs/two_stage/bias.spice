* bias current of two_stage: sized by cutline size from specs/two_stage.yaml, seed 3, 1 trials, study two_stage-t1-9b60d5aa252c, trial 0
.param ibias_ua=12.2
