# A unity-gain buffer for a 5 pF load (a sampling capacitor or a pad driver), two_stage, 1.2 V.
topology: two_stage
supply_v: 1.2             # V
load_pf: 5                # pF on the output, every bench
vcm_v: 0.6                # V, input common mode of the benches
slew_step_v: [0.5, 0.7]   # V, slew bench steps from the first to the second and back

binding:
  dc_gain:        {figure: loop.dc_gain_db,    min: 60,   unit: dB}
  ugf:            {figure: loop.ugf_mhz,       min: 10,   unit: MHz}
  phase_margin:   {figure: loop.pm_deg,        min: 60,   unit: deg}
  supply_current: {figure: supply.idd_ua,      max: 200,  unit: uA}       # bias current included
  offset_3sigma:  {figure: offset.vos_mv,      max: 10,   unit: mV,       # 3 sigma about the mean
                   samples: 40, statistic: 3sigma}
  area:           {figure: two_stage.area_um2, max: 4500, unit: um2}      # layout bounding box

stretch:
  psrr_1k:        {figure: psrr.psrr_1k_db,    min: 60,   unit: dB}
  slew_rate:      {figure: slew.sr_vus,        min: 5,    unit: V/us}
  noise_1m:       {figure: noise.en_1meg_nv,   max: 30,   unit: nV/rtHz}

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
  trials: 1000
  ci_trials: 24
  batch: 8
  guard_band:
    dc_gain: 1            # dB
    ugf: 1                # MHz
    phase_margin: 3       # deg
    supply_current: 10    # uA
    offset_3sigma: 1      # mV
    area: 400             # um2, on the model's box estimate
