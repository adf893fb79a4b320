Design review
=============

These are the findings against two_stage and its flow, each with the case that fails, how bad
it is, what was done about it and the test or run that shows it. DR1 to DR11 come from the design
review of the architecture, DR12 to DR16 from its review of the plan's changes, DR22 from building the verdict band, SR1 to SR3 from
the cases of the second review of the plan, K1 and C1 to C4 from the first review of the
built two_stage, T1 to T3 from building the device tables, M1 to M5 from building the
design-equation models, P1 from a first probe of ngspice's pole-zero analysis, P2 and P3
from the stability study, S1 to S7 from building the search, U1 to U8 from two user specs
run through the tool at the third review, V1 to V5 from the review's run of the stability study
on 180 points off its grid, V6 from the off-grid run that followed, W1 to W4 from building
the resume, the workers and the comparison of the search, X1 to X4 from building the
remaining benches, Y1 to Y5 from finding the model's loop error at -40 C element by element,
DR26, DR27 and Z1 to Z6 from building the search that begins from nothing, DR23, DR24 and
B1 to B4 from the benches run on a peer's OTA and a linear one-pole block at the fourth review,
DR25 and L1 to L8 from building the whole layout and its layout checks, E1 to E5 from
building the xschem views and the LEF, D1 to D6 from building the datasheets and the long
offset run, A1 to A6 from building the Verilog-A macromodels, A7 from a failed CI run, G1 from the
gain at the top of the input range, and G2 and G3 from the documents' wording.

Severity is one of three grades:

* high: sign-off or CI can pass on a design that fails, or fail on a clean one
* medium: a figure or a document is wrong, or a design risk is left unmeasured, while a later
  check would still catch a real failure
* low: a document disagrees with itself and no figure depends on it

