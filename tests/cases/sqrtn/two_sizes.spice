* the B units drawn 8 um wide
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=8.0 mult=32 m=32
.ends
