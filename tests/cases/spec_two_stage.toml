# specs/two_stage.yaml in TOML
topology = "two_stage"
supply_v = 1.2            # V
load_pf = 2               # pF
vcm_v = 0.6               # V
slew_step_v = [0.6, 0.75]  # V
slew_output_v = [0.3, 0.9]

[binding]
dc_gain        = {figure = "loop.dc_gain_db",    min = 60,   unit = "dB"}
ugf            = {figure = "loop.ugf_mhz",       min = 20,   unit = "MHz"}
phase_margin   = {figure = "loop.pm_deg",        min = 55,   unit = "deg"}
supply_current = {figure = "supply.idd_ua",      max = 150,  unit = "uA"}
offset_3sigma  = {figure = "offset.vos_mv",      max = 10,   unit = "mV", samples = 40, statistic = "3sigma"}
area           = {figure = "two_stage.area_um2", max = 3000, unit = "um2"}

[stretch]
psrr_1k        = {figure = "psrr.psrr_1k_db",    min = 60,   unit = "dB"}
slew_rate      = {figure = "slew.sr_vus",        min = 10,   unit = "V/us"}
noise_1m       = {figure = "noise.en_1meg_nv",   max = 30,   unit = "nV/rtHz"}

[corners]
tt_27  = {process = "tt", temp_c =  27, vdd_v = 1.2, res = "typ", cap = "typ"}
tt_m40 = {process = "tt", temp_c = -40, vdd_v = 1.2, res = "typ", cap = "typ"}
tt_125 = {process = "tt", temp_c = 125, vdd_v = 1.2, res = "typ", cap = "typ"}
ss_m40 = {process = "ss", temp_c = -40, vdd_v = 1.2, res = "wcs", cap = "wcs"}
ss_125 = {process = "ss", temp_c = 125, vdd_v = 1.2, res = "wcs", cap = "wcs"}
ff_m40 = {process = "ff", temp_c = -40, vdd_v = 1.2, res = "bcs", cap = "bcs"}
ff_125 = {process = "ff", temp_c = 125, vdd_v = 1.2, res = "bcs", cap = "bcs"}

[search]
seed = 3
trials = 2000
ci_trials = 24
batch = 8

[search.guard_band]       # in each row's unit
dc_gain = 1
ugf = 2
phase_margin = 3
supply_current = 10
offset_3sigma = 1
area = 300

[search.centre]
headroom_mv = 50
gain_margin_db = 10
guard_band = {headroom = 5, gain_margin = 1}
crossing_guard_band = {dc_gain = 0.5, ugf = 1, phase_margin = 2.5, supply_current = 5}
simulated = ["ss_125_1v08", "ff_125_1v08", "tt_125_1v08", "ff_m40_1v08", "ff_m40_1v32", "ff_wcs_m40", "fs_wcs_m40", "ss_m40_1v08"]

[search.centre.crossings]
ss_bcs_m40 = {process = "ss", temp_c = -40, vdd_v = 1.2, res = "bcs", cap = "bcs"}
ss_bcs_125 = {process = "ss", temp_c = 125, vdd_v = 1.2, res = "bcs", cap = "bcs"}
ff_wcs_m40 = {process = "ff", temp_c = -40, vdd_v = 1.2, res = "wcs", cap = "wcs"}
ff_wcs_125 = {process = "ff", temp_c = 125, vdd_v = 1.2, res = "wcs", cap = "wcs"}
sf_m40 = {process = "sf", temp_c = -40, vdd_v = 1.2, res = "typ", cap = "typ"}
sf_125 = {process = "sf", temp_c = 125, vdd_v = 1.2, res = "typ", cap = "typ"}
fs_m40 = {process = "fs", temp_c = -40, vdd_v = 1.2, res = "typ", cap = "typ"}
fs_125 = {process = "fs", temp_c = 125, vdd_v = 1.2, res = "typ", cap = "typ"}
sf_wcs_m40 = {process = "sf", temp_c = -40, vdd_v = 1.2, res = "wcs", cap = "wcs"}
sf_wcs_125 = {process = "sf", temp_c = 125, vdd_v = 1.2, res = "wcs", cap = "wcs"}
fs_wcs_m40 = {process = "fs", temp_c = -40, vdd_v = 1.2, res = "wcs", cap = "wcs"}
fs_wcs_125 = {process = "fs", temp_c = 125, vdd_v = 1.2, res = "wcs", cap = "wcs"}
sf_bcs_m40 = {process = "sf", temp_c = -40, vdd_v = 1.2, res = "bcs", cap = "bcs"}
sf_bcs_125 = {process = "sf", temp_c = 125, vdd_v = 1.2, res = "bcs", cap = "bcs"}
fs_bcs_m40 = {process = "fs", temp_c = -40, vdd_v = 1.2, res = "bcs", cap = "bcs"}
fs_bcs_125 = {process = "fs", temp_c = 125, vdd_v = 1.2, res = "bcs", cap = "bcs"}
tt_m40_1v08 = {process = "tt", temp_c = -40, vdd_v = 1.08, res = "typ", cap = "typ"}
tt_125_1v08 = {process = "tt", temp_c = 125, vdd_v = 1.08, res = "typ", cap = "typ"}
ss_m40_1v08 = {process = "ss", temp_c = -40, vdd_v = 1.08, res = "wcs", cap = "wcs"}
ss_125_1v08 = {process = "ss", temp_c = 125, vdd_v = 1.08, res = "wcs", cap = "wcs"}
ff_m40_1v08 = {process = "ff", temp_c = -40, vdd_v = 1.08, res = "bcs", cap = "bcs"}
ff_125_1v08 = {process = "ff", temp_c = 125, vdd_v = 1.08, res = "bcs", cap = "bcs"}
tt_m40_1v32 = {process = "tt", temp_c = -40, vdd_v = 1.32, res = "typ", cap = "typ"}
tt_125_1v32 = {process = "tt", temp_c = 125, vdd_v = 1.32, res = "typ", cap = "typ"}
ss_m40_1v32 = {process = "ss", temp_c = -40, vdd_v = 1.32, res = "wcs", cap = "wcs"}
ss_125_1v32 = {process = "ss", temp_c = 125, vdd_v = 1.32, res = "wcs", cap = "wcs"}
ff_m40_1v32 = {process = "ff", temp_c = -40, vdd_v = 1.32, res = "bcs", cap = "bcs"}
ff_125_1v32 = {process = "ff", temp_c = 125, vdd_v = 1.32, res = "bcs", cap = "bcs"}
