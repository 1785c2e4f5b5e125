# koumat

koumat is a Magic Tcl library of matched layout primitives for the SkyWater SKY130 process
(sky130A under `PDK_ROOT`), and the blocks built from it. Each primitive is one Tcl file in the
package `koumat` and writes one Magic cell. The first block is `halver`, a current divider that
splits a 200 uA input into two matched 100 uA halves from 64 cascoded unit devices in common
centroid, inside a ring of dummy units and a p+ guard ring.

## 1 Set-up

Two commands build and check everything from a fresh clone:

```
make          # every layout and netlist from source, then signoff run on each configuration
make test     # the tcltest suites, every layout and netlist, every signoff run, make second
```

`make test` prints `signoff/pending` and `tests/misses` and ends with a line
`N passed, N failed`. The failed count includes the cases listed in `tests/misses`, which do
not fail the run, so a passing run can end with a failed count above 0. The run fails when any
other case, a build, a layout check or a sign-off run fails. `.ci/run` installs the packages
that CI uses and runs `make test` with an empty HOME.

Unless `SIGNOFF_JOBS` is set, every `signoff run` and `signoff sim` starts as many simulations
as there are cores. `SIGNOFF_JOBS` passes `-j` to each of them (for example
`make test SIGNOFF_JOBS=2`), and is also the default of `CROSSINGS_JOBS`, `TRIM_MC_JOBS` and
`MC_JOBS`, which are 6 without it.

## 2 Tools

The flow needs Magic, Netgen, xschem, ngspice and KLayout with the sky130A kit under
`PDK_ROOT`, a Python with the `klayout` module (`PYTHON_EXE`, or `python3`) for the ring
check, and the sign-off command `signoff`. `signoff` is the project's sign-off: it runs DRC
(the kit's KLayout deck and Magic's full rules), LVS (Magic and Netgen), extraction, and every
row of the specification on the extracted netlists over the corners. Only a run whose last line
is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has every failure on
`signoff/pending`, the list of figures not met and parts not built yet.

## 3 The library in Magic

The package is found through `TCLLIBPATH`, which must name the clone's top folder:

```
TCLLIBPATH=$PWD magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
```

A session that draws a unit array, its cascodes and a guard ring around both:

```
magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
% package require koumat
% koumat::unitarray halver_core -device nfet_01v8 -w 4 -l 4 -pattern {A B B A B A A B} -rows 8 -dummies 1
% koumat::centroid_check halver_core
% koumat::cascode halver_cas -device nfet_01v8 -match halver_core
% koumat::guardring halver -type p -net VSS
```

The primitives are listed below.

| Command | Cell drawn |
|---|---|
| `koumat::unitarray NAME -device D -w W -l L -pattern P [-rows R] [-dummies K] [-dummygate tie\|gate]` | Units grouped by letter, K rings of dummy units, a body tap between columns |
| `koumat::cascode NAME -device D -match CORE [-w W] [-l L] [-dummygate tie\|gate]` | Cascode array on the grid and pattern of CORE, placed above it |
| `koumat::guardring NAME -type p\|n -net NET [-space S] [-cells LIST]` | The cells drawn since the last ring, inside a closed tap ring |
| `koumat::centroid_check CELL [-nets NETS]` | Nothing; prints and returns each device class with its groups' unit counts and centroids, read from the drawn cell |

The primitives `koumat::pnparray`, `koumat::resarray` and `koumat::mim` are not built yet, and a
call to one of them gives `invalid command name`.

A flat pattern is the first row. Its length is the column count, and it repeats over `-rows`
with every second row reversed, so the session above draws an 8 by 8 array. A list of lists is
the whole array, one list for each row. Every group must have the same unit count and the same
centroid, and `-dummies` is at least 1. Every argument is checked before drawing, and a refused
call raises an error that names the argument and leaves no cell behind.

In a unit array, units share the gate (label `G`) and the source (`S`, on metal 3 straps over
each column), and the drains of group X join on `D_X`. In a cascode array the sources of group
X are `S_X`, on straps that continue the core's `D_X` straps, and the drains are `D_X`. Dummy
units have gate, source and drain on the tie net (`VSS` for nfet, `VDD` for pfet), which the
guard ring reaches on metal 1. With `-dummygate gate` the dummy gates join `G` instead, so the
dummy ring becomes a capacitor from the gate net to the tie net in no extra area; this form
draws one dummy ring only. Supported devices are `nfet_01v8` and `pfet_01v8`.

