* small halver for the drive edit, with no .ends on the block
.subckt halver IN OUTA OUTB IBIAS TRIM0 VDD VSS
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1
+ ad='int((nf+1)/2) * W/nf * 0.29' m=2
XMPF VC PB VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=4 m=2
XMCR VC VC NAR VSS sky130_fd_pr__nfet_01v8 L=1 W=2
XMK NAR VC INR VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5
XMVG IBIAS IBIAS INR VSS sky130_fd_pr__nfet_01v8 L=2 W=3
XMMR PB IBIAS INR VSS sky130_fd_pr__nfet_01v8 L=2 W=3
XRIN VSS INR VSS sky130_fd_pr__res_high_po_0p35 L=5
XMA NA IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=2 W=3 m=2
XMB NB IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=2 W=3 m=2
XMCA OUTA VC NA VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=2
XMCB OUTB VC NB VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=2
XMDU VSS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=3 m=4
XMDC VSS VC VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 m=4
XMT1 TX IBIAS IN VSS sky130_fd_pr__nfet_01v8 L=2 W=3
XMT2 TT IBIAS TX VSS sky130_fd_pr__nfet_01v8 L=2 W=3
XCELL[1] TT IBIAS NA NB TRIM0 cell
XCELL[0] TT IBIAS NA NB VSS cell
XMIN T0B TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMIP T0B TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84

* trim cell: D steered to NA or NB
.subckt cell TT VG NA NB SA
XMSA NA SA D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMSB NB SB D VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
XMD D VG TT VSS sky130_fd_pr__nfet_01v8 L=4 W=1
.ends
