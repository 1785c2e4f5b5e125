* 32 units on NA against 30 on NB
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=30 m=30
.ends