`koumat::centroid_check` reads the layout, never the pattern, so it serves cells drawn by hand
or by another generator as well as the library's own. It extracts the cell with Magic (a cell
with instances is flattened into a scratch copy first) and reads every MOS device of sky130A,
the 1.8 V, low-, mid- and high-threshold, 5 V and special devices, nfet and pfet. Resistors,
capacitors, diodes and bipolar devices are counted and set aside. Each transistor is placed at
the centre of its gate, whose rectangle is probed in the extracted cell, so turned devices and
devices of other sizes are placed alike.

The transistors are sorted into classes of equal device type, W and L, and only units of one
class are compared. A transistor is a dummy, whatever its size, when both of its diffusions are
on one net, or when it is off: an nfet with its gate on its bulk net or on VSS, a pfet with its
gate on its bulk net or on VDD. Magic names the two diffusions by position, not by role, so
within a class the net that more than half of the active units share is taken as the common net,
and each unit's other diffusion names its group. A supply or bulk net wins a tie, and a tie of
two other nets leaves the class without a common net. Units that do not touch the common net,
such as cascodes, are grouped by both nets (`D_A/S_A`).

A class with two or more groups is judged. A class with one group is reported as unmatched, a
class of dummies alone as such, and neither is judged. The pitch of a class is the most frequent
step between its unit centres, and a class in one row or column takes the other direction's
pitch. `-nets` names the nets whose groups are compared, so that one matched set in a larger
cell (a comparator's input pair, one mirror of a bias cell) is judged alone. The check fails on
the rules below.

| Rule | Fails when |
|---|---|
| Something to compare | no class holds two or more groups, so a cell whose drains are shorted into one group never passes |
| Counts | a group of a judged class has another unit count than the first group |
| Centroids | a group's centroid lies more than 1 % of the class pitch from the first group's, in x or in y |
| Neighbours | a unit of a judged class has no transistor, active or dummy, of any class beside one of its four sides: overlapping it across that side, with its near edge within one pitch of the unit's gate |
| Named nets | a net given to `-nets` carries no group |

The check prints a table of every class and returns it as a dict from class (`nfet_01v8 4/4`)
to its status, pitch, unit counts and groups. Every failed rule is one line of the error, naming
the class, the groups and the figure (count, centroid in x or y, or the unit and the side that
lacks a neighbour), and the error code carries the same dict.

## 4 Blocks

| Block | Sources | Status |
|---|---|---|
| halver | blocks/halver: sizing script, layout script, xschem schematic; benches/halver | Core, cascodes, the second bias and the trim section, signed off |
| fuseread | not built yet | |

The halver's sizes come from `blocks/halver/sizing.tcl`, which writes `blocks/halver/sizes.tcl`
for the layout script and the schematic (`make sizes`). It runs its ngspice decks through
`blocks/ngspice.tcl`, two at a time or as many as `SIZING_JOBS` gives. Its last run chose
9/4.5 um units, 6/1.5 um cascodes, a 20/4.5 um MK and an IN level of 0.140 V at tt.
`doc/design_review.rst` says why the plan's 6/6 unit and 0.20 V IN level were left.

The unit Vds is set by MK, a thick-oxide nfet (nfet_g5v0d10v5) in triode under the replica
cascode, with its gate on VC, so it follows the device and not an IR drop of IBIAS. IN is set by
a res_high_po resistor. The sizing script takes MK's width whose smaller headroom margin over
the corners, both resistor extremes, both input currents and IBIAS 9 to 11 uA is greatest, and
the highest IN that still leaves both the unit and the cascode 100 mV above their Vdsat at
OUT = 0.7 V. Section 6 of `doc/design_review.rst` gives the reasons for the thick-oxide device
and the IN level.

The trim pins TRIM0 to TRIM3 are 1.8 V CMOS inputs, and code 8 (TRIM3 high, the others low)
gives equal halves. Each code step moves Ia - Ib by twice one trim cell's current, and raising
the code raises Ia/Ib. The sixteen trim cells are copies of one cell, a 1.9/20 um divider
device with a switch pair to NA or NB, and they share a tail under one unit-geometry device
from IN, so the trim current follows the unit current. The cells are as long as the kit's
nfet_01v8 models go (20.2 um), because the cells' mismatch sets the spread of each step: the
code 7 to 8 step sets bit 3's eight cells against the other seven. The sizing script chose the
cell width that centres the step, and stops when the step at mean plus or minus three sigma,
from the cell's gm/Id and a Pelgrom constant, leaves the 0.129 to 0.2 % window at any corner,
input current or IBIAS from 9 to 11 uA. Its last run (`SIZING_JOBS=2 tclsh
blocks/halver/sizing.tcl`) expects 0.133 to 0.196 %. The cells drift 12.6 % against the unit
over the corners.
`doc/design_review.rst` describes the trim layout and the Monte Carlo runs behind it.

The core's dummy ring carries its gates on VG and the cascode's on VC, which holds both bias
nodes through the input step. `doc/design_review.rst` gives the reasons and the runs.

The table below gives the worst corner of each halver row, from the sign-off run of a
two-core `.ci/run` at 5fe521c (section 6, SIGNOFF PASS) on the rc-extracted layout at the five
corners of `signoff/halver.limits.toml`. The rows marked IBIAS are the project's own,
run with IBIAS at 9 and 11 uA. The rows marked mismatch are the project's own too, at mean plus
or minus three sigma over 40 fixed seeds at each corner. They read the mc bench, whose runs
also sweep the codes of the three transitions that switch the most cells (3 to 4, 7 to 8 and
11 to 12) and codes 0, 8 and 15 at both input currents, and take each span from code 8, so that a
part's own ratio error, which the trim exists to cancel, does not count against its range. The
rout bench takes the least over both halves, the three output ranges and input currents of 100
and 200 uA, and the trim bench the worst of all 16 codes at both input currents. Compliance is the lowest output voltage above which each half's DC-slope Rout stays
at least 5 MOhm, at 100 and 200 uA.

| Row | Worst figure | Corner | Limit |
|---|---|---|---|
| ratio_err | 3.6e-5 % | ff_cold | at most 0.1 % |
| swing_err | 0.061 % | ff_hot | at most 0.1 % |
| rout_dc | 14.9 MOhm | ss_hot | at least 5 MOhm |
| rout_ac | 14.9 MOhm | ss_hot | at least 5 MOhm |
| rout_agree | 0.18 % | ss_hot | at most 5 % |
| settle, ideal sink at IN | 137 ns | ff_hot | at most 1000 ns |
| settle_in_min | 0.105 V | ff_cold | at least 0.05 V |
| ibias_room | 0.74 V | ss_cold | at least 0.3 V |
| mc_sigma (40 seeds) | 0.226 % | ff_cold | at most 0.3 % |
| trim_step_max | 0.170 % | ff_cold | at most 0.2 % |
| trim_step_min | 0.148 % | ss_hot | at least 0.05 % |
| trim_span_up | 1.052 % | ss_hot | at least 0.9 % |
| trim_span_down | 1.189 % | ss_hot | at least 0.9 % |
| area | 18,922 um2 | | at most 20,000 um2 |
| ratio_err, IBIAS | 4.3e-5 % | ff_cold, 9 uA | at most 0.1 % |
| swing_err, IBIAS | 0.064 % | ff_hot, 9 uA | at most 0.1 % |
| rout_dc, IBIAS | 13.2 MOhm | ss_hot, 11 uA | at least 5 MOhm |
| compliance | 0.60 V | ss_hot | at most 0.65 V |
| compliance, IBIAS | 0.64 V | ss_hot, 11 uA | at most 0.65 V |
| trim_step_max, mismatch | 0.194 % | ff_cold | at most 0.2 % |
| trim_step_min, mismatch | 0.138 % | ss_cold | at least 0.05 % |
| trim_span_up, mismatch | 1.036 % | ss_hot | at least 0.9 % |
| trim_span_down, mismatch | 1.173 % | ss_hot | at least 0.9 % |
| sqrtn_slope (stretch, 100 seeds a size) | -0.571 | ss_hot | -0.6 to -0.4 |
| sqrtn_pelgrom | 18.4 % | ss_hot | at most 25 % |

The same run gives the IN level at OUT = 0.7 V. At 200 uA it lies between 0.123 V (ff_cold)
and 0.165 V (ss_hot), 0.106 V at ff_cold with IBIAS at 9 uA, and it rises by 30 to 40 mV at
100 uA. An nfet mirror sink of the unit's density at IN delivers 4 to 12 % less than its
200 uA reference (5.55 % at tt), so an upstream sink must be designed for this level.
The settle row is met with an ideal current sink at IN. V(IN) keeps recovering after the outputs
have settled, so a sink whose current moves with V(IN) settles more slowly. With an nfet mirror
sink of the unit's density at IN the outputs fail the 1000 ns row, and with one four times wider
they still fail it at 125 C with both outputs at 0.7 V and IBIAS at 9 uA. These sink runs were
made on the rc-extracted halver at code 8, outside the project's benches.

The crossings of process, resistor corner, temperature and supply are run once outside CI by
`make crossings`, at IBIAS 9, 10 and 11 uA, and `doc/crossings.rst` gives every figure. Its last
run, with the 1.9/20 um trim cells, met every row at all sixteen cases and took 25 min 19 s on
six cores.

The trim steps under mismatch are run once outside CI by `make trim-mc`: the trim bench over
100 fixed seeds at each corner, read by `study/trim/steps.tcl`, which prints every
transition's mean and sigma at both input currents, the step at mean plus and minus three
sigma, and the sizing script's expected sigma of the code 7 to 8 step beside the measured one.
It fails when a step leaves 0.129 to 0.2 % at three sigma or the two sigmas are more than a
factor of 2 apart. Its last run stayed inside at every corner, from 0.1343 % (ss_cold, 200 uA)
to 0.1944 % (ff_cold, 100 uA), with the measured sigma 0.95 times the expected one, and took
23 min 54 s on six cores. Section 7 of `doc/design_review.rst` gives the tables before and
after the cells were resized.

The square-root study (`study/sqrtn/sqrtn.tcl`, the sqrtn command bench of
`signoff/halver.toml`) runs source-coupled splitters of 8, 32 and 128 halver units, each unit
its own instance and each sample its own ngspice run with a fixed seed, and prints each sigma
of Ia/Ib with its 95 % interval, the weighted log-log slope with its standard error, and the
Pelgrom estimate from the unit's gm/Id and the kit's mismatch terms. The seeds of each corner
start at a block drawn from `SIGNOFF_SEED` and the corner's name, so the five corners are five
draws. signoff sets `SIGNOFF_SEED` only for rows with samples, and the sqrtn rows have none, so
`signoff run --seed` does not change this study's draw. The kit's mismatch model gives each
device an independent threshold shift with no gradient, so the study checks the square-root law
of that model and of the unit count, not the layout's cancellation of a gradient.

CI runs 100 samples for each size at every corner. In the sign-off run of the table above the
slopes lay between -0.465 (ff_cold) and -0.571 (ss_hot), each with a standard error of 0.036,
and the largest Pelgrom deviation was 18.4 % (ss_hot, the 8-unit sigma, 2.5 of its standard
errors over). A second draw of 400 samples for each size at ss_hot (the bench run by hand on
the same netlist with `SIGNOFF_SEED=7`) gave 0.8 % at 8 units. `make sqrtn` runs 1,000 samples
at tt and writes `doc/sqrtn.rst`: its last run (`make sqrtn SQRTN_JOBS=7`, 4 min 8 s on eight
cores) gave a slope of -0.517 with a standard error of 0.011, every sigma within 3.5 % of its
Pelgrom estimate, and at 64 units 0.2009 % from the fit against 0.2031 % from the halver's own
500-sample run. The slope row is a stretch row.

`make mc` runs the mc bench over 500 fixed seeds at 200 and 100 uA, at tt on the schematic and
the extracted netlist and on the extracted netlist at ff_cold, where CI's 40-sample sigma is
worst, and writes `doc/mc.rst` with each sigma's 95 % interval and the 40-sample figure beside
it. Its last run (`make mc MC_JOBS=6`, 17 min 40 s on eight cores) gave 0.233 % at ff_cold and
200 uA (0.219 to 0.248 %), with CI's 0.226 % inside, and 0.280 % at ff_cold and 100 uA, where
no row applies. Section 8 of `doc/design_review.rst` gives both studies. That run was made before
the mc bench took in the trim codes of the mismatch rows (section 6), so a run of `make mc` now
takes longer.

`make second` compares the figures that signoff does not re-simulate with a second method at
tt, and runs as a stage of `make test`, so a method that stops agreeing fails CI. Run alone it
simulates the rout, dc and trim benches at tt itself; `make test` passes `SECOND_RUNS`, and it
reads the tt runs of the sign-off run just made. The rows below are from its run at tt with
IBIAS 10 uA, with the 1.9/20 um trim cells (`make second SIGNOFF_JOBS=3` at 6102c20, 3 min 25 s
on eight cores). The first four and the trim rows use the extracted netlist, the settling rows the
schematic netlist.

| Comparison | Model or prediction | Bench |
|---|---|---|
| swing_err from the rout bench's Rout, 1.6 V / (Rout x 100 uA) | 0.040 % | 0.037 % |
| mirror sink loss from the sink's operating point | 4.65 % | 5.55 % |
| V(IN) at OUT = 0.7 V, 200 uA, sizing deck | 0.1405 V | 0.1421 V |
| NA - IN at OUT = 0.7 V, 200 uA, sizing deck | 0.2859 V | 0.2865 V |
| settling time into 0.1 %, as designed | 92 ns | 102 ns |
| settling time into 0.1 %, VG and VC drives at 0.1 times | 87 ns | 97 ns |
| error of Ia 20 ns after the step, as designed | -0.936 % | -1.040 % |
| error of Ia 50 ns after the step, as designed | -0.387 % | -0.470 % |
| error of Ia 100 ns after the step, as designed | -0.075 % | -0.106 % |
| error of Ia 500 ns after the step, as designed | 0.0144 % | 0.0151 % |
| error of Ia 20 ns after the step, drives at 0.1 times | -0.837 % | -0.945 % |
| error of Ia 50 ns after the step, trim band removed | -0.0189 % | -0.0230 % |
| error of Ia 50 ns after the step, trim band removed, drives at 0.1 times | 0.0107 % | 0.0121 % |
| lowest IN during the step, as designed | 0.116 V | 0.120 V |
| Ia/Ib - 1 at trim code 0, 200 uA, from the trim cell current | -1.242 % | -1.236 % |
| Ia/Ib - 1 at trim code 15, 200 uA, from the trim cell current | 1.100 % | 1.094 % |
| Ia/Ib - 1 at trim code 15, 100 uA, from the trim cell current | 1.143 % | 1.138 % |

`study/second/sink.tcl` fails on a difference of more than 20 % and `study/second/headroom.tcl`
on more than 10 mV. At 100 uA the headroom study gave V(IN) 0.1735 V against 0.1752 V and
NA - IN 0.2817 V against 0.2824 V. The trim hand values are 2 (2c - 16) I1 / (Iin - (2c - 16) I1)
at code c, with the cell current I1 from the sizing script's deck (78.1 nA at 200 uA and 40.6 nA
at 100 uA), since Ia + Ib stays at Iin. `study/second/trim.tcl` fails on a difference of more
than 5 % or a change of sign.

