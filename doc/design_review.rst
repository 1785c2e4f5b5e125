=============================
Halver design review findings
=============================

1 Findings on the plan
======================

The plan of the halver was read against its specification before design work, and eleven
findings came out of it. The table below gives each finding, its severity, the change it
caused and the test or run that covers it in this project. A covering item that is not built
yet says so, and its row stays on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - VC was set from IN twice, so the cascode left saturation at OUT = 0.7 V.
     - high
     - VC from a replica cascode on a replica of NA. The sizing script stops when the cascode
       Vds at 0.7 V is below Vdsat + 50 mV at either input current or resistor extreme.
     - tcltest ``sizing.test`` (headroom cases just inside and outside the margin); dc bench
       prints V(NA) and the least cascode Vds (``cas_vds_min_v``) at every corner; rows
       rout_dc and rout_ac at 0.70 to 0.72 V at both input currents.
   * - R2
     - The bench Rout is twice the half resistance that sets the swing error.
     - high
     - Rout stated in bench terms (2R), target 40 MOhm.
     - tcltest ``sizing.test`` (Rout reported as 2R). ``make second`` runs
       ``study/second/swing.tcl``, which predicts swing_err from the rout bench's DC slopes
       as 1.6 V / (Rout x 100 uA) and compares it with the dc bench at tt (``swing.test``
       holds its cases).
   * - R3
     - The trim step window was too narrow for a 0.9 % span in seven steps.
     - high
     - Step window 0.129 to 0.2 %, signed steps, one trim cell copied, trim currents from
       unit-geometry devices when a direct cell drifts more than 15 % (section 3).
     - trim bench at the five corners and at 100 and 200 uA (rows trim_step_max,
       trim_step_min, trim_span_up and trim_span_down); tcltest ``trim.test`` (a table with one
       negative step, steps just inside and outside 0.129 and 0.2 %, the largest and smallest
       step first and last, the worse current in both orders, 15 entries, a non-numeric entry,
       an empty file); ``sizing.test`` (trim window, drift and length choice); ``make second``
       runs ``study/second/trim.tcl`` against a hand calculation at codes 0, 8 and 15
       (``trim_hand.test``).
   * - R4
     - The settling model used the wrong capacitance and an ideal sink could pull IN below
       ground.
     - medium
     - Row settle_in_min. The dummy rings hold VG and VC (section 3), and the sizing script
       models VG and VC as two coupled nodes whose recovery reaches each half through a
       transfer capacitance.
     - settle bench at the five corners (rows settle and settle_in_min); ``sizing.test``
       (settle cases); ``make second``, a stage of ``make test``, runs
       ``study/second/settle.tcl``. It compares the model with the settle bench at tt as
       designed and with the trim band removed, each with both drives as drawn and at 0.1
       times their conductance. Its last run agreed at every compared point (error of Ia at
       500 ns 0.0116 % against 0.0132 % as designed, 0.0055 % against 0.0061 % with weakened
       drives). The model leaves out the fall of IN and the trim band's own nodes, which set
       the bench's 62 ns settle figure at tt; ``settle_second.test`` (the drive edit on a
       small netlist, a netlist with a dummy or a trim cell missing, garbled netlists, the
       factor-of-2 limits).
   * - R5
     - The CI time budget did not close with 200 long Monte Carlo runs.
     - high
     - A separate one-point mc bench, the swing pairs as one nested .dc sweep, model files
       included directly, stage times printed, KLU for the settle transient.
     - ``benches/halver/mc.sp`` and ``dc.sp``; ``tests/stages.sh`` prints each stage's time;
       the timed two-core run in the README.
   * - R6
     - Area and settling were budgeted at a smaller unit than the mismatch target needed.
     - medium
     - One nominal unit chosen by the sizing script, area taken from the drawn layout.
     - Row area on the extracted layout in ``signoff run signoff/halver.toml``.
   * - R7
     - The DC-slope Rout sampled outside the output range and could not resolve large values.
     - medium
     - One-sided 20 mV differences inside the range, reltol 1e-9, and a resolution guard in
       ``benches/halver/rout.tcl`` that makes a difference current below
       100 x (reltol x I + abstol) an error.
     - tcltest ``rout.test`` (guard just below, at and above the limit);
       ``rout_fixture.test`` runs the rout bench on ideal 10 MOhm fixtures, where both methods
       agree within 0.5 %, and on a 1e15 ohm fixture, which the guard refuses.
   * - R8
     - The settling figure was undefined for a normal waveform and passed a drift.
     - medium
     - Last sample outside the band minus the 50 % point of the edge, the stop time when the
       last sample is outside, in ``benches/halver/settle.tcl``.
     - tcltest ``settle.test`` on synthetic waveforms (monotone entry, ringing, exit without
       return, never entering, entry at 999 and 1001 ns, either half slower, missing and
       garbled files).
   * - R9
     - Primitive argument checks accepted patterns that the drawing cannot honour.
     - medium
     - A flat pattern is the first row, a list of lists the whole array, at least one dummy
       ring.
     - tcltest ``pattern.test`` and ``unitarray.test`` (each refused call leaves no cell).
       The pnparray and resarray cases are not built yet.
   * - R10
     - The VC feeder and the IBIAS pin had less room than stated.
     - medium
     - Row ibias_room, feeder room checked in the sizing script.
     - dc bench (``ibias_room_v``) at every corner, and at IBIAS 9 and 11 uA (section 4).
   * - R11
     - The square-root slope estimate was too noisy at 40 samples.
     - low
     - 200 samples for each size in CI, 1,000 in ``make sqrtn``.
     - Not built yet (square-root study).

