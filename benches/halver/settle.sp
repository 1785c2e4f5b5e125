halver settle bench
* ------------------------------------------------------------------------------
* settle.sp   Output settling after an input step from 100 to 200 uA
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param ibias = 10u

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

* supplies, bias and outputs
vdd    vdd   0      {vdd}
vss    vss   0      0
ibias  vdd   ibias  {ibias}
voa    outa  0      1.1
vob    outb  0      1.1

* input sink: 100 uA held, 100 uA more from 100 ns with a 1 ns edge
vsink  in    sink   0
iin    sink  0      100u
istep  sink  0      dc 0 pulse(0 100u 100n 1n 1n 10u 20u)

* trim at mid code
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      {vdd}

* Tolerances are tightened because 0.1 % of a half is only 100 nA. KLU
* factors the rc-extracted netlist about six times faster than Sparse.
.options reltol=1e-7 abstol=1e-15 klu

.control
set numdgt = 12

* final value from its own operating point at 200 uA
alter istep dc = 100u
op
let ia_final = -i(voa)
let ib_final = -i(vob)
print ia_final ib_final > settle_final.txt
alter istep dc = 0

* step response; the figures come from settle.tcl
* The 1 ns steps are needed only up to the 1000 ns limit, which ends at
* 1.1005 us for the edge at 100.5 ns. A second run from 0 with steps of up to
* 20 ns covers the rest to 3.1 us, only to catch a late exit from the band.
tran 1n 1.11u
let isink = i(vsink)
let ia = -i(voa)
let ib = -i(vob)
set wr_singlescale
set wr_vecnames
wrdata settle.dat isink ia ib v(in)

* coarse tail
tran 1n 3.1u 0 20n
let isink = i(vsink)
let ia = -i(voa)
let ib = -i(vob)
wrdata settle_tail.dat isink ia ib v(in)
.endc

.end
