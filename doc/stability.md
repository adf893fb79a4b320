# Stability of two_stage

The two-stage buffer is checked for stability twice before anything is simulated at sign-off.
The sizing model gives each candidate a Routh-Hurwitz verdict at every corner, and the study
below compares that verdict with ngspice over grids of Cc, CL and Rz: the study's own grid around
the hand sizing (tests/cases/hand/two_stage.spice, the committed design until the search
replaced it) at tt_27, and a grid off it around the committed design at ss_125. The Routh criterion is used beside Bode and Nyquist for the reason given in H. Kobayashi, "How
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
corner, forms the numeric coefficients and returns stable, unstable, marginal or undecided with
a reason that names the corner. The search calls it on each candidate before it runs ngspice,
and a candidate that is anything but stable at any corner is infeasible without a simulation.
Numerically s is scaled by gm1 / Cc first, and an entry of the Routh array under 1e-9 of the two
rows it is formed from counts as zero. The verdict is then undecided, never a pass.

### The verdict band

A plain sign test calls a loop stable however close its least damped pole lies to the axis, and
the model is not that exact: over the points of the study that .pz decides, the model's least
damped root and .pz's differ by a median 5.7e-4 of |p| on the committed design at ss_125 (the
off-grid run below), and the review of the study found four points at a loop phase margin of
-0.1 deg that the sign test called stable. So the check and the study judge by a band:

* stable only when every root p lies left of -0.01 |p|;
* unstable only when one lies right of +0.01 |p|;
* marginal in between. A marginal verdict is never a pass: the search takes it as infeasible,
  and the study counts the point as undecided and lists it.

One shift s -> s - sigma cannot give the band, because the roots span one to two decades
(design review DR19). The stable side is a sector test: Routh on
q(s) = p(e^{j theta} s) p(e^{-j theta} s) with sin theta = 0.01. q is real, of degree 2n, and its
roots are those of p turned by +theta and -theta, so every root of q lies in the left half-plane
exactly when every root of p lies left of -0.01 |p|. Before q is formed, s is scaled again by
the geometric mean of the roots' magnitudes, so that q's coefficients do not spread twice as far
as p's.

The unstable side cannot come from Routh counts alone (DR22). The sector array has two sign
changes for each root right of the band and one for each root inside it, so a pair right of the
band beside a damped pair and two pairs inside the band, one each side of the axis, both give 4,
and the plain array gives 2 for both. A polynomial that fails the sector test is therefore told
unstable or marginal by its roots (numpy's companion-matrix roots of the scaled polynomial), and
those roots must give both arrays' counts, else the verdict is undecided.

The plain sign verdict stays as `check.two_stage(..., plain=True)` with its tests, and
`check.two_stage(..., sigma=...)` repeats the test on p(s - sigma), so that every root must lie
left of -sigma. Tests: s^3 + 2s^2 + 3s + K is marginal by the band at K = 6(1 +- 1e-3), where the
plain test calls it stable and unstable, and stable and unstable at 6(1 -+ 0.05);
(s + 1)(s^2 + s + 1e4) is marginal and (s + 1)(s^2 + 4s + 1e4) stable (tests/test_routh.py).

The hand sizing is stable at all seven corners of the specification, and its slowest
closed-loop pole at tt_27 lies between -6.3e7 and -2.5e8 rad/s by the shifted test
(tests/test_stability_check.py).

The folded cascode has its own matrix (f1, f2, d1, s1, s2 and out, sixth order) and check,
scaled by gm1 / Cout because it has no Cc. Its committed-like sizing is stable at every corner.
Its known weakness is design review P3.

## The study

Each grid point is a copy of the study's netlist with Cc and Rz redrawn from the kit's cmim and
rppd at tt_27 (side and length from build/tables/passives.json, Rz = 0 as a short) and the load
set in the bench, simulated at the study's corner. Four ngspice runs are made, each in a folder of its own:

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

### Grids, corners and designs

`cutline stability --grid FILE --corner NAME --netlist FILE` runs the study over any grid, at any
corner of the spec (crossings included) and on any sized netlist with its bias.spice and
conditions.spice beside it. A grid file has a line an axis (cc_pf, cl_pf, rz_kohm, then the
values); a garbled line fails with its number. Cc and Rz are drawn from the kit's cmim and rppd
at tt_27, as the layout would draw them, and simulated at the point's corner, so the model gets
the corner's values of the same drawn parts. The point's name ends in its corner, and its
pending row is stability:pz_agreement:GRID:POINT. A run that fails or prints what the reader
cannot read leaves its point undecided with the reason, and the study goes on (design review
V2). A pole search that gives up before its first pole still makes plot pz1, with nothing in
it, and `print all` on an empty plot prints ngspice's constants. Until commit 62f8de0 the study
then stopped on `i = 0,1` and lost the point's Routh verdict (a point of a run on the committed
design at ss_125: Cc 0.9 pF, CL 0.5 pF, Rz 2.7 kOhm). pz.sp and the linearised deck now give pz1
a vector of their own before printing, so such a point keeps its Routh verdict, its
transistor-level list reads "no poles", and the linearised deck and the step decide it
(tests/cases/stability/pz_gave_up_empty.out and pz_gave_up_constants.out hold the two printouts).

`make stability` runs three studies:

| study | netlist | corner | grid |
|---|---|---|---|
| study | tests/cases/hand/two_stage.spice (the hand sizing) | tt_27 | Cc 0.005, 0.02, 0.1, 0.3, 0.73, 1.5 pF; CL 0.5, 2, 10, 50 pF; Rz 0, 5, 20, 80 kOhm |
| off_grid | designs/two_stage/two_stage.spice (the committed design) | ss_125 and ff_m40 | tests/cases/stability/off_grid.grid: Cc 0.03, 0.07, 0.15, 0.45, 1, 2 pF; CL 1, 5, 20, 60, 100 pF; Rz 0, 0.709 and 2.84 kOhm (0, 1/gm6 and 4/gm6 at tt_27 of the design for which the grid was placed) |

Each point also gets the sizing model's nodal matrix (doc/model-fidelity.md) on the values pz.sp
printed, with the tail and ibias nodes and each device's whole charge matrix: its least damped
root beside the Routh model's and .pz's tells whether a disagreement lies in the values or in
the Routh model's structure.

### Results

Run: `cutline stability` with the settings of `make stability` (JOBS=4) at commit 62f8de0 on
this 8-core machine, 26, 21 and 22 s.

| | study | off_grid, ss_125 | off_grid, ff_m40 |
|---|---|---|---|
| points, ngspice runs | 96, 384 | 90, 360 | 90, 360 |
| points whose run failed | 0 | 0 | 0 |
| Routh band: stable, unstable, marginal, undecided | 35, 59, 2, 0 | 75, 12, 3, 0 | 59, 21, 10, 0 |
| .pz: stable, unstable, undecided | 32, 47, 17 | 74, 15, 1 | 63, 19, 8 |
| study verdict (.pz and the step): stable, unstable, undecided | 32, 47, 17 | 74, 15, 1 | 63, 19, 8 |
| **agree, disagree, undecided** | **77, 0, 19** | **83, 3, 4** | **70, 2, 18** |
| least damped root, Routh model minus .pz, Re(p)/abs(p), median over the points .pz decides | -4.2e-4 (79 points) | -5.8e-4 (89 points) | -3.9e-4 (82 points) |
| the same, nodal matrix minus .pz: median, greatest | +1.3e-4, +2.1e-2 (79) | +2.4e-9, +6.8e-3 (89) | +2.8e-5, -1.3e-2 (82) |

The counts are figures, not a gate. Every point that does not agree has its own row in
signoff/pending, and `make stability` fails when that list and the study differ. The counts of
the study and of off_grid at ss_125 are those of commit de31325; the run at ff_m40 is new, and on
the code of commit 9ecaf2b it gave the same counts (70, 2, 18). Before the band and the overlaps
of V4, the study's grid gave 79 agree, 0 disagree and 17 undecided (run at 732e3be).

In the study's grid, 17 undecided points are ones where ngspice's pole search gave up on the
linearised deck, and in every one of them the Routh verdict matches the step. The other 2 are
marginal by the band: Cc 0.1 pF with CL 50 pF, at Rz 0 and 5 kOhm, where the Routh model's least
damped pair sits at -3.4e-3 and -7.8e-3 |p| (.pz: -3.0e-3 and -7.5e-3) and the loop's phase
margin is 0.3 and 0.9 deg.

The off-grid grid is placed on the committed design, and the design changed when the search
began from nothing (doc/search.md, "Sized from nothing: the committed design"). On that design
(commit 2bc9365) `make stability` gave 77 agree, 0 disagree and 13 undecided at ss_125 and 73,
0 and 17 at ff_m40; the study's own grid, on the hand sizing, stayed at 77, 0 and 19. Of the 30
undecided, ngspice's pole search gave up at 22 and the other 8 are marginal by the band;
signoff/pending lists each. The two paragraphs below are of the design before, at the counts
83, 3, 4 and 70, 2, 18, and the Routh model's missing tail node (design review V6) still stands.

The committed design changed again when it was sized for its gain at the top of the input range
(doc/search.md, "The committed design"), with Cc at 1.0 pF and a second stage 2.6 times as wide.
On it (`make stability JOBS=6` at commit c483484) the off-grid run gave 76 agree, 3 disagree and 11
undecided at ss_125 and 71, 0 and 19 at ff_m40; the study's own grid stayed at 77, 0 and 19. The 3
that disagree are Cc 0.07 pF with CL 1 pF at each Rz: the Routh model puts the least damped pair
at -0.011 to -0.017 |p| where .pz and the nodal matrix on the same values read +0.003 to +0.008,
and the step grows (loop phase margin -1.1 to -0.4 deg). As before, the values are right and the
Routh model's structure is not. signoff/pending lists each point that does not agree. The Rz
values of the grid, 0.709 and 2.84 kOhm, are 1/gm6 and 4/gm6 of the design for which the grid was
placed, not of the committed one. The tables and pictures below are of the earlier design (run at
commit 62f8de0).

