# Stability of two_stage

The two-stage buffer is checked for stability twice before anything is simulated at sign-off.
The sizing model gives each candidate a Routh-Hurwitz verdict at every corner, and the study
below compares that verdict with ngspice over a grid of Cc, CL and Rz around the hand sizing
(tests/cases/hand/two_stage.spice, the committed design until the search replaced it). The Routh criterion is used beside Bode and Nyquist for the reason given in H. Kobayashi, "How
the Author's Group Came Up with Ideas in Analog/Mixed-Signal Circuit and System Area", section
10.3: once the small-signal circuit is written down, it gives explicit stability conditions on
the circuit's parameters, which matters most for multistage amplifiers. A search can test such
conditions without a simulation.

## The small-signal circuit

We write the buffer in unity-gain feedback (inn tied to out, inp at AC ground) as a nodal
matrix on mir, n1, nz and out, and sympy takes its determinant. The pair is a differential pair
about its tail, each device carrying half the signal.

| symbol | meaning | hand sizing, tt_27 (ngspice .op) |
|---|---|---|
| gm1 | pair transconductance, per device | 145 uS |
| gm3 | mirror diode M3 | 111 uS |
| gm6 | second stage M6 | 1.51 mS |
| g1, g2 | conductance at n1 (M2, M4) and at out (M6, M7) | 4.5 uS, 34 uS |
| C1 | n1 to ground: M6 gate less its gate-drain part, M2 and M4 drains | 0.35 pF |
| C2 | out to ground: CL, M6 and M7 drains, half of M1's gate | CL + 0.30 pF |
| C3 | mir to ground: M3 and M4 gates, M1 and M3 drains | 0.17 pF |
| Cgd6 | out into M6's gate (cgd + cgdol) | 38 fF |
| Cdg6 | M6's gate into its drain current (cdg + cgdol) | 134 fF |
| Cdg1 | pair transcapacitance: the drain current is gm1 - s Cdg1 | 159 fF |
| Cc, Rz | cmim and rppd as the kit models them | 0.73 pF, 5.1 kOhm |

Without Rz the loop is third order, and with Rz it is fourth. Note that the mirror node is
needed. Without it and with Rz = 0 the loop is second order and stable for every positive Cc.

The two transcapacitances matter more than one would expect. PSP's charges are not reciprocal,
and in saturation the drain charge follows the gate (cdg) far more than the gate charge follows
the drain (cgd). For the 4 um input pair, Cdg1 / gm1 puts a zero near 9e8 rad/s, right beside
the closed-loop pair near 5e8 rad/s. With Cdg1 and Cdg6 left out, the model calls 35 of the 79
grid points that ngspice decides stable where ngspice finds them unstable (design review P2).

## The conditions

`make conditions` prints the polynomials and their conditions into build/conditions.txt. Its
first part, as sympy printed it, follows. The full boundary solved for Cc and for C2 (about
50 kB, the root of a quadratic in each) is in the same file and is not repeated here.

