* bias current of two_stage: sized by cutline size from specs/two_stage.yaml, seed 1, 300 trials, study two_stage-t300-5df26a7a08c5, trial 257
.param ibias_ua=8.5