2 Second review of the plan
===========================

A second reading of the plan raised two more cases, each held as a rule for the part it
concerns. S1 is built; S2 waits for the crossing grid on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Case
     - Failing case
     - Rule for the part when it is built
   * - S1
     - The trim limits hold at both input currents, but the trim bench named no input current and
       the sizing script printed the step at 200 uA only. A trim cell whose threshold sits 30 mV
       above the unit's loses about 10 % of its current against the unit at 100 uA, which
       takes a 0.945 % span at 200 uA to 0.85 %.
     - The trim bench runs all 16 codes at 100 and 200 uA and prints the worst step and span
       of both under the same figure names. The sizing script prints the step at both currents.
       Built: ``benches/halver/trim.tcl`` refuses a table without both currents.
   * - S2
     - The crossings ran only the shortest bench (mc), whose equal outputs at 1.1 V cannot show a
       failure of headroom, bias or IN level at a crossing.
     - The crossings run the dc, rout, settle and trim benches once, outside CI, and compare
       every figure with the locked limits.

3 Departures from the plan's budgets
====================================

The plan's nominal unit (6/6 um) and its IN budget of 0.20 V did not survive the sizing. With
IN at 0.20 V no unit and cascode pair kept the cascode Vds 50 mV above Vdsat at OUT = 0.7 V
(finding R1) at ff_hot with high resistors and 100 uA. At 0.18 V the pairs that kept it left
the unit 0.24 V of Vds or less, and the best of them (8/4 um units, 8/1 um cascodes) had an expected
swing_err of 0.097 % at ff_hot against the 0.1 % row. The sizing script now tries the larger
unit Vds first and lowers IN before NA - IN, and the pairs that pass do so at IN 0.15 V. There
the 6/6 unit still sits only about 40 mV above its own Vdsat at the hot corners and its expected
swing_err at ff_hot is 0.107 %. The script chose 9/4.5 um units (expected sigma of Ia/Ib at
most 0.248 % against the 0.2 % target and the 0.3 % row) with 6/1.5 um cascodes, IN at 0.15 V
and NA - IN at 0.26 V at tt. The upstream sink keeps about 0.13 V at the lowest signed-off corner
(ff_cold, dc bench ``in_v``) instead of 0.20 V, and 0.120 V at the lowest crossing (ss, low
resistors, -40 C, 1.62 V, nominal IBIAS). The settle bench must show that IN stays above 0.05 V
during the input step (row settle_in_min).