The settling model of the sizing script follows VG, VC and the trim band's tail node TT as
three coupled nodes, with conductance and capacitance matrices from AC runs of the sizing deck.
The gate charge of the step is drawn from VG and VC at once, and TT starts at its 100 uA level
less what the VG dip couples onto it through the cells' gate capacitance. At tt, TT has 2.06 pF
on 62.5 uS, so its own pole is 33 ns, and it starts 8.9 mV above its final level (28.2 mV from
the operating points, less 19.3 mV coupled from the VG dip). The sixteen 1.9/20 um cells carry
78 nA each, so this pole, and not the bias, sets the settling time.

The study compares the model with the settle bench at tt on the halver as drawn from 20 ns
after the step, and on a copy with the trim band removed from 50 ns, each with the drives as
drawn and at 0.1 times their conductance. Without the trim band the bench reads -0.127 % at
20 ns against -0.064 % from the model. The rest is the fall of IN itself, which the model leaves
out and which also sets that copy's 21 ns settling time, so that settling time is printed and
not judged. A settling time or an error agrees when it lies within
a factor of 1.5 of the model either way, or within 0.001 % of it, and the lowest IN within
20 mV. The model is linear, while MT1 and the cells leave their small-signal range in the first
tens of ns, so the bench's tail lags the model, by up to 1.42 times at 100 ns. A model off by a
factor of 2 fails. The edit reads the netlist: every device whose channel reaches VG (the IBIAS
net) or VC without passing a port or supply is the bias, every other device or trim cell with
a gate on them is a load, and the loads' gate area on each net must match the sizing deck's
within 0.1 %. The weakened drives are series resistors between each bias net and its loads.

