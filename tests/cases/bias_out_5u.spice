* bias_out_5u: 5 uA out of the ibias pin, as a PMOS-diode bias would take (test case)
.param ibias_ua=-5