```
two_stage closed loop, Rz = 0, third order: a3 s^3 + ... + a0
  a3 = C3*(C1*C2 + C1*Cc + C1*Cgd6 + C2*Cc + C2*Cgd6 + Cc*Cdg1/2 - Cc*Cdg6 + Cc*Cgd6 + Cdg1*Cdg6/2 - Cdg6*Cgd6 + Cgd6**2)
  a2 = C1*C2*gm3 + C1*C3*g2 + C1*Cc*gm3 + C1*Cgd6*gm3 + C2*C3*g1 + C2*Cc*gm3 + C2*Cgd6*gm3 + C3*Cc*g1 + C3*Cc*g2 - C3*Cc*gm1/2 + C3*Cc*gm6 - C3*Cdg1*gm6/2 - C3*Cdg6*gm1/2 + C3*Cgd6*g1 + C3*Cgd6*g2 + C3*Cgd6*gm6 + Cc*Cdg1*gm3 - Cc*Cdg6*gm3 + Cc*Cgd6*gm3 + Cdg1*Cdg6*gm3 - Cdg6*Cgd6*gm3 + Cgd6**2*gm3
  a1 = C1*g2*gm3 + C2*g1*gm3 + C3*g1*g2 + C3*gm1*gm6/2 + Cc*g1*gm3 + Cc*g2*gm3 - Cc*gm1*gm3 + Cc*gm3*gm6 - Cdg1*gm3*gm6 - Cdg6*gm1*gm3 + Cgd6*g1*gm3 + Cgd6*g2*gm3 + Cgd6*gm3*gm6
  a0 = gm3*(g1*g2 + gm1*gm6)
  every root in the left half-plane when: a3, a2, a1, a0 > 0; a2*a1 > a3*a0
two_stage closed loop, with Rz, fourth order: a4 s^4 + ... + a0
  a4 = C3*Cc*Rz**2*(C1*C2 + C1*Cgd6 + C2*Cgd6 + Cdg1*Cdg6/2 - Cdg6*Cgd6 + Cgd6**2)
  a3 = Rz*(C1*C2*C3 + C1*C2*Cc*Rz*gm3 + C1*C3*Cc*Rz*g2 + C1*C3*Cc + C1*C3*Cgd6 + C1*Cc*Cgd6*Rz*gm3 + C2*C3*Cc*Rz*g1 + C2*C3*Cc + C2*C3*Cgd6 + C2*Cc*Cgd6*Rz*gm3 - C3*Cc*Cdg1*Rz*gm6/2 + C3*Cc*Cdg1/2 - C3*Cc*Cdg6*Rz*gm1/2 - C3*Cc*Cdg6 + C3*Cc*Cgd6*Rz*g1 + C3*Cc*Cgd6*Rz*g2 + C3*Cc*Cgd6*Rz*gm6 + C3*Cc*Cgd6 + C3*Cdg1*Cdg6/2 - C3*Cdg6*Cgd6 + C3*Cgd6**2 + Cc*Cdg1*Cdg6*Rz*gm3 - Cc*Cdg6*Cgd6*Rz*gm3 + Cc*Cgd6**2*Rz*gm3)
  a2 = Rz*(C1*C2*gm3 + C1*C3*g2 + C1*Cc*Rz*g2*gm3 + C1*Cc*gm3 + C1*Cgd6*gm3 + C2*C3*g1 + C2*Cc*Rz*g1*gm3 + C2*Cc*gm3 + C2*Cgd6*gm3 + C3*Cc*Rz*g1*g2 + C3*Cc*Rz*gm1*gm6/2 + C3*Cc*g1 + C3*Cc*g2 - C3*Cc*gm1/2 + C3*Cc*gm6 - C3*Cdg1*gm6/2 - C3*Cdg6*gm1/2 + C3*Cgd6*g1 + C3*Cgd6*g2 + C3*Cgd6*gm6 - Cc*Cdg1*Rz*gm3*gm6 + Cc*Cdg1*gm3 - Cc*Cdg6*Rz*gm1*gm3 - Cc*Cdg6*gm3 + Cc*Cgd6*Rz*g1*gm3 + Cc*Cgd6*Rz*g2*gm3 + Cc*Cgd6*Rz*gm3*gm6 + Cc*Cgd6*gm3 + Cdg1*Cdg6*gm3 - Cdg6*Cgd6*gm3 + Cgd6**2*gm3)
  a1 = Rz*(C1*g2*gm3 + C2*g1*gm3 + C3*g1*g2 + C3*gm1*gm6/2 + Cc*Rz*g1*g2*gm3 + Cc*Rz*gm1*gm3*gm6 + Cc*g1*gm3 + Cc*g2*gm3 - Cc*gm1*gm3 + Cc*gm3*gm6 - Cdg1*gm3*gm6 - Cdg6*gm1*gm3 + Cgd6*g1*gm3 + Cgd6*g2*gm3 + Cgd6*gm3*gm6)
  a0 = Rz*gm3*(g1*g2 + gm1*gm6)
  every root in the left half-plane when: a4, a3, a2, a1, a0 > 0; a3*a2 > a4*a1; a1*(a3*a2 - a4*a1) > a0*a3**2
two_stage closed loop, Rz = 0, with g1 = g2 = Cgd6 = Cdg1 = Cdg6 = 0:
  a3 = C3*(C1*C2 + C1*Cc + C2*Cc)
  a2 = (2*C1*C2*gm3 + 2*C1*Cc*gm3 + 2*C2*Cc*gm3 - C3*Cc*gm1 + 2*C3*Cc*gm6)/2
  a1 = (C3*gm1*gm6 - 2*Cc*gm1*gm3 + 2*Cc*gm3*gm6)/2
  a0 = gm1*gm3*gm6
boundary a2*a1 = a3*a0 at Rz = 0, with g1 = g2 = Cgd6 = Cdg1 = Cdg6 = 0, solved for Cc:
  Cc = -(4*C1*C2*gm1*gm3**2 - 4*C1*C2*gm3**2*gm6 + 2*C1*C3*gm1*gm3*gm6 + 2*C2*C3*gm1*gm3*gm6 + C3**2*gm1**2*gm6 - 2*C3**2*gm1*gm6**2 + sqrt(16*C1**2*C2**2*gm1**2*gm3**4 - 32*C1**2*C2**2*gm1*gm3**4*gm6 + 16*C1**2*C2**2*gm3**4*gm6**2 - 16*C1**2*C2*C3*gm1**2*gm3**3*gm6 + 16*C1**2*C2*C3*gm1*gm3**3*gm6**2 + 4*C1**2*C3**2*gm1**2*gm3**2*gm6**2 - 16*C1*C2**2*C3*gm1**2*gm3**3*gm6 + 16*C1*C2**2*C3*gm1*gm3**3*gm6**2 + 24*C1*C2*C3**2*gm1**3*gm3**2*gm6 - 64*C1*C2*C3**2*gm1**2*gm3**2*gm6**2 + 48*C1*C2*C3**2*gm1*gm3**2*gm6**3 + 4*C1*C3**3*gm1**3*gm3*gm6**2 - 8*C1*C3**3*gm1**2*gm3*gm6**3 + 4*C2**2*C3**2*gm1**2*gm3**2*gm6**2 + 4*C2*C3**3*gm1**3*gm3*gm6**2 - 8*C2*C3**3*gm1**2*gm3*gm6**3 + C3**4*gm1**4*gm6**2 - 4*C3**4*gm1**3*gm6**3 + 4*C3**4*gm1**2*gm6**4))/(4*gm3*(gm1 - gm6)*(2*C1*gm3 + 2*C2*gm3 - C3*gm1 + 2*C3*gm6))
  Cc = -(4*C1*C2*gm1*gm3**2 - 4*C1*C2*gm3**2*gm6 + 2*C1*C3*gm1*gm3*gm6 + 2*C2*C3*gm1*gm3*gm6 + C3**2*gm1**2*gm6 - 2*C3**2*gm1*gm6**2 - sqrt(16*C1**2*C2**2*gm1**2*gm3**4 - 32*C1**2*C2**2*gm1*gm3**4*gm6 + 16*C1**2*C2**2*gm3**4*gm6**2 - 16*C1**2*C2*C3*gm1**2*gm3**3*gm6 + 16*C1**2*C2*C3*gm1*gm3**3*gm6**2 + 4*C1**2*C3**2*gm1**2*gm3**2*gm6**2 - 16*C1*C2**2*C3*gm1**2*gm3**3*gm6 + 16*C1*C2**2*C3*gm1*gm3**3*gm6**2 + 24*C1*C2*C3**2*gm1**3*gm3**2*gm6 - 64*C1*C2*C3**2*gm1**2*gm3**2*gm6**2 + 48*C1*C2*C3**2*gm1*gm3**2*gm6**3 + 4*C1*C3**3*gm1**3*gm3*gm6**2 - 8*C1*C3**3*gm1**2*gm3*gm6**3 + 4*C2**2*C3**2*gm1**2*gm3**2*gm6**2 + 4*C2*C3**3*gm1**3*gm3*gm6**2 - 8*C2*C3**3*gm1**2*gm3*gm6**3 + C3**4*gm1**4*gm6**2 - 4*C3**4*gm1**3*gm6**3 + 4*C3**4*gm1**2*gm6**4))/(4*gm3*(gm1 - gm6)*(2*C1*gm3 + 2*C2*gm3 - C3*gm1 + 2*C3*gm6))
boundary a2*a1 = a3*a0 at Rz = 0, with g1 = g2 = Cgd6 = Cdg1 = Cdg6 = 0, solved for C2 = CL + the output node's own capacitance:
  C2 = -Cc*(2*C1*C3*gm1*gm3*gm6 + 4*C1*Cc*gm1*gm3**2 - 4*C1*Cc*gm3**2*gm6 + C3**2*gm1**2*gm6 - 2*C3**2*gm1*gm6**2 - 2*C3*Cc*gm1**2*gm3 + 6*C3*Cc*gm1*gm3*gm6 - 4*C3*Cc*gm3*gm6**2)/(2*gm3*(C1 + Cc)*(C3*gm1*gm6 + 2*Cc*gm1*gm3 - 2*Cc*gm3*gm6))
```

