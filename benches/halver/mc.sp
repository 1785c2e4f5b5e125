halver mc bench
* ------------------------------------------------------------------------------
* mc.sp   Signed ratio error of one mismatch sample
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param iin = 200u

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

vdd    vdd   0      {vdd}
vss    vss   0      0
iin    in    0      {iin}
voa    outa  0      1.1
vob    outb  0      1.1
ibias  vdd   ibias  10u
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      {vdd}

.options reltol=1e-7 abstol=1e-15 klu

.control
op
let ratio_dev_pct = (i(voa) / i(vob) - 1) * 100
print ratio_dev_pct
.endc

.end
