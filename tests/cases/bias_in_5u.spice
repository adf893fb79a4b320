* bias_in_5u: 5 uA into the ibias pin (test case of the bench's bias sources)
.param ibias_ua=5