In the reduced form the condition reads a2 a1 > a3 a0, and every coefficient must be positive.
Note that a1 and a2 carry negative terms (the feedforward of the pair through Cc and of Cc
itself), so positivity is not automatic as it is for the second-order model.

## The check before simulation

`cutline.stability.check.sizing(prediction, cload)` takes the model's operating point at every
corner, forms the numeric coefficients and returns stable, unstable or undecided with a reason
that names the corner. The search will call it on each candidate before it runs ngspice, and an
unstable candidate is infeasible without a simulation. Numerically s is scaled by gm1 / Cc
first, and an entry of the Routh array under 1e-9 of the two rows it is formed from counts as
zero. The verdict is then undecided, never a pass. `check.two_stage(..., sigma=...)` repeats the
test on p(s - sigma), so that every root must lie left of -sigma.

The hand sizing is stable at all seven corners of the specification, and its slowest
closed-loop pole at tt_27 lies between -6.3e7 and -2.5e8 rad/s by the shifted test
(tests/test_stability_check.py).

The folded cascode has its own matrix (f1, f2, d1, s1, s2 and out, sixth order) and check,
scaled by gm1 / Cout because it has no Cc. Its committed-like sizing is stable at every corner.
Its known weakness is design review P3.

## The study

Each grid point is a copy of tests/cases/hand/two_stage.spice with Cc and Rz redrawn from the
kit's cmim and rppd (side and length from build/tables/passives.json, Rz = 0 as a short) and
the load set in the bench. Four ngspice runs are made, each in a folder of its own:

