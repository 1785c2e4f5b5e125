* halver core as xschem writes it: bias, cascode, units and one trim device
.subckt halver IN OUTA OUTB IBIAS TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS
*.PININFO IN:B OUTA:B OUTB:B IBIAS:B TRIM0:I TRIM1:I TRIM2:I TRIM3:I VDD:B VSS:B
XMVG IBIAS IBIAS INR VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XMCA OUTA VC NA VSS sky130_fd_pr__nfet_01v8 L=1.5 W=6.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=32 m=32
XMT1 TT IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=4.5 W=9.0 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
