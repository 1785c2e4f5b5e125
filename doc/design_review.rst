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
       (settle and matrix cases); ``make second``, a stage of ``make test``, runs
       ``study/second/settle.tcl``, which compares the model with the settle bench at tt
       (section 9, finding N1); ``settle_second.test`` (the drive edit on a small netlist, a
       netlist with a dummy or a trim cell missing, garbled netlists, the edges of the
       agreement window).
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
     - The review asked for 200 samples for each size in CI. The plan ("koumat
       architecture", section 8.6) sets 100, a standard error near 0.04, and CI runs 100;
       ``make sqrtn`` runs 1,000.
     - The sqrtn bench of ``signoff/halver.toml`` at every corner (row sqrtn_slope, and the own
       row sqrtn_pelgrom); ``make sqrtn`` (``doc/sqrtn.rst``); tcltest ``stats.test``,
       ``sqrtn.test`` and ``sqrtn_report.test``. Section 8 gives the runs.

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
With this capacitance on VG, V(IN) keeps recovering after the outputs have settled while the bias
section restores VG, so a sink whose current follows V(IN) settles more slowly than the settle
bench's ideal sink (section 4 of the README).

Settle bench run time
---------------------

The plan budgets 6 s of simulation for each bench run. The settle bench's 3.1 us transient on
the rc-extracted netlist (about 7,600 resistors of wiring) took 67 s at ff_cold with ngspice's
KLU solver, and had not finished after 6 minutes with the default Sparse solver, so the deck
sets ``klu``. Section 10 splits the transient into a run in 1 ns steps up to the limit and a
coarse tail, about 55 s a run in all.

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
``signoff run signoff/halver.toml`` on the rc-extracted layout. They record the first trim
section; section 7 gives the cells and series device that replaced it.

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
(``sink_loss_pct``), 5.55 % at tt (the dc bench of ``make second``), so an upstream sink must
be designed for this IN level.

The crossing grid (``make crossings``: process ss and ff, both resistor extremes, -40 and
125 C, 1.62 and 1.98 V, IBIAS 9, 10 and 11 uA, the dc, rout, settle and trim benches on the
rc-extracted layout) met every row at every case, so no crossing was added as a corner.
``doc/crossings.rst`` gives every figure. The closest cases were swing_err 0.067 % (ff, 125 C,
low resistors, 1.62 V, 9 uA), compliance 0.64 V, rout_dc 11.7 MOhm (ff, 125 C, high resistors,
1.98 V, 11 uA) and settle_in_min 0.080 V (ss, -40 C, low resistors, 1.62 V, 9 uA), where V(IN)
at 200 uA is also at its lowest, 0.097 V.

The mc row's 40-seed figure moves with the netlist, because the fixed seeds give each device
its draw in netlist order. It was 0.298 % at ff_cold with the 1.8 V MK, 0.205 % with an 18 um
thick-oxide MK and 0.239 % with the 20 um MK in the sign-off run of the table above (at
14ae7d1, before the trim cells were resized). With the 1.9/20 um trim cells it is 0.226 %
(section 7.4, and the first step of ``make mc`` in section 8.2).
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

7 Trim steps under mismatch
===========================

Each trim step is the difference of the currents of the cells that a code change switches, so
the cells' mismatch moves it, and the trim rows are judged on the nominal netlist only. The
code 7 to 8 transition is the widest: bit 3's eight cells go to A while the other seven go to
B, so its sigma is the root of 15 times one cell's. This section measures the steps over
Monte Carlo samples, resizes the cells for a step that stays inside 0.129 to 0.2 % at mean
plus and minus three sigma, and adds the project's own rows for it (finding F1 of "Design
review of the architecture", section "Review of the signed-off halver").

7.1 First trim section
----------------------

The trim bench ran over 100 fixed seeds at each of the five corners on the rc-extracted layout
of 4d562dc, the 2.5/5.75 um cells under two series units
(``signoff sim signoff/halver.toml trim --corner C --samples 100 -j 6`` for each corner, read
by ``tclsh study/trim/steps.tcl``). The table below gives, for each corner and input current,
the least step at mean less three sigma, the greatest at mean plus three sigma, and the sigma
of the code 7 to 8 step against the one the sizing script expects from the cell's gm/Id and its
Pelgrom constant. The code 7 to 8 transition was the worst at both ends everywhere. A
one-cell transition had a sigma of 0.0037 % at tt and 200 uA, 2.4 % of a step.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 14 14 10

   * - Corner
     - Iin (uA)
     - Least, -3 sigma (%)
     - Greatest, +3 sigma (%)
     - Sigma 7 to 8 (%)
     - Sigma sized (%)
     - Ratio
   * - tt
     - 200
     - 0.1143
     - 0.2020
     - 0.0146
     - 0.0125
     - 1.17
   * - tt
     - 100
     - 0.1178
     - 0.2138
     - 0.0160
     - 0.0137
     - 1.17
   * - ss_cold
     - 200
     - 0.1073
     - 0.2125
     - 0.0175
     - 0.0150
     - 1.17
   * - ss_cold
     - 100
     - 0.1084
     - 0.2238
     - 0.0192
     - 0.0164
     - 1.17
   * - ss_hot
     - 200
     - 0.1214
     - 0.1894
     - 0.0113
     - 0.0097
     - 1.17
   * - ss_hot
     - 100
     - 0.1278
     - 0.2026
     - 0.0125
     - 0.0107
     - 1.17
   * - ff_cold
     - 200
     - 0.1087
     - 0.2156
     - 0.0178
     - 0.0152
     - 1.17
   * - ff_cold
     - 100
     - 0.1098
     - 0.2270
     - 0.0195
     - 0.0167
     - 1.17
   * - ff_hot
     - 200
     - 0.1229
     - 0.1916
     - 0.0114
     - 0.0098
     - 1.16
   * - ff_hot
     - 100
     - 0.1295
     - 0.2050
     - 0.0126
     - 0.0108
     - 1.17

The window was left at both ends at every corner. The sizing script's sigma is 17 % low at
every corner. Its Pelgrom constant is the Vgs spread of unit-size devices forced to Iin/64,
which carries the threshold mismatch but only part of the current-factor mismatch of the
cells, so the shortfall is the same wherever it is read. It is within the factor of 2 that the
comparison asks for, and the sizing window below is read with it in mind.

7.2 Cells for the mismatch window
---------------------------------

A cell's current mismatch is its gm/Id times its threshold spread, and at a fixed current both
fall as the cell gets longer. The cells are therefore as long as the kit's nfet_01v8 models go
(bins up to 20.2 um). A 20 um cell of the old width would carry too little current under two
series units, so the tail now hangs from one unit-geometry device, and the sizing script
searches the cell width from 1.7 to 2.5 um at 20 um for the step centre nearest 0.1606 %. It
takes 1.9 um. The script runs every corner, both resistor extremes, both input currents and
IBIAS 9, 10 and 11 uA, prints the expected step at mean plus and minus three sigma of the code 7
to 8 transition for each, and stops when any leaves 0.129 to 0.2 %. Its last run
(``SIZING_JOBS=2 tclsh blocks/halver/sizing.tcl``, 260 s) gives the table below at each
corner's own resistor corner and IBIAS 10 uA. Over all cases the window is 0.1330 % (ss_cold,
high resistors, 200 uA, IBIAS 11 uA) to 0.1955 % (ff_cold, low resistors, 100 uA, IBIAS 9 uA).

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 20 18 18

   * - Corner
     - Iin (uA)
     - Step (%)
     - Sigma (% of a step)
     - -3 sigma (%)
     - +3 sigma (%)
   * - tt
     - 200
     - 0.1562
     - 3.9
     - 0.1381
     - 0.1743
   * - tt
     - 100
     - 0.1624
     - 4.4
     - 0.1410
     - 0.1838
   * - ss_cold
     - 200
     - 0.1538
     - 4.5
     - 0.1331
     - 0.1745
   * - ss_cold
     - 100
     - 0.1591
     - 5.1
     - 0.1346
     - 0.1836
   * - ss_hot
     - 200
     - 0.1506
     - 3.2
     - 0.1363
     - 0.1649
   * - ss_hot
     - 100
     - 0.1567
     - 3.5
     - 0.1400
     - 0.1733
   * - ff_cold
     - 200
     - 0.1628
     - 4.5
     - 0.1409
     - 0.1847
   * - ff_cold
     - 100
     - 0.1693
     - 5.1
     - 0.1432
     - 0.1954
   * - ff_hot
     - 200
     - 0.1580
     - 3.2
     - 0.1430
     - 0.1729
   * - ff_hot
     - 100
     - 0.1650
     - 3.5
     - 0.1475
     - 0.1825

