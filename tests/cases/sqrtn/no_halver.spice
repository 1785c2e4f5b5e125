* the core under another subcircuit name
.subckt splitter IN NA NB IBIAS VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
.ends