The first bias was recorded as keeping 1 mV of the R1 margin at its worst case (ff, 125 C,
high resistors, 100 uA). A later run of the same layout gave -0.6 mV there, so the cascode sat
just inside its Vdsat + 50 mV line at that crossing (finding L3 of the design review). The
40-seed figure of the mc row at ff_cold was 0.269 %, 8 % above the script's expected 0.248 %,
inside the 11 % standard error of a 40-sample sigma. Section 6 gives the second bias, which
replaced the resistor drop under the replica NA.


Dummy rings on VG and VC
------------------------

The plan ties every dummy's gate, source and drain to VSS. In this layout the core's dummy
ring has its gates on VG and the cascode's dummy ring has its gates on VC, with source and
drain still on VSS (``koumat::unitarray`` and ``koumat::cascode`` with ``-dummygate gate``).
The 36 core dummies add about 12 pF from VG to VSS and the 36 cascode dummies about 2.7 pF
from VC to VSS, in no extra area. Without them the input step drew the gate charge of the core
(about 12 pF) out of a VG node of about 4 pF, and on the schematic IN fell to 0.060 V at ff_hot
while the outputs took 300 to 360 ns to settle, because VC recovers through the 35 kOhm
resistor under its replica. With them, the rc-extracted layout settles within 127 ns at the
worst corner and IN stays above 0.11 V. The dummies keep their lithographic role, since only
the gate net changes, and LVS now counts them as devices on both sides.

Settle bench run time
---------------------

The plan budgets 6 s of simulation for each bench run. The settle bench's 3.1 us transient on
the rc-extracted netlist (about 7,600 resistors of wiring) took 67 s at ff_cold with ngspice's
KLU solver, and had not finished after 6 minutes with the default Sparse solver, so the deck
sets ``klu``. The five corners add about 6 core minutes to a sign-off run, which the two-core
time in the README includes.

Trim section
------------

The plan's trim cell is a narrow device of its own geometry. The sizing script measured one
such cell (0.42/8 um, from NA to IN with its gate on VG): its current against the unit's drifted
78 % over the five corners and both input currents, mostly between ss and ff, where the kit
shifts narrow devices apart from wide ones. The trim currents are therefore derived from the
unit. Two devices of the unit's geometry in series carry the current from IN to a tail node,
which sixteen identical cells share. Each cell is a 2.5/5.75 um divider device with its gate on
VG, so the chain and the cells divide like the core itself, and each cell's drain reaches NA or
NB through a switch pair. The divided cell drifts 8.3 % against the unit, and the expected step
is 0.1545 to 0.1673 % over the corners and both currents. On the rc-extracted layout the
signed-off step lies between 0.152 and 0.168 %, and the span up is at least 1.082 %.

The trim section is drawn as a band of 11 um under the core: the two series devices, drawn as
core units without their own dummies, and the sixteen cells in bit order with bit 3 on the
left and the fixed cell last. The inverters that give each bit its complement sit beside the VG
replica, their PMOS devices in an n-well with an n+ ring on VDD, and the pin drives the switch
to NA directly. The bit order is not a common centroid. A gradient across the band moves the
weights by far less than the step window allows, and the random mismatch of the cells is the
larger effect: the sizing script expects a sigma of 10 % of a step for the code 7 to 8
transition, where bit 3's eight cells meet the other seven. The trim rows are judged at the
nominal netlist only. At ff_cold, where the step is 0.168 %, an outlier of about 2 sigma on
that one transition takes a real part's step past 0.2 %. The block grew from 17,187 to 17,951 um2.

The trim bench solves 33 operating points on the rc-extracted netlist. With KLU, as in the
settle bench, a run takes about 19 s at tt, against about 3 minutes with Sparse; the plan's
6 s per bench run is not met.

The figures above come from ``tclsh blocks/halver/sizing.tcl`` and from
``signoff run signoff/halver.toml`` on the rc-extracted layout.

4 Bias current and first crossings
==================================

