halver mc bench
* ------------------------------------------------------------------------------
* mc.sp   Ratio error and widest trim steps of one mismatch sample
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param iin = 200u
.param ibias = 10u

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

* supplies
vdd  vdd  0  {vdd}
vss  vss  0  0

* input, outputs and bias
vinput in    sink   0
iin    sink  0      {iin}
voa    outa  0      1.1
vob    outb  0      1.1
ibias  vdd   ibias  {ibias}

* trim bits from the index of the code, swept in the control section
* Index n = 0 to 7 gives code 4 * floor(n / 2) + 3 * (n mod 2), that is
* 0, 3, 4, 7, 8, 11, 12 and 15: bits 0 and 1 are n mod 2, bit 2 is
* floor(n / 2) mod 2 and bit 3 is floor(n / 4). A set bit is at the supply.
vindex index 0 0
btrim0 trim0 0 v = {vdd} * (floor(v(index) + 0.5) - 2 * floor(floor(v(index) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(v(index) + 0.5) - 2 * floor(floor(v(index) + 0.5) / 2))
btrim2 trim2 0 v = {vdd} * (floor(floor(v(index) + 0.5) / 2) - 2 * floor(floor(v(index) + 0.5) / 4))
btrim3 trim3 0 v = {vdd} * floor(floor(v(index) + 0.5) / 4)

* Tolerances are tightened because 0.1 % of a half is only 100 nA.
.options reltol=1e-7 abstol=1e-15 klu

.control
* signoff reads the netlist in ngspice's HSPICE mode, which the kit's models
* need and in which every point of a dc sweep starts from nothing. ngspice
* takes the mode whenever it reads a file, so an empty script drops it here.
unset ngbehavior
echo *ng_script > continue.cmd
source continue.cmd

* The sweep starts at iin, so that the mid-code point at iin gives
* ratio_dev_pct, and goes on to the other of 200 and 100 uA.
let first = @iin[dc]
let first_ua = floor(first * 1e6 + 0.5)
let other = (300 - first_ua) * 1e-6
let step = other - first
dc vindex 0 7 1 iin $&first $&other $&step

let ia_ua = -i(voa) * 1e6
let ib_ua = -i(vob) * 1e6
let ratio_dev = ia_ua / ib_ua - 1

* Codes 3 to 4, 7 to 8 and 11 to 12 switch the most cells; 0, 8 and 15 give
* the spans. Each row is labelled with the input current and the code that
* were applied, read back from the sense source and the trim pins.
let input_ua = floor(i(vinput) * 1e6 + 0.5)
let bit3 = floor(v(trim3) / v(vdd) + 0.5)
let bit2 = floor(v(trim2) / v(vdd) + 0.5)
let bit1 = floor(v(trim1) / v(vdd) + 0.5)
let bit0 = floor(v(trim0) / v(vdd) + 0.5)
let trim_code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0
echo iin_ua code ia_ua ib_ua ratio_dev > trim.txt
let point = 0
repeat 16
  let current = input_ua[point]
  let setting = trim_code[point]
  let a = ia_ua[point]
  let b = ib_ua[point]
  let r = ratio_dev[point]
  echo $&current $&setting $&a $&b $&r >> trim.txt
  let point = point + 1
end

* mid code at iin
let pick = (trim_code eq 8) * (input_ua eq first_ua)
let ratio_dev_pct = 100 * mean(pick * ratio_dev) / mean(pick)
print ratio_dev_pct
.endc

.end
