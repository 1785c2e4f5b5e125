* ------------------------------------------------------------------------------
* rout_fixture.spice   Bench-only fixture of ideal elements, never a design
* ------------------------------------------------------------------------------
* The subcircuit takes the place of the halver, so rout.sp runs on it unchanged
* and must read exactly the resistance set here on each output.

* output resistances
* A test sets other values with a later .param, which ngspice takes instead.
.param fixture_rout_a = 10meg
.param fixture_rout_b = 10meg

.subckt halver IN OUTA OUTB IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
* outputs, 100 uA each
routa  OUTA   VSS  {fixture_rout_a}
iouta  OUTA   VSS  100u
routb  OUTB   VSS  {fixture_rout_b}
ioutb  OUTB   VSS  100u

* input held at 0.2 V against the bench sink
vin    IN     VSS  0.2

* bias return
rbias  IBIAS  VSS  50k
.ends
