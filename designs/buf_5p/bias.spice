* bias current of buf_5p: sized by cutline size from specs/buf_5p.yaml, seed 1, 3000 trials, study buf_5p-t3000-958ed4435c2e, trial 2360
.param ibias_ua=8.5
