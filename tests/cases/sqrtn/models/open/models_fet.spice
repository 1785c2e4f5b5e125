* a subcircuit without its .ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
.subckt other_fet d g s b
.model other_model nmos