| run | what it gives |
|---|---|
| benches/two_stage/pz.sp | operating point, the 23 PSP small-signal values of every device, Cc and Rz as modelled, the closed-loop ac at 100 kHz to 1 GHz, and ngspice's .pz of the transistor-level circuit |
| benches/two_stage/loop.sp | the loop gain's unity-gain frequency (UGF) and phase margin |
| linear.sp, written by the study | .pz of the same buffer linearised at that operating point, and its ac |
| benches/two_stage/step.sp | a 1 mV closed-loop step, the output's peak-to-peak swing at 20-1020 ns and 3-4 us |

The Routh verdict uses the parameters read from the first run. The .pz verdict counts only the
poles under 10 x 2 pi x UGF, and a pole is unstable when Re(p) > 1e-6 |p|. The step is unstable
when the late swing exceeds 1.1 times the early one or 10 mV, stable when it is under half the
early one, and undecided in between. A partial pole list, a failed run or a linearised ac more
than 1 % off the transistor-level one makes .pz undecided, and so does a step that contradicts
.pz. An undecided point is listed and never counted as agreement.

### Why .pz runs on a linearised copy

ngspice's pole-zero analysis cannot be trusted on the transistor-level buffer, whose devices are
PSP through OSDI. We recorded five attempts on the hand sizing at tt_27 (design review P1):

1. `pz inp 0 out 0 vol pol` after `op`: four plausible poles, then "Pole-zero iteration limit
   reached" and three more sharing one real part (-3.98e7) with an imaginary part of exactly
   1e8.
2. The kit's rppd and cmim replaced by an ideal R and C: 58 real poles, 34 of them in the right
   half-plane, on a loop with 69 deg of phase margin.
3. The bias node held by a voltage source: two poles.
4. A current input (`cur`) in place of the voltage input: a different set of poles.
5. The study's bench (`.param` lines and both bias sources) with the ac before or after the
   pz: 68 poles, 11 of them in the right half-plane, and no warning.

The study's column "transistor .pz" shows the same over the grid. ngspice gives up at 70 of
the 96 points and lists right-half-plane poles at 25 of the rest, 14 of which the step and the
loop bench find stable.

The linearised deck writes each device as its gm, gmb and gds, its overlap and junction
capacitances, and its full four-terminal charge matrix. The matrix is not symmetric, so each
off-diagonal entry is a transcapacitance (a sensed 1 pF copy of a terminal voltage difference,
mirrored by a CCCS). The rppd stays the kit's model, and Cc is the capacitance ngspice printed
for the cmim, because the cmim's 55 mOhm series resistor adds a pole near 2e13 rad/s that often
stops the pole search. Over all 96 points the linearised ac stays within 2.0e-3 of the
transistor-level one from 100 kHz to 1 GHz (median 7.7e-4). On a single common-source stage the
residual is 1e-7 at 100 kHz and falls to 1e-10 once PSP's gate resistance (rg) is added. In the
buffer, adding rg left the residual unchanged and made the pole search give up more often, so
the deck leaves it out and the residual's cause in the buffer is not known. The tolerance of
1 % is five times the largest residual seen.

### The pre-scan

`make stability-prescan` ran .pz (without the step) over a wider, coarser grid: 120 points, 360
ngspice runs, 14 s on 6 jobs. S is stable, U unstable and ? undecided.

