* units with mult and no m, so ngspice runs one device on each line
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 sa=0 sb=0 sd=0 mult=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 sa=0 sb=0 sd=0 mult=32
.ends