The cells' gm/Id is 14.5 to 23.6 1/V, highest cold and at 100 uA, where the window is
tightest. The long cells follow the unit less closely than the old ones: their current drifts
12.6 % against the unit over the corners (8.3 % before), which widens the nominal step range
to 0.1506 to 0.1694 %. The margins are small, about 3 % of a step at the upper edge at
ff_cold and 100 uA, and less if the 17 % shortfall of 7.1 holds for the new cells.

The band is 24.5 um tall instead of 10.2 um, and the block grew from 17,951 to 18,922 um2. The
cells keep their places beside a 7 um gap where the second series unit was, because there the
inverters' metal 3 risers clear every switch stub; the pitch grew to 3.1 um so that the narrow
cell's SA stack clears its NB riser. The cells are still in bit order. The Monte Carlo samples
have no gradient, so a common-centroid order would not move these figures, and it is left for
a later layout.

Two other changes were weighed. Cells of the old aspect but larger area (4.8/11 um under two
series units) give the same sigma with less drift, but need two rows of cells and about
1,400 um2 more. A thermometer code on the two upper bits (three segments of four cells, from
one NOR2, one NAND2 and two inverters) would leave seven cells, not fifteen, in the widest
transition and cut its sigma by a third. It is the next lever if the margins above must grow.

7.3 Trim section as built
-------------------------

