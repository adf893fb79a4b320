* bias_out_5u: 5 uA out of the ibias pin, as a PMOS-diode bias takes it
.param ibias_ua=-5
