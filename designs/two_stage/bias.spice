* bias current of two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 2000 trials, study two_stage-t2000-16311e8e54e1, trial 1627
.param ibias_ua=13.4