``make trim-mc`` ran the trim bench over the same 100 fixed seeds at each corner on the
rc-extracted layout of the 1.9/20 um cells (``signoff sim ... trim --corner C --samples 100
-j 6`` for each corner, then ``tclsh study/trim/steps.tcl``; 23 min 54 s on six cores). Every
corner and input current now stays inside 0.129 to 0.2 % at three sigma. The code 7 to 8
transition is still the worst at both ends everywhere, so the short bench of the own rows
below, which runs codes 3, 4, 7, 8, 11 and 12, holds the worst transition. A one-cell
transition has a sigma of 0.0013 % at tt and 200 uA, 0.8 % of a step.

.. list-table::
   :header-rows: 1
   :widths: 14 10 16 16 14 14 10

   * - Corner
     - Iin (uA)
     - Least, -3 sigma (%)
     - Greatest, +3 sigma (%)
     - Sigma 7 to 8 (%)
     - Sigma sized (%)
     - Ratio
   * - tt
     - 200
     - 0.1390
     - 0.1734
     - 0.0057
     - 0.0060
     - 0.95
   * - tt
     - 100
     - 0.1421
     - 0.1828
     - 0.0068
     - 0.0071
     - 0.95
   * - ss_cold
     - 200
     - 0.1343
     - 0.1737
     - 0.0066
     - 0.0069
     - 0.95
   * - ss_cold
     - 100
     - 0.1360
     - 0.1828
     - 0.0078
     - 0.0082
     - 0.95
   * - ss_hot
     - 200
     - 0.1364
     - 0.1636
     - 0.0045
     - 0.0048
     - 0.95
   * - ss_hot
     - 100
     - 0.1406
     - 0.1723
     - 0.0053
     - 0.0056
     - 0.95
   * - ff_cold
     - 200
     - 0.1421
     - 0.1838
     - 0.0070
     - 0.0073
     - 0.95
   * - ff_cold
     - 100
     - 0.1447
     - 0.1944
     - 0.0083
     - 0.0087
     - 0.95
   * - ff_hot
     - 200
     - 0.1430
     - 0.1714
     - 0.0047
     - 0.0050
     - 0.95
   * - ff_hot
     - 100
     - 0.1480
     - 0.1813
     - 0.0055
     - 0.0058
     - 0.95

The sizing script's sigma is now 5 % high at every corner, so its window is slightly
conservative for these cells. The smallest margins are 2.8 % of the ceiling (0.1944 % at
ff_cold and 100 uA) and 4.1 % of the floor (0.1343 % at ss_cold and 200 uA).

A sample's own ratio error moves the deviation at every code alike. Taken from zero, the span
up at mean less three sigma falls to 0.28 % (ss_cold, 100 uA), because the core's mismatch
(mc_sigma, about 0.23 %) is in it. The trim exists to cancel that error, so the range that
matters is the one about the untrimmed part, from code 8: at least 1.038 % up and 1.175 % down
at three sigma. The locked span rows stay on the nominal netlist, where code 8 is at zero.

7.4 Own rows
------------

``signoff/halver.toml`` holds four rows of the project's own, with the locked rows' limits, 40
fixed seeds at each of the five corners and a three-sigma statistic. They were first read from
a trim_mc bench of their own, which ran codes 0, 3, 4, 7, 8, 11, 12 and 15 at 100 and 200 uA,
and its script ``benches/halver/trim_mc.tcl``, which takes the largest and smallest of the three
widest transitions and the spans from code 8. The mc bench now runs these codes itself (section
10). ``signoff run signoff/halver.toml -j 6`` (18 min 4 s on
eight cores, SIGNOFF PASS, faults 7 of 7) gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 26 20 26 28

   * - Row
     - Three-sigma figure
     - Corner
     - Limit
   * - trim_step_max_mc
     - 0.194 %
     - ff_cold
     - at most 0.2 %
   * - trim_step_min_mc
     - 0.138 %
     - ss_cold
     - at least 0.05 %
   * - trim_span_up_mc
     - 1.036 %
     - ss_hot
     - at least 0.9 %
   * - trim_span_down_mc
     - 1.173 %
     - ss_hot
     - at least 0.9 %

