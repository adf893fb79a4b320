# two_stage's rows with a UGF of 10 MHz, its corners and design centre, no crossings, for cutline compare
# (doc/search.md): plain Optuna simulates every judged corner of every trial
# Rows and corners copied from specs/two_stage.yaml, but for the UGF row.
topology: two_stage
supply_v: 1.2             # V
load_pf: 2                # pF on the output, every bench
vcm_v: 0.6                # V, input common mode of the benches
slew_step_v: [0.6, 0.75]  # V, slew bench steps from the first to the second and back
# The step starts at the common mode, because under it the NMOS pair's tail has no 50 mV of
# headroom at ss_m40 anywhere in the search's space (0.5 V gave -58 mV on the design searched
# before). Its top is 0.75 V, because at 0.8 V and a 1.08 V supply the model finds no design
# that leaves M1 and M2 their 50 mV (doc/search.md).

# Binding rows gate sign-off: each holds at every corner, on the extracted layout.
binding:
  dc_gain:        {figure: loop.dc_gain_db,    min: 60,   unit: dB}
  ugf:            {figure: loop.ugf_mhz,       min: 10,   unit: MHz}
  phase_margin:   {figure: loop.pm_deg,        min: 55,   unit: deg}
  supply_current: {figure: supply.idd_ua,      max: 150,  unit: uA}       # bias current included
  offset_3sigma:  {figure: offset.vos_mv,      max: 10,   unit: mV,       # 3 sigma about the mean
                   samples: 40, statistic: 3sigma}                        # fixed seeds, every corner
  area:           {figure: two_stage.area_um2, max: 3000, unit: um2}      # layout bounding box

# Stretch rows are measured and printed; they gate nothing.
stretch:
  psrr_1k:        {figure: psrr.psrr_1k_db,    min: 60,   unit: dB}       # at 1 kHz
  slew_rate:      {figure: slew.sr_vus,        min: 10,   unit: V/us}     # slower edge
  noise_1m:       {figure: noise.en_1meg_nv,   max: 30,   unit: nV/rtHz}  # input-referred, 1 MHz

# Slow process takes the slow resistor and MIM corners (wcs), fast process the fast ones (bcs).
corners:
  tt_27:  {process: tt, temp_c:  27, vdd_v: 1.2, res: typ, cap: typ}
  tt_m40: {process: tt, temp_c: -40, vdd_v: 1.2, res: typ, cap: typ}
  tt_125: {process: tt, temp_c: 125, vdd_v: 1.2, res: typ, cap: typ}
  ss_m40: {process: ss, temp_c: -40, vdd_v: 1.2, res: wcs, cap: wcs}
  ss_125: {process: ss, temp_c: 125, vdd_v: 1.2, res: wcs, cap: wcs}
  ff_m40: {process: ff, temp_c: -40, vdd_v: 1.2, res: bcs, cap: bcs}
  ff_125: {process: ff, temp_c: 125, vdd_v: 1.2, res: bcs, cap: bcs}

search:
  seed: 1
  trials: 240             # make compare gives --trials 600
  ci_trials: 8            # unused: no smoke search runs this spec
  batch: 8                # trials asked and simulated together
  guard_band:             # each binding row tightened by this, in the row's unit
    dc_gain: 1            # dB
    ugf: 2                # MHz
    phase_margin: 3       # deg
    supply_current: 10    # uA
    offset_3sigma: 1      # mV
    area: 300             # um2, on the model's box estimate
  # The design centre is judged at the seven corners; there are no crossings.
  centre:
    headroom_mv: 50       # VDS over VDSsat, every device but the bias diode, at vcm and both step ends
    gain_margin_db: 10    # loop.gm_db
    guard_band: {headroom: 5, gain_margin: 1}
