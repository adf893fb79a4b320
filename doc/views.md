# xschem views of the blocks

Every adopted block has an xschem schematic and symbol beside its sized netlist, in
designs/NAME/NAME.sch and designs/NAME/NAME.sym. Both are drawn by `cutline views` from
designs/NAME/NAME.spice on the kit's symbols, so the block can be opened in xschem, simulated
from a testbench or placed in a larger schematic. The sized netlist stays the source. `make adopt`
draws the views again after every copy, and `cutline views-check` has xschem netlist the schematic
and compares the result with the sized netlist, device by device and net by net.

## Schematic

The schematic is drawn the way a two-stage amplifier is usually drawn. The NMOS input pair M1 and
M2 sits in the middle with the PMOS mirror M3 and M4 above it, M3 diode-connected on the left. The
tail M5 is below the pair, with the bias diode M8 to its left and their gates joined. The second
stage M6 over M7 stands on the right, and Rz and Cc are in series between n1 and out, between the
two stages. vdd runs as a rail along the top and vss along the bottom.

![two_stage schematic](views/two_stage.sch.svg)

Each instance keeps the netlist's name without the X, because the kit's symbols add it through
spiceprefix=X, and it carries the netlist's w, l, ng, b and m (m=1 where the netlist has none).
MOS sizes are written in microns as in the netlist (w=32.8u). The sizes of Rz and Cc are written
as plain numbers (w=25.77e-6), because the kit's cap_cmim symbol works out its C= text with Tcl
`expr`, which does not read the u suffix. The third node of rppd is not a pin of the kit's symbol
but its body attribute, which is set to the netlist's node (vss).

Nets are carried by wires, with labels (lab_pin) where a wire would cross the drawing: the vss
bulks of the pair and ibias at the gate of M7. The internal nets mir, n1, tail and nz carry a label
with the netlist's name, so they show up under that name in a simulation. The bulk of every
other transistor is wired to its rail by a stub on the side away from its gate, as in the kit's
example schematics. The kit's MOS symbols put the bulk pin and the parameter text on that same
side, so the stub runs through the ng= line.

| port | direction | pin symbol in the schematic | side of the symbol |
|---|---|---|---|
| inp | in | ipin, right of M2 | left |
| inn | in | ipin, left of M1 | left |
| out | out | opin | right |
| vdd | inout | iopin, on the rail | top |
| vss | inout | iopin, on the rail | bottom |
| ibias | in | ipin, at the drain of M8 | left |

buf_5p and amp_lp are drawn the same way with their own sizes.

![buf_5p schematic](views/buf_5p.sch.svg)

![amp_lp schematic](views/amp_lp.sch.svg)

## Symbol

The symbol is a plain box with the inputs on the left, the output on the right and the supplies on
top and bottom. It has type=subcircuit and format `@name @pinlist @symname`, and its pins are
listed in the port order of the subcircuit (inp inn out vdd vss ibias). xschem takes the order of
the .subckt line of the schematic's netlist from this symbol when it lies beside the schematic.
A parent schematic that places buf_5p.sym as x1 with labels a, b, y, vcc, gnd and bias gets the
line `x1 a b y vcc gnd bias buf_5p` and the subcircuit below it (a test in tests/test_views.py
netlists such a parent with xschem).

![two_stage symbol](views/two_stage.sym.svg)

## How the views are written

| command | does |
|---|---|
| `make views SPEC=specs/NAME.yaml` | `cutline views`, which writes designs/NAME/NAME.sch and NAME.sym from designs/NAME/NAME.spice (`--out FOLDER` writes them elsewhere, `--designs FOLDER` reads another designs folder) |
| `make views-check SPEC=specs/NAME.yaml` | `cutline views-check`, which netlists the schematic with xschem into build/views/NAME/ and compares it with the sized netlist |
| `make views-pictures SPEC=specs/NAME.yaml` | the views again, and their SVGs in doc/views/ (`cutline views --pictures doc/views`) |
| `make views-loop SPEC=specs/NAME.yaml` | `cutline views-loop`, which runs the loop-gain testbench of the block's symbol and loop.sp at tt_27 and compares their figures (section "Loop-gain testbench") |
| `make views-loop-draw` | `cutline views-loop-draw`, which draws benches/two_stage/xschem/loop_tb.sch again from loop.sp, and its SVG in doc/views/ |