The same run gave the nominal trim rows as 0.1478 to 0.1705 % for the step, spans of at least
1.052 % up and 1.189 % down, the settle row 137 ns at ff_hot (95 ns before, because the long
cells load the trim band's tail node) and the area 18,922 um2. The other rows moved little
(swing_err 0.061 % at ff_hot, rout_dc 14.9 MOhm at ss_hot, compliance 0.60 V and 0.64 V with
IBIAS at 11 uA), and mc_sigma, whose 40 fixed draws follow the netlist order, is 0.226 % at
ff_cold. The crossing grid was run again on this layout (``make crossings``, 25 min 19 s on six
cores) and met every row at every case. Its largest nominal step is 0.1706 % (ff, -40 C, low
passives, 1.62 V, IBIAS 9 uA), next to the 0.1705 % of the ff_cold corner, where the own rows
were drawn, and its longest settling 143 ns (ff, 125 C, low passives, 1.62 V, IBIAS 9 uA). The
Monte Carlo rows were not run at the crossings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Mismatch moved the code 7 to 8 step past 0.2 % and below 0.129 % at three sigma at every
       corner (0.2270 % at ff_cold and 100 uA, 100 seeds).
     - medium
     - Cells 1.9/20 um under one series unit. The sizing script prints the three-sigma window
       at every corner, resistor extreme, input current and IBIAS 9 to 11 uA, and stops when
       it leaves 0.129 to 0.2 %.
     - Rows trim_step_max_mc, trim_step_min_mc, trim_span_up_mc and trim_span_down_mc at the
       five corners; ``make trim-mc`` and ``study/trim/steps.tcl``; tcltest ``trim_steps.test``,
       ``trim_mc.test`` and ``sizing.test`` (trim-9 cases).

8 Square-root study and Monte Carlo over 500 seeds
==================================================

8.1 Square-root study
---------------------

The specification asks that the thesis's claim, that mismatch averages with the square root of
the unit count, be reproduced and not assumed. ``study/sqrtn/sqrtn.tcl`` builds source-coupled
splitters of 8, 32 and 128 units: common gate from a replica of the halver's VG device (three
units, fed 3 x 200 uA / 64), common source sunk by N x 200 uA / 64, halves A and B in the
halver's pattern (``A B B A B A A B``, every second row reversed), no cascodes, NA and NB held
at 0.43 V with the replica's source at 0.14 V, the halver's levels at tt from the dc bench.
It takes the unit's W and L from the halver's own netlist (the 64 devices with their gate on
IBIAS and their channel from IN to NA or NB, 9/4.5 um) and fails when they differ from
``sizes.tcl``.

Every unit is its own instance with ``mult=1``. The kit draws one threshold shift for each
instance and divides it by the square root of ``mult``, so a half drawn as one instance of
``mult`` N/2 would give the square-root law by the model's own formula, and the study would
assume what it measures. Each sample is its own ngspice run on one thread, in its own folder,
with seed B + i x 100000 + k for the k-th sample of the i-th size. The block B is drawn from
SIGNOFF_SEED and the corner's name (finding N2, section 9), so the sizes and the corners draw
apart, and at tt the CI samples are the first ones of ``make sqrtn``. The kit's mismatch model
gives each device an independent threshold shift with no gradient, so the study checks the
square-root law of that model and of the unit count, not the cancellation of a gradient by the
layout.

The Pelgrom estimate beside each sigma is 2 (gm/Id) sigma(VT) / sqrt(N), with gm/Id from the
study's own operating point at that corner, and sigma(VT) from the kit's threshold constant for
nfet_01v8 (3.356 mV um, read from the model files the run includes) times the kit's geometry
factor at 9/4.5 um (0.9988) over sqrt(W L). The kit's nfet_01v8 carries no current-factor
mismatch term (its mobility term is a comment), so that term is zero; the study reads the
subcircuit and fails if any other line draws on the mismatch switch. The own row
sqrtn_pelgrom holds the largest deviation at each corner to 25 %, which catches a factor of 2
and the factor of sqrt(2) between one device's and a pair's mismatch.

``make sqrtn`` ran the bench with 1,000 samples for each size at tt on the schematic netlist
(``SQRTN_SAMPLES=1000 signoff sim signoff/halver.toml sqrtn --schematic --corner tt``, 4 min
8 s with seven runs at once on eight cores, with the seeds of finding N2); ``doc/sqrtn.rst``
holds its table.

.. list-table::
   :header-rows: 1
   :widths: 10 18 26 16 16

   * - Units
     - Sigma (%)
     - 95 % interval (%)
     - Pelgrom (%)
     - Deviation
   * - 8
     - 0.5852
     - 0.5606 to 0.6120
     - 0.5785
     - 1.1 %
   * - 32
     - 0.2912
     - 0.2790 to 0.3045
     - 0.2893
     - 0.7 %
   * - 128
     - 0.1395
     - 0.1336 to 0.1459
     - 0.1446
     - 3.5 %

The fitted slope is -0.5171 with a standard error of 0.0114, so the square-root law holds in
the kit's models to within 1.5 standard errors. At 64 units the fit gives 0.2009 % (0.1950 to
0.2070 %), and the halver's own 500-sample schematic run at tt and 200 uA (``make mc``) gives
0.2031 % (0.1912 to 0.2165 %), 1.1 % apart: whatever the cascodes and the trim cells add is
below what 500 samples resolve, about 6 % of the sigma.

CI runs 100 samples for each size at each of the five corners, each corner its own draw. In
the sign-off run at 6102c20 (``signoff run signoff/halver.toml -j 6``, on the extracted
netlist) the slopes read -0.498 (tt), -0.495 (ss_cold), -0.571 (ss_hot), -0.465 (ff_cold) and
-0.506 (ff_hot), each with a standard error of 0.036, so each lies within two standard errors
of -0.5. The row sqrtn_slope is a stretch row, printed and not gating. The largest Pelgrom
deviation is 18.4 % at ss_hot, where the 8-unit sigma reads 0.559 % against 0.472 %, 2.5 of
its standard errors over. A second draw at ss_hot, the bench run by hand on the same netlist
with SIGNOFF_SEED=7 and 400 samples for each size, gave deviations of 0.8, 4.1 and 4.2 % and a
slope of -0.482 with a standard error of 0.018, so the 18.4 % is the spread of 100 samples.
Each of the fifteen sigmas in a run has a standard error of about 7 %, so the row's largest
deviation is expected at about 2 to 2.5 standard errors, 14 to 18 %, and the 25 % limit leaves
about one standard error of room. The shared draw of the earlier seeds read 9.9 % at worst.