This section records the first bias. Each row of the rout, settle and dc benches was run once
more on the rc-extracted layout with IBIAS at 9, 10 and 11 uA, at the five corners and at four
crossings: ff at 125 C with high resistors at 1.62 V and at 1.98 V, and ss with low resistors
at -40 C and at 125 C, both at 1.62 V. The five corners ran as ``signoff sim signoff/halver.toml BENCH --at ibias=9u,11u``
and the crossings as ``signoff sim study/crossings/halver.toml BENCH --at ibias=9u,10u,11u``,
for the benches dc, rout and settle, and after the trim section was built for the trim bench
as well. The table below gives the worst case of each row.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Five corners, IBIAS 9 to 11 uA
     - Crossings, IBIAS 9 to 11 uA
     - Limit
   * - rout_dc
     - 9.33 MOhm (ss_hot, 11 uA)
     - 3.58 MOhm (ff, 125 C, 1.98 V, high resistors, 11 uA)
     - at least 5 MOhm
   * - rout_agree
     - 1.16 % (ss_hot, 11 uA)
     - 1.52 % (ff, 125 C, 1.62 V, high resistors, 11 uA)
     - at most 5 %
   * - settle
     - 163 ns (ff_hot, 9 uA)
     - 192 ns (ss, 125 C, low resistors, 9 uA)
     - at most 1000 ns
   * - settle_in_min
     - 0.095 V (ff_cold, 9 uA)
     - 0.085 V (ss, -40 C, low resistors, 9 uA)
     - at least 0.05 V
   * - swing_err
     - 0.086 % (ff_hot, 9 uA)
     - 0.127 % (ss, 125 C, low resistors, 9 uA)
     - at most 0.1 %
   * - trim_step_max
     - 0.169 % (ff_cold, 9 uA)
     - 0.167 % (ff, 125 C, 1.62 V, high resistors, 9 uA)
     - at most 0.2 %
   * - trim_step_min
     - 0.152 % (ss_hot, 11 uA)
     - 0.152 % (ss, 125 C, low resistors, 9 uA)
     - at least 0.05 %
   * - trim_span_up
     - 1.080 % (ss_hot, 11 uA)
     - 1.079 % (ss, 125 C, low resistors, 9 uA)
     - at least 0.9 %
   * - trim_span_down
     - 1.221 % (ss_hot, 11 uA)
     - 1.219 % (ss, 125 C, low resistors, 9 uA)
     - at least 0.9 %

The settling and trim rows hold everywhere with margin; the trim figures barely move with
IBIAS, since the cells divide the unit's own current. The rout and swing rows miss at two crossings
with IBIAS 10 % off, which are the cases of design review finding L1: the unit Vds and the IN
level are IR drops of IBIAS over poly resistors, so they move with the resistor corner and with
IBIAS. The second bias of section 6 is the fix, and ``doc/crossings.rst`` gives the full
crossing grid run on it.

5 Probes of the first layout
============================

Two probes of the first layout found checks that a damaged layout could pass. The table below
gives each finding, its severity, the change it caused and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - With the guard ring's tap diffusion and contacts removed and its metal left, DRC and
       LVS both passed, because the body taps inside the arrays still tie the substrate. With
       the whole ring removed, LVS failed on an untied substrate.
     - high
     - The project's own ring check (``koumat/ring_check.py``, ``make ring-check``), which
       reads the built GDS and the list of rings that ``koumat::guardring`` drew, and two
       planted faults.
     - tcltest ``ring_check.test`` (a closed ring, a side without taps, a side without
       contacts, contact spacing just under and over 1.0 um, a wrong net, an nfet outside the
       ring, a missing GDS, a garbled or empty ring list); the ``rings`` stage of ``make test``
       on the halver GDS; the faults guard_ring_taps_deleted (ring check) and
       guard_ring_deleted (lvs and ring check) in ``signoff run signoff/halver.toml``.
   * - T1
     - With the y comparison deleted from the centroid check, all 125 tests still passed. The
       product refused ``{{A A} {B B}}``, but no test showed it.
     - medium
     - Cases whose centroids differ only in y, for the pattern check and for
       ``koumat::centroid_check``, which now take separate x and y tolerances.
     - tcltest ``pattern.test`` (``centroid-off-y-only`` in both orders,
       ``tolerance-pair-y-outside``) and ``centroid_check.test`` (``limit-y-outside``). With
       the y comparison deleted from a copy of ``koumat/pattern.tcl``, these four cases failed.

6 Second bias
=============

