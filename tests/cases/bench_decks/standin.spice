* ------------------------------------------------------------------------------
* standin.spice   Linear stand-in for the halver in the deck tests
* ------------------------------------------------------------------------------
* Half A is a resistor of 10 kOhm times 1 - 0.001 (code - 8) from OUTA to IN
* with 1 uA more beside it, half B a 10 kOhm resistor from OUTB to IN, where
* the code is read from the trim pins against VDD.
.subckt halver in outa outb ibias trim0 trim1 trim2 trim3 vdd vss
bcode code vss v = 8 * floor(v(trim3) / v(vdd) + 0.5) + 4 * floor(v(trim2) / v(vdd) + 0.5)
+ + 2 * floor(v(trim1) / v(vdd) + 0.5) + floor(v(trim0) / v(vdd) + 0.5)
ba    outa in   i = (v(outa) - v(in)) / (1e4 * (1 - 0.001 * (v(code) - 8))) + 1e-6
rb    outb in   1e4
rbias ibias vss 1e5
rtrim0 trim0 vss 1e6
rtrim1 trim1 vss 1e6
rtrim2 trim2 vss 1e6
rtrim3 trim3 vss 1e6
.ends