In the off-grid run at ss_125, 3 points are marginal (Cc 0.03 pF, CL 60 pF, each Rz: the Routh
model -8.9e-3 to -9.3e-3 |p|, .pz -8.3e-3 to -8.6e-3, stable by .pz and the step), 1 is
undecided because the pole search gave up (Cc 2 pF, CL 1 pF, Rz 2.84 kOhm), and 3 disagree: at
Cc 0.03 pF and CL 1 pF, each Rz, the Routh model puts the least damped pair at -0.021 to -0.024
|p| where .pz has +0.019 to +0.021 (loop phase margin -2.7 deg; the step grows). The nodal matrix
on the same values reads +0.019 to +0.021, .pz's figure, so the Routh model's values are right and
its structure is not. It leaves out the pair's tail node (design review V6). On that point's
linearised deck, grounding the floating gate-drain overlaps of M1 and M4 as the model does moves
the pair only from +0.021 to +0.017 |p|, while removing the tail node's capacitances moves it to
-0.022 |p|, the Routh model's figure.

At ff_m40 the same holds. 10 points are marginal by the band. 4 of them are unstable by .pz and
the step (Cc 0.03 pF with CL 1 pF at each Rz, and Cc 0.15 pF with CL 5 pF at Rz 0), where the
Routh model reads -4.7e-3 to -9.1e-3 |p| and .pz +0.015 to +0.041, and 6 are stable by both
(CL 60 and 100 pF). 8 are undecided because the pole search gave
up (each unstable by Routh and by the step). 2 disagree: Cc 0.15 pF, CL 5 pF at Rz 0.709 and
2.84 kOhm, stable by Routh at -0.012 and -0.021 |p| where .pz has +0.012 and +0.003 and the step
grows. The nodal matrix reads +0.012 and +0.003 there, and at every marginal point it is within
3e-4 of .pz. With the tail node's capacitances removed from the linearised deck, the point at
Cc 0.03 pF, CL 1 pF, Rz 0 moves from +0.041 to -0.0064 |p| (the Routh model: -0.0047), and the two
that disagree move to +0.006 and -0.0016, part of the way (the study's linear.sp with the
capacitors and charge sources on tail taken out by a script kept out of the repository). These
points stay listed until the Routh model holds the tail node, which changes the order that
"cutline-sizer: architecture", section 6, sets for it.

The gate-drain overlaps (V4): C1 now holds the overlaps of M2 and M4, and M1's overlap stands
whole on out as it does on mir. Recomputed from the same ngspice operating points, the median
difference of the least damped root went from -4.2e-3 to -5.7e-4 of |p| over the off-grid run
and from -2.3e-4 to +5.7e-5 over the study's grid; the three points at Cc 0.03 pF and CL 60 pF
turned from stable to marginal, and no verdict turned between stable and unstable. M1's gate
charge to the body now stands whole on out with it, and only its charge to the source is
halved.

![study grid](stability/grid.png)

![off-grid run at ss_125](stability/off_grid.png)

![off-grid run at ff_m40](stability/off_grid_ff_m40.png)

Each picture shows the study's verdict at each point and the Routh band drawn from the first
point's operating values, with Cc, CL and Rz varied. The tables below are the studies' own
output (build/stability/GRID/table.md, written by `cutline stability`). The least damped pole is
the dominant pole with the largest Re(p)/|p|, the next column gives Re(p)/|p| of the least damped
root of the Routh model, of the nodal matrix and of .pz, and "poles" is the length of the linearised deck's list.

#### study

