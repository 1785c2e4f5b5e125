* FET models cut down for the unit-model tests
.param global_one = 1
.subckt other_fet d g s b mult=1
.model other_model nmos
.ends other_fet
* between the subcircuits
.subckt sky130_fd_pr__nfet_01v8 d g s b
+ mult=1
Msky130_fd_pr__nfet_01v8 d g s b nshort_model l = {l} w = {w}
.model nshort_model.1 nmos
+ lmin = 1e-6
.ends sky130_fd_pr__nfet_01v8
.SUBCKT last_fet d g s b
.ENDS
.param global_two = 2