| Rz (kOhm) | CL (pF) | 0.002 | 0.01 | 0.05 | 0.25 | 1 | 3 |
|---|---|---|---|---|---|---|---|
| 0 | 0.3 | U | U | U | S | S | S |
| 0 | 3 | U | U | U | S | S | S |
| 0 | 30 | U | U | U | S | S | S |
| 0 | 100 | S | S | S | S | S | S |
| 2 | 0.3 | U | U | U | S | S | S |
| 2 | 3 | U | U | U | S | S | S |
| 2 | 30 | U | U | U | S | S | S |
| 2 | 100 | S | S | S | S | S | S |
| 10 | 0.3 | U | U | ? | U | U | U |
| 10 | 3 | U | U | U | ? | ? | S |
| 10 | 30 | U | U | U | S | S | S |
| 10 | 100 | S | S | ? | S | S | S |
| 50 | 0.3 | ? | ? | U | ? | U | U |
| 50 | 3 | U | U | U | ? | U | U |
| 50 | 30 | U | U | U | S | S | S |
| 50 | 100 | S | S | S | S | S | S |
| 200 | 0.3 | U | U | U | U | U | ? |
| 200 | 3 | U | ? | U | U | U | U |
| 200 | 30 | U | U | U | U | U | U |
| 200 | 100 | S | S | S | S | S | S |

With Rz up to 2 kOhm the boundary lies between 0.05 and 0.25 pF of Cc for every load up to
30 pF. At 10 kOhm and above a light load is unstable at every Cc, which we put down to the pole
of Rz with C1 (2.9e8 rad/s at 10 kOhm) falling below the crossover. A 100 pF load dominates the loop, which is then stable even at
2 fF of Cc. The study's grid therefore spans Cc from 5 fF to 1.5 pF around the boundary, CL from
0.5 to 50 pF, and Rz shorted, at the hand sizing's 5 kOhm and at 20 and 80 kOhm.

### Results

Run: `make stability JOBS=6` at commit 732e3be on this machine, 96 points, 384 ngspice runs,
24 s. The run at dd1fd5d, which only moved code, gave the same Routh verdict, study verdict
and agreement at every point. CI at 5ed4964 gave the same counts, and its check against
signoff/pending passed. By .pz and the step 32 points are stable, 47 unstable and 17 undecided. The step agrees
with .pz at every point where .pz decides. All 17 undecided points are ones where ngspice's pole
search gave up on the linearised deck. In every one of them the Routh verdict matches the step.

**Agreement: 79 of 96 points agree, 0 disagree, 17 undecided.** The count is a figure, not a
gate. Every undecided point has its own row in signoff/pending (stability:pz_agreement:POINT),
and `make stability` fails when that list and the study differ.

![study grid](stability/grid.png)

The picture shows the study's verdict at each point and the Routh boundary drawn from the
hand sizing's operating values, with Cc, CL and Rz varied. The table below is the study's
own output (build/stability/study/table.md, written by `cutline stability --study study`). The
least damped pole is the dominant pole with the largest Re(p)/|p|, and "poles" is the length of
the linearised deck's list.

| Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) | poles | transistor .pz | step | PM (deg) | study | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0.005 | 0.5 | 0 | unstable | unstable | 2.09e+08 +-5.74e+08j | 5 | 2 partial | unstable | -48.1 | unstable | agree |
| 0.02 | 0.5 | 0 | unstable | unstable | 1.8e+08 +-5.67e+08j | 5 | 2 partial | unstable | -42.8 | unstable | agree |
| 0.1 | 0.5 | 0 | unstable | unstable | 6.54e+07 +-5.24e+08j | 5 | 2 partial | unstable | -17.5 | unstable | agree |
| 0.3 | 0.5 | 0 | stable | stable | -8.03e+07 +-4.16e+08j | 5 | 3 partial | stable | 23.9 | stable | agree |
| 0.73 | 0.5 | 0 | stable | stable | -1.88e+08 +-2.51e+08j | 5 | 22, 12 RHP | stable | 55.9 | stable | agree |
| 1.5 | 0.5 | 0 | stable | stable | -5.91e+08 | 5 | 60, 36 RHP | stable | 70.3 | stable | agree |
| 0.005 | 2 | 0 | unstable | unstable | 1.06e+08 +-3.96e+08j | 5 | 3 partial | unstable | -35.0 | unstable | agree |
| 0.02 | 2 | 0 | unstable | unstable | 9.42e+07 +-3.91e+08j | 5 | 3 partial | unstable | -31.7 | unstable | agree |
| 0.1 | 2 | 0 | unstable | unstable | 4.31e+07 +-3.64e+08j | 5 | 2 partial | unstable | -15.9 | unstable | agree |
| 0.3 | 2 | 0 | stable | stable | -3.18e+07 +-3.06e+08j | 5 | 2 partial | stable | 13.4 | stable | agree |
| 0.73 | 2 | 0 | stable | stable | -1.02e+08 +-2.18e+08j | 5 | 60, 11 RHP | stable | 45.8 | stable | agree |
| 1.5 | 2 | 0 | stable | stable | -1.47e+08 +-1.11e+08j | 5 | 60, 39 RHP | stable | 64.8 | stable | agree |
| 0.005 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -17.1 | undecided | undecided |
| 0.02 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -15.6 | undecided | undecided |
| 0.1 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -8.1 | undecided | undecided |
| 0.3 | 10 | 0 | stable | stable | -8.45e+06 +-1.64e+08j | 5 | 5 partial | stable | 6.2 | stable | agree |
| 0.73 | 10 | 0 | stable | stable | -2.92e+07 +-1.27e+08j | 5 | 6 partial | stable | 26.1 | stable | agree |
| 1.5 | 10 | 0 | stable | stable | -4.32e+07 +-9.07e+07j | 5 | 60, 29 RHP | stable | 45.6 | stable | agree |
| 0.005 | 50 | 0 | unstable | unstable | 2.84e+06 +-1.01e+08j | 5 | 6 partial, 2 RHP | unstable | -3.3 | unstable | agree |
| 0.02 | 50 | 0 | unstable | unstable | 2.25e+06 +-9.89e+07j | 5 | 6 partial, 2 RHP | unstable | -2.7 | unstable | agree |
| 0.1 | 50 | 0 | stable | stable | -2.71e+05 +-9.09e+07j | 5 | 3 partial | stable | 0.3 | stable | agree |
| 0.3 | 50 | 0 | stable | stable | -4.1e+06 +-7.68e+07j | 5 | 60, 40 RHP | stable | 6.2 | stable | agree |
| 0.73 | 50 | 0 | stable | stable | -7.77e+06 +-6.02e+07j | 5 | 7 partial | stable | 14.7 | stable | agree |
| 1.5 | 50 | 0 | stable | stable | -1.02e+07 +-4.57e+07j | 5 | 3 partial | stable | 24.7 | stable | agree |
| 0.005 | 0.5 | 5 | unstable | unstable | 2.08e+08 +-5.73e+08j | 9 | 68, 29 RHP | unstable | -48.0 | unstable | agree |
| 0.02 | 0.5 | 5 | unstable | unstable | 1.79e+08 +-5.68e+08j | 9 | 2 partial | unstable | -42.5 | unstable | agree |
| 0.1 | 0.5 | 5 | unstable | unstable | 6.02e+07 +-5.58e+08j | 9 | 3 partial | unstable | -14.9 | unstable | agree |
| 0.3 | 0.5 | 5 | stable | stable | -1.72e+08 +-6.13e+08j | 9 | 4 partial | stable | 36.9 | stable | agree |
| 0.73 | 0.5 | 5 | stable | stable | -2.11e+08 +-8.38e+08j | 9 | 68, 9 RHP | stable | 84.6 | stable | agree |
| 1.5 | 0.5 | 5 | stable | stable | -1.77e+08 +-9.03e+08j | 9 | 69, 58 RHP | stable | 105.9 | stable | agree |
| 0.005 | 2 | 5 | unstable | unstable | 1.06e+08 +-3.95e+08j | 9 | 2 partial | unstable | -34.8 | unstable | agree |
| 0.02 | 2 | 5 | unstable | unstable | 9.36e+07 +-3.9e+08j | 9 | 3 partial | unstable | -31.5 | unstable | agree |
| 0.1 | 2 | 5 | unstable | unstable | 3.95e+07 +-3.74e+08j | 9 | 3 partial | unstable | -14.0 | unstable | agree |
| 0.3 | 2 | 5 | stable | stable | -6.6e+07 +-3.59e+08j | 9 | 2 partial | stable | 22.3 | stable | agree |
| 0.73 | 2 | 5 | stable | stable | -2e+08 +-4.64e+08j | 9 | 28, 16 RHP | stable | 68.9 | stable | agree |
| 1.5 | 2 | 5 | stable | undecided (partial list of 4: ngspice's pole search gave up (iteration limit)) | -5.4e+08 | 4 | 6 partial | stable | 98.2 | undecided | undecided |
| 0.005 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -17.1 | undecided | undecided |
| 0.02 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -15.5 | undecided | undecided |
| 0.1 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -7.0 | undecided | undecided |
| 0.3 | 10 | 5 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -8.15e+08 | 2 | 6 partial | stable | 11.8 | undecided | undecided |
| 0.73 | 10 | 5 | stable | stable | -5.94e+07 +-1.37e+08j | 9 | 68, 48 RHP | stable | 40.8 | stable | agree |
| 1.5 | 10 | 5 | stable | stable | -1.67e+08 +-4.99e+07j | 9 | 68, 44 RHP | stable | 70.2 | stable | agree |
| 0.005 | 50 | 5 | unstable | unstable | 2.81e+06 +-1e+08j | 9 | 7 partial, 2 RHP | unstable | -3.3 | unstable | agree |
| 0.02 | 50 | 5 | unstable | unstable | 2.21e+06 +-9.86e+07j | 9 | 7 partial, 2 RHP | unstable | -2.6 | unstable | agree |
| 0.1 | 50 | 5 | stable | stable | -6.81e+05 +-9.07e+07j | 9 | 6 partial | stable | 0.9 | stable | agree |
| 0.3 | 50 | 5 | stable | stable | -6.02e+06 +-7.72e+07j | 9 | 8 partial | stable | 8.9 | stable | agree |
| 0.73 | 50 | 5 | stable | stable | -1.25e+07 +-6.06e+07j | 9 | 3 partial | stable | 22.4 | stable | agree |
| 1.5 | 50 | 5 | stable | stable | -1.77e+07 +-4.51e+07j | 9 | 68, 40 RHP | stable | 38.8 | stable | agree |
| 0.005 | 0.5 | 20 | unstable | unstable | 2.05e+08 +-5.7e+08j | 9 | 3 partial | unstable | -47.5 | unstable | agree |
| 0.02 | 0.5 | 20 | unstable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -5.52e+08 | 2 | 3 partial | unstable | -42.2 | undecided | undecided |
| 0.1 | 0.5 | 20 | unstable | unstable | 1.18e+08 +-6.18e+08j | 9 | 1 partial | unstable | -30.5 | unstable | agree |
| 0.3 | 0.5 | 20 | unstable | unstable | 1.14e+08 +-6.69e+08j | 9 | 3 partial | unstable | -32.7 | unstable | agree |
| 0.73 | 0.5 | 20 | unstable | unstable | 1.21e+08 +-6.86e+08j | 9 | 68, 9 RHP | unstable | -34.9 | unstable | agree |
| 1.5 | 0.5 | 20 | unstable | unstable | 1.24e+08 +-6.92e+08j | 9 | 4 partial | unstable | -35.9 | unstable | agree |
| 0.005 | 2 | 20 | unstable | unstable | 1.04e+08 +-3.92e+08j | 9 | 3 partial | unstable | -34.4 | unstable | agree |
| 0.02 | 2 | 20 | unstable | unstable | 9.21e+07 +-3.9e+08j | 9 | 2 partial | unstable | -30.9 | unstable | agree |
| 0.1 | 2 | 20 | unstable | undecided (partial list of 4: ngspice's pole search gave up (iteration limit)) | -1.07e+09 | 4 | 4 partial | unstable | -16.8 | undecided | undecided |
| 0.3 | 2 | 20 | unstable | unstable | 3.16e+07 +-4.41e+08j | 9 | 3 partial | unstable | -12.4 | unstable | agree |
| 0.73 | 2 | 20 | unstable | unstable | 3.57e+07 +-4.58e+08j | 9 | 68, 44 RHP | unstable | -14.7 | unstable | agree |
| 1.5 | 2 | 20 | unstable | unstable | 3.88e+07 +-4.65e+08j | 9 | 68, 34 RHP | unstable | -16.0 | unstable | agree |
| 0.005 | 10 | 20 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 3 partial | unstable | -16.8 | undecided | undecided |
| 0.02 | 10 | 20 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | 1 | 2 partial | unstable | -15.0 | undecided | undecided |
| 0.1 | 10 | 20 | unstable | unstable | 7.9e+06 +-1.99e+08j | 9 | 2 partial | unstable | -4.7 | unstable | agree |
| 0.3 | 10 | 20 | stable | stable | -2.25e+07 +-2.05e+08j | 9 | 29 partial, 22 RHP | stable | 12.9 | stable | agree |
| 0.73 | 10 | 20 | stable | stable | -3.31e+07 +-2.27e+08j | 9 | 68, 12 RHP | stable | 21.6 | stable | agree |
| 1.5 | 10 | 20 | stable | stable | -3.21e+07 +-2.36e+08j | 9 | 3 partial | stable | 22.3 | stable | agree |
| 0.005 | 50 | 20 | unstable | unstable | 2.73e+06 +-9.94e+07j | 9 | 3 partial | unstable | -3.2 | unstable | agree |
| 0.02 | 50 | 20 | unstable | unstable | 2.05e+06 +-9.78e+07j | 9 | 3 partial | unstable | -2.5 | unstable | agree |
| 0.1 | 50 | 20 | stable | stable | -1.92e+06 +-9.06e+07j | 9 | 6 partial | stable | 2.4 | stable | agree |
| 0.3 | 50 | 20 | stable | stable | -1.16e+07 +-7.98e+07j | 9 | 6 partial | stable | 15.6 | stable | agree |
| 0.73 | 50 | 20 | stable | undecided (partial list of 6: ngspice's pole search gave up (iteration limit)) | -3.04e+07 +-6.87e+07j | 6 | 34, 18 RHP | stable | 36.3 | undecided | undecided |
| 1.5 | 50 | 20 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -5.57e+07 +-7.82e+07j | 2 | 68, 46 RHP | stable | 54.2 | undecided | undecided |
| 0.005 | 0.5 | 80 | unstable | undecided (partial list of 3: ngspice's pole search gave up (iteration limit)) | -5.51e+08 | 3 | 5 partial | unstable | -46.6 | undecided | undecided |
| 0.02 | 0.5 | 80 | unstable | undecided (partial list of 3: ngspice's pole search gave up (iteration limit)) | -5.51e+08 | 3 | 3 partial | unstable | -45.9 | undecided | undecided |
| 0.1 | 0.5 | 80 | unstable | unstable | 1.87e+08 +-5.85e+08j | 9 | 4 partial | unstable | -45.8 | unstable | agree |
| 0.3 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.91e+08j | 9 | 68, 9 RHP | unstable | -46.0 | unstable | agree |
| 0.73 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.93e+08j | 9 | 3 partial | unstable | -46.1 | unstable | agree |
| 1.5 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.93e+08j | 9 | 3 partial | unstable | -46.2 | unstable | agree |
| 0.005 | 2 | 80 | unstable | unstable | 9.78e+07 +-3.87e+08j | 9 | 4 partial | unstable | -32.6 | unstable | agree |
| 0.02 | 2 | 80 | unstable | unstable | 9.29e+07 +-3.91e+08j | 9 | 68, 38 RHP | unstable | -31.2 | unstable | agree |
| 0.1 | 2 | 80 | unstable | unstable | 8.82e+07 +-4.01e+08j | 9 | 4 partial | unstable | -30.7 | unstable | agree |
| 0.3 | 2 | 80 | unstable | unstable | 8.83e+07 +-4.06e+08j | 9 | 68, 29 RHP | unstable | -31.1 | unstable | agree |
| 0.73 | 2 | 80 | unstable | unstable | 8.87e+07 +-4.07e+08j | 9 | 6 partial, 2 RHP | unstable | -31.3 | unstable | agree |
| 1.5 | 2 | 80 | unstable | unstable | 8.89e+07 +-4.08e+08j | 9 | 4 partial | unstable | -31.4 | unstable | agree |
| 0.005 | 10 | 80 | unstable | unstable | 2.57e+07 +-2.04e+08j | 9 | 3 partial | unstable | -15.1 | unstable | agree |
| 0.02 | 10 | 80 | unstable | unstable | 2.23e+07 +-2.04e+08j | 9 | 3 partial | unstable | -13.1 | unstable | agree |
| 0.1 | 10 | 80 | unstable | unstable | 1.52e+07 +-2.1e+08j | 9 | 3 partial | unstable | -9.0 | unstable | agree |
| 0.3 | 10 | 80 | unstable | unstable | 1.42e+07 +-2.15e+08j | 9 | 68, 10 RHP | unstable | -8.6 | unstable | agree |
| 0.73 | 10 | 80 | unstable | unstable | 1.45e+07 +-2.17e+08j | 9 | 3 partial | unstable | -8.9 | unstable | agree |
| 1.5 | 10 | 80 | unstable | unstable | 1.47e+07 +-2.17e+08j | 9 | 3 partial | unstable | -9.1 | unstable | agree |
| 0.005 | 50 | 80 | unstable | unstable | 2e+06 +-9.6e+07j | 9 | 3 partial | unstable | -2.4 | unstable | agree |
| 0.02 | 50 | 80 | unstable | unstable | 8.78e+05 +-9.49e+07j | 9 | 6 partial, 2 RHP | unstable | -1.1 | unstable | agree |
| 0.1 | 50 | 80 | stable | stable | -5.09e+06 +-9.29e+07j | 9 | 6 partial | stable | 6.0 | stable | agree |
| 0.3 | 50 | 80 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -1.09e+07 +-9.63e+07j | 2 | 68, 56 RHP | stable | 12.7 | undecided | undecided |
| 0.73 | 50 | 80 | stable | stable | -1.19e+07 +-9.96e+07j | 9 | 68, 29 RHP | stable | 14.4 | stable | agree |
| 1.5 | 50 | 80 | stable | stable | -1.19e+07 +-1.01e+08j | 9 | 11 | stable | 14.6 | stable | agree |

## What the study does not cover

The study runs at tt_27 only, and on the nominal devices. The folded cascode has a Routh check
but no .pz study yet. The shifted (damping) test is in the check and its tests, but the study
reports only the plain verdict.
