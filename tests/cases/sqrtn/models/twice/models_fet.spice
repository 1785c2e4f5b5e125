* the unit device's subcircuit given twice
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b
.ends