## 5 Own layout checks and planted faults

Two checks of the project read the built GDS and run as stages of `make test`.

| Make target | What it reads | Fails on |
|---|---|---|
| `make centroid-check` | `build/gds/halver.gds`, cells `halver_core` and `halver_cas`, through `koumat::centroid_check` | no class with two groups, unequal counts, centroids more than 1 % of the unit pitch apart, an active unit without a neighbour |
| `make ring-check` | `build/gds/halver.gds` and `build/gds/halver.rings`, the list of rings that `koumat::guardring` drew, through `koumat/ring_check.py` | a gap in a ring's tap loop, a run of more than 1.0 um without a tap contact, an li or metal 1 strap that does not close around the ring, a tap whose net is not the ring's, a device of the ring's type on the ring band or outside every ring of its type |

The li and metal 1 straps of a ring, read from the ring cell's own shapes, must each close a loop
inside the ring band around the inner box; an open strap is reported with the stretches of the
band's middle line where it is missing. The ring check traces the tap's net through the contacts, local interconnect and metal 1 to
metal 4, and names it by the labels nearest the top cell, since a label inside a subcell names
that cell's pin. Ring metal shorted to a net that is labelled only inside a subcell therefore
passes; the case is listed in `tests/misses`, and LVS sees such a short.

