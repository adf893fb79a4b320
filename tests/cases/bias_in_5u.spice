* bias_in_5u: 5 uA into the ibias pin
.param ibias_ua=5
