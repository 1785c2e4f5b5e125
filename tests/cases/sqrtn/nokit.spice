* a halver with a device of no known kit
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 mult=32 m=32
XMT1 TT IBIAS IN VSS nokit_nfet L=4.5 W=9.0 mult=1 m=1
.ends