8.2 Monte Carlo over 500 seeds
------------------------------

``make mc`` runs CI's 40 seeds again at every corner on the extracted netlist to find the
corner where that sigma is worst (ff_cold, 0.2262 %, as in CI), then 500 seeds at 200 and
100 uA on the schematic at tt and on the extracted netlist at tt and ff_cold. The bench gained
a parameter ``iin`` (200 uA by default, so the row mc_sigma reads what it read before).
``study/mc/table.tcl`` writes ``doc/mc.rst`` with each sigma's 95 % interval and CI's
40-sample figure beside it, and requires CI's 40 values to be the long run's first 40. The
run took 17 min 40 s with six runs at once on eight cores (``make mc MC_JOBS=6``); its table
step stopped once on a check of CI's values that was tighter than the solver's last digits
(1e-10 of a value), was loosened to 1e-6 of a value, and was run again on the same samples.

.. list-table::
   :header-rows: 1
   :widths: 14 12 10 14 24 14

   * - View
     - Corner
     - Input
     - Sigma (%)
     - 95 % interval (%)
     - 40 seeds (%)
   * - schematic
     - tt
     - 200 uA
     - 0.2031
     - 0.1912 to 0.2165
     - 0.2066
   * - schematic
     - tt
     - 100 uA
     - 0.2437
     - 0.2295 to 0.2598
     - 0.2480
   * - extracted
     - tt
     - 200 uA
     - 0.1974
     - 0.1859 to 0.2105
     - 0.1919
   * - extracted
     - tt
     - 100 uA
     - 0.2370
     - 0.2232 to 0.2527
     - 0.2304
   * - extracted
     - ff_cold
     - 200 uA
     - 0.2327
     - 0.2191 to 0.2481
     - 0.2262
   * - extracted
     - ff_cold
     - 100 uA
     - 0.2797
     - 0.2634 to 0.2982
     - 0.2718

Every 40-seed figure lies inside its 500-sample interval. CI's own figures are the extracted
200 uA lines; the others are the same run's first 40 seeds, since CI runs no such case. The
row mc_sigma (at most 0.3 %) reads 200 uA, where the worst corner's 500-sample sigma is
0.233 %, 22 % under the limit. At 100 uA no row applies, and the sigma at ff_cold is 0.280 %,
within 7 % of 0.3 % with its interval reaching 0.298 %: at the low end of the input range the
halver keeps the mismatch limit by a thin margin, and lower mismatch is left to dynamic element
matching ("koumat architecture", section 10.2).

9 Measurement repairs
=====================

