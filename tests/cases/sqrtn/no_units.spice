* a halver with its bias and trim devices but no core units
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMVG IBIAS IBIAS INR VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=3 m=3
XMT1 TT IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=1 m=1
.ends