Status is open (nothing built yet), part (some of the fix and its test exist), built (the fix
and its test exist and pass in CI) or fixed (a document or design was corrected, and the run
named shows it).

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 22 8

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - status
   * - DR1
     - Without the mirror node and with Rz = 0 the closed loop is second order, so Routh says
       stable at every Cc x CL point and the study grid holds no unstable point.
     - high
     - Mirror node (gm3, C3) in the small-signal model; grid chosen from a .pz pre-scan.
     - ``make stability``: the grid holds 32 stable and 47 unstable points by .pz and the step,
       and the table in doc/stability.md lists all 96 (see also P2)
     - built
   * - DR2
     - A failed or partial .pz reads stable, a far device pole reads unstable, and an absolute
       zero test on SI coefficients calls every entry zero.
     - high
     - Dominant poles only, relative zero test after scaling s, undecided never a pass; a
       partial pole list, a .pz error or a step that contradicts .pz makes the point undecided.
     - tests/test_routh.py (K = 6(1 +- 1e-3) decided, 6(1 +- 1e-9) undecided);
       tests/test_pz.py (garbled, empty and partial lists, the 1e-6 growth limit either side,
       the dominant-pole limit); tests/test_stability_study.py (one stable and one unstable
       transistor-level point)
     - built
   * - DR3
     - CI's smoke search writes designs/two_stage/two_stage.spice, so CI signs off a design
       nobody committed.
     - high
     - The search writes build/size/, the LEF build/lef/; only ``make adopt`` writes designs/.
     - .ci/run fails on any new or changed file under designs/ after ``make test``, which runs
       the smoke search; tests/test_search.py runs a two-trial search and compares designs/
       before and after; the LEF's [[rebuilt]] entry is not built (views:lef)
     - part
   * - DR4
     - w = 1.165 um with ng = 4 gives 291.25 nm fingers, which the PCell draws without contacts.
     - high
     - Every width is ng fingers on the 10 nm grid, and the layout refuses an off-grid finger.
     - tests/test_layout_grid.py refuses XM5 with its 291.25 nm finger;
       tests/test_model_two_stage.py checks the model's fingers (the 1.165 um case comes out
       as 4 x 0.29 um) and the sizings of four variable files; model outputs sampled over the
       search space come with the search (search:optuna)
     - part
   * - DR5
     - Halving M6 lowers its gm/ID by about 2 dB and hardly moves the UGF, so a fault that must
       fail both gain and UGF always fails one.
     - medium
     - One entry m6_half, fails = spec:dc_gain, patch halves M6's ng.
     - fault m6_half in signoff/two_stage.toml
     - built
   * - DR6
     - Input common mode and slew step outside the input range void the slew run and starve the
       tail at ss_m40.
     - high
     - Model holds tail headroom at vcm and both step ends; step 0.5 V to 0.7 V; VSB to 0.6 V.
     - tests/test_spec.py holds the step; the device tables sweep VSB to 0.6 V and
       tests/test_tables.py holds the VSB edges; the model checks headroom and saturation at
       vcm and both step ends at every corner (tests/test_model_two_stage.py); the follower slew
       bench stepped step_lo_v to step_hi_v and printed both edges at all 35 corners after
       extraction before the slew bench moved to slew_output_v (B1); swing.sp prints the input range, whose low end by the gain criterion
       lies far under the tail's saturation edge (tests:input_range_low)
     - part
   * - DR7
     - Phase at 0 dB of -195 deg wraps to +165 deg and passes an unstable loop; a flat loop gain
       crossing 0 dB three times is read at the first crossing.
     - high
     - Unwrapped phase referred to its low-frequency value, last 0 dB crossing, gm_db in
       may_fail.
     - tests/test_loop_measures.py (PM -10 deg, three crossings, no downward crossing) and
       tests/test_loop_probe.py; the new benches pick their worst the same way on behavioural
       cases in both orders: the slower slew edge and settling edge
       (tests/test_bench_slew_settle.py), the worse rail of PSRR (tests/test_bench_psrr_cmrr.py),
       the swing's and the input range's ends (tests/test_bench_swing_noise.py)
     - built
   * - DR8
     - The kit's run_lvs.py exits 0 on a mismatch, and a wildcard pending row hides a row that
       was met and is missed later.
     - high
     - klayout-lvs passes only on the kit's match line; exact pending keys.
     - signoff/pending has no two_stage wildcard; tests/test_klayout_lvs.py fails the kit's
       stored mismatch printout (exit 0) and its crash printout (exit 1, "Status PASS"); the
       fault open_output_via_klayout of every block is caught by ``make klayout-lvs``
     - built
   * - DR9
     - A killed search resumes with redrawn start-up trials and counts dead trials; two workers
       with one seed repeat each other; a changed spec reuses old trials.
     - high
     - Study name hashes its inputs; RUNNING trials of the starting worker become FAIL and are
       asked again as a batch of their own; the sampler of each batch is seeded by the seed, the
       worker and the complete count; the budget counts COMPLETE trials; worker K seeds with
       seed + K, and sizing.json says a study of several workers does not repeat.
     - tests/test_search.py: a changed spec or budget gives a new study name, a lookup past the
       table's edge gives an infeasible trial and runs nothing; tests/test_search_resume.py: a
       run killed in its first or second batch and started again equals one that was not
       stopped, a killed worker's trials are asked again when it starts again;
       tests/test_search_workers.py: two workers on PostgreSQL run the budget once
     - built
   * - DR10
     - The cmim plates are Metal5 and TopMetal1; routed on Metal1 to Metal3 both float and
       extraction has no Cc.
     - high
     - Cc routed to Metal5 (MINUS, out) and TopMetal1 (PLUS, nz).
     - signoff lvs matches cap_cmim 22 um x 22 um; fault open_output_via fails lvs
     - built
   * - DR11
     - The search minimises sum of W x L, about 40 % of the layout box, so a larger layout can
       win the area row.
     - medium
     - Box estimate in the model constrains the area row; best candidates laid out and measured.
       The estimate is the box of the layout's own floorplan (src/cutline/layout/plan.py).
     - tests/test_model_two_stage.py: the three committed blocks and three sizings of
       tests/cases/vars/ within 10 % of the drawn box (0.1 to 1.3 % under at commit 354d45e);
       ``make box-check``: ten sizings drawn over the search's space within 1.4 % (doc/search.md)
     - built
   * - DR12
     - A spec with load_pf 5 is still simulated at the decks' 2 pF and 0.6 V.
     - high
     - Every bench includes conditions.spice (load, common mode, slew step), written from the
       spec beside the netlist, and bias.spice; no deck holds a load, common mode or bias of
       its own. The search, the stability study and ``cutline model --simulate`` swap in the
       design's own three files.
     - tests/test_conditions.py: tests/cases/specs/load_5p.yaml gives loop decks at 5 pF and
       a phase margin more than 5 deg lower on the same netlist at ff_m40; every bench of
       two_stage reads its load and common mode from the include; a bench without the include
       fails
     - built
   * - DR13
     - A spec whose file name differs from the topology cannot be signed off, and a settle row
       is refused for its unit.
     - high
     - The cell is named after the spec file in the netlist, every bench instance, the GDS top
       cell, the area figure and designs/NAME/; the layout script takes the cell as a
       parameter and the topology chooses it; a figure ending in _ns, _us, _khz or _v is
       taken with its unit.
     - tests/test_own_cell.py: a spec named buf_a (a copy of the default) gives buf_a in the
       netlist, the op bench's three instances, the GDS top cell and the written area figure;
       tests/test_spec.py: a settle row in ns is taken, and refused in us
     - built
   * - DR14
     - An edited specs/two_stage.yaml (an extra corner, a tighter supply limit) is signed off
       against the locked limits without a word.
     - high
     - ``make`` compares the spec with its limits file and stops on any difference. A spec
       named after a locked cell (two_stage, folded_cascode) is judged by the locked limits
       only; any other spec gets build/signoff/NAME.limits.toml and NAME.toml written from it.
     - tests/test_spec.py: the spec equals the lock, and a limit 1 dB off is a difference;
       tests/test_search.py: tests/cases/specs/two_stage.yaml (one corner more) stops
       ``make size`` before the search, naming the corner; tests/test_own_cell.py: a locked
       name is not written, the written limits equal the spec row for row, and a spec edited
       by one row differs in that row alone
     - built
   * - DR15
     - Dummies that share the pair's diffusion become devices that LVS keeps and the netlist
       lacks.
     - high
     - The dummies of the pair and of the mirror are drawn in diffusions of their own, every
       terminal on the rail (vss or vdd), so the netlist carries none.
     - signoff lvs of two_stage, buf_5p and amp_lp is clean at commit 354d45e; an LVS run of the
       pair function alone is not built (layout:pair_lvs_alone)
     - part
   * - DR16
     - Python's tempfile falls back to /tmp when $TMPDIR does not exist, which brings back the
       race of K1.
     - high
     - The layout script stops unless the temporary folder in use is $TMPDIR.
     - tests/test_layout_tempdir.py: TMPDIR naming a missing folder, and TMPDIR unset, both
       stop the layout
     - built
   * - DR17
     - With the input at 0.5 V no design of the search space keeps 50 mV of tail headroom at
       ss_m40.
     - high
     - The slew step of specs/two_stage.yaml is 0.6 V to 0.75 V, and the spec says why. Every
       device but the bias diode is held to VDS - VDSsat of the spec's headroom (50 mV, 5 mV of
       guard band) at the common mode and both step ends, at every corner and crossing: the
       model screens it, the op bench (three buffers) judges it, and the check before the
       trials probes a "most headroom" design and refuses a step no design holds, naming the
       device, corner and voltage. The mirror, second-stage and bias gm/ID ranges were widened
       and fingers start at 4 um (doc/search.md).
     - tests/test_search.py: headroom just past 55 mV either way at M5 low end, M1 high end,
       M7 common mode; tests/test_conditions.py: a step of 0.6 V to 0.95 V refused naming the
       device, corner and voltage
     - built
   * - DR18
     - Under rules the committed design misses, CI's smoke search is stopped by the model,
       simulates nothing and still passes.
     - high
     - The smoke search simulates its trial 0 (the committed design) at every judged corner
       whatever the model says, picks it and lays it out, and exits 1 naming every miss when
       trial 0 is infeasible or is not kept.
     - tests/test_search.py: a smoke search whose spec asks 20 dB of gain margin fails and
       names "gain_margin ... misses 21 (limit 20, guard band 1)"
     - built
   * - DR19
     - One shifted Routh test cannot give the verdict band of a sector, and the plan's test
       points contradicted the band.
     - medium
     - routh.band: stable only when the sector polynomial q(s) = p(e^{j theta} s)
       p(e^{-j theta} s), sin theta = 0.01, passes Routh; unstable or marginal as DR22 says.
       The plain sign verdict and its tests stay. The search (check.sizing) and the study
       judge by the band; a marginal corner makes a trial infeasible, and a marginal point is
       undecided in the study.
     - tests/test_routh.py: K = 6(1 +- 1e-3) marginal by the band with the plain verdict
       unchanged, 6(1 +- 0.05) stable and unstable; (s + 1)(s^2 + s + 1e4) marginal,
       (s + 1)(s^2 + 4s + 1e4) stable; a pair at Re/abs(p) -+0.0099 and -+0.0101; q's roots
       are p's turned by +-theta; tests/test_stability_check.py: a Cc at the plain test's edge
       is marginal for check.sizing
     - built
   * - DR22
     - The plan's unstable half of the band, "not Hurwitz for -theta", tests nothing new:
       q(s) = p(e^{j theta} s) p(e^{-j theta} s) is the same polynomial for -theta. No count of
       roots in half-planes through the origin tells a pair right of the band beside a damped
       pair from two pairs inside the band, one each side of the axis: both give 2 sign changes
       in the plain array and 4 in the sector array.
     - medium
     - A polynomial that fails the sector test is told unstable (a root right of +0.01 abs(p))
       or marginal by numpy's roots of the scaled polynomial, and those roots must give both
       Routh counts (2 a root right of the band and 1 a root inside it for the sector array,
       the right-half-plane roots for the plain one), else the verdict is undecided.
     - tests/test_routh.py: the two root sets of the failing case give equal sign changes in
       both arrays, and the band calls one unstable and the other marginal
     - built
   * - DR20
     - A gain-margin row in the spec differs from the locked limits, so check-spec stops
       ``make``.
     - medium
     - Headroom, gain margin, their guard bands, the crossings and the crossings' guard bands
       are settings of the spec's search.centre, which check-spec does not read; gain margin
       and headroom are the project's own rows in signoff/two_stage.toml.
     - tests/test_search.py: check-spec passes with search.centre.gain_margin_db 12 and
       refuses a spec with an extra gain_margin row
     - built
   * - DR21
     - The tables stopped at VDS and VGS 1.2 V, so a 1.32 V corner lay past them, and the models
       clamped a larger or smaller VDS (and a VSB over 0.6 V) into the grid without a word.
     - high
     - The sweep goes to 1.4 V on VGS and VDS. clamp_vds and the VSB clamps are gone, so every
       lookup outside the grid raises and names the device; the iterations start where the
       tail lies inside the grid.
     - tests/test_tables.py: lookups at 1.32 V succeed and at 1.45 V raise, both devices;
       tests/test_conditions.py: the model at a 1.32 V corner (corner_1v32.yaml) puts 0.12 V
       more across XM6 and clamps nothing, and a 1.5 V corner is refused
     - built
   * - SR1
     - ``make`` sizes into build/size/ but lays out and signs off designs/, so it can print
       SIGNOFF PASS for a sizing never laid out.
     - high
     - ``make`` runs check-spec, size, adopt, layout and signoff in that order, and ``cutline
       size`` exits 1 with the reason when no design is feasible.
     - the Makefile's ``all`` target; the committed design is the one ``make size`` wrote
       (designs/two_stage/sizing.json names its study), signed off in CI
     - built
   * - SR2
     - The benches fixed the bias current at 10 uA into ibias, so a PMOS-pair or 5 uA sizing
       was judged at the wrong bias.
     - high
     - designs/two_stage/bias.spice holds the signed current and every bench reads it; the
       search writes it for every trial and adopts it with the netlist; the datasheet must
       print it.
     - tests/test_supply_offset.py: 105 uA read with 5 uA into the pin and out of it;
       tests/test_search.py: a trial's runs read its own bias.spice;
       tests/test_datasheet.py::test_bias_value_and_direction (11.6 uA into the pin, 5 uA out of
       it); datasheets/CELL.md print the value and direction from the bias.spice the run read
     - built
   * - SR3
     - The search minimises sum of W x L while the area row is the box.
     - medium
     - Objective is the box estimate, final pick by the measured box.
     - tests/test_search.py (least box in both orders, ties, dropped candidates, the box read
       back from the GDS); doc/search.md: the trial with the least estimate was not the least
       box in the committed run
     - built
   * - K1
     - Parallel KLayout starts share /tmp, where the kit's PCell library writes and deletes
       fixed file names (bondpad_code_pre.py), so signoff's parallel fault builds failed and
       CI ended SIGNOFF FAIL on three clean runs.
     - high
     - Every KLayout run starts through scripts/klayout-run, which makes a temporary folder of
       its own under build/tmp/ and removes it after the run.
     - tests/test_layout_tempdir.py starts six layout builds at once and counts failures;
       five ``signoff run signoff/two_stage.toml --only faults`` in a row on a clean clone
       (closing note of the repair issue)
     - built
   * - C1
     - The hand document's phase-margin table did not follow from its own rows (ff_m40 62.8 deg
       where its inputs give 57.7 deg), so it called the equations 3.4 deg optimistic.
     - low
     - Table recomputed from op.sp figures and the kit's Rz and Cc at each corner.
     - doc/two_stage-hand.md, section on UGF, p2 and phase margin
     - fixed
   * - C2
     - The hand offset estimate took each device's mismatch as the pair's, a factor sqrt(2) too
       small, and put the gap to the 40 samples on beta mismatch.
     - low
     - Pair and mirror terms multiplied by sqrt(2): mean + 3 sigma 4.0 mV at tt_27.
     - doc/two_stage-hand.md, offset section, beside signoff's 40 samples
     - fixed
   * - C3
     - Gain margin is about 6 dB at the cold corners (schematic ss_m40 6.1 dB), because Rz's
       zero sits near the UGF there and flattens the magnitude past it.
     - medium
     - Stretch row gain_margin (loop.gm_db >= 10 dB) in signoff/two_stage.toml, printed at
       every corner; the design is left to the search.
     - signoff run prints gain_margin at every corner; design:gain_margin in signoff/pending
     - open
   * - C4
     - The mirror is drawn A A B B, not A B B A as the code said, without dummies and with the
       NWell edge 3.0 um from M3 and 5.7 um from M4 on average.
     - medium
     - The mirror is drawn in common centroid (A B B A A B B A, or split for an odd ng) with a
       dummy at each end (doc/layout.md).
     - src/cutline/layout/measure.py reads the mirror's and the pair's centroids from the GDS:
       equal in x and y on the three blocks at commit 354d45e (tests/test_layout_measure.py
       holds it for two_stage)
     - built
   * - T1
     - ngspice 45 starts two OpenMP threads a run and they spin while they wait, so eight runs
       at once took 2.8 s where one took 0.3 s, and the 12 table decks of one device took 174 s
       on eight jobs.
     - medium
     - Every .spiceinit copy ends in ``set num_threads=1``; the 12 decks then took 1 s.
     - tests/test_kit.py checks the line; doc/tables.md gives the build times
     - built
   * - T2
     - ngspice drops a save line of about 2,000 names with "save: too many args" on stderr
       only. The run reader took the run as a success; only the mismatch deck's own row count
       showed that no device vector was saved.
     - high
     - The ngspice reader fails on that line; the mismatch deck saves 50 names a line.
     - tests/test_ngspice.py, test_too_many_args_on_stderr_fails
     - built
   * - T3
     - Deep under threshold (fA currents, VGS up to 0.17 V for the PMOS at ss_m40) PSP gives
       zero or negative gm, Cgg or noise, so a log interpolation or a peak search there fails
       or picks noise.
     - medium
     - Each VGS curve is used only above its last non-positive point, and the gm/ID range is
       found by walking down from the top of the sweep.
     - tests/test_tables.py, test_every_table_built loads all 30 tables
     - built
   * - M1
     - A small-signal loop with gm, gds and the PSP intrinsic Cgg and Cdd alone read 89.6 deg of
       phase margin at tt_27 where the loop bench reads 69.2 deg. The 4 um input pair's fT is
       about 49 MHz, near the UGF, so its transcapacitance Cdg adds about 20 deg of lag.
     - high
     - The tables also save cdg, the overlaps cgsol and cgdol and the junction cjd, and each
       transistor enters the nodal matrix with its quasi-static charges.
     - doc/model-fidelity.md: phase margin within 1.2 deg of the loop bench at every corner
     - built
   * - M2
     - One of the 40 offset samples at ff_m40 (seed 29) stops on "singular matrix: check node
       xdut.nz" before gmin stepping converges, and the run reader fails such a run.
     - low
     - The fidelity run lists the failed sample and takes the statistic over the 39 that ran;
       the reader is not loosened.
     - doc/model-fidelity.md names the sample
     - built
   * - M3
     - The netlist writer put a PMOS pair's body on vdd while the model took it in its own well
       on the tail, so model and netlist described two circuits.
     - medium
     - The writer puts a PMOS pair on tail, and the loop drops its gmb.
     - tests/test_model_two_stage.py, test_pmos_pair_sits_in_its_own_well
     - built
   * - M4
     - At the 0.7 V end of the slew step at ff_125 the folded cascode's XM7 has VDS 153 mV
       against VDSsat 157 mV in ngspice, while the model leaves it 1 mV of margin, so a
       search could accept a sizing whose cascode leaves saturation there.
     - medium
     - None yet; the search's guard bands and the simulated corners must catch it.
     - strict xfail test_xm7_out_of_saturation_at_ff_125_step_top;
       model:folded_cascode:near_edge in signoff/pending
     - open
   * - M5
     - The tables hold one 5 um finger, and the folded cascode's mirror uses 0.48 um fingers,
       where ngspice gives 44 mV more VGS at ss_m40 than the model.
     - medium
     - None yet; a narrow-finger table set would fix it.
     - strict xfail test_narrow_mirror_vgs_at_ss_m40; model:folded_cascode:narrow in
       signoff/pending
     - open
   * - P1
     - ngspice's ``pz inp 0 out 0 vol pol`` on the closed-loop two_stage buffer (tt_27, kit
       rppd and cmim) prints four plausible poles (-1.7e8, -1.9e8 +- 4.7e8j, -5.4e8 rad/s),
       then "Pole-zero iteration limit reached" and three more with one real part (-3.98e7)
       and an imaginary part of exactly 1e8. With an ideal R and C in their place it prints
       58 real poles, 34 of them in the right half-plane, on a loop that the loop bench finds
       stable with 69 deg of margin.
     - high
     - ngspice's own analysis cannot be made to work here (five attempts in doc/stability.md),
       so the study runs .pz on the same buffer linearised at ngspice's operating point, every
       device written from its 23 PSP small-signal values. Its ac is within 2.0e-3 of the
       transistor-level ac at every point from 100 kHz to 1 GHz, and it gives a complete list
       at 79 of 96 points. The other 17 stay undecided. On the transistor level ngspice gives
       up at 70 points and lists right-half-plane poles at 25 more, 14 of them stable.
     - ``make stability`` (the transistor-level count is a column of the table);
       stability:pz_transistor and the stability:pz_agreement rows in signoff/pending
     - part
   * - P2
     - With the mirror node but no transcapacitance, the Routh model calls 35 of the 79 points
       that .pz and the step decide stable where both find them unstable (25 of them at Rz of
       20 and 80 kOhm, 10 at Cc of 0.1 pF and below). The long input pair's drain current follows its gate as
       gm1 - s Cdg1, with Cdg1 = 159 fF against gm1 = 145 uS. That zero near 9e8 rad/s lies
       close to the closed-loop pair near 5e8 rad/s.
     - high
     - Cdg1, and Cdg6 of M6 beside its Cgd6, are in the small-signal matrix. The order stays
       three at Rz = 0 and four with Rz.
     - ``make stability``: no point of the study's grid disagrees; test_verdict_agrees_with_the_roots in
       tests/test_routh.py has a case with Cdg1 = 0 that turns stable
     - built
   * - P3
     - The folded cascode's Routh model lumps the cascodes' source-to-drain transcapacitance
       onto the nodes, and its phase margin comes out 3.5 to 5.2 deg above the sizing model's
       loop gain. Its scaling by gm1/Cout gives undecided below about 50 fF of output
       capacitance.
     - medium
     - None yet. An undecided verdict is never a pass, so the search would make such a
       candidate infeasible; the folded cascode has no search yet.
     - tests/test_stability_folded.py; stability:folded_cascode_transcap in signoff/pending
     - open
   * - S1
     - Constraints scaled by the limit make a 1 dB gain miss read 0.017 against 0.1 for a 2 MHz
       UGF miss, and TPE found no feasible design in 300 trials.
     - medium
     - Each constraint is the miss over the row's guard band; the model screens every row
       before any simulation.
     - doc/search.md; the committed run found its first feasible design at trial 257
     - built
   * - S2
     - ngspice prints "Warning: singular matrix" when the first Newton step fails, then solves
       the point by gmin stepping. The reader failed such a run, so one of 280 offset samples
       dropped a candidate and one loop run dropped a feasible trial.
     - medium
     - The warning is forgiven only when a stepping method completes after it.
     - tests/test_ngspice.py: solved, unsolved, stepping before the warning, failed stepping
     - built
   * - S3
     - The layout script opened the mirror diode with an odd finger count, drew a Metal1 strap
       under M1.d over one gate, stopped on pair fingers under 1.54 um and drew a 107 um Rz
       straight (a box twice as large) on sizings the search can give.
     - high
     - Straps reach every diode strip and are at least 0.4 um long, short pair fingers carry
       their tracks above the Activ, a long Rz is folded.
     - 29 sizings DRC and LVS clean by ``signoff run --only drc,lvs`` outside CI
       (build/layoutcheck/, not committed); the committed design in CI
     - part
   * - S4
     - op.sp kept its own ``.temp 27`` after the corner's, and ngspice takes the last, so the
       search judged saturation at 27 C at every corner. The design that run kept (it passed
       signoff, which has no saturation row) had its tail 28 mV into triode at ss_125 when its
       op bench was run at 125 C.
     - high
     - The corner's .temp replaces any in the deck.
     - tests/test_search.py: one .temp per corner deck of every bench; the op bench's VDSsat
       rises from ss_m40 to ss_125
     - built
   * - S5
     - The box estimate runs 30 to 45 % under the drawn box for fingers near 1 um and short,
       wide rows, so the search can favour sizings whose real box is larger.
     - medium
     - The estimate is the box of the layout's own floorplan, computed by the same code; the pick
       still measures the boxes of three candidates. The committed designs come from searches
       that ranked by the older estimate.
     - within 1.4 % on 16 sizings (DR11); no search from nothing has been run with the new
       estimate (search:box_estimate)
     - part
   * - S6
     - The search judges the seven specified corners only, and its least-area design keeps 0.72
       deg of phase margin over the guard band there. At the crossing ff_wcs_m40 (fast process,
       slow passives), outside the specification, the extracted phase margin is 53.50 deg.
     - medium
     - None yet. No row of the specification fails; the crossing is listed.
     - doc/crossings.md; crossings:two_stage:ff_wcs_m40 in signoff/pending
     - open
   * - S7
     - With the bias current and Cc drawn from the spec, the search of the default spec found no
       feasible trial in 300 (seed 1): 254 missed UGF by the model, and the closest missed gain
       and UGF by 0.86 guard bands in all. The model step ran in one process and took most of
       the 304 s.
     - medium
     - The model step runs in forked workers, one a job, and the spec's budget is 1000 trials.
       The first feasible trial came at 456 and 28 were feasible by trial 848.
     - ``cutline size specs/two_stage.yaml --trials 1000 --jobs 8`` on the code of c5b529d
       (doc/search.md); the closest-trial report is tested in tests/test_search.py
     - fixed
   * - U1
     - ``load_pf`` and ``vcm_v`` reached no deck (DR12).
     - high
     - See DR12.
     - tests/test_conditions.py (DR12 test)
     - built
   * - U2
     - The search and the model ran every corner at 1.2 V, and the reader took a nominal supply
       no corner runs at.
     - high
     - corner_deck writes each corner's supply in place of the deck's one ``.param vdd``; the
       model evaluates each corner at its own supply and sizes at the design corner (tt, 27 C,
       nominal supply); the reader refuses a supply_v that no corner has, and a common mode or
       slew step at or over any corner's supply.
     - tests/test_conditions.py: a 1.08 V corner gives search decks at 1.08 V and a lower supply
       current; tests/test_spec.py: supply_v 1.3 with every corner at 1.2 V is refused
     - built
   * - U3
     - Every bench included designs/two_stage/bias.spice, so another cell ran at two_stage's
       bias current.
     - high
     - The search, the stability study and ``cutline model --simulate`` swap in the design's
       own bias.spice and conditions.spice. Another cell's sign-off runs on copies of the benches
       that ``cutline signoff-files`` writes into build/signoff/NAME.benches/, which include
       designs/NAME/ and instantiate NAME.
     - tests/test_search.py: a trial's bias.spice holds its own current;
       tests/test_own_cell.py: the written loop bench includes designs/buf_a/ and instantiates
       buf_a, and signoff validates the written configuration
     - built
   * - U4
     - The search's ranges were fixed: a 10 uA supply row could not be reached and a 66 dB gain
       row ran into the length caps, after minutes of search.
     - high
     - The bias current runs from the guarded supply budget over 1 + 1 + 4 down by a factor of 8
       (never under 0.5 uA), Cc from 0.15 to 0.6 times the load, and every length cap grows by
       10^((guarded gain - 61 dB)/40), up to 8 um. Before the first trial the model probes 38
       designs of the space (6 at its edges, 32 drawn) and refuses the spec when the best of
       them misses a guarded row, naming the row and the figure; a corner without tables or
       past their 1.4 V is refused too.
     - tests/test_search.py: the default space, the space of a 0.5 pF, 66 dB spec, the supply
       floor just either side; tests/test_conditions.py: supply_1u.yaml and corner_1v5.yaml
       refused with no study written, a 90 dB row refused with its best figure
     - built
   * - U5
     - A search without a feasible design said only "no trial met every row", and a trial kept
       only its first miss.
     - medium
     - A trial keeps every miss; the search names what stopped most trials, with counts, and
       the closest trial with each miss.
     - tests/test_search.py: both misses of a trial kept; the closest trial in both orders
     - built
   * - U6
     - A guard band as large as its limit was taken as a target of 0 uA.
     - medium
     - The reader refuses a guard band that leaves no room under a max row.
     - tests/test_spec.py: 150 and 160 uA on a 150 uA row refused, 149.99 uA read
     - built
   * - U7
     - ``cutline model --simulate`` on a spec not named two_stage instanced the file's name,
       every run failed and the command exited 0; its table set model and ngspice side by side
       without naming the conditions.
     - medium
     - The instance is the topology's subcircuit, the command exits 1 when a run fails, and the
       report names the load, common mode, step and supplies both sides ran at.
     - tests/test_conditions.py: a run that cannot start makes the command exit 1
     - built
   * - U8
     - The same spec in YAML and TOML started two studies, because the name hashed the file's
       bytes.
     - low
     - The study name and sizing.json hash the spec as read; adopt compares the same.
     - tests/test_search.py and tests/test_spec.py: YAML and TOML give one study name and one
       digest, and one edited row gives another
     - built
   * - V1
     - Run at review on 180 points off the study's grid (the committed design, tt_27 and
       ss_125): four points were Routh stable by the plain sign test where .pz and a 20 us step
       find the loop growing (loop phase margin -0.1 deg, model damping ratio 4e-4 to 7e-4),
       and over the points .pz decides the model was the more damped at 131 of 142, by a median
       0.25 % of abs(p).
     - high
     - The verdict band (DR19, DR22): a point whose least damped root lies within 0.01 abs(p)
       of the axis is marginal, counted as undecided and listed. The study prints the model's
       least damped Re/abs(p) beside .pz's at every point and the median of their difference.
       The off-grid run (tests/cases/stability/off_grid.grid, committed design, ss_125) has
       3 marginal points and 3 that disagree by 4.4 % of abs(p) (V6).
     - ``make stability``: the counts in doc/stability.md; tests/test_routh.py (the band)
     - built
   * - V2
     - A point whose transistor-level pole search gave up without a pole stopped the study:
       pz.sp's ``print all`` printed ngspice's constants, the reader refused ``i = 0,1``, the
       row came back without its agreement key, and counts, pending_rows and check_pending
       raised KeyError. The error read "pz.sp: pz.sp:".
     - high
     - pz.sp prints its list only when the current plot is the pole search's (strcmp on
       $curplot), so a search without poles leaves the point judged by the linearised deck.
       Any failed or unreadable run makes its point undecided with the reason, once, and the
       study goes on.
     - tests/test_stability_study.py: a planted pz.sp that prints the constants
       (tests/cases/stability/pz_prints_constants.patch) leaves two undecided points and a
       finished study with counts, pending rows and a table; a planted pz.sp without a pole
       search (pz_no_search.patch) still judges its point; a linearised deck without a pole
       list leaves its point undecided
     - built
   * - V3
     - The study took only its two built-in grids, the hand sizing and tt_27; a point's name
       had no corner, so a second corner would have overwritten the first, and the Routh
       verdict was labelled tt_27 whatever the corner.
     - medium
     - ``cutline stability --grid FILE --corner NAME --netlist FILE``: the point's name ends in
       its corner, the verdict names the corner, Cc and Rz are drawn once at tt_27 and
       simulated at the corner, and pending rows are keyed by the grid's name.
     - tests/test_stability_study.py: the grid file read, ten garbled grid files failing with
       their line, a missing one failing; the netlist drawn at ss_125 equals the one drawn for
       tt_27 while the bench runs ss, wcs and 125 C; an unknown corner (nokit_27) refused;
       ``make stability`` runs the off-grid file on the committed design at ss_125
     - built
   * - V4
     - C1 left out the gate-drain overlap of M2 and M4, and M1's overlap was halved on out and
       whole on mir.
     - medium
     - Every gate-drain overlap but M6's (which is Cgd6 in the matrix) stands whole on both of
       its nodes; only M1's intrinsic gate charge is halved on out. Over the off-grid run the
       median of model minus .pz, Re/abs(p) of the least damped root, went from -4.2e-3 to
       -5.7e-4 (from -2.3e-4 to +5.7e-5 over the study's grid), and three points at Cc 0.03 pF,
       CL 60 pF turned from stable to marginal; no point turned stable or unstable.
     - tests/test_stability_check.py: each part's place in C1, C2 and C3; ``make stability``
     - built
   * - V5
     - README said ``make stability`` ran around the committed design; the code and
       doc/stability.md used the hand sizing.
     - low
     - README names both runs: the study's grid on the hand sizing at tt_27 and the off-grid
       file on the committed design at ss_125.
     - README, ``make stability``
     - fixed
   * - V6
     - The Routh model leaves out the pair's tail node. At Cc 0.03 pF and CL 1 pF at ss_125 the
       model's least damped pair sits at Re/abs(p) -0.023 where the linearised deck has +0.021
       (loop phase margin -2.7 deg), at each of the three Rz.
     - medium
     - None yet: the tail node would raise the order of the polynomial that "cutline-sizer:
       architecture", section 6, sets. Measured on that point's linearised deck: with the
       floating overlaps of M1 and M4 put to ground as the model has them the pair stays at
       +0.017; with the tail node's capacitances removed it moves to -0.022, the model's figure.
       The sizing model's nodal matrix, which holds the tail node, reads .pz's figure from the
       same printed values at every such point (Y4), and the run at ff_m40 adds 2 disagreeing and
       4 marginal points of the same kind.
     - the stability:pz_agreement:off_grid rows in signoff/pending; the nodal column of
       `make stability`
     - open
   * - W1
     - A search stopped and started again would not have repeated: the sampler started again from
       the seed instead of where the stopped run was, a batch cut short moved every batch after
       it, the trials asked again lost the model offsets and the "everywhere" mark they were
       asked with, and the offsets' means hung on the order the trials were told in.
     - medium
     - Each batch's sampler is seeded by the seed, the worker and the complete count; the trials
       asked again form a batch of their own and keep their offsets and mark; means by
       math.fsum.
     - tests/test_search_resume.py: killed in the first and in the second batch, then resumed,
       the same trials and values as a run that was not stopped
     - built
   * - W2
     - SQLAlchemy 2.1 loads psycopg (version 3) for a postgresql:// URL, so psycopg2 alone gave
       "Failed to import DB access module"; two workers starting on an empty database raced to
       create Optuna's tables and one stopped on a duplicate key.
     - medium
     - psycopg[binary] is the project's driver; creating the study is tried up to three times.
     - tests/test_search_workers.py (two workers started together, three runs in a row passed)
     - built
   * - W3
     - A trial that one worker left RUNNING cannot be told from one in the hands of a live worker
       on another machine without a heartbeat, which would be a limit in seconds.
     - low
     - Worker K fails and asks again only the trials that worker K left running; a worker stopped
       for good leaves its trials running until it is started again with its number. A running
       trial not yet marked with its worker is stale only in the default storage: in a shared
       one it was, once, the newest trial of a worker that had just asked it, and failing it
       stopped that worker with "Trial#0 has already finished".
     - tests/test_search_resume.py: worker 0 leaves worker 1's running trials alone, worker 1
       started again asks them again
     - built
   * - W4
     - On the default spec's rows (compare_7c.yaml, 480 trials, seed 1) the comparison could give
       no ratio: the guided search begun without a design found no feasible trial and ran no
       simulation, and the plain search found none in its first 136 trials (2,856 runs). On
       compare_10m.yaml the guided search found one at seeds 1 and 3 but not at seed 2.
     - medium
     - The comparison runs on compare_10m.yaml (UGF 10 MHz, the seven corners, the design
       centre), where the guided search has designs to find within 600 trials. With phase one
       (DR26) the guided arm on compare_7c.yaml found a design feasible at every corner at
       seeds 1, 2 and 3 after 189 runs each, where the plain arm found one at seed 3 only, after
       5040.
     - ``make compare`` (doc/search.md, its table); ``cutline compare
       tests/cases/specs/compare_7c.yaml --seeds 1 2 3`` (doc/search.md, "From nothing, on the
       default rows")
     - built
   * - X1
     - The stretch rows psrr_1k, slew_rate and noise_1m had no bench, so sign-off printed them
       as not measured, and CMRR, settling, output swing and input range were measured
       nowhere.
     - medium
     - psrr.sp, cmrr.sp, slew.sp (slew.py since B1), settle.sp, noise.sp and swing.sp run in
       signoff at every corner on the extracted netlist; the figures without a limit are
       stretch rows of the project's own without a bound; own specs get the same benches and
       rows from signoff-files. The design sized from nothing missed psrr_1k and noise_1m, and
       the committed design (G1) meets both and slew_rate on the slew bench of B1.
     - the tests of each bench on behavioural cases, a case just past each limit, a garbled and
       a missing figure; ``make bench-checks`` (doc/benches.md); tests/test_own_cell.py holds
       the written rows to signoff/two_stage.toml
     - built
   * - X2
     - A single CMRR run with one AC source in series with both inputs reads
       (1 + Adm - Acm/2)/Acm, about 1/Adm high: 40.79 dB where a gain-of-10 case has 40.00 dB.
     - low
     - cmrr.sp divides the signal run by the common-mode run and takes off 1/2, which gives
       Adm/Acm exactly.
     - tests/test_bench_psrr_cmrr.py (the cmrr_low_gain case)
     - built
   * - X3
     - A swing read where the DC error leaves a 10 mV band ran nearly rail to rail (0.011 V to
       1.184 V at tt_27), far past the output devices' saturation (0.201 V, 1.074 V), because
       the loop holds the DC error small with those devices in triode.
     - medium
     - The swing and the input range end where the incremental gain departs by 1 % from 1:
       0.142 V and 1.100 V at tt_27, 0.71 and 0.80 of the saturation-based figures.
     - tests/test_bench_swing_noise.py (the ends on behavioural cases, a 2 % band);
       tests/test_benchcheck_swing_noise.py (the ratios, and a 5 % band flagged)
     - built
   * - X4
     - The spec's 150 mV slew step does not slew the buffer fully, and I7/(CL + Cc) exceeds
       I5/Cc, so both edges are limited by I5/Cc and read about half of it; the models' slew
       rate reads twice the bench's.
     - medium
     - None yet: the step is the spec's and stays. The second check holds each edge between 0.4
       and 1.0 of I5/Cc and runs a 0.4 V to 0.95 V step, at which both edges read 0.9 of I5/Cc.
     - tests/test_benchcheck_slew_settle.py; tests:slew_edges and model:two_stage:slew_swing in
       signoff/pending
     - open
   * - Y1
     - Every multi-finger device took the overlaps and drain junction of the tables' single
       5 um finger per width. On the committed design the model's Cgsol and Cgdol were 1.19 to
       1.40 times ngspice's and Cjd 1.57 to 1.82 times, which put its UGF 4 to 7 MHz under the
       loop bench at -40 C.
     - high
     - `make tables` fits each of Cgsol, Cgdol, Cjd and Cjs as linear in W, finger width, ng and
       1 for odd and even finger counts (build/tables/geometry.json), and the model scales the
       table's values by the device's own geometry.
     - tests/test_model_elements.py (the fit, a bent and a non-positive input, a missing and a
       stale table, and the elements of the committed and hand designs against pz.sp);
       `make elements`
     - built
   * - Y2
     - The model stamped each transistor as three-terminal, so the input pair's charge to the
       body (Cgb 17 % of Cgg) acted on the tail. Its gain margin read 2.5 to 3.1 dB and its
       phase margin up to 4.4 deg over the loop bench on the committed design, with every
       element taken from ngspice.
     - high
     - The stamp carries PSP's whole charge matrix, the body at AC ground or on the source, and
       the tables hold Cgs, Cds, Cbg, Cbd, Cbs and Cjs. The folded cascode's phase margin, 4 to
       6 deg low for the same reason, now lies within 1.3 deg.
     - tests/test_model_elements.py (current conservation of the stamp, the loop within 5 %,
       1.5 deg and 1 dB of the bench at ff_m40 and ss_m40); doc/model-fidelity.md
     - built
   * - Y3
     - The intrinsic charges were interpolated between the tables in linear scale though each
       grows about as L squared: the hand sizing's pair (L 4 um) read Cgs 5 % high, Cgb 43 %
       low and phase margin 2.3 deg low at ss_m40.
     - medium
     - The charges are interpolated as fractions of Cgg, which goes in log; overlaps and
       junctions go in log.
     - tests/test_model_elements.py (the hand design at ss_m40)
     - built
   * - Y4
     - A disagreement between the Routh verdict and .pz could not be told apart into wrong
       values and a wrong structure of the Routh model.
     - medium
     - Each study point also gets the sizing model's nodal matrix on the printed values; its
       least damped root lies within 3e-4 of .pz's at every marginal or disagreeing point of
       the off-grid runs at ss_125 and ff_m40.
     - tests/test_model_elements.py (the nodal matrix refuses a missing or dead value, and takes
       the least damped of unequal poles in both orders); `make stability`
     - built
   * - Y5
     - A pole search that gave up before its first pole left plot pz1 empty, `print all` printed
       ngspice's constants, the run failed on "i = 0,1" and the point lost its Routh verdict.
     - medium
     - pz.sp and the linearised deck give pz1 a vector of their own before printing; an empty
       list reads "no poles".
     - tests/test_stability_study.py (both stored printouts, and a point whose transistor-level
       search gave up)
     - built
   * - DR26
     - Phase one's least box is the likeliest start to miss phase margin, and no hold on the
       model alone both admits good starts and keeps out bad ones (before the model's mend, the
       bench read 5.9 deg under the model at ff_wcs_m40 on average, and the committed design was
       1.07 deg past its guarded limit).
     - high
     - The benches run phase one's eight least box estimates at every judged corner (840 runs);
       phase two begins from the least that passed, and none passing stops ``cutline size`` with
       the closest design's misses. The hold is 0.5 deg and 0.1 dB, the mended model's mean error.
     - tests/test_phase_one.py (the least passing box in both orders, none passing, nothing
       found); three seeds of ``make size`` from nothing: 7, 8 and 8 of the eight passed
       (doc/search.md, "Sized from nothing: the committed design")
     - built
   * - DR27
     - CI never ran phase one: the smoke search begins at the committed design.
     - medium
     - ``make phase-one``, a step of ``make test`` of its own, runs phase one alone on the
       default spec and fails when no trial meets every rule by the model. It runs up to 2000
       trials and stops at the first such design, not 400, because at the spec's seed the
       first came at trial 651, and at trial 1617 since the box estimate became the layout's
       floorplan (ci:phase_one_400 in signoff/pending).
     - tests/test_phase_one.py (eight trials find none and fail); CI's log
     - built
   * - Z1
     - TPE alone on the model closed in too slowly on the narrow region where gain at 1.08 V,
       UGF at ss_125 and the margins meet: three seeds of 430 trials had no design meeting every
       rule at the spec's corners.
     - high
     - Phase one asks 32 trials of TPE (the directed probes among them), then CMA-ES from the
       best, 16 a generation; the crossings are predicted only for a trial that meets every rule
       at the spec's corners, and a trial without them counts 10 guard bands more.
     - tests/test_phase_one.py (the value in both orders, the unpredicted crossings); three seeds
       of ``make size`` and three of ``cutline compare`` each found a start
     - built
   * - Z2
     - search/study.py (1,200 lines) imported search/plain.py, which imported it back.
     - low
     - Split into rules, space, screen, judge, study, pick and phase_one; plain imports the rules
       and the space only. Every study name hashes all of them.
     - the whole test suite on the split code
     - built
   * - Z3
     - ``make`` began at the committed design, so a full budget from it replaced designs/ on a
       fresh clone (trial 1893, 2391 um2, at the review).
     - high
     - ``make`` begins from nothing at the spec's seed; of seeds 1 to 3 seed 3 measured the least
       box (1771 um2), the spec's seed is 3, and that design is committed. ``make adopt`` without
       phase one's pick stops and says so.
     - tests/test_phase_one.py (the stored pick names phase two's study, adopt without it);
       ``make JOBS=6`` on a fresh clone repeated the search trial for trial (doc/search.md)
     - built
   * - Z4
     - A run's ngspice count in sizing.json was the runs of that process, so a resumed search
       wrote fewer runs than an uninterrupted one and sizing.json differed.
     - low
     - The count is summed from the study's trials, the pick and phase one's benches.
     - a resumed search's sizing.json beside an uninterrupted one's (not run at this change)
     - part
   * - Z5
     - ngspice's zero search gave up on the linearised deck of the design sized from nothing,
       so the settling check of ``make bench-checks`` could not run.
     - medium
     - When every pole came, the zeros are taken from the nodal matrix on pz.sp's printed values,
       only if its transfer function meets the deck's five ac points within 1 %; its fit there
       is 0.84 %. The settling ratio is 1.16 (tests:settle_doublet in signoff/pending).
     - tests/test_benchcheck_slew_settle.py (a full and a short zero list, an ac point either
       side of the tolerance, a missing or zero ac point)
     - built
   * - Z6
     - The off-grid stability runs are placed on the committed design, so a new design changes
       their points.
     - low
     - The rows of signoff/pending were written from ``make stability`` on the new design: 77, 0
       and 13 at ss_125, 73, 0 and 17 at ff_m40.
     - ``make stability``
     - built
   * - B1
     - The slew bench's 10-90 % rate of the spec's 150 mV follower step is a linear rate: a peer
       OTA read 12.2, 0.13 and 19.7 V/us for 0.2 V, 2 mV and 0.35 V steps against I5/CL = 76 V/us,
       and a one-pole block with no slew limit read 2.73 V/us.
     - high
     - slew.py, a command bench: an inverting gain of -1 stepped across slew_lo_v to slew_hi_v
       (a new condition of the spec, 0.3 V to 0.9 V), its rate read only where the pair's
       conducting side carries 0.95 of the pair's current; a block without a MOS pair prints
       failed. Measured: two_stage slew_rate 17.47 V/us at ss_m40_1v08 (10.08 before), buf_5p
       7.32 V/us (3.17), amp_lp 3.46 V/us (2.20), each at its worst corner (doc/benches.md).
     - tests/test_slew_bench.py (a known current into a known capacitor in both orders, within
       5 % of I/C; a degenerated pair that never reaches 0.95 prints failed; the one-pole block;
       drawn waveforms just either side of 0.95 and of a tenth of the swing; garbled and missing
       waveforms); ``signoff run`` of the three blocks
     - built
   * - B2
     - swing.sp printed a zero-width range (vout_lo = vout_hi, vin_lo = vin_hi = vcm) when the
       1 % band was never entered, and its 100 kOhm network loaded a uA-level output.
     - medium
     - An end whose band is never entered prints failed; the network is 100 MOhm each, 5 nS on
       out against 4.3 uS or more of open-loop output conductance (1 GOhm needed ngspice's
       transient fallback for the operating point at ss_m40_1v08).
     - tests/test_bench_swing_noise.py (the one-pole block fails both ends; a block of gain 380
       behind 380 kOhm enters the band with 100 MOhm and not with 100 kOhm)
     - built
   * - B3
     - A loop whose phase never reaches -180 deg in the sweep printed gm_db = failed, and the
       search made such a trial infeasible.
     - medium
     - loop.sp prints the loop's attenuation at 10 GHz as gm_db with gm_bound = 1; the model
       gives the same bound; the search and signoff read it as the figure (no may_fail).
     - tests/test_loop_measures.py (the one-pole block reads 62.0 dB as a bound; a loop that
       crosses -180 deg at 5 GHz reads its margin with gm_bound = 0; the positive-feedback loop);
       the full ``make`` from nothing on the default spec repeated the committed design
     - built
   * - B4
     - ngspice resolves ../../designs against the working folder first, so a deck run from
       another folder could read another design.
     - medium
     - Each deck says that a direct ngspice run starts in its own folder; corner_deck refuses a deck that reads
       any file but the kit's corner libraries by a relative path, so the search, the stability
       study and the second checks name every design file absolutely; the command benches do too.
     - tests/test_conditions.py (a one-pole decoy at ../../designs above a run folder is not read;
       three relative includes refused)
     - built
   * - DR23
     - An inverting slew bench at the spec's step still does not slew: the conducting side
       carries 0.67 to 0.78 of the tail current at mid-edge on the committed design.
     - high
     - The output step is 0.3 V to 0.9 V; the rate is read only in the window where the
       fraction holds 0.95, and the window and the fraction are printed. On two_stage's extracted
       netlist the window spans 8 to 18 ns and 0.16 V to 0.32 V of the step; at tt_27 the rising
       edge reads 19.54 V/us from 0.364 V to 0.628 V (13.5 ns, fraction 0.968 at mid-edge), at
       ss_125 17.94 V/us over 9.5 ns (0.910), at ff_m40 21.46 V/us over 15 ns (0.990).
     - the degenerated block of tests/test_slew_bench.py prints failed (peak fraction 0.73);
       ``signoff run signoff/two_stage.toml`` (doc/benches.md)
     - built
   * - DR24
     - No resistor suits the inverting network: 100 kOhm drew 3 uA at the step's ends, 1 MOhm put
       a pole in the loop and overshot 250 mV.
     - medium
     - Two equal capacitors, the larger of cload/2 and ten times the inn side's gate capacitance,
       with 1 GOhm across the feedback one; Cload gives back their load on out. two_stage: 1 pF
       each against 0.10 pF of gate, overshoot at most 0.66 mV rising and 14.7 mV falling,
       0.31 nA drawn from out; amp_lp: 0.70 pF against 0.070 pF, at most 28.0 and 13.5 mV,
       0.33 nA; buf_5p: 2.5 pF, 0.21 and 145.9 mV (its falling edge is M7's), 0.37 nA.
     - ``signoff run`` of the three blocks, the slew bench's printed figures at every corner
     - built
   * - DR25
     - Cc does not fit over the bias row: its cmim is 22.1 um square on two_stage against a
       10.1 um bias row, and a vss plate under only part of it leaves n1 and mir coupled to out.
     - medium
     - Cc sits over the right end of both rings, from the bottom bar up, over whichever rows it
       covers, with a Metal4 plate on vss under the whole cmim tied to the ptap ring's lower
       right corner. The model adds the plate's capacitance to vss on out and the shielded
       tracks' on out, n1 and mir (``wiring_f``).
     - extraction at commits b8dde64 and 354d45e: out to vss 6.5 to 31.7 fF on two_stage (model
       32.2 fF), 7.8 to 43.4 fF on buf_5p (46.0 fF), 5.8 to 16.0 fF on amp_lp (14.7 fF); n1 to
       out 7.5 to 6.7 fF on two_stage (doc/layout.md); ``signoff run`` of the three blocks ends
       SIGNOFF PASS on the extracted netlists
     - built
   * - L1
     - A matched group with an odd ng cannot be balanced in one diffusion: one finger of B is
       always left over, and buf_5p's mirror (ng 3) would sit a third of a finger pitch off.
     - medium
     - The row is split after A B B and the rest placed one finger pitch further on (a gap of
       l + 80 nm), where its extra A balances the row.
     - src/cutline/layout/measure.py reads buf_5p's mirror centroids equal in x and y at commit
       354d45e; tests/test_layout_parts.py draws an ng 3 mirror DRC clean
     - built
   * - L2
     - The first PMOS dummies had their gate strap above the Activ, which put poly and contacts
       on the ntap bar (Cnt.b, Cnt.f and Cnt.j, 16 items).
     - medium
     - A dummy's strap side and tie side are chosen apart: the mirror's dummies have their strap
       below, as the mirror does, and tie up to the ntap bar.
     - signoff drc of the three blocks; tests/test_layout_parts.py case mirror_odd
     - built
   * - L3
     - The floorplan search took up to 1.3 s a sizing (amp_lp), too slow for a model that runs
       on every trial.
     - low
     - Row widths that give the same rows are tried once, and the plan is kept per sizing for the
       corners; 30 to 90 ms a sizing, timed once on this machine while other runs were going.
     - none beyond that one timing
     - fixed
   * - L4
     - A via1 or via2 drawn alone leaves a Metal2 pad of 0.29 x 0.26 um, under M2.d's 0.144
       um2; the kit's main deck does not flag it and the maximal deck does.
     - low
     - None yet; the floorplan always joins a track to these vias.
     - tests/test_layout_parts.py::test_lone_via_is_clean_in_the_maximal_deck, a strict xfail
       (layout:via_area)
     - open
   * - L5
     - The folded Rz was drawn in equal pieces rounded to the 10 nm grid, so two_stage's 26.17 um
       Rz was drawn 26.16 um long. Magic and netgen in signoff's LVS matched it; the kit's
       KLayout LVS, which compares l exactly, did not.
     - medium
     - The last pieces take the 10 nm steps left over, so the pieces sum to the netlist's l, and
       the layout script refuses an Rz off the grid.
     - tests/test_layout_grid.py (pieces that sum, an off-grid Rz refused); ``make klayout-lvs``
       of the three blocks reads l=26.17u for two_stage's Rz
     - built
   * - L6
     - The kit's ptap1 and ntap1 PCells carry a sub! or well label. With it the kit's KLayout
       LVS extracts every ring as a tap resistor between the rail and a bulk net of its own, and
       keeps the dummies (vss vss vss on that bulk), so the sized netlist, whose bulks are on vss
       and vdd, cannot match. signoff's LVS reads the same rings as plain ties.
     - high
     - The rings are drawn from the PCells' shapes without the label. The kit's LVS then reads
       the taps as ties, the bulks on the rails and the dummies with every terminal on one net,
       which it drops, as netgen does.
     - ``make klayout-lvs`` and signoff's lvs of the three blocks, both matching
     - built
   * - L7
     - The kit's run_lvs.py reads the sized netlist's X instances of the kit's models as calls
       of subcircuits it does not have and compares against an empty schematic.
     - high
     - ``cutline klayout-lvs`` writes the netlist in the form of the kit's xschem symbols'
       lvs_format (M, R with $SUB and $[rppd], C) beside the run and gives the kit that file.
     - tests/test_klayout_lvs.py::test_lvs_netlist_of_the_committed_design and the netlists it
       refuses
     - built
   * - L8
     - A guard ring that is open, narrower than the kit's tie, not tied or missing, matched
       centroids apart or a row without a dummy were caught only where signoff's DRC or LVS
       happened to fail on them (LU.b for a missing ring).
     - medium
     - ``cutline check-layout`` reads the rings, the fingers and the nets from the GDS with the
       klayout module and names each miss; ``make check-layout`` runs it on every adopted block.
     - tests/test_check_layout.py (14 drawn cores, garbled and missing inputs); the fault
       no_guard_ring_check_layout of every block
     - built
   * - E1
     - xschem netlists the top schematic with its .subckt and .ends lines as comments
       (``**.subckt``), so a comparison of the netlist with the sized netlist finds no
       subcircuit.
     - high
     - views-check netlists with ``set top_is_subckt 1`` and deletes the old netlist first, so a
       run that writes nothing is an error.
     - tests/test_views.py; ``make views-checks`` on the three blocks
     - built
   * - E2
     - A code block of the loop testbench with format ``tcleval(@value)`` is left out of the
       deck without a warning, because xschem reads ``value)`` as the attribute name; the deck
       then runs without the kit's corner lines.
     - high
     - The block's format is ``tcleval(@value )``, and views-loop refuses a deck without its five
       .lib and .include lines.
     - tests/test_views_loop.py
     - built
   * - E3
     - xschem 3.4.7 exits 10 after writing a good netlist of the loop testbench, so its exit
       code cannot tell a failed run.
     - medium
     - views-loop reads the deck xschem writes, never the exit code.
     - tests/test_views_loop.py
     - built
   * - E4
     - signoff's lef check passes a LEF whose SIZE is smaller than the layout (58.885 by 22 um
       on two_stage, 23.26 um high), because it asks only that gates and metal outside the pins
       lie inside SIZE.
     - medium
     - tests/test_lef.py holds SIZE and ORIGIN equal to the GDS box; the row stays in
       signoff/pending as a tool row (views:lef_size).
     - tests/test_lef.py
     - part
   * - E5
     - The kit's rppd symbol, written for xschem 3.4.8, works out its R= text with
       ``expr_eng()``, which xschem 3.4.7 lacks, so the schematic shows the formula beside Rz.
     - low
     - None; the netlist does not use that text.
     - none
     - open
   * - D1
     - signoff's offset row takes the greatest signed end of mean +- 3 sigma as its worst. On
       two_stage it reads 2.872 mV at ff_125, while the end farthest from zero is -4.582 mV at
       ss_125, so a block whose mean - 3 sigma lay below -10 mV would read as met. This is
       reasoned from the report's text ("14 values from -4.5823 to 2.8724"); signoff was not run
       on such a block.
     - high
     - The datasheet shows the end farthest from zero, with its margin, and says what the report
       gives. The search judges abs(mean) + 3 sigma, so a sized design is held to both ends;
       signoff itself is not changed.
     - tests/test_datasheet.py::test_offset_worst_is_the_end_farthest_from_zero and the two
       offset row tests; datasheets/two_stage.md
     - part
   * - D2
     - The search's offset decks load rppd and the MIM capacitor without their mismatch
       sections, while signoff's load them. The rppd instances draw from the same random stream
       as the MOS devices, so seed N is not signoff's sample N (tt_27, seed 1: 0.432 mV against
       signoff's -0.174 mV). The two are samples of the same statistic, because Rz carries no DC
       current.
     - low
     - corner_deck takes passive_mismatch, which the long run sets. Seeds 1 to 40 of make mc400
       then equal signoff's samples, and the run stops when one does not. The search is left as
       it was.
     - tests/test_offset_samples.py::test_long_run_deck_draws_the_passives_mismatch_too;
       ``make mc400`` on the three blocks (40 of 40 equal)
     - built
   * - D3
     - report.json records hashes of the run's inputs but no commit or date, so a datasheet
       cannot name its run from the report alone.
     - medium
     - make datasheet takes RUN_COMMIT and RUN_DATE, and refuses a commit in which any of the
       run's inputs in the repository differs from its hash, or a date before the commit. A later
       commit in which none of those inputs changed passes the same check.
     - tests/test_datasheet.py::test_run_commit_held_to_the_input_hashes
     - built
   * - D4
     - doc/layout/two_stage.png, buf_5p.png and amp_lp.png were drawn at dda9f2d, before 7a4d733
       changed the Rz pieces and the rings, so they are not pictures of the GDS that signoff
       read at 345b52c (two_stage's Rz strip and pair rows differ visibly).
     - low
     - The datasheet draws its own picture from build/gds/CELL.gds after checking the GDS's hash
       against the report, and ``make layout-report`` drew doc/layout/ again at commit e33fc5f.
     - datasheets/CELL/layout.png; doc/layout/NAME.png
     - fixed
   * - D5
     - signoff's offset row rests on 40 samples, whose sigma lies within 0.82 to 1.28 times the
       true sigma at 95 %. Every corner draws the same 40 seeds, so the 280 samples are not 280
       independent draws.
     - medium
     - make mc400 runs 400 samples at tt_27. The 400-sample sigma lies inside the 40-sample
       interval on all three blocks (two_stage 1.313 mV in 0.964 to 1.510, buf_5p 1.376 in 1.133
       to 1.776, amp_lp 1.651 in 1.246 to 1.954), and mean +- 3 sigma stays within 5.5 mV. The
       other six corners have no long run.
     - ``make mc400`` on the three blocks; datasheets/CELL.md, section Offset
     - part
   * - D6
     - specs/amp_lp.yaml has no psrr_1k row, so its report and datasheet carry no rejection of
       vdd, although the psrr bench prints it at every corner (70.8 dB at tt_27).
     - low
     - None yet; the datasheet says that the spec has no such row. A stretch row in the spec
       would put the figure in the report.
     - datasheets/amp_lp.md
   * - A1
     - report.json holds the worst corner for every row with a limit, so a macromodel built from
       its dc_gain, ugf and phase_margin is two_stage at ss_125_1v08 and ff_m40_1v32 (21.68 MHz
       of UGF against 32.30 MHz at tt_27, 33 % off).
     - medium
     - cutline veriloga reads the tt_27 rows of spec/values.csv beside the report, and each
       report figure it uses must be one of that row's values, so both files are one run's.
     - tests/test_veriloga.py (tt_27 taken over the worst corner, a report figure that values.csv
       lacks refused); ``make va-check`` on the three blocks
     - built
   * - A2
     - slew.py finds the pair's fingers in the netlist and reads their currents, so on the
       macromodel it prints failed and gives no slew rate to compare.
     - medium
     - va-check reads the transistor level with slew.py and the model on the same inverting gain
       of -1 and network, by slew.py's own window on the share of the model's input stage (an
       operating-point variable of the module). The input stage is limited as a square-law pair,
       because a tanh limit read this way sits 2.4 to 3.0 % under the model's slew rates.
     - tests/test_veriloga.py (each block within 10 %, a doubled slew_rise_vus fails);
       ``make va-check SPEC=specs/amp_lp.yaml SCALE=slew_rise_vus=2`` exits 1
     - built
   * - A3
     - Two poles and a left-half-plane zero never reach -180 deg, and the phase margin alone does
       not fix both the second pole and the zero, so the model's gain margin is left to chance.
     - medium
     - The zero is put in the right half-plane and fitted with the second pole to the phase
       margin and the gain margin at tt_27, and va-check holds gm_db within 2 dB. A doubled
       zero_hz moves the phase margin by only 3.7 deg and is caught by the gain margin alone.
     - tests/test_veriloga.py (the fit gives back its four figures, a doubled zero fails on
       gm_db); ``make va-check SPEC=specs/two_stage.yaml SCALE=zero_hz=2`` exits 1
     - built
   * - A4
     - The model's loop and slew rates belong to tt_27 and the spec's load. At another load an
       edge that the output stage limits (buf_5p's fall, I7/(CL + Cc)) keeps its rate, and at the
       start of a slew the model dips by the slew rate over 2 pi zero_hz (17 mV on two_stage)
       where the transistor level jumps by the tail current times Rz (about 0.1 V on amp_lp).
     - medium
     - None; the limits are listed with the model ("xschem views of the blocks", section
       "Verilog-A macromodel").
     - none
     - open
   * - A5
     - offset_3sigma is a spread, not an offset. The model takes the mean of the 40 mismatch
       samples at tt_27 (-0.82 mV on two_stage), where the schematic without mismatch gives
       -0.51 mV, and nothing judges the difference.
     - medium
     - va-check prints both offsets beside the judged figures.
     - ``make va-check`` on the three blocks
     - part
   * - A6
     - The README lists OpenVAF among the tools the project needs, but .ci/run checks only
       ngspice, KLayout, Magic, netgen, xschem and signoff before ``make test``, so a machine
       without openvaf fails in tests/test_veriloga.py ("openvaf is not on PATH") rather than at
       the tool check.
     - low
     - None in this change, which leaves .ci/ alone; openvaf belongs in its tool list.
     - none
     - open
   * - A7
     - ``make va-checks`` compared offset_v within 1e-6 of itself, but it is the mean of two_stage's
       3-sigma figures (-2.878 and +2.733 mV), forty times its size. The landing CI of 7ba5e2c
       failed on a clean design at 7.6e-6 of itself, 1.9e-7 of the figures.
     - high
     - offset_v compared within 1e-6 of the larger 3-sigma figure.
     - tests/test_veriloga.py, with the failed run's figures
     - built
   * - G1
     - two_stage read 58.08 dB at 1.08 V, 125 C with its input at step_hi_v; loop.sp read vcm_v
       only.
     - high
     - Row dc_gain_ends at both step ends; two_stage sized again.
     - tests/test_loop_ends.py; signoff run at 36044cf (60.69 dB)
     - built
   * - G2
     - The datasheet called swing.sp's 1 % tracking ends an input range; bias_v read as the pin's
       voltage; output level and bias tolerance unstated.
     - medium
     - Reworded in the datasheet generator and doc/views.md.
     - tests/test_datasheet.py
     - fixed
   * - G3
     - The datasheet named no source on inp, and 2 kohm in series gave 54.43 deg at ff_m40. The
       README said ``make`` gives the committed design.
     - medium
     - Input source row; README reworded.
     - tests/test_datasheet.py; loop.sp, run at 2f6abd2
     - fixed