The unit Vds is now set by MK, a device in triode under the replica cascode. The VC branch runs
from the pfet feeder through the cascode-geometry diode MCR to the replica NA (NAR), and from
there through MK to the replica IN (INR) and the IN resistor RIN to VSS. MK has its gate on VC,
as in a wide-swing cascode bias of the Sooch kind, so NAR - INR is set by the device and not by
an IR drop, and the cascode replica still stands on a replica of NA, so its body effect tracks.
IN is still set by res_high_po (finding V2). The unit stays 9/4.5 um (finding V1).

MK departs from the plan in its device. The plan asks for a device of the unit's length with its
width reduced by a factor k. That device (nfet_01v8, 2.15/4.5 um, k = 4.2, the narrowest that
kept both margins in the sizing script's first search) was drawn and signed off once. Its triode
drop rose by about 90 mV from -40 to 125 C, against 58 mV of unit Vdsat, so the cold corners
starved the unit and the hot corners the cascode. On the rc-extracted layout swing_err reached
0.078 % at ss_cold with IBIAS at 9 uA, and the output compliance 0.66 V at ss_hot with IBIAS at
11 uA, past the project's 0.65 V row. MK is therefore a thick-oxide device (nfet_g5v0d10v5,
20/4.5 um). Its higher threshold leaves it a small overdrive, whose rise with temperature
offsets the fall of mobility, so NA - IN now falls slightly with temperature while the unit
Vdsat rises.

The sizing script searches MK's width from 10 to 30 um and takes, for each IN target from 0.12
to 0.16 V, the width whose smaller margin (unit or cascode, each Vds - Vdsat - 50 mV at
OUT = 0.7 V over the five corners, both resistor extremes, both input currents and IBIAS 9 to
11 uA) is greatest. It keeps the highest IN target whose width leaves both margins at 50 mV or
more, twice the 50 mV line, because the compliance row needs the cascode about 100 mV above its
Vdsat at the hot corners with IBIAS at 11 uA. Its last run chose IN 0.140 V at tt and 200 uA
(RIN 5.02 um, down from 5.45 um), MK 20 um, and margins of 53 mV (unit, ff_hot, low resistors,
200 uA, IBIAS 9 uA) and 54 mV (cascode, ff_hot, high resistors, 100 uA, IBIAS 11 uA). At IN
0.16 V the best width leaves 39 mV.

The table below compares the worst figure of each row at the five corners before and after the
change, both from ``signoff run signoff/halver.toml`` on the rc-extracted layout.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row
     - First bias
     - Second bias
     - Limit
   * - ratio_err
     - 2.0e-4 %
     - 4.1e-5 % (ss_cold)
     - at most 0.1 %
   * - swing_err
     - 0.066 % (ff_hot)
     - 0.062 % (ff_hot)
     - at most 0.1 %
   * - swing_err, IBIAS 9 and 11 uA
     - 0.086 % (ff_hot, 9 uA)
     - 0.065 % (ff_hot, 9 uA)
     - at most 0.1 %
   * - rout_dc
     - 14.7 MOhm (ss_hot)
     - 14.8 MOhm (ss_hot)
     - at least 5 MOhm
   * - rout_dc, IBIAS 9 and 11 uA
     - 9.33 MOhm (ss_hot, 11 uA)
     - 13.1 MOhm (ss_hot, 11 uA)
     - at least 5 MOhm
   * - compliance
     - not measured
     - 0.60 V (ss_hot)
     - at most 0.65 V
   * - compliance, IBIAS 9 and 11 uA
     - not measured
     - 0.64 V (ss_hot, 11 uA)
     - at most 0.65 V
   * - settle
     - 157 ns (ff_hot)
     - 95 ns (ff_hot)
     - at most 1000 ns
   * - settle_in_min
     - 0.113 V (ff_cold)
     - 0.105 V (ff_cold)
     - at least 0.05 V
   * - mc_sigma, 40 seeds
     - 0.240 % (ff_cold)
     - 0.239 % (ff_cold)
     - at most 0.3 %
   * - trim_step_max
     - 0.168 % (ff_cold)
     - 0.168 % (ff_cold)
     - at most 0.2 %
   * - area
     - 17,951 um2
     - 17,951 um2
     - at most 20,000 um2

