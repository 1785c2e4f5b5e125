* units with their sizes and multipliers in quotes and braces
.subckt halver IN OUTA OUTB IBIAS VDD VSS
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L='4.5' W={9.0} nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult='32' m={32}
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L={4.5} W='9.0' nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 sb=0 sd=0 mult={32} m='32'
.ends
