halver trim bench
* ------------------------------------------------------------------------------
* trim.sp   Ratio at every trim code, 200 and 100 uA
* ------------------------------------------------------------------------------

.param vdd = 1.8
.param ibias = 10u

xdut in outa outb ibias trim0 trim1 trim2 trim3 vdd vss halver

* supplies
vdd  vdd  0  {vdd}
vss  vss  0  0

* input, outputs and bias
vinput in    sink   0
iin    sink  0      200u
voa    outa  0      1.1
vob    outb  0      1.1
ibias  vdd   ibias  {ibias}

* trim bits from the code, swept in the control section
* Bit k of code c is floor(c / 2^k) mod 2, and a set bit is at the supply.
vcode  code  0  0
btrim0 trim0 0 v = {vdd} * (floor(v(code) + 0.5) - 2 * floor(floor(v(code) + 0.5) / 2))
btrim1 trim1 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 2) - 2 * floor(floor(v(code) + 0.5) / 4))
btrim2 trim2 0 v = {vdd} * (floor(floor(v(code) + 0.5) / 4) - 2 * floor(floor(v(code) + 0.5) / 8))
btrim3 trim3 0 v = {vdd} * floor(floor(v(code) + 0.5) / 8)

* Tolerances are tightened because 0.1 % of a half is only 100 nA.
.options reltol=1e-7 abstol=1e-15 klu

.control
* signoff reads the netlist in ngspice's HSPICE mode, which the kit's models
* need and in which every point of a dc sweep starts from nothing. ngspice
* takes the mode whenever it reads a file, so an empty script drops it here.
unset ngbehavior
echo *ng_script > continue.cmd
source continue.cmd

dc vcode 0 15 1 iin 200u 100u -100u
let ia_ua = -i(voa) * 1e6
let ib_ua = -i(vob) * 1e6
let ratio_dev = ia_ua / ib_ua - 1

* every code at each input current, into trim.txt
* Each row is labelled with the input current and the code that were
* applied, read back from the sense source and the trim pins. The deviation
* is printed by ngspice itself, because Ia and Ib to six digits would leave
* it only two.
let input_ua = floor(i(vinput) * 1e6 + 0.5)
let bit3 = floor(v(trim3) / v(vdd) + 0.5)
let bit2 = floor(v(trim2) / v(vdd) + 0.5)
let bit1 = floor(v(trim1) / v(vdd) + 0.5)
let bit0 = floor(v(trim0) / v(vdd) + 0.5)
let trim_code = 8 * bit3 + 4 * bit2 + 2 * bit1 + bit0
echo iin_ua code ia_ua ib_ua ratio_dev > trim.txt
let point = 0
repeat 32
  let current = input_ua[point]
  let setting = trim_code[point]
  let a = ia_ua[point]
  let b = ib_ua[point]
  let r = ratio_dev[point]
  echo $&current $&setting $&a $&b $&r >> trim.txt
  let point = point + 1
end
.endc

.end