The dc bench gives the levels at OUT = 0.7 V on both outputs. NA - IN lies between 0.25 V
(ff_hot, 100 uA, IBIAS 9 uA) and 0.31 V (ss_cold, 200 uA, IBIAS 11 uA). At 200 uA, V(IN) lies
between 0.123 V (ff_cold) and 0.165 V (ss_hot) at nominal IBIAS, and falls to 0.106 V at ff_cold
with IBIAS at 9 uA. The aim of 0.2 V at the lowest case is missed by about 95 mV. Every
millivolt of IN comes out of the cascode's room at the hot corners with IBIAS at 11 uA, where
the compliance row has one 20 mV step left. An nfet mirror sink of the unit's density at IN,
fed 200 uA, delivers 4.1 % (ss_hot, 11 uA) to 12.0 % (ff_hot, 9 uA) less than its reference
(``sink_loss_pct``), 5.6 % at tt, so an upstream sink must be designed for this IN level.

The crossing grid (``make crossings``: process ss and ff, both resistor extremes, -40 and
125 C, 1.62 and 1.98 V, IBIAS 9, 10 and 11 uA, the dc, rout, settle and trim benches on the
rc-extracted layout) met every row at every case, so no crossing was added as a corner.
``doc/crossings.rst`` gives every figure. The closest cases were swing_err 0.067 % (ff, 125 C,
low resistors, 1.62 V, 9 uA), compliance 0.64 V, rout_dc 11.7 MOhm (ff, 125 C, high resistors,
1.98 V, 11 uA) and settle_in_min 0.080 V (ss, -40 C, low resistors, 1.62 V, 9 uA), where V(IN)
at 200 uA is also at its lowest, 0.097 V.

The mc row's 40-seed figure moves with the netlist, because the fixed seeds give each device
its draw in netlist order. It was 0.298 % at ff_cold with the 1.8 V MK, 0.205 % with an 18 um
thick-oxide MK and is 0.239 % now.
A 200-sample run at ff_cold on the 1.8 V MK netlist gave 0.255 %
(``signoff sim ... mc --corner ff_cold --samples 200``), close to the sizing script's expected
0.250 %. The unit size sets this figure (finding V4).

The findings of the review of the first layout and of the bias change are covered as follows.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The headroom levels were IR drops of IBIAS over poly resistance, so IBIAS 10 % off
       broke rout_dc at one crossing and swing_err at another.
     - high
     - NA - IN from MK; own rows at IBIAS 9 and 11 uA.
     - Rows ratio_err_ibias, swing_err_ibias, rout_dc_ibias and compliance_ibias in
       ``signoff/halver.toml``, run by ``signoff run`` at the five corners.
   * - L2
     - The IN level was too low for a real sink.
     - medium
     - Not met. IN was lowered by about 10 mV to keep the compliance row, see above.
     - dc bench ``in_200_v``, ``in_100_v`` and ``sink_loss_pct`` at every corner;
       ``study/second/sink.tcl`` compares the loss with a hand calculation at tt.
   * - L3
     - The signed-off corners missed the crossings that set the rows.
     - medium
     - The crossing grid, run once outside CI with the second bias.
     - ``make crossings`` and ``doc/crossings.rst``.
   * - V1
     - A longer unit left no window at OUT = 0.7 V.
     - high
     - The unit stays 9/4.5 um.
     - This record; the sizing script's headroom table.
   * - V2
     - A device-set IN level spread more than the resistor.
     - high
     - IN stays set by res_high_po.
     - dc bench ``in_200_v`` and ``in_100_v`` at every corner.
   * - V3
     - The wide-swing relation left out the cascode's threshold gap.
     - medium
     - MK chosen by simulation at every corner, both resistor extremes, both input currents
       and IBIAS 9 to 11 uA, never from the square-law relation.
     - The sizing script's width search and headroom table; ``study/second/headroom.tcl``
       compares its tt operating point with the dc bench (``make second``).
   * - V4
     - A 0.15 % sigma target did not fit the area.
     - medium
     - No sigma target beyond 0.2 %.
     - This record.
