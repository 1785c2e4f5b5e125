halver rout bench
* ------------------------------------------------------------------------------
* rout.sp   Output resistance of each half by DC slope and by AC impedance
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param ibias = 10u

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

* supplies, input and bias
vdd    vdd   0      {vdd}
vss    vss   0      0
iin    in    0      200u
ibias  vdd   ibias  {ibias}

* outputs, each with a unit AC drive that is switched on for its own half
voa    outa  0      dc 1.1 ac 0
vob    outb  0      dc 1.1 ac 0

* trim at mid code
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      {vdd}

* KLU solves the rc-extracted netlist about ten times faster than Sparse.
.options klu

.control
set numdgt = 12

* signoff reads the netlist in ngspice's HSPICE mode, which the kit's models
* need and in which every point of a dc sweep starts from nothing. ngspice
* takes the mode whenever it reads a file, so an empty script drops it here.
unset ngbehavior
echo *ng_script > continue.cmd
source continue.cmd

* A 20 mV step over 40 MOhm moves only 0.5 nA, so the tolerances are set
* far below the resolution guard of rout.tcl, which reads them back.
let reltol = 1e-9
let abstol = 1e-15
option reltol = $&reltol abstol = $&abstol
print reltol abstol > rout.txt

* ------------------------------------------------------------------------------
* input 200 uA, segments 1 to 3
* ------------------------------------------------------------------------------
alter iin dc = 200u

* half A, the other output at 1.1 V
alter vob dc = 1.1
alter @vob[acmag] = 0
alter @voa[acmag] = 1
dc voa 0.70 0.72 0.02
let a1_v0 = v(outa)[0]
let a1_v1 = v(outa)[1]
let a1_i0 = -i(voa)[0]
let a1_di = i(voa)[0] - i(voa)[1]
print a1_v0 a1_v1 a1_i0 a1_di >> rout.txt
alter voa dc = 0.71
ac lin 1 10 10
let a1_zac = 1 / mag(i(voa))
print a1_zac >> rout.txt
dc voa 1.09 1.11 0.02
let a2_v0 = v(outa)[0]
let a2_v1 = v(outa)[1]
let a2_i0 = -i(voa)[0]
let a2_di = i(voa)[0] - i(voa)[1]
print a2_v0 a2_v1 a2_i0 a2_di >> rout.txt
alter voa dc = 1.10
ac lin 1 10 10
let a2_zac = 1 / mag(i(voa))
print a2_zac >> rout.txt
dc voa 1.48 1.50 0.02
let a3_v0 = v(outa)[0]
let a3_v1 = v(outa)[1]
let a3_i0 = -i(voa)[0]
let a3_di = i(voa)[0] - i(voa)[1]
print a3_v0 a3_v1 a3_i0 a3_di >> rout.txt
alter voa dc = 1.49
ac lin 1 10 10
let a3_zac = 1 / mag(i(voa))
print a3_zac >> rout.txt

* half B, the other output at 1.1 V
alter voa dc = 1.1
alter @voa[acmag] = 0
alter @vob[acmag] = 1
dc vob 0.70 0.72 0.02
let b1_v0 = v(outb)[0]
let b1_v1 = v(outb)[1]
let b1_i0 = -i(vob)[0]
let b1_di = i(vob)[0] - i(vob)[1]
print b1_v0 b1_v1 b1_i0 b1_di >> rout.txt
alter vob dc = 0.71
ac lin 1 10 10
let b1_zac = 1 / mag(i(vob))
print b1_zac >> rout.txt
dc vob 1.09 1.11 0.02
let b2_v0 = v(outb)[0]
let b2_v1 = v(outb)[1]
let b2_i0 = -i(vob)[0]
let b2_di = i(vob)[0] - i(vob)[1]
print b2_v0 b2_v1 b2_i0 b2_di >> rout.txt
alter vob dc = 1.10
ac lin 1 10 10
let b2_zac = 1 / mag(i(vob))
print b2_zac >> rout.txt
dc vob 1.48 1.50 0.02
let b3_v0 = v(outb)[0]
let b3_v1 = v(outb)[1]
let b3_i0 = -i(vob)[0]
let b3_di = i(vob)[0] - i(vob)[1]
print b3_v0 b3_v1 b3_i0 b3_di >> rout.txt
alter vob dc = 1.49
ac lin 1 10 10
let b3_zac = 1 / mag(i(vob))
print b3_zac >> rout.txt

* ------------------------------------------------------------------------------
* input 100 uA, segments 4 to 6
* ------------------------------------------------------------------------------
alter iin dc = 100u

* half A, the other output at 1.1 V
alter vob dc = 1.1
alter @vob[acmag] = 0
alter @voa[acmag] = 1
dc voa 0.70 0.72 0.02
let a4_v0 = v(outa)[0]
let a4_v1 = v(outa)[1]
let a4_i0 = -i(voa)[0]
let a4_di = i(voa)[0] - i(voa)[1]
print a4_v0 a4_v1 a4_i0 a4_di >> rout.txt
alter voa dc = 0.71
ac lin 1 10 10
let a4_zac = 1 / mag(i(voa))
print a4_zac >> rout.txt
dc voa 1.09 1.11 0.02
let a5_v0 = v(outa)[0]
let a5_v1 = v(outa)[1]
let a5_i0 = -i(voa)[0]
let a5_di = i(voa)[0] - i(voa)[1]
print a5_v0 a5_v1 a5_i0 a5_di >> rout.txt
alter voa dc = 1.10
ac lin 1 10 10
let a5_zac = 1 / mag(i(voa))
print a5_zac >> rout.txt
dc voa 1.48 1.50 0.02
let a6_v0 = v(outa)[0]
let a6_v1 = v(outa)[1]
let a6_i0 = -i(voa)[0]
let a6_di = i(voa)[0] - i(voa)[1]
print a6_v0 a6_v1 a6_i0 a6_di >> rout.txt
alter voa dc = 1.49
ac lin 1 10 10
let a6_zac = 1 / mag(i(voa))
print a6_zac >> rout.txt

* half B, the other output at 1.1 V
alter voa dc = 1.1
alter @voa[acmag] = 0
alter @vob[acmag] = 1
dc vob 0.70 0.72 0.02
let b4_v0 = v(outb)[0]
let b4_v1 = v(outb)[1]
let b4_i0 = -i(vob)[0]
let b4_di = i(vob)[0] - i(vob)[1]
print b4_v0 b4_v1 b4_i0 b4_di >> rout.txt
alter vob dc = 0.71
ac lin 1 10 10
let b4_zac = 1 / mag(i(vob))
print b4_zac >> rout.txt
dc vob 1.09 1.11 0.02
let b5_v0 = v(outb)[0]
let b5_v1 = v(outb)[1]
let b5_i0 = -i(vob)[0]
let b5_di = i(vob)[0] - i(vob)[1]
print b5_v0 b5_v1 b5_i0 b5_di >> rout.txt
alter vob dc = 1.10
ac lin 1 10 10
let b5_zac = 1 / mag(i(vob))
print b5_zac >> rout.txt
dc vob 1.48 1.50 0.02
let b6_v0 = v(outb)[0]
let b6_v1 = v(outb)[1]
let b6_i0 = -i(vob)[0]
let b6_di = i(vob)[0] - i(vob)[1]
print b6_v0 b6_v1 b6_i0 b6_di >> rout.txt
alter vob dc = 1.49
ac lin 1 10 10
let b6_zac = 1 / mag(i(vob))
print b6_zac >> rout.txt
.endc

.end