| corner | Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) | Re/abs(p): Routh, nodal, .pz | poles | transistor .pz | step | PM (deg) | study | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 0.005 | 0.5 | 0 | unstable | unstable | 2.09e+08 +-5.74e+08j | +3.39e-01, +3.42e-01, +3.42e-01 | 5 | 2 partial | unstable | -48.1 | unstable | agree |
| tt_27 | 0.02 | 0.5 | 0 | unstable | unstable | 1.8e+08 +-5.67e+08j | +2.99e-01, +3.02e-01, +3.02e-01 | 5 | 2 partial | unstable | -42.8 | unstable | agree |
| tt_27 | 0.1 | 0.5 | 0 | unstable | unstable | 6.54e+07 +-5.24e+08j | +1.17e-01, +1.24e-01, +1.24e-01 | 5 | 2 partial | unstable | -17.5 | unstable | agree |
| tt_27 | 0.3 | 0.5 | 0 | stable | stable | -8.03e+07 +-4.16e+08j | -1.97e-01, -1.90e-01, -1.90e-01 | 5 | 3 partial | stable | 23.9 | stable | agree |
| tt_27 | 0.73 | 0.5 | 0 | stable | stable | -1.88e+08 +-2.51e+08j | -5.93e-01, -5.98e-01, -5.98e-01 | 5 | 22, 12 RHP | stable | 55.9 | stable | agree |
| tt_27 | 1.5 | 0.5 | 0 | stable | stable | -5.91e+08 | -1.00e+00, -1.00e+00, -1.00e+00 | 5 | 60, 36 RHP | stable | 70.3 | stable | agree |
| tt_27 | 0.005 | 2 | 0 | unstable | unstable | 1.06e+08 +-3.96e+08j | +2.55e-01, +2.59e-01, +2.59e-01 | 5 | 3 partial | unstable | -35.0 | unstable | agree |
| tt_27 | 0.02 | 2 | 0 | unstable | unstable | 9.42e+07 +-3.91e+08j | +2.30e-01, +2.34e-01, +2.34e-01 | 5 | 3 partial | unstable | -31.7 | unstable | agree |
| tt_27 | 0.1 | 2 | 0 | unstable | unstable | 4.31e+07 +-3.64e+08j | +1.14e-01, +1.18e-01, +1.18e-01 | 5 | 2 partial | unstable | -15.9 | unstable | agree |
| tt_27 | 0.3 | 2 | 0 | stable | stable | -3.18e+07 +-3.06e+08j | -1.03e-01, -1.04e-01, -1.04e-01 | 5 | 2 partial | stable | 13.4 | stable | agree |
| tt_27 | 0.73 | 2 | 0 | stable | stable | -1.02e+08 +-2.18e+08j | -4.15e-01, -4.23e-01, -4.23e-01 | 5 | 60, 11 RHP | stable | 45.8 | stable | agree |
| tt_27 | 1.5 | 2 | 0 | stable | stable | -1.47e+08 +-1.11e+08j | -7.80e-01, -7.98e-01, -7.98e-01 | 5 | 60, 39 RHP | stable | 64.8 | stable | agree |
| tt_27 | 0.005 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.37e-01, +1.39e-01, - | 1 | 2 partial | unstable | -17.1 | undecided | undecided |
| tt_27 | 0.02 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.24e-01, +1.26e-01, - | 1 | 2 partial | unstable | -15.6 | undecided | undecided |
| tt_27 | 0.1 | 10 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +6.51e-02, +6.59e-02, - | 1 | 2 partial | unstable | -8.1 | undecided | undecided |
| tt_27 | 0.3 | 10 | 0 | stable | stable | -8.45e+06 +-1.64e+08j | -4.97e-02, -5.14e-02, -5.14e-02 | 5 | 5 partial | stable | 6.2 | stable | agree |
| tt_27 | 0.73 | 10 | 0 | stable | stable | -2.92e+07 +-1.27e+08j | -2.19e-01, -2.25e-01, -2.25e-01 | 5 | 6 partial | stable | 26.1 | stable | agree |
| tt_27 | 1.5 | 10 | 0 | stable | stable | -4.32e+07 +-9.07e+07j | -4.20e-01, -4.30e-01, -4.30e-01 | 5 | 60, 29 RHP | stable | 45.6 | stable | agree |
| tt_27 | 0.005 | 50 | 0 | unstable | unstable | 2.84e+06 +-1.01e+08j | +2.70e-02, +2.81e-02, +2.81e-02 | 5 | 6 partial, 2 RHP | unstable | -3.3 | unstable | agree |
| tt_27 | 0.02 | 50 | 0 | unstable | unstable | 2.25e+06 +-9.89e+07j | +2.17e-02, +2.28e-02, +2.28e-02 | 5 | 6 partial, 2 RHP | unstable | -2.7 | unstable | agree |
| tt_27 | 0.1 | 50 | 0 | marginal | stable | -2.71e+05 +-9.09e+07j | -3.41e-03, -2.98e-03, -2.98e-03 | 5 | 3 partial | stable | 0.3 | stable | undecided |
| tt_27 | 0.3 | 50 | 0 | stable | stable | -4.1e+06 +-7.68e+07j | -5.25e-02, -5.32e-02, -5.32e-02 | 5 | 60, 40 RHP | stable | 6.2 | stable | agree |
| tt_27 | 0.73 | 50 | 0 | stable | stable | -7.77e+06 +-6.02e+07j | -1.26e-01, -1.28e-01, -1.28e-01 | 5 | 7 partial | stable | 14.7 | stable | agree |
| tt_27 | 1.5 | 50 | 0 | stable | stable | -1.02e+07 +-4.57e+07j | -2.14e-01, -2.18e-01, -2.18e-01 | 5 | 3 partial | stable | 24.7 | stable | agree |
| tt_27 | 0.005 | 0.5 | 5 | unstable | unstable | 2.08e+08 +-5.73e+08j | +3.39e-01, +3.42e-01, +3.41e-01 | 9 | 68, 29 RHP | unstable | -48.0 | unstable | agree |
| tt_27 | 0.02 | 0.5 | 5 | unstable | unstable | 1.79e+08 +-5.68e+08j | +2.98e-01, +3.02e-01, +3.01e-01 | 9 | 2 partial | unstable | -42.5 | unstable | agree |
| tt_27 | 0.1 | 0.5 | 5 | unstable | unstable | 6.02e+07 +-5.58e+08j | +9.91e-02, +1.07e-01, +1.07e-01 | 9 | 3 partial | unstable | -14.9 | unstable | agree |
| tt_27 | 0.3 | 0.5 | 5 | stable | stable | -1.72e+08 +-6.13e+08j | -2.95e-01, -2.77e-01, -2.71e-01 | 9 | 4 partial | stable | 36.9 | stable | agree |
| tt_27 | 0.73 | 0.5 | 5 | stable | stable | -2.11e+08 +-8.38e+08j | -2.47e-01, -2.51e-01, -2.44e-01 | 9 | 68, 9 RHP | stable | 84.6 | stable | agree |
| tt_27 | 1.5 | 0.5 | 5 | stable | stable | -1.77e+08 +-9.03e+08j | -1.94e-01, -1.98e-01, -1.92e-01 | 9 | 69, 58 RHP | stable | 105.9 | stable | agree |
| tt_27 | 0.005 | 2 | 5 | unstable | unstable | 1.06e+08 +-3.95e+08j | +2.55e-01, +2.59e-01, +2.58e-01 | 9 | 2 partial | unstable | -34.8 | unstable | agree |
| tt_27 | 0.02 | 2 | 5 | unstable | unstable | 9.36e+07 +-3.9e+08j | +2.29e-01, +2.34e-01, +2.33e-01 | 9 | 3 partial | unstable | -31.5 | unstable | agree |
| tt_27 | 0.1 | 2 | 5 | unstable | unstable | 3.95e+07 +-3.74e+08j | +1.02e-01, +1.06e-01, +1.05e-01 | 9 | 3 partial | unstable | -14.0 | unstable | agree |
| tt_27 | 0.3 | 2 | 5 | stable | stable | -6.6e+07 +-3.59e+08j | -1.83e-01, -1.81e-01, -1.81e-01 | 9 | 2 partial | stable | 22.3 | stable | agree |
| tt_27 | 0.73 | 2 | 5 | stable | stable | -2e+08 +-4.64e+08j | -4.09e-01, -4.05e-01, -3.95e-01 | 9 | 28, 16 RHP | stable | 68.9 | stable | agree |
| tt_27 | 1.5 | 2 | 5 | stable | undecided (partial list of 4: ngspice's pole search gave up (iteration limit)) | -5.4e+08 | -3.38e-01, -3.33e-01, - | 4 | 6 partial | stable | 98.2 | undecided | undecided |
| tt_27 | 0.005 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.37e-01, +1.39e-01, - | 1 | 2 partial | unstable | -17.1 | undecided | undecided |
| tt_27 | 0.02 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.24e-01, +1.26e-01, - | 1 | 2 partial | unstable | -15.5 | undecided | undecided |
| tt_27 | 0.1 | 10 | 5 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +5.67e-02, +5.77e-02, - | 1 | 2 partial | unstable | -7.0 | undecided | undecided |
| tt_27 | 0.3 | 10 | 5 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -8.15e+08 | -9.90e-02, -1.00e-01, - | 2 | 6 partial | stable | 11.8 | undecided | undecided |
| tt_27 | 0.73 | 10 | 5 | stable | stable | -5.94e+07 +-1.37e+08j | -3.92e-01, -3.96e-01, -3.99e-01 | 9 | 68, 48 RHP | stable | 40.8 | stable | agree |
| tt_27 | 1.5 | 10 | 5 | stable | stable | -1.67e+08 +-4.99e+07j | -9.18e-01, -9.37e-01, -9.58e-01 | 9 | 68, 44 RHP | stable | 70.2 | stable | agree |
| tt_27 | 0.005 | 50 | 5 | unstable | unstable | 2.81e+06 +-1e+08j | +2.70e-02, +2.81e-02, +2.80e-02 | 9 | 7 partial, 2 RHP | unstable | -3.3 | unstable | agree |
| tt_27 | 0.02 | 50 | 5 | unstable | unstable | 2.21e+06 +-9.86e+07j | +2.15e-02, +2.25e-02, +2.24e-02 | 9 | 7 partial, 2 RHP | unstable | -2.6 | unstable | agree |
| tt_27 | 0.1 | 50 | 5 | marginal | stable | -6.81e+05 +-9.07e+07j | -7.84e-03, -7.34e-03, -7.51e-03 | 9 | 6 partial | stable | 0.9 | stable | undecided |
| tt_27 | 0.3 | 50 | 5 | stable | stable | -6.02e+06 +-7.72e+07j | -7.71e-02, -7.75e-02, -7.78e-02 | 9 | 8 partial | stable | 8.9 | stable | agree |
| tt_27 | 0.73 | 50 | 5 | stable | stable | -1.25e+07 +-6.06e+07j | -1.99e-01, -2.01e-01, -2.02e-01 | 9 | 3 partial | stable | 22.4 | stable | agree |
| tt_27 | 1.5 | 50 | 5 | stable | stable | -1.77e+07 +-4.51e+07j | -3.61e-01, -3.64e-01, -3.66e-01 | 9 | 68, 40 RHP | stable | 38.8 | stable | agree |
| tt_27 | 0.005 | 0.5 | 20 | unstable | unstable | 2.05e+08 +-5.7e+08j | +3.38e-01, +3.42e-01, +3.38e-01 | 9 | 3 partial | unstable | -47.5 | unstable | agree |
| tt_27 | 0.02 | 0.5 | 20 | unstable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -5.52e+08 | +2.98e-01, +3.02e-01, - | 2 | 3 partial | unstable | -42.2 | undecided | undecided |
| tt_27 | 0.1 | 0.5 | 20 | unstable | unstable | 1.18e+08 +-6.18e+08j | +1.80e-01, +1.83e-01, +1.87e-01 | 9 | 1 partial | unstable | -30.5 | unstable | agree |
| tt_27 | 0.3 | 0.5 | 20 | unstable | unstable | 1.14e+08 +-6.69e+08j | +1.65e-01, +1.66e-01, +1.68e-01 | 9 | 3 partial | unstable | -32.7 | unstable | agree |
| tt_27 | 0.73 | 0.5 | 20 | unstable | unstable | 1.21e+08 +-6.86e+08j | +1.73e-01, +1.73e-01, +1.73e-01 | 9 | 68, 9 RHP | unstable | -34.9 | unstable | agree |
| tt_27 | 1.5 | 0.5 | 20 | unstable | unstable | 1.24e+08 +-6.92e+08j | +1.76e-01, +1.77e-01, +1.77e-01 | 9 | 4 partial | unstable | -35.9 | unstable | agree |
| tt_27 | 0.005 | 2 | 20 | unstable | unstable | 1.04e+08 +-3.92e+08j | +2.54e-01, +2.59e-01, +2.56e-01 | 9 | 3 partial | unstable | -34.4 | unstable | agree |
| tt_27 | 0.02 | 2 | 20 | unstable | unstable | 9.21e+07 +-3.9e+08j | +2.28e-01, +2.33e-01, +2.30e-01 | 9 | 2 partial | unstable | -30.9 | unstable | agree |
| tt_27 | 0.1 | 2 | 20 | unstable | undecided (partial list of 4: ngspice's pole search gave up (iteration limit)) | -1.07e+09 | +1.17e-01, +1.21e-01, - | 4 | 4 partial | unstable | -16.8 | undecided | undecided |
| tt_27 | 0.3 | 2 | 20 | unstable | unstable | 3.16e+07 +-4.41e+08j | +6.74e-02, +7.00e-02, +7.16e-02 | 9 | 3 partial | unstable | -12.4 | unstable | agree |
| tt_27 | 0.73 | 2 | 20 | unstable | unstable | 3.57e+07 +-4.58e+08j | +7.42e-02, +7.71e-02, +7.76e-02 | 9 | 68, 44 RHP | unstable | -14.7 | unstable | agree |
| tt_27 | 1.5 | 2 | 20 | unstable | unstable | 3.88e+07 +-4.65e+08j | +8.00e-02, +8.31e-02, +8.32e-02 | 9 | 68, 34 RHP | unstable | -16.0 | unstable | agree |
| tt_27 | 0.005 | 10 | 20 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.37e-01, +1.39e-01, - | 1 | 3 partial | unstable | -16.8 | undecided | undecided |
| tt_27 | 0.02 | 10 | 20 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -3.97e+07 | +1.23e-01, +1.25e-01, - | 1 | 2 partial | unstable | -15.0 | undecided | undecided |
| tt_27 | 0.1 | 10 | 20 | unstable | unstable | 7.9e+06 +-1.99e+08j | +4.07e-02, +4.21e-02, +3.97e-02 | 9 | 2 partial | unstable | -4.7 | unstable | agree |
| tt_27 | 0.3 | 10 | 20 | stable | stable | -2.25e+07 +-2.05e+08j | -1.09e-01, -1.10e-01, -1.09e-01 | 9 | 29 partial, 22 RHP | stable | 12.9 | stable | agree |
| tt_27 | 0.73 | 10 | 20 | stable | stable | -3.31e+07 +-2.27e+08j | -1.46e-01, -1.47e-01, -1.45e-01 | 9 | 68, 12 RHP | stable | 21.6 | stable | agree |
| tt_27 | 1.5 | 10 | 20 | stable | stable | -3.21e+07 +-2.36e+08j | -1.36e-01, -1.36e-01, -1.35e-01 | 9 | 3 partial | stable | 22.3 | stable | agree |
| tt_27 | 0.005 | 50 | 20 | unstable | unstable | 2.73e+06 +-9.94e+07j | +2.69e-02, +2.81e-02, +2.74e-02 | 9 | 3 partial | unstable | -3.2 | unstable | agree |
| tt_27 | 0.02 | 50 | 20 | unstable | unstable | 2.05e+06 +-9.78e+07j | +2.08e-02, +2.19e-02, +2.10e-02 | 9 | 3 partial | unstable | -2.5 | unstable | agree |
| tt_27 | 0.1 | 50 | 20 | stable | stable | -1.92e+06 +-9.06e+07j | -2.05e-02, -1.98e-02, -2.12e-02 | 9 | 6 partial | stable | 2.4 | stable | agree |
| tt_27 | 0.3 | 50 | 20 | stable | stable | -1.16e+07 +-7.98e+07j | -1.44e-01, -1.43e-01, -1.44e-01 | 9 | 6 partial | stable | 15.6 | stable | agree |
| tt_27 | 0.73 | 50 | 20 | stable | undecided (partial list of 6: ngspice's pole search gave up (iteration limit)) | -3.04e+07 +-6.87e+07j | -4.04e-01, -4.05e-01, - | 6 | 34, 18 RHP | stable | 36.3 | undecided | undecided |
| tt_27 | 1.5 | 50 | 20 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -5.57e+07 +-7.82e+07j | -5.81e-01, -5.87e-01, - | 2 | 68, 46 RHP | stable | 54.2 | undecided | undecided |
| tt_27 | 0.005 | 0.5 | 80 | unstable | undecided (partial list of 3: ngspice's pole search gave up (iteration limit)) | -5.51e+08 | +3.39e-01, +3.42e-01, - | 3 | 5 partial | unstable | -46.6 | undecided | undecided |
| tt_27 | 0.02 | 0.5 | 80 | unstable | undecided (partial list of 3: ngspice's pole search gave up (iteration limit)) | -5.51e+08 | +3.13e-01, +3.16e-01, - | 3 | 3 partial | unstable | -45.9 | undecided | undecided |
| tt_27 | 0.1 | 0.5 | 80 | unstable | unstable | 1.87e+08 +-5.85e+08j | +3.02e-01, +3.04e-01, +3.04e-01 | 9 | 4 partial | unstable | -45.8 | unstable | agree |
| tt_27 | 0.3 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.91e+08j | +3.03e-01, +3.05e-01, +3.00e-01 | 9 | 68, 9 RHP | unstable | -46.0 | unstable | agree |
| tt_27 | 0.73 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.93e+08j | +3.04e-01, +3.06e-01, +3.00e-01 | 9 | 3 partial | unstable | -46.1 | unstable | agree |
| tt_27 | 1.5 | 0.5 | 80 | unstable | unstable | 1.86e+08 +-5.93e+08j | +3.04e-01, +3.06e-01, +2.99e-01 | 9 | 3 partial | unstable | -46.2 | unstable | agree |
| tt_27 | 0.005 | 2 | 80 | unstable | unstable | 9.78e+07 +-3.87e+08j | +2.54e-01, +2.59e-01, +2.45e-01 | 9 | 4 partial | unstable | -32.6 | unstable | agree |
| tt_27 | 0.02 | 2 | 80 | unstable | unstable | 9.29e+07 +-3.91e+08j | +2.31e-01, +2.36e-01, +2.31e-01 | 9 | 68, 38 RHP | unstable | -31.2 | unstable | agree |
| tt_27 | 0.1 | 2 | 80 | unstable | unstable | 8.82e+07 +-4.01e+08j | +2.11e-01, +2.15e-01, +2.15e-01 | 9 | 4 partial | unstable | -30.7 | unstable | agree |
| tt_27 | 0.3 | 2 | 80 | unstable | unstable | 8.83e+07 +-4.06e+08j | +2.12e-01, +2.16e-01, +2.13e-01 | 9 | 68, 29 RHP | unstable | -31.1 | unstable | agree |
| tt_27 | 0.73 | 2 | 80 | unstable | unstable | 8.87e+07 +-4.07e+08j | +2.13e-01, +2.17e-01, +2.13e-01 | 9 | 6 partial, 2 RHP | unstable | -31.3 | unstable | agree |
| tt_27 | 1.5 | 2 | 80 | unstable | unstable | 8.89e+07 +-4.08e+08j | +2.13e-01, +2.18e-01, +2.13e-01 | 9 | 4 partial | unstable | -31.4 | unstable | agree |
| tt_27 | 0.005 | 10 | 80 | unstable | unstable | 2.57e+07 +-2.04e+08j | +1.36e-01, +1.39e-01, +1.25e-01 | 9 | 3 partial | unstable | -15.1 | unstable | agree |
| tt_27 | 0.02 | 10 | 80 | unstable | unstable | 2.23e+07 +-2.04e+08j | +1.20e-01, +1.22e-01, +1.08e-01 | 9 | 3 partial | unstable | -13.1 | unstable | agree |
| tt_27 | 0.1 | 10 | 80 | unstable | unstable | 1.52e+07 +-2.1e+08j | +7.17e-02, +7.33e-02, +7.21e-02 | 9 | 3 partial | unstable | -9.0 | unstable | agree |
| tt_27 | 0.3 | 10 | 80 | unstable | unstable | 1.42e+07 +-2.15e+08j | +6.54e-02, +6.68e-02, +6.58e-02 | 9 | 68, 10 RHP | unstable | -8.6 | unstable | agree |
| tt_27 | 0.73 | 10 | 80 | unstable | unstable | 1.45e+07 +-2.17e+08j | +6.67e-02, +6.82e-02, +6.66e-02 | 9 | 3 partial | unstable | -8.9 | unstable | agree |
| tt_27 | 1.5 | 10 | 80 | unstable | unstable | 1.47e+07 +-2.17e+08j | +6.76e-02, +6.92e-02, +6.74e-02 | 9 | 3 partial | unstable | -9.1 | unstable | agree |
| tt_27 | 0.005 | 50 | 80 | unstable | unstable | 2e+06 +-9.6e+07j | +2.67e-02, +2.79e-02, +2.08e-02 | 9 | 3 partial | unstable | -2.4 | unstable | agree |
| tt_27 | 0.02 | 50 | 80 | unstable | unstable | 8.78e+05 +-9.49e+07j | +1.83e-02, +1.94e-02, +9.25e-03 | 9 | 6 partial, 2 RHP | unstable | -1.1 | unstable | agree |
| tt_27 | 0.1 | 50 | 80 | stable | stable | -5.09e+06 +-9.29e+07j | -4.68e-02, -4.59e-02, -5.47e-02 | 9 | 6 partial | stable | 6.0 | stable | agree |
| tt_27 | 0.3 | 50 | 80 | stable | undecided (partial list of 2: ngspice's pole search gave up (iteration limit)) | -1.09e+07 +-9.63e+07j | -1.15e-01, -1.15e-01, - | 2 | 68, 56 RHP | stable | 12.7 | undecided | undecided |
| tt_27 | 0.73 | 50 | 80 | stable | stable | -1.19e+07 +-9.96e+07j | -1.21e-01, -1.22e-01, -1.19e-01 | 9 | 68, 29 RHP | stable | 14.4 | stable | agree |
| tt_27 | 1.5 | 50 | 80 | stable | stable | -1.19e+07 +-1.01e+08j | -1.20e-01, -1.20e-01, -1.17e-01 | 9 | 11 | stable | 14.6 | stable | agree |

#### off_grid at ss_125

| corner | Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) | Re/abs(p): Routh, nodal, .pz | poles | transistor .pz | step | PM (deg) | study | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_125 | 0.03 | 1 | 0 | stable | unstable | 7.61e+06 +-3.59e+08j | -2.13e-02, +2.12e-02, +2.12e-02 | 5 | 24, 2 RHP | unstable | -2.7 | unstable | disagree |
| ss_125 | 0.07 | 1 | 0 | stable | stable | -2.16e+07 +-3.28e+08j | -1.13e-01, -6.56e-02, -6.56e-02 | 5 | 3 partial | stable | 8.2 | stable | agree |
| ss_125 | 0.15 | 1 | 0 | stable | stable | -5.71e+07 +-2.78e+08j | -2.56e-01, -2.01e-01, -2.01e-01 | 5 | 3 partial | stable | 23.7 | stable | agree |
| ss_125 | 0.45 | 1 | 0 | stable | stable | -9.42e+07 +-1.69e+08j | -5.29e-01, -4.86e-01, -4.86e-01 | 5 | 3 partial | stable | 49.8 | stable | agree |
| ss_125 | 1 | 1 | 0 | stable | stable | -1.01e+08 +-8.88e+07j | -7.54e-01, -7.51e-01, -7.51e-01 | 5 | 3 partial | stable | 65.6 | stable | agree |
| ss_125 | 2 | 1 | 0 | stable | stable | -1.36e+08 | -1.00e+00, -1.00e+00, -1.00e+00 | 5 | 3 partial | stable | 74.6 | stable | agree |
| ss_125 | 0.03 | 5 | 0 | unstable | unstable | 1.7e+07 +-2.02e+08j | +6.38e-02, +8.40e-02, +8.40e-02 | 5 | 2 partial | unstable | -11.3 | unstable | agree |
| ss_125 | 0.07 | 5 | 0 | unstable | unstable | 7.69e+06 +-1.91e+08j | +2.04e-02, +4.02e-02, +4.02e-02 | 5 | 2 partial | unstable | -5.4 | unstable | agree |
| ss_125 | 0.15 | 5 | 0 | stable | stable | -6.09e+06 +-1.74e+08j | -5.35e-02, -3.51e-02, -3.51e-02 | 5 | 2 partial | stable | 4.6 | stable | agree |
| ss_125 | 0.45 | 5 | 0 | stable | stable | -3.23e+07 +-1.31e+08j | -2.51e-01, -2.39e-01, -2.39e-01 | 5 | 5 partial | stable | 29.1 | stable | agree |
| ss_125 | 1 | 5 | 0 | stable | stable | -5.01e+07 +-9.07e+07j | -4.87e-01, -4.83e-01, -4.83e-01 | 5 | 60, 35 RHP | stable | 51.1 | stable | agree |
| ss_125 | 2 | 5 | 0 | stable | stable | -6.15e+07 +-4.84e+07j | -7.75e-01, -7.86e-01, -7.86e-01 | 5 | 60, 24 RHP | stable | 66.2 | stable | agree |
| ss_125 | 0.03 | 20 | 0 | unstable | unstable | 5.87e+06 +-1.13e+08j | +4.63e-02, +5.20e-02, +5.20e-02 | 5 | 3 partial | unstable | -6.6 | unstable | agree |
| ss_125 | 0.07 | 20 | 0 | unstable | unstable | 3.05e+06 +-1.07e+08j | +2.33e-02, +2.85e-02, +2.85e-02 | 5 | 5 partial, 2 RHP | unstable | -3.6 | unstable | agree |
| ss_125 | 0.15 | 20 | 0 | stable | stable | -1.24e+06 +-9.76e+07j | -1.68e-02, -1.27e-02, -1.27e-02 | 5 | 5 partial | stable | 1.6 | stable | agree |
| ss_125 | 0.45 | 20 | 0 | stable | stable | -9.77e+06 +-7.6e+07j | -1.29e-01, -1.27e-01, -1.27e-01 | 5 | 6 partial | stable | 15.4 | stable | agree |
| ss_125 | 1 | 20 | 0 | stable | stable | -1.58e+07 +-5.68e+07j | -2.66e-01, -2.68e-01, -2.68e-01 | 5 | 60, 32 RHP | stable | 30.9 | stable | agree |
| ss_125 | 2 | 20 | 0 | stable | stable | -1.96e+07 +-4.01e+07j | -4.35e-01, -4.39e-01, -4.39e-01 | 5 | 60, 28 RHP | stable | 46.9 | stable | agree |
| ss_125 | 0.03 | 60 | 0 | marginal | stable | -5.64e+05 +-6.8e+07j | -8.94e-03, -8.29e-03, -8.29e-03 | 5 | 5 partial | stable | 1.0 | stable | undecided |
| ss_125 | 0.07 | 60 | 0 | stable | stable | -1.33e+06 +-6.44e+07j | -2.12e-02, -2.06e-02, -2.06e-02 | 5 | 5 partial | stable | 2.5 | stable | agree |
| ss_125 | 0.15 | 60 | 0 | stable | stable | -2.49e+06 +-5.86e+07j | -4.29e-02, -4.25e-02, -4.25e-02 | 5 | 3 partial | stable | 5.1 | stable | agree |
| ss_125 | 0.45 | 60 | 0 | stable | stable | -4.78e+06 +-4.55e+07j | -1.04e-01, -1.04e-01, -1.04e-01 | 5 | 6 partial | stable | 12.2 | stable | agree |
| ss_125 | 1 | 60 | 0 | stable | stable | -6.34e+06 +-3.44e+07j | -1.80e-01, -1.81e-01, -1.81e-01 | 5 | 6 partial | stable | 20.9 | stable | agree |
| ss_125 | 2 | 60 | 0 | stable | stable | -7.31e+06 +-2.54e+07j | -2.75e-01, -2.77e-01, -2.77e-01 | 5 | 48, 38 RHP | stable | 31.1 | stable | agree |
| ss_125 | 0.03 | 100 | 0 | stable | stable | -2.33e+06 +-5.32e+07j | -4.39e-02, -4.37e-02, -4.37e-02 | 5 | 60, 39 RHP | stable | 5.2 | stable | agree |
| ss_125 | 0.07 | 100 | 0 | stable | stable | -2.6e+06 +-5.04e+07j | -5.17e-02, -5.15e-02, -5.15e-02 | 5 | 5 partial | stable | 6.1 | stable | agree |
| ss_125 | 0.15 | 100 | 0 | stable | stable | -3.01e+06 +-4.58e+07j | -6.57e-02, -6.55e-02, -6.55e-02 | 5 | 5 partial | stable | 7.7 | stable | agree |
| ss_125 | 0.45 | 100 | 0 | stable | stable | -3.82e+06 +-3.55e+07j | -1.07e-01, -1.07e-01, -1.07e-01 | 5 | 5 partial | stable | 12.4 | stable | agree |
| ss_125 | 1 | 100 | 0 | stable | stable | -4.38e+06 +-2.69e+07j | -1.60e-01, -1.61e-01, -1.61e-01 | 5 | 5 partial | stable | 18.5 | stable | agree |
| ss_125 | 2 | 100 | 0 | stable | stable | -4.73e+06 +-2e+07j | -2.29e-01, -2.30e-01, -2.30e-01 | 5 | 2 partial | stable | 26.1 | stable | agree |
| ss_125 | 0.03 | 1 | 0.709 | stable | unstable | 7.43e+06 +-3.59e+08j | -2.19e-02, +2.06e-02, +2.07e-02 | 9 | 3 partial | unstable | -2.7 | unstable | disagree |
| ss_125 | 0.07 | 1 | 0.709 | stable | stable | -2.26e+07 +-3.29e+08j | -1.16e-01, -6.83e-02, -6.84e-02 | 9 | 3 partial | stable | 8.6 | stable | agree |
| ss_125 | 0.15 | 1 | 0.709 | stable | stable | -6.04e+07 +-2.79e+08j | -2.67e-01, -2.11e-01, -2.12e-01 | 9 | 3 partial | stable | 24.8 | stable | agree |
| ss_125 | 0.45 | 1 | 0.709 | stable | stable | -1.02e+08 +-1.66e+08j | -5.62e-01, -5.19e-01, -5.22e-01 | 9 | 25 | stable | 52.5 | stable | agree |
| ss_125 | 1 | 1 | 0.709 | stable | stable | -1.09e+08 +-7.93e+07j | -8.00e-01, -8.04e-01, -8.09e-01 | 9 | 13 partial, 8 RHP | stable | 69.2 | stable | agree |
| ss_125 | 2 | 1 | 0.709 | stable | stable | -5.58e+07 +-4.43e+06j | -1.00e+00, -9.97e-01, -9.97e-01 | 9 | 28 partial, 20 RHP | stable | 78.6 | stable | agree |
| ss_125 | 0.03 | 5 | 0.709 | unstable | unstable | 1.7e+07 +-2.02e+08j | +6.36e-02, +8.38e-02, +8.38e-02 | 9 | 2 partial | unstable | -11.3 | unstable | agree |
| ss_125 | 0.07 | 5 | 0.709 | unstable | unstable | 7.5e+06 +-1.91e+08j | +1.94e-02, +3.92e-02, +3.92e-02 | 9 | 2 partial | unstable | -5.2 | unstable | agree |
| ss_125 | 0.15 | 5 | 0.709 | stable | stable | -6.75e+06 +-1.74e+08j | -5.72e-02, -3.85e-02, -3.88e-02 | 9 | 2 partial | stable | 5.1 | stable | agree |
| ss_125 | 0.45 | 5 | 0.709 | stable | stable | -3.5e+07 +-1.32e+08j | -2.68e-01, -2.55e-01, -2.56e-01 | 9 | 25 | stable | 31.0 | stable | agree |
| ss_125 | 1 | 5 | 0.709 | stable | stable | -5.54e+07 +-8.97e+07j | -5.25e-01, -5.22e-01, -5.26e-01 | 9 | 68, 47 RHP | stable | 54.3 | stable | agree |
| ss_125 | 2 | 5 | 0.709 | stable | stable | -6.95e+07 +-4.01e+07j | -8.45e-01, -8.59e-01, -8.66e-01 | 9 | 68, 50 RHP | stable | 70.1 | stable | agree |
| ss_125 | 0.03 | 20 | 0.709 | unstable | unstable | 5.85e+06 +-1.13e+08j | +4.62e-02, +5.19e-02, +5.18e-02 | 9 | 5 partial, 2 RHP | unstable | -6.6 | unstable | agree |
| ss_125 | 0.07 | 20 | 0.709 | unstable | unstable | 2.99e+06 +-1.07e+08j | +2.28e-02, +2.80e-02, +2.79e-02 | 9 | 3 partial | unstable | -3.5 | unstable | agree |
| ss_125 | 0.15 | 20 | 0.709 | stable | stable | -1.43e+06 +-9.76e+07j | -1.87e-02, -1.45e-02, -1.46e-02 | 9 | 6 partial | stable | 1.8 | stable | agree |
| ss_125 | 0.45 | 20 | 0.709 | stable | stable | -1.05e+07 +-7.62e+07j | -1.37e-01, -1.36e-01, -1.36e-01 | 9 | 68, 33 RHP | stable | 16.4 | stable | agree |
| ss_125 | 1 | 20 | 0.709 | stable | stable | -1.71e+07 +-5.67e+07j | -2.85e-01, -2.86e-01, -2.88e-01 | 9 | 6 partial | stable | 33.0 | stable | agree |
| ss_125 | 2 | 20 | 0.709 | stable | stable | -2.14e+07 +-3.96e+07j | -4.69e-01, -4.73e-01, -4.76e-01 | 9 | 68, 43 RHP | stable | 49.9 | stable | agree |
| ss_125 | 0.03 | 60 | 0.709 | marginal | stable | -5.68e+05 +-6.8e+07j | -9.01e-03, -8.36e-03, -8.35e-03 | 9 | 3 partial | stable | 1.0 | stable | undecided |
| ss_125 | 0.07 | 60 | 0.709 | stable | stable | -1.35e+06 +-6.44e+07j | -2.16e-02, -2.10e-02, -2.10e-02 | 9 | 5 partial | stable | 2.5 | stable | agree |
| ss_125 | 0.15 | 60 | 0.709 | stable | stable | -2.56e+06 +-5.86e+07j | -4.41e-02, -4.36e-02, -4.37e-02 | 9 | 5 partial | stable | 5.2 | stable | agree |
| ss_125 | 0.45 | 60 | 0.709 | stable | stable | -5.02e+06 +-4.55e+07j | -1.09e-01, -1.09e-01, -1.10e-01 | 9 | 7 partial | stable | 12.8 | stable | agree |
| ss_125 | 1 | 60 | 0.709 | stable | stable | -6.76e+06 +-3.44e+07j | -1.91e-01, -1.92e-01, -1.93e-01 | 9 | 7 | stable | 22.1 | stable | agree |
| ss_125 | 2 | 60 | 0.709 | stable | stable | -7.85e+06 +-2.52e+07j | -2.93e-01, -2.95e-01, -2.97e-01 | 9 | 69, 14 RHP | stable | 33.2 | stable | agree |
| ss_125 | 0.03 | 100 | 0.709 | stable | stable | -2.33e+06 +-5.32e+07j | -4.39e-02, -4.37e-02, -4.37e-02 | 9 | 3 partial | stable | 5.2 | stable | agree |
| ss_125 | 0.07 | 100 | 0.709 | stable | stable | -2.61e+06 +-5.03e+07j | -5.19e-02, -5.17e-02, -5.17e-02 | 9 | 5 partial | stable | 6.1 | stable | agree |
| ss_125 | 0.15 | 100 | 0.709 | stable | stable | -3.05e+06 +-4.57e+07j | -6.66e-02, -6.64e-02, -6.65e-02 | 9 | 5 partial | stable | 7.8 | stable | agree |
| ss_125 | 0.45 | 100 | 0.709 | stable | stable | -3.97e+06 +-3.55e+07j | -1.11e-01, -1.11e-01, -1.11e-01 | 9 | 5 partial | stable | 12.9 | stable | agree |
| ss_125 | 1 | 100 | 0.709 | stable | stable | -4.63e+06 +-2.69e+07j | -1.68e-01, -1.69e-01, -1.70e-01 | 9 | 9 partial | stable | 19.5 | stable | agree |
| ss_125 | 2 | 100 | 0.709 | stable | stable | -5.05e+06 +-1.99e+07j | -2.43e-01, -2.44e-01, -2.46e-01 | 9 | 7 | stable | 27.7 | stable | agree |
| ss_125 | 0.03 | 1 | 2.84 | stable | unstable | 6.88e+06 +-3.59e+08j | -2.40e-02, +1.89e-02, +1.92e-02 | 9 | 3 partial | unstable | -2.5 | unstable | disagree |
| ss_125 | 0.07 | 1 | 2.84 | stable | stable | -2.55e+07 +-3.31e+08j | -1.26e-01, -7.71e-02, -7.68e-02 | 9 | 68, 46 RHP | stable | 9.6 | stable | agree |
| ss_125 | 0.15 | 1 | 2.84 | stable | stable | -7.11e+07 +-2.83e+08j | -3.05e-01, -2.43e-01, -2.44e-01 | 9 | 3 partial | stable | 27.9 | stable | agree |
| ss_125 | 0.45 | 1 | 2.84 | stable | stable | -1.28e+08 +-1.54e+08j | -6.73e-01, -6.36e-01, -6.39e-01 | 9 | 2 partial | stable | 60.6 | stable | agree |
| ss_125 | 1 | 1 | 2.84 | stable | stable | -1.34e+08 +-2.11e+07j | -7.56e-01, -9.83e-01, -9.88e-01 | 9 | 68, 47 RHP | stable | 80.0 | stable | agree |
| ss_125 | 2 | 1 | 2.84 | stable | undecided (partial list of 4: ngspice's pole search gave up (iteration limit)) | -2.24e+08 | -6.83e-01, -1.00e+00, - | 4 | 69, 60 RHP | stable | 90.6 | undecided | undecided |
| ss_125 | 0.03 | 5 | 2.84 | unstable | unstable | 1.68e+07 +-2.02e+08j | +6.29e-02, +8.32e-02, +8.32e-02 | 9 | 5 partial, 2 RHP | unstable | -11.2 | unstable | agree |
| ss_125 | 0.07 | 5 | 2.84 | unstable | unstable | 6.93e+06 +-1.92e+08j | +1.61e-02, +3.61e-02, +3.61e-02 | 9 | 3 partial | unstable | -4.8 | unstable | agree |
| ss_125 | 0.15 | 5 | 2.84 | stable | stable | -8.73e+06 +-1.75e+08j | -6.88e-02, -4.96e-02, -4.97e-02 | 9 | 2 partial | stable | 6.5 | stable | agree |
| ss_125 | 0.45 | 5 | 2.84 | stable | stable | -4.4e+07 +-1.35e+08j | -3.24e-01, -3.09e-01, -3.10e-01 | 9 | 25 | stable | 36.4 | stable | agree |
| ss_125 | 1 | 5 | 2.84 | stable | stable | -7.72e+07 +-8.51e+07j | -6.68e-01, -6.68e-01, -6.72e-01 | 9 | 5 partial | stable | 63.5 | stable | agree |
| ss_125 | 2 | 5 | 2.84 | stable | stable | -2.02e+08 +-2.92e+07j | -1.00e+00, -9.94e-01, -9.90e-01 | 9 | 68, 56 RHP | stable | 81.4 | stable | agree |
| ss_125 | 0.03 | 20 | 2.84 | unstable | unstable | 5.8e+06 +-1.13e+08j | +4.58e-02, +5.15e-02, +5.15e-02 | 9 | 5 partial, 2 RHP | unstable | -6.5 | unstable | agree |
| ss_125 | 0.07 | 20 | 2.84 | unstable | unstable | 2.8e+06 +-1.07e+08j | +2.11e-02, +2.63e-02, +2.62e-02 | 9 | 5 partial, 2 RHP | unstable | -3.3 | unstable | agree |
| ss_125 | 0.15 | 20 | 2.84 | stable | stable | -2.01e+06 +-9.78e+07j | -2.48e-02, -2.05e-02, -2.06e-02 | 9 | 5 partial | stable | 2.6 | stable | agree |
| ss_125 | 0.45 | 20 | 2.84 | stable | stable | -1.27e+07 +-7.67e+07j | -1.64e-01, -1.63e-01, -1.63e-01 | 9 | 6 partial | stable | 19.4 | stable | agree |
| ss_125 | 1 | 20 | 2.84 | stable | stable | -2.13e+07 +-5.67e+07j | -3.49e-01, -3.51e-01, -3.52e-01 | 9 | 6 partial | stable | 39.0 | stable | agree |
| ss_125 | 2 | 20 | 2.84 | stable | stable | -2.76e+07 +-3.74e+07j | -5.87e-01, -5.91e-01, -5.94e-01 | 9 | 5 partial | stable | 58.8 | stable | agree |
| ss_125 | 0.03 | 60 | 2.84 | marginal | stable | -5.81e+05 +-6.79e+07j | -9.25e-03, -8.59e-03, -8.56e-03 | 9 | 5 partial | stable | 1.0 | stable | undecided |
| ss_125 | 0.07 | 60 | 2.84 | stable | stable | -1.42e+06 +-6.43e+07j | -2.27e-02, -2.20e-02, -2.20e-02 | 9 | 5 partial | stable | 2.6 | stable | agree |
| ss_125 | 0.15 | 60 | 2.84 | stable | stable | -2.78e+06 +-5.86e+07j | -4.79e-02, -4.74e-02, -4.74e-02 | 9 | 6 | stable | 5.6 | stable | agree |
| ss_125 | 0.45 | 60 | 2.84 | stable | stable | -5.78e+06 +-4.56e+07j | -1.25e-01, -1.25e-01, -1.26e-01 | 9 | 6 | stable | 14.6 | stable | agree |
| ss_125 | 1 | 60 | 2.84 | stable | stable | -8.06e+06 +-3.43e+07j | -2.27e-01, -2.28e-01, -2.29e-01 | 9 | 12 partial, 2 RHP | stable | 25.9 | stable | agree |
| ss_125 | 2 | 60 | 2.84 | stable | stable | -9.58e+06 +-2.49e+07j | -3.57e-01, -3.58e-01, -3.59e-01 | 9 | 3 partial | stable | 39.2 | stable | agree |
| ss_125 | 0.03 | 100 | 2.84 | stable | stable | -2.33e+06 +-5.31e+07j | -4.41e-02, -4.39e-02, -4.38e-02 | 9 | 5 partial | stable | 5.2 | stable | agree |
| ss_125 | 0.07 | 100 | 2.84 | stable | stable | -2.64e+06 +-5.03e+07j | -5.28e-02, -5.26e-02, -5.25e-02 | 9 | 5 partial | stable | 6.2 | stable | agree |
| ss_125 | 0.15 | 100 | 2.84 | stable | stable | -3.18e+06 +-4.57e+07j | -6.96e-02, -6.94e-02, -6.93e-02 | 9 | 5 partial | stable | 8.1 | stable | agree |
| ss_125 | 0.45 | 100 | 2.84 | stable | stable | -4.42e+06 +-3.55e+07j | -1.23e-01, -1.23e-01, -1.24e-01 | 9 | 9 partial | stable | 14.3 | stable | agree |
| ss_125 | 1 | 100 | 2.84 | stable | stable | -5.39e+06 +-2.68e+07j | -1.97e-01, -1.97e-01, -1.97e-01 | 9 | 3 partial | stable | 22.4 | stable | agree |
| ss_125 | 2 | 100 | 2.84 | stable | stable | -6.04e+06 +-1.97e+07j | -2.91e-01, -2.92e-01, -2.93e-01 | 9 | 2 partial | stable | 32.6 | stable | agree |

#### off_grid at ff_m40

| corner | Cc (pF) | CL (pF) | Rz (kOhm) | Routh | .pz | least damped pole (rad/s) | Re/abs(p): Routh, nodal, .pz | poles | transistor .pz | step | PM (deg) | study | agreement |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_m40 | 0.03 | 1 | 0 | marginal | unstable | 2.25e+07 +-5.44e+08j | -4.69e-03, +4.13e-02, +4.13e-02 | 5 | 3 partial | unstable | -5.3 | unstable | undecided |
| ff_m40 | 0.07 | 1 | 0 | stable | stable | -1.31e+07 +-5.09e+08j | -7.67e-02, -2.57e-02, -2.57e-02 | 5 | 3 partial | stable | 3.3 | stable | agree |
| ff_m40 | 0.15 | 1 | 0 | stable | stable | -6.12e+07 +-4.47e+08j | -1.96e-01, -1.36e-01, -1.36e-01 | 5 | 3 partial | stable | 16.3 | stable | agree |
| ff_m40 | 0.45 | 1 | 0 | stable | stable | -1.23e+08 +-2.98e+08j | -4.49e-01, -3.82e-01, -3.82e-01 | 5 | 60, 8 RHP | stable | 40.8 | stable | agree |
| ff_m40 | 1 | 1 | 0 | stable | stable | -1.37e+08 +-1.81e+08j | -6.35e-01, -6.04e-01, -6.04e-01 | 5 | 3 partial | stable | 57.8 | stable | agree |
| ff_m40 | 2 | 1 | 0 | stable | stable | -1.38e+08 +-8.53e+07j | -8.40e-01, -8.51e-01, -8.51e-01 | 5 | 60, 34 RHP | stable | 69.2 | stable | agree |
| ff_m40 | 0.03 | 5 | 0 | unstable | unstable | 3.25e+07 +-3.06e+08j | +8.11e-02, +1.06e-01, +1.06e-01 | 5 | 2 partial | unstable | -14.3 | unstable | agree |
| ff_m40 | 0.07 | 5 | 0 | unstable | unstable | 2.14e+07 +-2.93e+08j | +4.84e-02, +7.29e-02, +7.29e-02 | 5 | 2 partial | unstable | -9.8 | unstable | agree |
| ff_m40 | 0.15 | 5 | 0 | marginal | unstable | 4.06e+06 +-2.72e+08j | -9.14e-03, +1.49e-02, +1.49e-02 | 5 | 2 partial | unstable | -2.0 | unstable | undecided |
| ff_m40 | 0.45 | 5 | 0 | stable | stable | -3.27e+07 +-2.18e+08j | -1.70e-01, -1.49e-01, -1.49e-01 | 5 | 2 partial | stable | 18.9 | stable | agree |
| ff_m40 | 1 | 5 | 0 | stable | stable | -6.05e+07 +-1.62e+08j | -3.65e-01, -3.50e-01, -3.50e-01 | 5 | 3 partial | stable | 40.4 | stable | agree |
| ff_m40 | 2 | 5 | 0 | stable | stable | -7.98e+07 +-1.06e+08j | -6.02e-01, -6.00e-01, -6.00e-01 | 5 | 22, 16 RHP | stable | 58.1 | stable | agree |
| ff_m40 | 0.03 | 20 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +7.14e-02, +7.89e-02, - | 1 | 5 partial, 2 RHP | unstable | -10.1 | undecided | undecided |
| ff_m40 | 0.07 | 20 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +5.39e-02, +6.11e-02, - | 1 | 5 partial, 2 RHP | unstable | -7.8 | undecided | undecided |
| ff_m40 | 0.15 | 20 | 0 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.83e+07 | +2.26e-02, +2.91e-02, - | 1 | 5 partial, 2 RHP | unstable | -3.7 | undecided | undecided |
| ff_m40 | 0.45 | 20 | 0 | stable | stable | -8.12e+06 +-1.26e+08j | -6.86e-02, -6.43e-02, -6.43e-02 | 5 | 5 partial | stable | 8.0 | stable | agree |
| ff_m40 | 1 | 20 | 0 | stable | stable | -1.83e+07 +-9.82e+07j | -1.85e-01, -1.83e-01, -1.83e-01 | 5 | 5 partial | stable | 22.0 | stable | agree |
| ff_m40 | 2 | 20 | 0 | stable | stable | -2.57e+07 +-7.29e+07j | -3.31e-01, -3.32e-01, -3.32e-01 | 5 | 22 | stable | 37.4 | stable | agree |
| ff_m40 | 0.03 | 60 | 0 | unstable | unstable | 2.59e+06 +-1.04e+08j | +2.44e-02, +2.48e-02, +2.48e-02 | 5 | 5 partial, 2 RHP | unstable | -3.0 | unstable | agree |
| ff_m40 | 0.07 | 60 | 0 | unstable | unstable | 1.48e+06 +-1e+08j | +1.43e-02, +1.48e-02, +1.48e-02 | 5 | 5 partial, 2 RHP | unstable | -1.8 | unstable | agree |
| ff_m40 | 0.15 | 60 | 0 | marginal | stable | -3.16e+05 +-9.32e+07j | -3.83e-03, -3.39e-03, -3.39e-03 | 5 | 3 partial | stable | 0.4 | stable | undecided |
| ff_m40 | 0.45 | 60 | 0 | stable | stable | -4.32e+06 +-7.58e+07j | -5.70e-02, -5.68e-02, -5.68e-02 | 5 | 3 partial | stable | 6.8 | stable | agree |
| ff_m40 | 1 | 60 | 0 | stable | stable | -7.48e+06 +-5.93e+07j | -1.25e-01, -1.25e-01, -1.25e-01 | 5 | 3 partial | stable | 14.6 | stable | agree |
| ff_m40 | 2 | 60 | 0 | stable | stable | -9.66e+06 +-4.5e+07j | -2.09e-01, -2.10e-01, -2.10e-01 | 5 | 6 partial | stable | 24.1 | stable | agree |
| ff_m40 | 0.03 | 100 | 0 | marginal | stable | -5.04e+05 +-8.19e+07j | -5.44e-03, -6.15e-03, -6.15e-03 | 5 | 3 partial | stable | 0.7 | stable | undecided |
| ff_m40 | 0.07 | 100 | 0 | stable | stable | -1.03e+06 +-7.86e+07j | -1.25e-02, -1.31e-02, -1.31e-02 | 5 | 3 partial | stable | 1.6 | stable | agree |
| ff_m40 | 0.15 | 100 | 0 | stable | stable | -1.88e+06 +-7.3e+07j | -2.54e-02, -2.58e-02, -2.58e-02 | 5 | 3 partial | stable | 3.0 | stable | agree |
| ff_m40 | 0.45 | 100 | 0 | stable | stable | -3.78e+06 +-5.93e+07j | -6.34e-02, -6.36e-02, -6.36e-02 | 5 | 5 partial | stable | 7.5 | stable | agree |
| ff_m40 | 1 | 100 | 0 | stable | stable | -5.27e+06 +-4.64e+07j | -1.13e-01, -1.13e-01, -1.13e-01 | 5 | 5 partial | stable | 13.1 | stable | agree |
| ff_m40 | 2 | 100 | 0 | stable | stable | -6.29e+06 +-3.53e+07j | -1.75e-01, -1.76e-01, -1.76e-01 | 5 | 9 partial | stable | 20.1 | stable | agree |
| ff_m40 | 0.03 | 1 | 0.709 | marginal | unstable | 2.23e+07 +-5.44e+08j | -5.16e-03, +4.09e-02, +4.10e-02 | 9 | 3 partial | unstable | -5.3 | unstable | undecided |
| ff_m40 | 0.07 | 1 | 0.709 | stable | stable | -1.43e+07 +-5.1e+08j | -7.91e-02, -2.78e-02, -2.80e-02 | 9 | 3 partial | stable | 3.5 | stable | agree |
| ff_m40 | 0.15 | 1 | 0.709 | stable | stable | -6.56e+07 +-4.49e+08j | -2.05e-01, -1.44e-01, -1.45e-01 | 9 | 3 partial | stable | 17.3 | stable | agree |
| ff_m40 | 0.45 | 1 | 0.709 | stable | stable | -1.36e+08 +-2.95e+08j | -4.85e-01, -4.15e-01, -4.19e-01 | 9 | 1 partial | stable | 44.0 | stable | agree |
| ff_m40 | 1 | 1 | 0.709 | stable | stable | -1.52e+08 +-1.69e+08j | -6.87e-01, -6.61e-01, -6.68e-01 | 9 | 4 partial | stable | 62.5 | stable | agree |
| ff_m40 | 2 | 1 | 0.709 | stable | stable | -1.53e+08 +-5.37e+07j | -9.09e-01, -9.33e-01, -9.43e-01 | 9 | 68, 15 RHP | stable | 74.7 | stable | agree |
| ff_m40 | 0.03 | 5 | 0.709 | unstable | unstable | 3.25e+07 +-3.06e+08j | +8.10e-02, +1.06e-01, +1.06e-01 | 9 | 2 partial | unstable | -14.3 | unstable | agree |
| ff_m40 | 0.07 | 5 | 0.709 | unstable | unstable | 2.12e+07 +-2.93e+08j | +4.76e-02, +7.22e-02, +7.21e-02 | 9 | 2 partial | unstable | -9.7 | unstable | agree |
| ff_m40 | 0.15 | 5 | 0.709 | stable | unstable | 3.23e+06 +-2.73e+08j | -1.21e-02, +1.22e-02, +1.19e-02 | 9 | 2 partial | unstable | -1.6 | unstable | disagree |
| ff_m40 | 0.45 | 5 | 0.709 | stable | stable | -3.66e+07 +-2.19e+08j | -1.85e-01, -1.63e-01, -1.65e-01 | 9 | 2 partial | stable | 20.8 | stable | agree |
| ff_m40 | 1 | 5 | 0.709 | stable | stable | -6.92e+07 +-1.62e+08j | -4.02e-01, -3.87e-01, -3.92e-01 | 9 | 3 partial | stable | 44.2 | stable | agree |
| ff_m40 | 2 | 5 | 0.709 | stable | stable | -9.37e+07 +-1e+08j | -6.73e-01, -6.73e-01, -6.83e-01 | 9 | 38, 32 RHP | stable | 63.3 | stable | agree |
| ff_m40 | 0.03 | 20 | 0.709 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +7.13e-02, +7.88e-02, - | 1 | 5 partial, 2 RHP | unstable | -10.1 | undecided | undecided |
| ff_m40 | 0.07 | 20 | 0.709 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +5.35e-02, +6.07e-02, - | 1 | 1 partial | unstable | -7.8 | undecided | undecided |
| ff_m40 | 0.15 | 20 | 0.709 | unstable | unstable | 4.23e+06 +-1.54e+08j | +2.11e-02, +2.77e-02, +2.75e-02 | 9 | 5 partial, 2 RHP | unstable | -3.5 | unstable | agree |
| ff_m40 | 0.45 | 20 | 0.709 | stable | stable | -9.18e+06 +-1.26e+08j | -7.60e-02, -7.17e-02, -7.26e-02 | 9 | 5 partial | stable | 9.0 | stable | agree |
| ff_m40 | 1 | 20 | 0.709 | stable | stable | -2.06e+07 +-9.85e+07j | -2.04e-01, -2.02e-01, -2.04e-01 | 9 | 5 partial | stable | 24.2 | stable | agree |
| ff_m40 | 2 | 20 | 0.709 | stable | stable | -2.91e+07 +-7.26e+07j | -3.66e-01, -3.67e-01, -3.72e-01 | 9 | 68, 42 RHP | stable | 41.2 | stable | agree |
| ff_m40 | 0.03 | 60 | 0.709 | unstable | unstable | 2.58e+06 +-1.04e+08j | +2.44e-02, +2.48e-02, +2.47e-02 | 9 | 5 partial, 2 RHP | unstable | -3.0 | unstable | agree |
| ff_m40 | 0.07 | 60 | 0.709 | unstable | unstable | 1.45e+06 +-1e+08j | +1.41e-02, +1.45e-02, +1.45e-02 | 9 | 5 partial, 2 RHP | unstable | -1.8 | unstable | agree |
| ff_m40 | 0.15 | 60 | 0.709 | marginal | stable | -4.11e+05 +-9.32e+07j | -4.77e-03, -4.30e-03, -4.41e-03 | 9 | 5 partial | stable | 0.5 | stable | undecided |
| ff_m40 | 0.45 | 60 | 0.709 | stable | stable | -4.7e+06 +-7.59e+07j | -6.16e-02, -6.13e-02, -6.19e-02 | 9 | 3 partial | stable | 7.3 | stable | agree |
| ff_m40 | 1 | 60 | 0.709 | stable | stable | -8.23e+06 +-5.94e+07j | -1.36e-01, -1.36e-01, -1.37e-01 | 9 | 15 partial, 8 RHP | stable | 16.0 | stable | agree |
| ff_m40 | 2 | 60 | 0.709 | stable | stable | -1.07e+07 +-4.49e+07j | -2.29e-01, -2.30e-01, -2.32e-01 | 9 | 25 | stable | 26.4 | stable | agree |
| ff_m40 | 0.03 | 100 | 0.709 | marginal | stable | -5.07e+05 +-8.19e+07j | -5.48e-03, -6.19e-03, -6.19e-03 | 9 | 68, 27 RHP | stable | 0.7 | stable | undecided |
| ff_m40 | 0.07 | 100 | 0.709 | stable | stable | -1.05e+06 +-7.86e+07j | -1.27e-02, -1.33e-02, -1.33e-02 | 9 | 5 partial | stable | 1.6 | stable | agree |
| ff_m40 | 0.15 | 100 | 0.709 | stable | stable | -1.94e+06 +-7.3e+07j | -2.61e-02, -2.65e-02, -2.66e-02 | 9 | 6 partial | stable | 3.1 | stable | agree |
| ff_m40 | 0.45 | 100 | 0.709 | stable | stable | -4.01e+06 +-5.93e+07j | -6.70e-02, -6.71e-02, -6.76e-02 | 9 | 5 partial | stable | 7.9 | stable | agree |
| ff_m40 | 1 | 100 | 0.709 | stable | stable | -5.72e+06 +-4.64e+07j | -1.21e-01, -1.21e-01, -1.22e-01 | 9 | 5 partial | stable | 14.2 | stable | agree |
| ff_m40 | 2 | 100 | 0.709 | stable | stable | -6.93e+06 +-3.52e+07j | -1.90e-01, -1.91e-01, -1.93e-01 | 9 | 5 partial | stable | 22.0 | stable | agree |
| ff_m40 | 0.03 | 1 | 2.84 | marginal | unstable | 2.17e+07 +-5.45e+08j | -6.66e-03, +3.96e-02, +3.98e-02 | 9 | 3 partial | unstable | -5.1 | unstable | undecided |
| ff_m40 | 0.07 | 1 | 2.84 | stable | stable | -1.76e+07 +-5.13e+08j | -8.66e-02, -3.45e-02, -3.44e-02 | 9 | 3 partial | stable | 4.3 | stable | agree |
| ff_m40 | 0.15 | 1 | 2.84 | stable | stable | -7.9e+07 +-4.57e+08j | -2.36e-01, -1.70e-01, -1.70e-01 | 9 | 3 partial | stable | 20.0 | stable | agree |
| ff_m40 | 0.45 | 1 | 2.84 | stable | stable | -1.83e+08 +-2.83e+08j | -6.12e-01, -5.37e-01, -5.42e-01 | 9 | 3 partial | stable | 52.8 | stable | agree |
| ff_m40 | 1 | 1 | 2.84 | stable | stable | -8.96e+08 +-8.95e+08j | -6.91e-01, -7.19e-01, -7.08e-01 | 9 | 15 partial, 10 RHP | stable | 75.7 | stable | agree |
| ff_m40 | 2 | 1 | 2.84 | stable | stable | -8.67e+07 +-5.73e+06j | -6.06e-01, -9.98e-01, -9.98e-01 | 9 | 68, 60 RHP | stable | 90.3 | stable | agree |
| ff_m40 | 0.03 | 5 | 2.84 | unstable | unstable | 3.23e+07 +-3.05e+08j | +8.05e-02, +1.05e-01, +1.05e-01 | 9 | 3 partial | unstable | -14.2 | unstable | agree |
| ff_m40 | 0.07 | 5 | 2.84 | unstable | unstable | 2.06e+07 +-2.94e+08j | +4.51e-02, +6.98e-02, +6.98e-02 | 9 | 2 partial | unstable | -9.4 | unstable | agree |
| ff_m40 | 0.15 | 5 | 2.84 | stable | unstable | 8.88e+05 +-2.75e+08j | -2.14e-02, +3.45e-03, +3.23e-03 | 9 | 2 partial | unstable | -0.4 | unstable | disagree |
| ff_m40 | 0.45 | 5 | 2.84 | stable | stable | -4.87e+07 +-2.25e+08j | -2.34e-01, -2.09e-01, -2.11e-01 | 9 | 2 partial | stable | 25.9 | stable | agree |
| ff_m40 | 1 | 5 | 2.84 | stable | stable | -1.02e+08 +-1.65e+08j | -5.39e-01, -5.22e-01, -5.27e-01 | 9 | 3 partial | stable | 54.5 | stable | agree |
| ff_m40 | 2 | 5 | 2.84 | stable | stable | -2.69e+08 +-4.45e+07j | -9.79e-01, -1.00e+00, -9.87e-01 | 9 | 2 partial | stable | 77.4 | stable | agree |
| ff_m40 | 0.03 | 20 | 2.84 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +7.10e-02, +7.85e-02, - | 1 | 5 partial, 2 RHP | unstable | -10.1 | undecided | undecided |
| ff_m40 | 0.07 | 20 | 2.84 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.82e+07 | +5.22e-02, +5.94e-02, - | 1 | 5 partial, 2 RHP | unstable | -7.6 | undecided | undecided |
| ff_m40 | 0.15 | 20 | 2.84 | unstable | undecided (partial list of 1: ngspice's pole search gave up (iteration limit)) | -8.83e+07 | +1.63e-02, +2.29e-02, - | 1 | 5 partial, 2 RHP | unstable | -2.9 | undecided | undecided |
| ff_m40 | 0.45 | 20 | 2.84 | stable | stable | -1.24e+07 +-1.27e+08j | -1.00e-01, -9.57e-02, -9.65e-02 | 9 | 5 partial | stable | 11.8 | stable | agree |
| ff_m40 | 1 | 20 | 2.84 | stable | stable | -2.76e+07 +-9.97e+07j | -2.66e-01, -2.64e-01, -2.67e-01 | 9 | 5 partial | stable | 30.6 | stable | agree |
| ff_m40 | 2 | 20 | 2.84 | stable | stable | -4.07e+07 +-7.11e+07j | -4.90e-01, -4.92e-01, -4.97e-01 | 9 | 68, 36 RHP | stable | 51.4 | stable | agree |
| ff_m40 | 0.03 | 60 | 2.84 | unstable | unstable | 2.56e+06 +-1.04e+08j | +2.42e-02, +2.46e-02, +2.46e-02 | 9 | 5 partial, 2 RHP | unstable | -3.0 | unstable | agree |
| ff_m40 | 0.07 | 60 | 2.84 | unstable | unstable | 1.37e+06 +-1e+08j | +1.32e-02, +1.37e-02, +1.37e-02 | 9 | 5 partial, 2 RHP | unstable | -1.7 | unstable | agree |
| ff_m40 | 0.15 | 60 | 2.84 | marginal | stable | -6.92e+05 +-9.31e+07j | -7.86e-03, -7.31e-03, -7.43e-03 | 9 | 5 partial | stable | 0.9 | stable | undecided |
| ff_m40 | 0.45 | 60 | 2.84 | stable | stable | -5.84e+06 +-7.6e+07j | -7.66e-02, -7.61e-02, -7.66e-02 | 9 | 3 partial | stable | 9.0 | stable | agree |
| ff_m40 | 1 | 60 | 2.84 | stable | stable | -1.05e+07 +-5.95e+07j | -1.72e-01, -1.72e-01, -1.74e-01 | 9 | 5 partial | stable | 19.9 | stable | agree |
| ff_m40 | 2 | 60 | 2.84 | stable | stable | -1.4e+07 +-4.46e+07j | -2.97e-01, -2.97e-01, -3.00e-01 | 9 | 6 partial | stable | 33.2 | stable | agree |
| ff_m40 | 0.03 | 100 | 2.84 | marginal | stable | -5.16e+05 +-8.18e+07j | -5.62e-03, -6.33e-03, -6.30e-03 | 9 | 5 partial | stable | 0.7 | stable | undecided |
| ff_m40 | 0.07 | 100 | 2.84 | stable | stable | -1.09e+06 +-7.85e+07j | -1.34e-02, -1.39e-02, -1.39e-02 | 9 | 5 partial | stable | 1.7 | stable | agree |
| ff_m40 | 0.15 | 100 | 2.84 | stable | stable | -2.11e+06 +-7.29e+07j | -2.86e-02, -2.89e-02, -2.90e-02 | 9 | 5 partial | stable | 3.4 | stable | agree |
| ff_m40 | 0.45 | 100 | 2.84 | stable | stable | -4.71e+06 +-5.93e+07j | -7.89e-02, -7.88e-02, -7.92e-02 | 9 | 6 partial, 2 RHP | stable | 9.2 | stable | agree |
| ff_m40 | 1 | 100 | 2.84 | stable | stable | -7.06e+06 +-4.64e+07j | -1.50e-01, -1.50e-01, -1.51e-01 | 9 | 3 partial | stable | 17.3 | stable | agree |
| ff_m40 | 2 | 100 | 2.84 | stable | stable | -8.83e+06 +-3.5e+07j | -2.42e-01, -2.42e-01, -2.44e-01 | 9 | 7 partial | stable | 27.4 | stable | agree |

## What the study does not cover

The study runs on nominal devices, not on mismatch samples, and on the schematic, not the
extracted netlist (pz.sp reads the schematic's device paths). `make stability` runs tt_27 on the
hand sizing, and ss_125 and ff_m40 on the committed design; other corners run only when asked
for with --corner. The folded cascode has a Routh check but no .pz study yet. The Routh model has no tail
node (V6).