The review of the second bias, the trim under mismatch and the studies ("Design review of the
architecture", section "Review of the second bias, the trim under mismatch and the studies")
found four more cases, in the measurement code and in the layout checks. The table below gives
each with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The settling comparison passed any ratio from 0.5 to 2, compared from 300 ns only and
       never judged the settling time, while the trim band's tail node, which the model left
       out, held Ia 1.04 % low at 20 ns.
     - minor
     - The tail node TT is a third node of the settling model. The study compares from 20 ns
       as designed, within a factor of 1.5 either way, and judges the settling time.
     - ``make second`` (``study/second/settle.tcl``, section 9.1); tcltest
       ``settle_second.test`` (agree-edges, agree-factor-2, agree-time-edges,
       agree-time-zero, case-rows-time, series-drive cases) and ``sizing.test`` (settle-2 and
       matrix cases).
   * - N2
     - The square-root study drew the same samples at every corner.
     - minor
     - Each corner's seeds start at a block drawn from SIGNOFF_SEED and the corner's name.
       signoff gives SIGNOFF_SEED only to rows with samples, and the sqrtn rows have none, so
       ``signoff run --seed`` still does not change this study's draw.
     - tcltest ``sqrtn.test`` (seed-corners, seed-range, seed-garbled, jobs-block,
       jobs-stride); the sign-off run of section 9.2, whose five corners read five slopes.
   * - N3
     - Six of sixteen hand mutations of the newest measurement code survived every suite.
     - medium
     - One case each, and one that pins the tie rule of ``steps::worst``.
     - ``stats.test`` (at-interval-hand), ``sqrtn.test`` (element-zero,
       collect-split-negative), ``trim_mc.test`` (spread-down-spans, spread-spans-swapped),
       ``mc_table.test`` (rows-ci-below), ``settle_second.test`` (series-drive-diagonal) and
       ``trim_steps.test`` (worst-tie). Each case was run against its mutation and failed.
   * - N4
     - A body tap strip of halver_core deleted, with its 26 licon cuts left on field oxide,
       passed the kit's KLayout deck, Magic's full rules, LVS, the own checks and the dc
       figures.
     - minor
     - None in the flow. Magic's GDS reader drops a cut with nothing under it, so neither its
       rules nor the centroid check see the cuts, and the ring check reads only the rings.
     - ``escape.test``: tap-strip-deleted is a listed miss in ``tests/misses``, and
       tap-strip-found and tap-strip-control pass.

9.1 Settling model with the tail node
-------------------------------------

The sixteen 1.9/20 um trim cells carry 78 nA each and put 2.06 pF on the tail node TT, which
MT1 and the cells hold with 62.5 uS at tt, so TT has a pole of its own at 33 ns. After the step
TT starts 28.2 mV above its 200 uA level, less 19.3 mV that the VG dip couples onto it through
the cells' gate capacitance. Its discharge flows through MT1 to the input and draws that current
past both outputs. The sizing script's settling model now carries TT as a third node beside VG
and VC, with its conductance and capacitance matrices and each half's conductance and transfer
capacitance from the AC runs of the sizing deck. The model's settling time at the five corners
is 79 to 117 ns (``tclsh blocks/halver/sizing.tcl``), against 6 ns for the bias nodes alone.

``study/second/settle.tcl`` compares the model with the settle bench at tt on the schematic
netlist. The table below gives its run in ``make second SIGNOFF_JOBS=3`` at 6102c20; the
two-core ``.ci/run`` at 327e505 printed the same table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Model
     - Bench
   * - settling time into 0.1 %, as designed
     - 92 ns
     - 102 ns
   * - settling time, drives at 0.1 times
     - 87 ns
     - 97 ns
   * - error of Ia at 20 ns, as designed
     - -0.936 %
     - -1.040 %
   * - error of Ia at 50 ns, as designed
     - -0.387 %
     - -0.470 %
   * - error of Ia at 100 ns, as designed
     - -0.075 %
     - -0.106 %
   * - error of Ia at 200 ns, as designed
     - 0.0212 %
     - 0.0194 %
   * - error of Ia at 500 ns, as designed
     - 0.0144 %
     - 0.0151 %
   * - error of Ia at 100 ns, drives at 0.1 times
     - -0.064 %
     - -0.089 %
   * - error of Ia at 50 ns, trim band removed
     - -0.0189 %
     - -0.0230 %

The bench lags the model by 1.11 times at 20 ns and 1.42 times at 100 ns. In the first tens of
ns MT1's Vds nearly doubles and the cells' Vgs falls by about 24 mV, so both conduct less than
their small-signal conductance says and TT discharges more slowly than the linear model. The
agreement window is therefore a factor of 1.5 either way, which a model off by 2 fails with a
third to spare. With the trim band removed the model is compared from 50 ns only, because the
fall of IN itself, a few ns in time constant, sets the first 20 ns and that copy's 21 ns
settling time.

10 Sign-off run time
====================

A two-core ``.ci/run`` at 327e505 spent 3,294 s in the halver's sign-off, against its share of
25 minutes ("koumat architecture", section 7.2), and 5,548 core seconds in its benches at
a9ea815: trim_mc 2,129, dc 1,119, sqrtn 824, mc 606, settle 525, rout 259 and trim 86. This
section gives what was measured and what was kept. The README gives the run after the cuts.

10.1 Operating points in the HSPICE mode
----------------------------------------

signoff reads every netlist in ngspice's HSPICE compatibility mode, which the kit's models
need: without it the same mc sample reads 0.1594 % in place of 0.1331 %. In that mode
ngspice-45 solves each point of a dc sweep with a full operating point from the devices'
junction start values, not from the point before. A diode fed by a current source and swept
over 11 points takes 110 Newton iterations in the mode and 30 without it. An ``op`` after
``alter`` starts from the same junction values in either mode, so the solution of the code
before is not reused there either.

ngspice takes the mode from its settings each time it reads a file. The dc, mc, trim and rout
decks therefore unset it in their control section, after the netlist is read, and read a
one-line script that does nothing. The trim codes are driven by behavioural sources on the trim
pins from one swept index, so that all codes at both input currents form one nested dc sweep,
and each row of trim.txt is labelled with the code and input current read back from the pins
and a sense source in the input. ``tests/bench_decks.test`` runs the mc and trim decks on a
linear stand-in of the halver, in the same mode, and checks every row, the mid-code figure at
200 and 100 uA and the refusal of another input current.

The sixteen trim points of the mc deck at tt, sample 1, took 563 iterations as seventeen
``op`` after ``alter`` (one for the supply level, 7.1 s), 678 as a dc sweep in the HSPICE mode
and 187 as a dc sweep that continues from the point before (1.7 s). An order of the codes that
flips fewer bits between neighbours took 330. The compliance sweeps of the dc bench were dc
sweeps already. At tt their 204 points took 34 to 61 iterations each and now take about 4, the
whole deck 10,159 iterations and now 1,302, and a run fell from about 75 s to 16 s. The
rout bench's 12 two-point slopes save less, because each of its 12 ``.ac`` runs solves its own
operating point: 1,278 iterations became 1,073 (analysis 18.7 s to 14.9 s at tt).

10.2 One deck for mc and the trim rows under mismatch
------------------------------------------------------

The mc and trim_mc benches drew the same mismatch for the same sample and corner, and reading
the rc-extracted netlist takes about 2.8 s of a 4.5 s mc run. The mc deck now sweeps codes 0,
3, 4, 7, 8, 11, 12 and 15 at its input current and then at the other of 200 and 100 uA,
prints ratio_dev_pct at code 8 and its input current, and writes the trim.txt that
``benches/halver/trim_mc.tcl`` reads. The four rows under mismatch read the mc bench, and 200
runs are saved. ``make mc`` runs the same deck with the input at 100 uA, where the sweep starts
at 100 uA.

10.3 Settle steps and the square-root study
-------------------------------------------

The settle transient took 1 ns steps over all of its 3.1 us, because the time step limit
defaults to the print step. The first run now ends at 1.11 us, past the 1000 ns limit after the
edge at 100.5 ns, and takes exactly the samples of the old run up to there, so the settling
time and the lowest IN are unchanged. A second run from 0 with steps of up to 20 ns covers the
rest to 3.1 us, and ``benches/halver/settle.tcl`` reads its samples after the first run's end
only for a late exit from the band. That tail must start by the first run's end and reach past
it. In the run of section 10.4 the tail stayed within 1.3e-4 of each final current after the
first run's end at every corner (ss_hot the closest), against a band of 1e-3. A run fell from
83 to 108 s to 55 to 60 s.

Most of a square-root deck's run is ngspice reading the kit's FET file (2 MB, every FET of the
kit). The study writes a file of the lines outside any subcircuit and the nfet_01v8 subcircuit
once a corner, and its decks include that in place of the whole file. Sample 1 of each size
runs on the whole file too, and the two must print the same figure, which holds only if the
draw is the same. At tt the bench took 136 s against 179 s before (``signoff sim
signoff/halver.toml sqrtn --corner tt -j 1``, run back to back), with the same sqrtn.txt.
Several samples of one size in one ngspice process were slower: eight 8-unit decks sourced in
one process took 4.8 s, against 3.4 s for eight processes, because ngspice reads the model
files again for each deck.

10.4 Figures before and after
-----------------------------

The table below gives every row of report.json from the sign-off run at 6102c20 (``signoff run
signoff/halver.toml -j 6``) and from the sign-off run of the two-core ``.ci/run`` at 5fe521c,
each at its worst corner. rout_agree, a difference of two nearly equal resistances, moved by
0.17 % of itself; every other figure agrees to at least six digits.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Row
     - 6102c20
     - 5fe521c
   * - ratio_err
     - 3.553361e-05 %
     - 3.553361e-05 %
   * - mc_sigma
     - 0.2262021 %
     - 0.2262021 %
   * - swing_err
     - 0.06134696 %
     - 0.06134696 %
   * - rout_dc
     - 14.87564 MOhm
     - 14.87563 MOhm
   * - rout_ac
     - 14.89762 MOhm
     - 14.89762 MOhm
   * - rout_agree
     - 0.1759782 %
     - 0.1762764 %
   * - settle
     - 137.3253 ns
     - 137.3253 ns
   * - settle_in_min
     - 0.1053784 V
     - 0.1053784 V
   * - ibias_room
     - 0.7432725 V
     - 0.7432725 V
   * - trim_step_max
     - 0.17049 %
     - 0.17049 %
   * - trim_step_min
     - 0.1478 %
     - 0.1478 %
   * - trim_span_up
     - 1.0517 %
     - 1.0517 %
   * - trim_span_down
     - 1.18856 %
     - 1.18856 %
   * - area
     - 18922.48 um2
     - 18922.48 um2
   * - sqrtn_slope
     - -0.5709665
     - -0.5709665
   * - ratio_err_ibias
     - 4.26402e-05 %
     - 4.26402e-05 %
   * - swing_err_ibias
     - 0.06412788 %
     - 0.06412788 %
   * - rout_dc_ibias
     - 13.15735 MOhm
     - 13.15735 MOhm
   * - compliance
     - 0.6 V
     - 0.6 V
   * - compliance_ibias
     - 0.64 V
     - 0.64 V
   * - trim_step_max_mc
     - 0.1942948 %
     - 0.1942948 %
   * - trim_step_min_mc
     - 0.1375018 %
     - 0.137502 %
   * - trim_span_up_mc
     - 1.036245 %
     - 1.036245 %
   * - trim_span_down_mc
     - 1.172936 %
     - 1.172936 %
   * - sqrtn_pelgrom
     - 18.37573 %
     - 18.37573 %

11 Centroid check on cells drawn by hand
========================================

The review of the signed-off halver ("Design review of the architecture", section "Review of the
signed-off halver") ran ``koumat::centroid_check`` on four public layouts and found that it gave
the right reason on none of them, and that a cell with one group passed. The check now sorts
the transistors into classes of device type, W and L, takes source and drain by position, treats
shorted and off devices as dummies, reads every MOS device of the kit, places each device at
the centre of its gate, and fails when no class holds two groups. The four layouts stay outside
the project. The table below gives each finding with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F2
     - A 4 by 4 array whose A and B drains are shorted printed one group of 16 and passed.
     - medium
     - The check fails when no class holds two or more groups, and a class with one group is
       reported as unmatched.
     - tcltest ``centroid_cases.test`` (shorted-drains, on a hand-painted cell) and
       ``centroid_check.test`` (shorted-drains, no-active, nets-one).
   * - C1
     - On four public layouts the check failed two common-centroid cells and failed two
       side-by-side cells on unit count or on "no transistors", never on the centroid.
     - medium
     - Classes by device type, W and L; groups by the diffusion that is not the class's common
       net; shorted and off devices as dummies; every MOS device of sky130A; gate centres probed
       in the extracted cell; ``-nets`` to judge one matched set in a larger cell.
     - tcltest ``centroid_cases.test`` (the cases of the next table) and ``centroid_check.test``
       (kit-transistors, dummy, pfet, terminals, classes, neighbours and nets cases).
   * - R1
     - A ring with the metal 1 of one side removed passed the ring check, because the tap still
       joins the four sides. The case was named when the ring check was first built.
     - minor
     - The li and metal 1 straps of the ring cell must each close a loop around the inner box.
     - tcltest ``ring_check.test`` (met1-strap, li-strap). Both cases passed the check before the
       change.

The hand-painted cases are Magic Tcl scripts in ``tests/cases/centroid_check`` that paint each
transistor as diffusion, poly and gate layers with labels, never through ``koumat::unitarray``.
The table below gives each case of the review's table and the limits, with the verdict that
``centroid_cases.test`` requires and got. The units are 2 um wide; the x pitch is 6 um for the
4 um long units and 5 um otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Cell
     - What it holds
     - Verdict
   * - pair_cc
     - 2 + 2 nfet units of 2/4 um in common centroid, four 2/0.5 um diode-connected dummies on
       the drain nets at the row ends
     - Fails on the neighbour rule alone: each unit lacks a neighbour above or below. The
       2/4 um class has DA and DB at the same centroid, and the short devices are dummies.
   * - pair_cc_ringed
     - pair_cc with rows of short dummies above and below
     - Passes.
   * - pair_row
     - one row A B B A of 2/2 um units with a dummy at each end
     - Fails, naming each unit and the sides (below and above) without a neighbour.
   * - mirror_cc
     - 4 by 4 pfet units of 2/4 um in common centroid, eight 2/0.5 um off dummies (gate on VDD)
       on the drain nets at the row ends
     - Fails on the neighbour rule alone, above the top row and below the bottom row. DA and DB
       have 8 units each at the same centroid.
   * - mirror_cc_ringed
     - mirror_cc with rows of long dummies above and below
     - Passes.
   * - mirror_side
     - a 1:1 pfet mirror of 2/4 um units side by side, short diode devices beside them
     - Fails on the centroid in x (6 um apart) of groups G and OUT. The short devices are one
       group (NB) and unmatched.
   * - comparator
     - a latched comparator core of nfet_g5v0d10v5 and pfet_g5v0d10v5 devices, each pair side
       by side
     - Fails on the centroid in x of the input pair (X and Y, 5 um apart) and of the other
       pairs. With ``-nets {X Y}`` only the classes with groups on X and Y are judged.
   * - shorted
     - a 4 by 4 array of 2/2 um units with every drain on one net
     - Fails: nothing to compare.
   * - count_a, count_b
     - 9 A and 7 B, and 7 A and 9 B
     - Fails on the counts, naming both groups.
   * - limit_x_inside, limit_y_inside
     - one A unit moved 0.39 um, which moves A's centroid 0.975 % of the pitch
     - Passes.
   * - limit_x_past, limit_y_past, limit_b_x_past, limit_b_y_past
     - one A unit moved 0.41 um, or one B unit moved 0.41 um the other way (1.025 %)
     - Fails on the centroid in the axis moved.
   * - limit_turned
     - the square with every device turned
     - Passes, at the same centroids as the square drawn straight.
   * - kit_pair
     - four two-finger 2/1 um cells of the kit's nfet_01v8 generator in A B B A, placed as
       instances and wired by labels, inside a ring of generator dummies
     - Passes, DA and DB with 4 fingers each at the same centroid.
   * - kit_pair_split
     - the same cells in A A B B
     - Fails on the centroid in x (7 um apart).

The neighbour rule is kept as it was documented, so a pair with dummies only at its row ends
fails it even when its centroids match. A designer who keeps such a pair reads the class table,
which shows equal counts and centroids, and the error, which names only missing neighbours.

The unit of the check is one finger, so the pitch of a class of multi-finger cells is the finger
pitch (1.29 um for the kit_pair cells), and the outer finger of a cell finds its neighbour only
when the next cell's gate lies within that pitch. The kit_pair cells therefore sit at 3.5 um,
below the 3.58 um at which their outer fingers lose their neighbours. Cells placed further
apart fail the neighbour rule, as a pair with dummies only at its row ends does.

Fourteen hand mutations of ``koumat/centroid_check.tcl`` were run against
``centroid_check.test``, ``centroid_cases.test`` and ``readme.test``, each on a copy of the
tree. Four survived at first: the neighbour window doubled, a net on exactly half of the units
taken as the common net, ``-nets`` matched on whole flattened names only, and the gate
rectangle check removed. The cases neighbours-window-inside and neighbours-window-past,
common-half, nets-flattened and bent-gate were added, and each of the four mutations now fails
one of them.
