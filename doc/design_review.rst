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
       prints V(NA) and the least cascode Vds (``cas_vds_min_v``) at every corner.
   * - R2
     - The bench Rout is twice the half resistance that sets the swing error.
     - high
     - Rout stated in bench terms (2R), target 40 MOhm.
     - tcltest ``sizing.test`` (Rout reported as 2R). The sizing script's expected swing_err,
       1.6 V / (Rout x 100 uA) with its swing Rout, lies within 5 % of the dc bench on the
       extracted layout at every corner. The comparison with the rout bench waits for that
       bench.
   * - R3
     - The trim step window was too narrow for a 0.9 % span in seven steps.
     - high
     - Step window 0.129 to 0.2 %, signed steps, one trim cell copied.
     - Not built yet (trim section and bench).
   * - R4
     - The settling model used the wrong capacitance and an ideal sink could pull IN below
       ground.
     - medium
     - Model on C(IN) and C(NA), row settle_in_min.
     - Not built yet (settle bench).
   * - R5
     - The CI time budget did not close with 200 long Monte Carlo runs.
     - high
     - A separate one-point mc bench, the swing pairs as one nested .dc sweep, model files
       included directly, stage times printed.
     - ``benches/halver/mc.sp`` and ``dc.sp``; ``tests/stages.sh`` prints each stage's time.
   * - R6
     - Area and settling were budgeted at a smaller unit than the mismatch target needed.
     - medium
     - One nominal unit chosen by the sizing script, area taken from the drawn layout.
     - Row area on the extracted layout in ``signoff run signoff/halver.toml``.
   * - R7
     - The DC-slope Rout sampled outside the output range and could not resolve large values.
     - medium
     - One-sided 20 mV differences inside the range, a resolution guard.
     - Not built yet (rout bench and its 10 MOhm fixture).
   * - R8
     - The settling figure was undefined for a normal waveform and passed a drift.
     - medium
     - Last sample outside the band, the stop time when the last sample is outside.
     - Not built yet (settle bench and its extractor tests).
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
     - dc bench (``ibias_room_v``) at every corner.
   * - R11
     - The square-root slope estimate was too noisy at 40 samples.
     - low
     - 200 samples for each size in CI, 1,000 in ``make sqrtn``.
     - Not built yet (square-root study).

2 Second review of the plan
===========================

A second reading of the plan raised two more cases. Both concern parts that are not built yet,
so each is held as a rule in the description of its pending row.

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
and NA - IN at 0.26 V at tt. The upstream sink keeps about 0.13 V at the lowest corner (ff_cold,
dc bench ``in_v``) instead of 0.20 V, and the settle bench must show that IN stays above 0.05 V
during the input step (row settle_in_min).

The chosen pair keeps 1 mV of the R1 margin at its worst case (ff_hot, high resistors,
100 uA), which is a crossing rather than a signed-off corner, so the crossing runs must show
the rout rows there. The 40-seed figure of the mc row at ff_cold is 0.269 %, 8 % above the
script's expected 0.248 %, inside the 11 % standard error of a 40-sample sigma.

The figures above come from ``tclsh blocks/halver/sizing.tcl`` and from
``signoff run signoff/halver.toml`` on the rc-extracted layout.