Each planted fault is a patch in `tests/faults/`, applied by `signoff run` to a copy of the
project as a `[[fault]]` entry of `signoff/halver.toml`. The sign-off run passes its faults
check only when every entry fails the check named below.

| Fault | Patch | Must fail |
|---|---|---|
| half_width_unit | one A unit of the core drawn at half width | lvs, and spec:ratio_err as a second entry |
| cascode_shorted | the gates of half A's cascodes tied to their drain, in layout and schematic | spec:rout_dc |
| centroid_one_side | `koumat::unitarray` draws every A unit on the left of its row, pattern unchanged | `make centroid-check` |
| guard_ring_deleted | the halver's p+ guard ring removed whole | lvs, and `make ring-check` as a second entry |
| guard_ring_taps_deleted | that ring's tap diffusion and contacts removed, its metal left | `make ring-check` |

## 6 CI time

A whole `.ci/run` took 26 min 5 s on two cores (`taskset -c 0,1 bash .ci/run` in a fresh clone
of 5fe521c, with an empty HOME, on an idle machine of 2.0 GHz Xeon cores). The table below
gives each stage of that run against its share of the two-core budget ("koumat architecture",
section 7.2).

| Stage | Two-core time | Share |
|---|---|---|
| tcltest suites, layouts, own layout checks, `make second` | 1 min 31 s | 7 min |
| `signoff run signoff/halver.toml` | 24 min 30 s | 25 min |
| `signoff run signoff/koumat.toml` | not built yet | 3 min |
| `signoff run signoff/fuseread.toml` | not built yet | 7 min |
| `signoff run signoff/demref.toml` | not built yet | 10 min |