`make adopt` calls `make views` after it copies the design and before scripts/fault-patches, which
writes the planted schematic fault from the new two_stage.sch. Writing the views needs Python
only. The check, the pictures and the tests that run them need xschem and the kit, with
$PDK_ROOT (default /opt/pdk) holding ihp-sg13g2.

The pin positions of the four kit symbols (sg13_lv_nmos, sg13_lv_pmos, cap_cmim and rppd in
sg13g2_pr) are read from their .sym files under $PDK_ROOT/ihp-sg13g2/libs.tech/xschem at every
run, and every wire ends exactly on a pin or on the end of another wire. Before drawing, the netlist
is compared with the two_stage connectivity that the drawing assumes, by the same comparison as
below. A netlist of another block is refused with the differences (for example "XM5: in the
drawing, not in the netlist") rather than drawn wrong. The internal nets may have other names, and
the labels then carry those. Only two_stage is drawn, and `cutline views` refuses a spec of
another topology.

Every generated file says on its second line (the first is xschem's version line) that cutline
views wrote it and from which netlist. The SVGs begin with a comment naming the file they were
drawn from.

## The check

`cutline views-check` runs xschem in batch with a fresh HOME for every run:

    xschem -x -q --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc -n -s \
        --tcl 'set top_is_subckt 1' -o build/views/NAME designs/NAME/NAME.sch

Without `top_is_subckt`, xschem writes the top level's .subckt and .ends lines as comments
(`**.subckt`), and the comparison would find no subcircuit. The netlist is deleted before each run,
so a run that writes nothing is an error and never compares an old file.

The comparison (src/cutline/views/compare.py) reads both netlists with the project's netlist reader
and checks, in this order:

1. The ports, by name and in order.
2. The devices, matched by instance name with the case ignored, as SPICE does. A device on one side
   only is a difference, and so is a model that differs, a line in the subcircuit that is not an X
   instance, or a name used twice.
3. Every parameter of either side, equal within 1e-9 relative. A missing m counts as 1, because
   xschem writes m=1 on every kit device and the sized netlist leaves it out. Any other parameter
   on one side only is a difference.
4. The nets. A terminal on a port must carry the same port on both sides. The internal nets must
   match through one one-to-one renaming. We pair each internal net of the schematic with the net
   of the sized netlist it meets at the most terminals, never taking a net twice, and every
   terminal that disagrees with that pairing is named. A schematic with the drain and source of
   M1 exchanged is reported at XM1 d and XM1 s only, not at every other terminal of mir and tail.

A netlist that cannot be read (a line cut short, no subcircuit of the cell) is one difference. The
command prints each difference on its own line and exits 1. It exits 2 when it cannot run (no
schematic, no xschem, an unreadable sized netlist) and 0 on a match.

The cases below are compared with tests/cases/views/sized.spice, the two_stage sizing they were
written from, so a new sizing of the block leaves them as they are.

| case | what differs | what the check reports |
|---|---|---|
| tests/cases/views/renamed.spice | internal nets named net1 to net4, devices in xschem's order | match |
| tests/cases/views/changed_width.spice | XM6 at w=120u | XM6: w=120u in the schematic, 134.1u in the sized netlist |
| tests/cases/views/swapped_net.spice | drain and source of XM1 exchanged | XM1 d: the schematic's net3 stands for tail elsewhere, the sized netlist has mir here, and the same at XM1 s |
| tests/cases/views/missing_device.spice | XM5 left out | XM5: in the sized netlist, not in the schematic |
| tests/cases/views/extra_device.spice | a ninth transistor XM9 | XM9: in the schematic, not in the sized netlist |
| tests/cases/views/garbled.spice | cut short in the middle of XM6 | the schematic's netlist cannot be read: ... not a number |
| tests/faults/views_changed_width.patch on a copy of designs/ | M2 at w=33.8u in two_stage.sch | XM2: w=33.8u in the schematic, 32.8u in the sized netlist, exit 1 |

The patch is written by scripts/fault-patches from designs/two_stage/two_stage.sch (M2 one micron
wider), so it follows the schematic after every adoption, and its check in tests/test_fault_patches.py
fails while it is stale.

## Runs

These commands were run when the views were built, each under `taskset -c 6,7`:

    make views-pictures SPEC=specs/two_stage.yaml
    make views-pictures SPEC=specs/buf_5p.yaml
    make views-pictures SPEC=specs/amp_lp.yaml
    make views-check SPEC=specs/two_stage.yaml
    make views-check SPEC=specs/buf_5p.yaml
    make views-check SPEC=specs/amp_lp.yaml
    build/venv/bin/python -m pytest -q tests/test_views.py tests/test_fault_patches.py

| block | devices | ports | internal nets | views-check |
|---|---|---|---|---|
| two_stage | 10 | 6 | 4 | equal, exit 0 |
| buf_5p | 10 | 6 | 4 | equal, exit 0 |
| amp_lp | 10 | 6 | 4 | equal, exit 0 |

The tests passed (20 in tests/test_views.py and 7 in tests/test_fault_patches.py, about 2 s in
all). Writing the views a second time gave the same files byte for byte, pictures included.

## Pictures

The SVGs in doc/views/ are drawn by xschem itself in batch, on its light colour scheme and zoomed
to fit (`xschem print svg FILE 900 500` through `--command`, 300 by 220 for the symbols). SVG
export needs no X display. PNG export does, and no X server (Xvfb) is installed here, so there are
no PNGs.

## Loop-gain testbench

benches/two_stage/xschem/loop_tb.sch is the loop bench (loop.sp) drawn in xschem around the block's
symbol. It places two_stage.sym as Xdut, not the devices, so xschem netlists the block from its own
schematic. Around it are the elements of loop.sp: Vdd at `{vdd}`, the bias sources Ibias_in and
Ibias_out driven by ibias_ua from bias.spice, Vinp at vcm_v, Cload at cload_pf, and the Tian probe
with Vprb in the wire from out to inn and Iprb into inn. Two code blocks hold the deck's own lines.
The setup block has the kit's tt sections, `.temp 27`, `vdd=1.2` and the includes of bias.spice and
conditions.spice. The measure block is the .control section of loop.sp, copied line for line.

![loop-gain testbench](views/loop_tb.sch.svg)

The testbench reaches the block by a path from its own folder (../../../designs/two_stage/), so it
can be opened and netlisted where it lies. The setup block is evaluated as Tcl when xschem netlists
it (format `tcleval(@value )`), and this makes the two include paths absolute, because ngspice
reads a relative path against its working folder first. The space before the parenthesis matters.
With `tcleval(@value)` xschem takes `value)` as the attribute name and leaves the whole block out of
the deck without a warning. The .control text goes into the file with its quotes, backslashes and
braces escaped as xschem reads them back. A value holding `@` is refused, because xschem expands
`@name` inside a value too.

We check the testbench with `cutline views-loop SPEC`, which serves every two_stage block. It copies
the testbench into build/views/NAME/loop/ with designs/two_stage/ and two_stage.sym replaced by the
absolute paths of designs/NAME/ and NAME.sym, netlists the copy with xschem and runs the deck with
ngspice (the kit's .spiceinit, one thread). It also makes loop.sp into a deck at the spec's tt_27,
as the search does, and runs it. That corner must be tt, typ, typ, 27 C and 1.2 V, which is what the
testbench draws, and any other is refused. The figures must agree as follows.

| figure | limit |
|---|---|
| dc_gain_db | 0.1 dB |
| ugf_mhz | 1 % of the loop bench's |
| pm_deg | 0.5 deg |
| gm_db | 0.1 dB |
| gm_bound | equal |

A figure that fails or is missing on one side only is a difference (ugf_mhz and pm_deg print failed
when the loop has no 0 dB crossing). The command prints both sets of figures in a table and each
difference on its own line. It exits 1 naming the figures that differ, 2 when it cannot run (no
views of the block, no xschem, an ngspice error) and 0 on a match. `--testbench FILE` checks another
schematic in place of the committed one. A test fails when the committed testbench differs from
what `cutline views-loop-draw` writes, so a change to the measurement in loop.sp is followed by a
redraw.

These commands were run when the views were built, each under `taskset -c 6,7`:

    make views-loop-draw
    make views-loop SPEC=specs/two_stage.yaml
    make views-loop SPEC=specs/buf_5p.yaml
    make views-loop SPEC=specs/amp_lp.yaml
    build/venv/bin/python -m pytest -q tests/test_views_loop.py tests/test_views.py

| block | dc_gain_db | ugf_mhz | pm_deg | gm_db | views-loop |
|---|---|---|---|---|---|
| two_stage | 63.84016 | 32.45202 | 67.04373 | 14.99708 | equal in every printed digit, exit 0 |
| buf_5p | 63.88224 | 17.97707 | 77.2069 | 17.30351 | equal in every printed digit, exit 0 |
| amp_lp | 69.94059 | 6.752726 | 70.47336 | 16.68988 | equal in every printed digit, exit 0 |

The figures are the same from both decks, and gm_bound is 0 for all three. loop.sp run directly with ngspice from
benches/two_stage/ gives the two_stage figures too. The planted fault tests/faults/views_loop_load.patch
draws Cload at twice cload_pf (4 pF for 2 pF). On a copy of the testbench the command exits 1 with
ugf_mhz 26.60691 against 32.45202 (18 %), pm_deg 52.76654 against 67.04373 (14.3 deg) and gm_db
16.82214 against 14.99708 (1.83 dB), while dc_gain_db is unchanged. The tests passed (17 in
tests/test_views_loop.py and 20 in tests/test_views.py, about 6 s in all).

Only tt_27 is run. The testbench draws the tt sections, 27 C and 1.2 V, and the other corners are
left to the sign-off, which runs loop.sp on the extracted netlist. The copy refuses a project path
holding a blank or a character that Tcl or xschem would read (`[]{}$"@;` and the backslash).

## Known limits

- xschem 3.4.7 does not know the `expr_eng()` function that the kit's rppd symbol (written for
  xschem 3.4.8) uses for its R= text, so the schematic shows the formula instead of a value, as a
  long line to the right of Rz. The SPICE netlist does not use that value, and the check is not
  affected.
- The check compares the schematic with the sized netlist only. The layout is compared with the
  sized netlist by the KLayout LVS and by signoff.

## LEF

Every adopted block also has a block LEF, designs/NAME/NAME.lef, so a place-and-route tool can
place the op-amp as a macro. `make lef SPEC=specs/NAME.yaml` runs `cutline lef` (KLayout Python,
src/cutline/lef.py) on build/gds/NAME.gds and writes build/lef/NAME.lef. `make adopt` lays the
adopted block out again, writes its LEF and copies it to designs/NAME/NAME.lef. No other rule
copies it there, and `make signoff` and `make test` only write build/lef/.

The macro is CLASS BLOCK, and its SIZE is the box of the top cell over every layer. The cell does
not start at the origin (two_stage's box begins at x = -0.49 um), so ORIGIN is the negated
lower-left corner and every shape keeps its GDS coordinates. The layer names and their GDS layers
are read from the kit's KLayout LEF/DEF layer map (sg13g2.map under libs.tech/klayout/tech), which
make copies into build/lef/ for the run. They are the names of the kit's tech LEF, Metal1 to
TopMetal2.

Each port of the .subckt line gets a PIN. Its label is found in the top cell, the net under the
label is traced through the metals and vias, and the PIN holds that net's shapes on the label's
own metal, as rectangles. Every other piece of metal, the same nets on other layers included, is
written shape for shape under OBS. Via layers are not written.

| port | label | PIN layer | DIRECTION | USE |
|---|---|---|---|---|
| inp | 30/25 | Metal3 | INPUT | SIGNAL |
| inn | 30/25 | Metal3 | INPUT | SIGNAL |
| out | 30/25 | Metal3 | OUTPUT | SIGNAL |
| vdd | 8/25 | Metal1 | INOUT | POWER |
| vss | 8/25 | Metal1 | INOUT | GROUND |
| ibias | 30/25 | Metal3 | INPUT | SIGNAL |

A TopVia1 over the MIM lands on the top plate of the cmim, not on the Metal5 under it. We cut the
MIM out of TopVia1 before tracing, as the layout checks and signoff do, because otherwise the two
plates of Cc would be one net and out would pick up the other plate's metal.

The file is written from sorted rectangles and carries no date and no absolute path. Its first
line names the GDS as make passes it (build/gds/NAME.gds), so the LEF written again from the same
layout is equal byte for byte. A fresh layout of each block gave a LEF equal to the committed one.

`cutline lef` removes an earlier build/lef/NAME.lef before it starts, so a refused layout never
leaves an old LEF for signoff to compare. It exits 1 with one of these reasons:

| case | message |
|---|---|
| a port without a label | port inn has no label on the pin text layers (Metal1 8/25, ...) |
| a label on no metal of its layer | the label of port out at (-0.400, 23.000) lies on no Metal3 |
| two ports joined in the layout | ports inp and out are one net in the layout |
| a missing input | no GDS build/gds/NAME.gds, no layer map PATH or no netlist PATH |
| a port outside the table above | no direction is known for port X of NAME |

### What signoff checks

signoff/two_stage.toml names the committed LEF in its [[cell]] (`lef = ...`) and has a [[rebuilt]]
entry with committed designs/two_stage/two_stage.lef and built build/lef/two_stage.lef. cutline
signoff-files writes the same two entries into build/signoff/NAME.toml for an own block. The lef
check compares the LEF with the GDS (size, each pin on its own net's metal, all metal under a PIN
or OBS), and the rebuilt check compares the committed file with the one just built, word for
word.

These commands were run when the views were built, each under `taskset -c 4,5` with PDK=ihp-sg13g2 and
PDK_ROOT=/opt/pdk:

    make lef SPEC=specs/two_stage.yaml
    make lef SPEC=specs/buf_5p.yaml
    make lef SPEC=specs/amp_lp.yaml
    make signoff-files SPEC=specs/buf_5p.yaml
    make signoff-files SPEC=specs/amp_lp.yaml
    signoff run signoff/two_stage.toml --only lef,rebuilt -v
    signoff run build/signoff/buf_5p.toml --only lef,rebuilt -v
    signoff run build/signoff/amp_lp.toml --only lef,rebuilt -v
    build/venv/bin/python -m pytest -q tests/test_lef.py tests/test_own_cell.py

| block | SIZE (um) | lef size | lef pins | lef cover | rebuilt | verdict |
|---|---|---|---|---|---|---|
| two_stage | 58.885 by 23.26 | pass | pass, 6 pins | pass, 0 pieces bare | pass, equals build/lef/two_stage.lef | SIGNOFF PARTIAL, 2 passed |
| buf_5p | 44.59 by 25.52 | pass | pass, 6 pins | pass, 0 pieces bare | pass, equals build/lef/buf_5p.lef | SIGNOFF PARTIAL, 2 passed |
| amp_lp | 70.82 by 24.65 | pass | pass, 6 pins | pass, 0 pieces bare | pass, equals build/lef/amp_lp.lef | SIGNOFF PARTIAL, 2 passed |

PARTIAL is the verdict of any `--only` run. The full sign-off with the LEF in it was not run here.

We also edited copies of the two_stage LEF to see what the lef check catches. An out rectangle
moved onto the inp trunk failed pins ("PIN out is off its net's Metal3 at (56.45, 8.45)"), OBS
without Metal2 failed cover with 20 bare pieces, and vss with USE POWER failed pins. A SIZE of
58.885 by 22 um passed, though, because signoff only asks that gates and metal outside the pins
lie inside the SIZE, and the cut-off top strip holds only the vdd ring. tests/test_lef.py compares
SIZE and ORIGIN with the GDS box for that reason.

## Verilog-A macromodel

Every signed-off block also has a behavioural model, designs/NAME/NAME.va, for simulating a larger
circuit without the transistors. It is a Verilog-A module named after the block, with the six
ports of the sized netlist, and it gives the block's loop at tt_27 as a DC gain, two poles and a
zero, its slew rates, its output range, its offset and its supply current. `make veriloga
SPEC=specs/NAME.yaml` (`cutline veriloga`) writes it from the block's last signoff run in
build/signoff/NAME/. The file is generated, so it is written again rather than edited, and its
first line names the run by the SHA-256 of its report.json. The report holds no commit or date, so
that digest is all the model can name.

### Where the parameters come from

The generator reads report.json for the verdict and for the design the run was made on, and
spec/values.csv beside it for the figures at tt_27. report.json alone is not enough, because for a
row with a limit it holds the worst corner (two_stage's dc_gain there is 60.58 dB at ss_125_1v08,
where tt_27 gives 63.82 dB). Each report figure that is used must also be one of the values in
values.csv, so both files come from one run. The run must be a PASS of the committed netlist and
bias.spice, whose SHA-256 the report lists among its inputs. A missing, garbled or failed run stops
the generator with the reason, and nothing is written.

| parameter | taken from | two_stage |
|---|---|---|
| gain_db | dc_gain at tt_27 | 66.186342201 |
| pole1_hz, pole2_hz, zero_hz | dc_gain, ugf, phase_margin and gain_margin at tt_27, fitted as below | 16154 Hz, 125.13 MHz, 167.07 MHz |
| slew_rise_vus, slew_fall_vus | slew_rise and slew_fall at tt_27 (slew_rate for both when a run has only that row) | 18.16, 23.41 |
| swing_low_v, swing_high_v | swing_low and swing_high at tt_27 | 0.12705, 1.11638 |
| supply_v | the supply of the spec's tt_27, at which swing_high holds | 1.2 |
| offset_v | the mean of the 40 offset samples at tt_27, halfway between the two offset_3sigma values | -0.073 mV |
| supply_a | supply_current at tt_27, the bias current included | 113.03 uA |
| bias_a | ibias_ua of designs/NAME/bias.spice | 12.2 uA |
| bias_v | a fixed 0.5 V, not the transistor level's pin voltage, which is lower | 0.5 V |

### The loop

The loop gain of the unity-gain buffer is modelled as T(s) = A0 (1 - s/wz) / ((1 + s/w1)(1 + s/w2)).
Two poles and a zero in the left half-plane never reach -180 deg, so they could not give the gain
margin that the loop bench reads, and the phase margin alone does not fix both the second pole and
the zero. We put the zero in the right half-plane, where it adds phase lag as the poles above the
second one do in the transistor level. The four signed-off loop figures then set the four
parameters exactly. A0 is the DC gain, and w1, w2 and wz are solved so that |T| is 1 at the UGF
with the phase margin there, and 1/GM where the phase reaches -180 deg.

The solver works on the ratio wz/w2. For a given ratio, w2 follows from the phase margin and w1
from |T| = 1 at the UGF, which leaves w1 near UGF/A0. The gain margin grows with the ratio (for
two_stage's UGF and phase margin from 7.7 dB at a ratio of 1e-4 to 86 dB at 1e4), so the ratio is
found by halving until the gain margin is met. A gain margin outside that range is refused with
the range.

| block | pole1_hz | pole2_hz | zero_hz | from the tt_27 figures |
|---|---|---|---|---|
| two_stage | 21152 | 125.47e6 | 182.61e6 | 63.822 dB, 32.302 MHz, 65.568 deg, 14.902 dB |
| buf_5p | 11456 | 170.94e6 | 135.66e6 | 63.874 dB, 17.952 MHz, 76.503 deg, 17.595 dB |
| amp_lp | 2114.6 | 25.786e6 | 49.083e6 | 69.952 dB, 6.5048 MHz, 68.311 deg, 17.362 dB |

### Inside the module

The input difference plus offset_v drives a transconductance that is limited as a square-law pair
is. For a drive y, normalised so that the small-signal slope is 1, the current is y sqrt(1 - y²/4)
of its limit up to y = sqrt(2) and the limit beyond. The limit is slew_rise times the stage
capacitance for a positive difference and slew_fall for a negative one, so the output slews at
those rates. The current charges the first internal node, which returns to half the supply through
the resistance that sets the dominant pole. The second node follows the first through the second
pole, and the zero is formed by subtracting the second node's derivative. That target is held
inside the output range with a 5 mV knee, and the output follows it through 1 ohm. We also hold the
first node inside the output range, so an overdriven model recovers as the transistor level does
instead of winding up.

| port | in the model |
|---|---|
| inp, inn | the input difference, drawing no current |
| out | 1 ohm from the target, sourcing from vdd and sinking into vss |
| vdd | supply_a - bias_a to vss, and what out sources |
| vss | the reference of every internal node, and what out sinks |
| ibias | a resistor to vss carrying bias_a at bias_v |

With the bias fed from the same 1.2 V source, as every bench feeds it, that source carries
supply_a in all. The module saves `share`, the current share of the conducting side of its input
stage (0.5 at balance and 1 when the stage is at its limit), for the slew reading below.

`make va-check` leaves the compiled model in build/va/NAME.osdi and a wrapper in build/va/NAME.spice,
a subcircuit NAME with the sized netlist's ports. A testbench includes the wrapper in place of the
sized netlist and loads the model before the netlist is read, with an `osdi` line in .spiceinit or
with `pre_osdi` in .control:

    .include build/va/two_stage.spice
    Xbuf inp out out vdd 0 ibias two_stage
    .control
    pre_osdi build/va/two_stage.osdi
    tran 0.1n 400n
    .endc

### The check

`make va-check SPEC=specs/NAME.yaml` (`cutline va-check`) compiles designs/NAME/NAME.va with
OpenVAF and runs the benches at the spec's tt_27 twice, once on designs/NAME/NAME.spice and once on
the wrapper in its place. loop.sp, supply.sp and offset.sp are made into decks at the corner as the
search makes them. On the transistor level the slew is read by slew.py, as the sign-off reads it
(the window of "Benches of two_stage", section "Slew"). slew.py cannot run on the model, because it
finds the pair's fingers in the netlist and reads their currents. For the model we build the same
inverting gain of -1, with the network capacitors that slew.py chose for the transistor level, and
read both edges with slew.py's own window on the model's `share`. Both views are then read where
their input stage carries 0.95 of its current. The square-law limit matters here. A tanh limit
spends longer between 0.95 and full share, and read this way it put two_stage's edges 2.4 % and
3.0 % under the model's own slew rates.

| figure | limit |
|---|---|
| dc_gain_db | 1 dB |
| ugf_mhz | 10 % of the transistor level's |
| pm_deg | 5 deg |
| gm_db | 2 dB |
| gm_bound | equal |
| sr_rise_vus, sr_fall_vus | 10 % of the transistor level's |
| supply_ua | 5 % of the transistor level's |

The gain margin is held because the zero is fitted to it. Without that row a doubled zero_hz
passes, since it moves the phase margin by only 3.7 deg. offset_mv is printed beside them but not
judged (see the limits below). The command exits 0 on a match, 1 naming each figure that differs and
2 when it cannot run (no model, no OpenVAF, a model that does not compile, an ngspice error).
`--scale NAME=FACTOR`, or `SCALE=NAME=FACTOR` to make, multiplies a parameter of the model for one
run, and this is how we check that the comparison fails.

### Runs

These commands were run on the signoff runs in build/signoff/ made at commit 345b52c, each under
`taskset -c 6` with PDK=ihp-sg13g2, PDK_ROOT=/opt/pdk and OMP_NUM_THREADS=1:

    make veriloga SPEC=specs/two_stage.yaml
    make veriloga SPEC=specs/buf_5p.yaml
    make veriloga SPEC=specs/amp_lp.yaml
    make va-check SPEC=specs/two_stage.yaml
    make va-check SPEC=specs/buf_5p.yaml
    make va-check SPEC=specs/amp_lp.yaml
    make va-check SPEC=specs/two_stage.yaml SCALE=pole1_hz=2
    make va-check SPEC=specs/amp_lp.yaml SCALE=slew_rise_vus=2
    make va-check SPEC=specs/two_stage.yaml SCALE=zero_hz=2
    build/venv/bin/python -m pytest -q tests/test_veriloga.py

Each va-check of a committed model exited 0, in about 4 s. The figures are transistor level
against model. two_stage's model and its va-check were made again from the signoff run at commit
36044cf, after the block was sized again for its gain at the top of the input range; the runs with
SCALE below are of its model before that.

| block | dc_gain_db | ugf_mhz | pm_deg | gm_db | sr_rise_vus | sr_fall_vus | supply_ua | offset_mv (shown) |
|---|---|---|---|---|---|---|---|---|
| two_stage | 66.200, 66.186 | 32.620, 32.470 (0.46 %) | 65.66, 64.45 | 14.32, 14.09 | 18.21, 18.15 (0.33 %) | 24.57, 23.33 (5.05 %) | 113.085, 113.032 | 0.177, -0.073 |
| buf_5p | 63.882, 63.874 | 17.977, 17.952 (0.14 %) | 77.21, 76.47 | 17.30, 17.56 | 10.94, 10.68 (2.4 %) | 7.524, 7.416 (1.4 %) | 61.385, 61.371 | 0.465, 0.690 |
| amp_lp | 69.941, 69.952 | 6.7527, 6.5046 (3.7 %) | 70.47, 68.31 | 16.69, 17.36 | 4.579, 4.330 (5.4 %) | 5.912, 5.763 (2.5 %) | 18.052, 18.053 | 0.425, 0.488 |

gm_bound is 0 on both sides for all three. The model carries the signed-off figures, which are
read on the extracted layout, while the transistor level here is the schematic netlist, so most of
each gap is the wiring. amp_lp's sign-off read 6.50 MHz and 68.31 deg at tt_27, and the model
reads the same. The model's slew rates read within 1.1 % of its own parameters.

| run | differences | exit |
|---|---|---|
| two_stage, pole1_hz times 2 | ugf_mhz 62.18 against 32.45 (91.6 %), pm_deg 44.82 against 67.04, gm_db 8.86 against 15.00 | 1 |
| amp_lp, slew_rise_vus times 2 | sr_rise_vus 8.139 against 4.579 (77.7 %) | 1 |
| two_stage, zero_hz times 2 | gm_db 20.88 against 15.00 (5.89 dB), with pm_deg 3.68 deg apart and inside its limit | 1 |

The tests passed (46 in tests/test_veriloga.py, about 16 s). They run each block's model beside its
transistor level, the doubled dominant pole, slew limit and zero, the generator on runs that are
missing, garbled, failed, made on another netlist or whose two files disagree, and the fit on its
own. `make va-checks`, after the sign-off runs of `make test`, writes each block's model again from
its run in build/signoff/NAME/ and compares it with the committed one: each number within 1e-6 of
itself, the output's ends within 2 mV (two steps of swing.sp's sweep), and offset_v within 1e-6 of
the larger 3-sigma figure it is the mean of. The two 3-sigma figures of two_stage (-2.878 and +2.733
mV at tt_27) cancel to -0.0727 mV, so their run-to-run spread reaches offset_v forty times larger in
its own terms; CI's run at 4dd7b7c on two cores, and the landing CI of 7ba5e2c, failed on offset_v
at 7.6e-6 of itself, which is 1.9e-7 of the 3-sigma figure. The extracted netlists of three CI
sign-off runs of one GDS (two at 34e40f9, one at 7ba5e2c) are not equal as text: one names its nodes
and orders its elements otherwise than the other two. A Weisfeiler-Lehman hash of each as a graph,
with every element's value, is equal for the three; the isomorphism itself was not proved. A block
whose sign-off is open (buf_5p and amp_lp, on dc_gain_ends) has no model written again while
signoff/pending holds its row views:NAME:veriloga, and its committed model is still run beside its
netlist. A test holds the netlist digest in each model equal to the committed netlist, so a block
adopted again fails until it is signed off and its model written again. A third holds the drive, the
network's resistor and the transient of the model's edge deck equal to slew.py's, so a change to the
slew bench reaches both views.

### Known limits

- The model holds tt_27 and the spec's load (cload_pf) only. Its poles, zero and slew rates do not
  move with corner, supply or load, so an edge that the transistor level's output stage limits
  (buf_5p's falling edge, I7/(CL + Cc)) keeps its rate at another load.
- The right-half-plane zero gives the right loop, not the right edge shape. At the start of a slew
  the model's output dips by about the slew rate over 2 pi zero_hz (17 mV on two_stage), where the
  transistor level's output jumps the other way by the tail current times Rz (about 0.1 V on
  amp_lp) before it ramps. The rates in the window agree.
- When the loop bench finds no -180 deg crossing (gm_bound 1), the fit still takes the gain margin
  as a crossing. None of the three blocks is such a case.
- The offset is the mean of the mismatch samples, not the schematic's systematic offset, so it
  carries their sampling error (about 0.2 mV at tt_27) and the layout's share.
- Noise, supply and common-mode rejection, the input range and the output impedance are not
  modelled, and the supply current does not follow the supply voltage.
- A block that draws its bias current out of ibias (a negative ibias_ua) is refused.
- The ibias pin holds bias_v, not the transistor level's voltage.
