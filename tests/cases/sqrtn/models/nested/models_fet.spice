* a subcircuit started inside another
.subckt other_fet d g s b
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
.ends
