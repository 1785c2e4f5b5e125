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
iin    in    0      200u
voa    outa  0      1.1
vob    outb  0      1.1
ibias  vdd   ibias  {ibias}

* trim bits, set in the control section
vtrim0 trim0 0      0
vtrim1 trim1 0      0
vtrim2 trim2 0      0
vtrim3 trim3 0      0

* Tolerances are tightened because 0.1 % of a half is only 100 nA. KLU
* solves the 33 operating points about ten times faster than Sparse.
.options reltol=1e-7 abstol=1e-15 klu

.control
* supply level of a set bit
op
let supply = v(vdd)
set high = "$&supply"

* every code at each input current, into trim.txt
* The deviation is printed by ngspice itself, because Ia and Ib to six
* digits would leave it only two.
echo iin_ua code ia_ua ib_ua ratio_dev > trim.txt
foreach input 200 100
  alter iin dc = $input * 1e-6
  foreach bit3 0 1
    alter vtrim3 dc = $bit3 * $high
    foreach bit2 0 1
      alter vtrim2 dc = $bit2 * $high
      foreach bit1 0 1
        alter vtrim1 dc = $bit1 * $high
        foreach bit0 0 1
          alter vtrim0 dc = $bit0 * $high
          op
          let code = 8 * $bit3 + 4 * $bit2 + 2 * $bit1 + $bit0
          let ia_ua = -i(voa) * 1e6
          let ib_ua = -i(vob) * 1e6
          let ratio_dev = ia_ua / ib_ua - 1
          echo $input $&code $&ia_ua $&ib_ua $&ratio_dev >> trim.txt
        end
      end
    end
  end
end
.endc

.end
