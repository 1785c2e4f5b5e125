halver trim mismatch bench
* ------------------------------------------------------------------------------
* trim_mc.sp   Ratio at the codes of the widest transitions, 200 and 100 uA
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

* trim bits, set in the control section
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      0

* Tolerances are tightened because 0.1 % of a half is only 100 nA.
.options reltol=1e-7 abstol=1e-15 klu

.control
* supply level of a set bit
op
let supply = v(vdd)
set high = "$&supply"

* Codes 3 to 4, 7 to 8 and 11 to 12 switch the most cells; 0, 8 and 15 give
* the spans. Each run is one Monte Carlo sample.
echo iin_ua code ia_ua ib_ua ratio_dev > trim.txt
foreach input 200 100
  alter iin dc = $input * 1e-6
  foreach code 0 3 4 7 8 11 12 15
    let b3 = floor($code / 8)
    let r3 = $code - 8 * b3
    let b2 = floor(r3 / 4)
    let r2 = r3 - 4 * b2
    let b1 = floor(r2 / 2)
    let b0 = r2 - 2 * b1
    let t3 = b3 * $high
    let t2 = b2 * $high
    let t1 = b1 * $high
    let t0 = b0 * $high
    alter vtrim3 dc = $&t3
    alter vtrim2 dc = $&t2
    alter vtrim1 dc = $&t1
    alter vtrim0 dc = $&t0
    op
    let ia_ua = -i(voa) * 1e6
    let ib_ua = -i(vob) * 1e6
    let ratio_dev = ia_ua / ib_ua - 1
    echo $input $code $&ia_ua $&ib_ua $&ratio_dev >> trim.txt
  end
end
.endc

.end
