halver dc bench
* ------------------------------------------------------------------------------
* dc.sp   Ratio, swing, bias room, compliance and sink loss
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param ibias = 10u

* sink units, the core unit of blocks/halver/sizes.tcl
* They are copied by hand (halver_unit_w and halver_unit_l), so a change of
* the unit size must be repeated here.
.param unit_w = 9.0
.param unit_l = 4.5

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

* supplies
vdd  vdd  0  {vdd}
vss  vss  0  0

* input, outputs and bias
iin    in    0      200u
voa    outa  0      1.1
vob    outb  0      1.1
ibias  vdd   ibias  {ibias}

* trim at mid code
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      {vdd}

* nfet mirror sink at IN, 64 units on each side
* The sink is off and linked to IN through 1 TOhm until its own operating
* point, so the ideal input sink alone sets the current everywhere else.
iref    vdd       sinkgate  0
rlink   in        sinklink  1e12
vsink   sinklink  sinkdrain 0
xsinkref sinkgate sinkgate  0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1
+ ad={0.29*unit_w} as={0.29*unit_w} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
+ nrd={0.29/unit_w} nrs={0.29/unit_w} sa=0 sb=0 sd=0 mult=64 m=64
xsinkout sinkdrain sinkgate 0 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l} nf=1
+ ad={0.29*unit_w} as={0.29*unit_w} pd={2*(unit_w+0.29)} ps={2*(unit_w+0.29)}
+ nrd={0.29/unit_w} nrs={0.29/unit_w} sa=0 sb=0 sd=0 mult=64 m=64

* KLU solves the rc-extracted netlist several times faster than Sparse.
.options klu

.control
set numdgt = 12

* signoff reads the netlist in ngspice's HSPICE mode, which the kit's models
* need and in which every point of a dc sweep starts from nothing. ngspice
* takes the mode whenever it reads a file, so an empty script drops it here.
unset ngbehavior
echo *ng_script > continue.cmd
source continue.cmd

* Tolerances are tightened because 0.1 % of a half is only 100 nA, and a
* 20 mV compliance step over 70 MOhm moves only 0.3 nA. dc.tcl reads them
* back for its resolution guard.
let reltol = 1e-9
let abstol = 1e-15
option reltol = $&reltol abstol = $&abstol

* operating point
op
let ia = -i(voa)
let ib = -i(vob)
let ratio_err_pct = abs(ia / ib - 1) * 100
let ibias_room_v = v(vdd) - v(ibias)
let in_v = v(in)
let na_v = v(xdut.na)
let nb_v = v(xdut.nb)
let vc_v = v(xdut.vc)
let unit_vds_v = v(xdut.na) - v(in)
print ratio_err_pct ibias_room_v in_v na_v nb_v vc_v unit_vds_v

* output pairs from 0.7 to 1.5 V
dc voa 0.7 1.5 0.4 vob 0.7 1.5 0.4
let ia = -i(voa)
let ib = -i(vob)
let err = abs(ia / ib - 1) * 100
let swing_err_pct = vecmax(err)
let cas_vds_min_v = vecmin(v(outa) - v(xdut.na))
print swing_err_pct cas_vds_min_v

* ------------------------------------------------------------------------------
* IN level, both outputs at 0.7 V
* ------------------------------------------------------------------------------
alter voa dc = 0.7
alter vob dc = 0.7
op
let in_200_v = v(in)
let na_in_200_v = v(xdut.na) - v(in)
print in_200_v na_in_200_v
alter iin dc = 100u
op
let in_100_v = v(in)
let na_in_100_v = v(xdut.na) - v(in)
print in_100_v na_in_100_v

* ------------------------------------------------------------------------------
* compliance sweeps, the other output at 1.1 V
* ------------------------------------------------------------------------------
alter voa dc = 1.1
alter vob dc = 1.1

alter iin dc = 200u
dc voa 0.5 1.5 0.02
let v_a200 = v(outa)
let i_a200 = -i(voa)
set sweep_a200 = "$curplot"
dc vob 0.5 1.5 0.02
let v_b200 = v(outb)
let i_b200 = -i(vob)
set sweep_b200 = "$curplot"

alter iin dc = 100u
dc voa 0.5 1.5 0.02
let v_a100 = v(outa)
let i_a100 = -i(voa)
set sweep_a100 = "$curplot"
dc vob 0.5 1.5 0.02
let v_b100 = v(outb)
let i_b100 = -i(vob)

* all four sweeps into one table for dc.tcl
let v_a200 = {$sweep_a200}.v_a200
let i_a200 = {$sweep_a200}.i_a200
let v_b200 = {$sweep_b200}.v_b200
let i_b200 = {$sweep_b200}.i_b200
let v_a100 = {$sweep_a100}.v_a100
let i_a100 = {$sweep_a100}.i_a100
print reltol abstol > compliance_tolerance.txt
set wr_singlescale
set wr_vecnames
wrdata compliance.dat v_a200 i_a200 v_b200 i_b200 v_a100 i_a100 v_b100 i_b100

* ------------------------------------------------------------------------------
* nfet mirror sink in place of the ideal input sink
* ------------------------------------------------------------------------------
set sink_reference = 200e-6
alter iin dc = 0
alter iref dc = $sink_reference
alter rlink = 1e-3
op
let sink_loss_pct = (1 - i(vsink) / $sink_reference) * 100
let sink_in_v = v(in)
print sink_loss_pct sink_in_v

* raw sink values for the second method
let sink_gate_v = v(sinkgate)
let sink_drain_v = v(sinkdrain)
let sink_ref_a = @m.xsinkref.msky130_fd_pr__nfet_01v8[id]
let sink_gds_out_s = @m.xsinkout.msky130_fd_pr__nfet_01v8[gds]
let sink_gds_ref_s = @m.xsinkref.msky130_fd_pr__nfet_01v8[gds]
let sink_vdsat_out_v = @m.xsinkout.msky130_fd_pr__nfet_01v8[vdsat]
print sink_gate_v sink_drain_v sink_ref_a sink_gds_out_s sink_gds_ref_s sink_vdsat_out_v > sink.txt
.endc

.end