The halver's sign-off spent 1,295 s on the rows at the five corners and 172 s on the seven
planted faults, and keeps 30 s of its share. The table below gives the summed run times of its
benches in that run, read from the run folders, with 2,468 core seconds in all (5,548 at
a9ea815, before the cuts below).

| Bench | Runs | Core seconds | Share |
|---|---|---|---|
| mc (mc_sigma and the four trim rows under mismatch) | 200 | 1,060 | 43 % |
| sqrtn | 5 (1,530 ngspice runs) | 637 | 26 % |
| settle | 5 | 270 | 11 % |
| dc | 15 | 239 | 10 % |
| rout | 15 | 228 | 9 % |
| trim | 5 | 35 | 1 % |

Every figure of report.json in that run equals the one of the sign-off run at 6102c20 to at least
six digits, except rout_agree, which moved from 0.17598 % to 0.17628 % (its limit is 5 %).
Four cuts made the difference, each described in section 10 of `doc/design_review.rst`:

- signoff reads every netlist in ngspice's HSPICE compatibility mode, which the kit's models
  need, and in that mode ngspice solves each point of a dc sweep from nothing. The dc, mc,
  trim and rout decks drop the mode after the netlist is read, so each point starts from the one
  before. A dc run fell from about 75 s to 16 s.
- The mc deck also sweeps the trim codes of the mismatch rows, since both drew the same
  mismatch for the same sample, so the 200 runs of the trim_mc bench are gone.
- The settle transient runs in 1 ns steps to 1.11 us, past the 1000 ns limit, and a second run
  with steps of up to 20 ns covers the rest to 3.1 us, only to catch a late exit from the band.
- The square-root study's decks include only the unit device's subcircuit of the kit's FET
  file. Sample 1 of each size also runs on the whole file and must print the same figure.
