# An integrator amplifier for a 150 fF load (a small switched-capacitor stage), two_stage, 1.2 V.
topology: two_stage
supply_v: 1.2             # V
load_pf: 0.15             # pF on the output, every bench
vcm_v: 0.6                # V, input common mode of the benches
slew_step_v: [0.6, 0.75]  # V, slew bench steps from the first to the second and back

binding:
  dc_gain:        {figure: loop.dc_gain_db,    min: 60,   unit: dB}
  ugf:            {figure: loop.ugf_mhz,       min: 2,    unit: MHz}
  phase_margin:   {figure: loop.pm_deg,        min: 60,   unit: deg}
  supply_current: {figure: supply.idd_ua,      max: 12,   unit: uA}       # bias current included
  offset_3sigma:  {figure: offset.vos_mv,      max: 10,   unit: mV,       # 3 sigma about the mean
                   samples: 40, statistic: 3sigma}
  area:           {figure: two_stage.area_um2, max: 2500, unit: um2}      # layout bounding box

stretch:
  psrr_1k:        {figure: psrr.psrr_1k_db,    min: 60,   unit: dB}
  slew_rate:      {figure: slew.sr_vus,        min: 1,    unit: V/us}
  noise_1m:       {figure: noise.en_1meg_nv,   max: 100,  unit: nV/rtHz}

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
  trials: 1200            # make size
  ci_trials: 8            # unused: no smoke search runs this spec
  batch: 8
  guard_band:
    dc_gain: 1            # dB
    ugf: 0.2              # MHz
    phase_margin: 3       # deg
    supply_current: 1.5   # uA
    offset_3sigma: 1      # mV
    area: 300             # um2, on the model's box estimate
  # Copied from specs/two_stage.yaml: its bands and its simulated crossings were measured
  # on two_stage, not on this block.
  # The design centre is judged at every corner and crossing; check-spec never reads it.
  centre:
    headroom_mv: 50       # VDS over VDSsat, every device but the bias diode, at vcm and both step ends
    gain_margin_db: 10    # loop.gm_db
    guard_band: {headroom: 5, gain_margin: 1}
    # Each band exceeds the row's loss from schematic to extracted netlist at the last sign-off.
    crossing_guard_band: {dc_gain: 0.5, ugf: 0.1, phase_margin: 2.5, supply_current: 0.75}
    # The benches run at these crossings in every trial, the worst of each figure over the
    # crossings in the measurement of doc/search.md; the others are judged by the model until a
    # candidate is simulated at all of them.
    simulated: [ss_125_1v08, ff_125_1v08, tt_125_1v08, ff_m40_1v08, ff_m40_1v32, ff_wcs_m40,
                fs_wcs_m40, ss_m40_1v08]
    # MOS corners against the opposite passives, the skewed processes, and the supply ends
    crossings:
      ss_bcs_m40:   {process: ss, temp_c: -40, vdd_v: 1.2,  res: bcs, cap: bcs}
      ss_bcs_125:   {process: ss, temp_c: 125, vdd_v: 1.2,  res: bcs, cap: bcs}
      ff_wcs_m40:   {process: ff, temp_c: -40, vdd_v: 1.2,  res: wcs, cap: wcs}
      ff_wcs_125:   {process: ff, temp_c: 125, vdd_v: 1.2,  res: wcs, cap: wcs}
      sf_m40:       {process: sf, temp_c: -40, vdd_v: 1.2,  res: typ, cap: typ}
      sf_125:       {process: sf, temp_c: 125, vdd_v: 1.2,  res: typ, cap: typ}
      fs_m40:       {process: fs, temp_c: -40, vdd_v: 1.2,  res: typ, cap: typ}
      fs_125:       {process: fs, temp_c: 125, vdd_v: 1.2,  res: typ, cap: typ}
      sf_wcs_m40:   {process: sf, temp_c: -40, vdd_v: 1.2,  res: wcs, cap: wcs}
      sf_wcs_125:   {process: sf, temp_c: 125, vdd_v: 1.2,  res: wcs, cap: wcs}
      fs_wcs_m40:   {process: fs, temp_c: -40, vdd_v: 1.2,  res: wcs, cap: wcs}
      fs_wcs_125:   {process: fs, temp_c: 125, vdd_v: 1.2,  res: wcs, cap: wcs}
      sf_bcs_m40:   {process: sf, temp_c: -40, vdd_v: 1.2,  res: bcs, cap: bcs}
      sf_bcs_125:   {process: sf, temp_c: 125, vdd_v: 1.2,  res: bcs, cap: bcs}
      fs_bcs_m40:   {process: fs, temp_c: -40, vdd_v: 1.2,  res: bcs, cap: bcs}
      fs_bcs_125:   {process: fs, temp_c: 125, vdd_v: 1.2,  res: bcs, cap: bcs}
      tt_m40_1v08:  {process: tt, temp_c: -40, vdd_v: 1.08, res: typ, cap: typ}
      tt_125_1v08:  {process: tt, temp_c: 125, vdd_v: 1.08, res: typ, cap: typ}
      ss_m40_1v08:  {process: ss, temp_c: -40, vdd_v: 1.08, res: wcs, cap: wcs}
      ss_125_1v08:  {process: ss, temp_c: 125, vdd_v: 1.08, res: wcs, cap: wcs}
      ff_m40_1v08:  {process: ff, temp_c: -40, vdd_v: 1.08, res: bcs, cap: bcs}
      ff_125_1v08:  {process: ff, temp_c: 125, vdd_v: 1.08, res: bcs, cap: bcs}
      tt_m40_1v32:  {process: tt, temp_c: -40, vdd_v: 1.32, res: typ, cap: typ}
      tt_125_1v32:  {process: tt, temp_c: 125, vdd_v: 1.32, res: typ, cap: typ}
      ss_m40_1v32:  {process: ss, temp_c: -40, vdd_v: 1.32, res: wcs, cap: wcs}
      ss_125_1v32:  {process: ss, temp_c: 125, vdd_v: 1.32, res: wcs, cap: wcs}
      ff_m40_1v32:  {process: ff, temp_c: -40, vdd_v: 1.32, res: bcs, cap: bcs}
      ff_125_1v32:  {process: ff, temp_c: 125, vdd_v: 1.32, res: bcs, cap: bcs}
