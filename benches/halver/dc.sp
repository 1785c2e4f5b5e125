halver dc bench
* ------------------------------------------------------------------------------
* dc.sp   Ratio, swing and bias room at the operating point
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param ibias = 10u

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

* Tolerances are tightened because 0.1 % of a half is only 100 nA. KLU
* solves the rc-extracted netlist several times faster than Sparse.
.options reltol=1e-7 abstol=1e-15 klu

.control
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
.endc

.end
