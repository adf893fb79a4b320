* bias current of two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 1000 trials, study two_stage-t1000-162896c71a6d, trial 983
.param ibias_ua=17
