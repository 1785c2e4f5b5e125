v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* halver.sch   Cascoded current halver with its bias
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {bias} -880 -520 0 0 0.4 0.4 {}
T {core and cascodes} -180 -400 0 0 0.4 0.4 {}
T {dummy rings, gates on VG and VC} 300 -400 0 0 0.4 0.4 {}
T {trim} 560 -520 0 0 0.4 0.4 {}
C {devices/iopin.sym} -860 -720 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -860 -690 0 0 {name=p2 lab=OUTA}
C {devices/iopin.sym} -860 -660 0 0 {name=p3 lab=OUTB}
C {devices/iopin.sym} -860 -630 0 0 {name=p4 lab=IBIAS}
C {devices/ipin.sym} -700 -720 0 0 {name=p5 lab=TRIM0}
C {devices/ipin.sym} -700 -690 0 0 {name=p6 lab=TRIM1}
C {devices/ipin.sym} -700 -660 0 0 {name=p7 lab=TRIM2}
C {devices/ipin.sym} -700 -630 0 0 {name=p8 lab=TRIM3}
C {devices/iopin.sym} -860 -600 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -860 -570 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -700 -440 0 0 {name=MPD
W="tcleval($halver_pfet_w)"
L="tcleval($halver_pfet_l)"
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -410 0 1 {name=l1 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -720 -440 0 0 {name=l2 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -680 -470 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -680 -440 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} -460 -440 0 0 {name=MPF
W="tcleval($halver_pfet_w)"
L="tcleval($halver_pfet_l)"
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -410 0 1 {name=l5 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -480 -440 0 0 {name=l6 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -440 -470 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -440 -440 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -460 -300 0 0 {name=MCR
W="tcleval($halver_cas_w)"
L="tcleval($halver_cas_l)"
nf=1
mult="tcleval($halver_cas_units)"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -330 0 1 {name=l9 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -480 -300 0 0 {name=l10 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -440 -270 0 1 {name=l11 sig_type=std_logic lab=NAR}
C {devices/lab_pin.sym} -440 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -460 -170 0 0 {name=MK
W="tcleval($halver_k_w)"
L="tcleval($halver_k_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {devices/lab_pin.sym} -440 -200 0 1 {name=l13 sig_type=std_logic lab=NAR}
C {devices/lab_pin.sym} -480 -170 0 0 {name=l14 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -440 -140 0 1 {name=l15 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} -440 -170 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -860 -170 0 0 {name=MVG
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult="tcleval($halver_vg_units)"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -840 -200 0 1 {name=l16 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -880 -170 0 0 {name=l17 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -840 -140 0 1 {name=l18 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} -840 -170 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -700 -170 0 0 {name=MMR
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult="tcleval($halver_mirror_units)"
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -680 -200 0 1 {name=l20 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -720 -170 0 0 {name=l21 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -680 -140 0 1 {name=l22 sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} -680 -170 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -600 -40 0 0 {name=RIN[0:0]
L="tcleval($halver_rin_l)"
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 -70 0 1 {name=lrin_top sig_type=std_logic lab=INR}
C {devices/lab_pin.sym} -600 -10 0 1 {name=lrin_bottom sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -620 -40 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 -300 0 0 {name=MCA
W="tcleval($halver_cas_w)"
L="tcleval($halver_cas_l)"
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -330 0 1 {name=l27 sig_type=std_logic lab=OUTA}
C {devices/lab_pin.sym} -180 -300 0 0 {name=l28 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} -140 -270 0 1 {name=l29 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -140 -300 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 -170 0 0 {name=MA
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -140 -200 0 1 {name=l31 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -180 -170 0 0 {name=l32 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -140 -140 0 1 {name=l33 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} -140 -170 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -300 0 0 {name=MCB
W="tcleval($halver_cas_w)"
L="tcleval($halver_cas_l)"
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -330 0 1 {name=l35 sig_type=std_logic lab=OUTB}
C {devices/lab_pin.sym} 60 -300 0 0 {name=l36 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 100 -270 0 1 {name=l37 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 80 -170 0 0 {name=MB
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult=32
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -200 0 1 {name=l39 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 60 -170 0 0 {name=l40 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l41 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 100 -170 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -300 0 0 {name=MDC
W="tcleval($halver_cas_w)"
L="tcleval($halver_cas_l)"
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -330 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -300 0 0 {name=l44 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 340 -270 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -300 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 320 -170 0 0 {name=MDU
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult=36
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 340 -200 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l48 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 340 -140 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 340 -170 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 -170 0 0 {name=MT1
W="tcleval($halver_unit_w)"
L="tcleval($halver_unit_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l55 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l56 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 600 -140 0 1 {name=l57 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 600 -170 0 1 {name=l58 sig_type=std_logic lab=VSS}
C {halver_trimcell.sym} 840 -300 0 0 {name=XFIXED}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l59 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 880 -400 0 1 {name=l60 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 740 -340 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 -340 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 -260 0 0 {name=l63 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l64 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {halver_trimcell.sym} 1140 -300 0 0 {name=XBIT0}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l66 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1180 -400 0 1 {name=l67 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1040 -340 0 0 {name=l68 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 1240 -340 0 1 {name=l69 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 1040 -260 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l71 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1180 -200 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {halver_trimcell.sym} 1440 -300 0 0 {name=XBIT1[1:0]}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l73 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1480 -400 0 1 {name=l74 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1340 -340 0 0 {name=l75 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1540 -340 0 1 {name=l76 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1340 -260 0 0 {name=l77 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l78 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1480 -200 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {halver_trimcell.sym} 1740 -300 0 0 {name=XBIT2[3:0]}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l80 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1780 -400 0 1 {name=l81 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1640 -340 0 0 {name=l82 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1840 -340 0 1 {name=l83 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1640 -260 0 0 {name=l84 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l85 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 1780 -200 0 1 {name=l86 sig_type=std_logic lab=VSS}
C {halver_trimcell.sym} 2040 -300 0 0 {name=XBIT3[7:0]}
C {devices/lab_pin.sym} 2000 -400 0 1 {name=l87 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 2080 -400 0 1 {name=l88 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 1940 -340 0 0 {name=l89 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2140 -340 0 1 {name=l90 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 1940 -260 0 0 {name=l91 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l92 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} 2080 -200 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 -80 0 0 {name=MIP0
W="tcleval($halver_inverter_pw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 -50 0 1 {name=l94 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 820 -80 0 0 {name=l95 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 860 -110 0 1 {name=l96 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 -80 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 50 0 0 {name=MIN0
W="tcleval($halver_inverter_nw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 860 20 0 1 {name=l98 sig_type=std_logic lab=T0B}
C {devices/lab_pin.sym} 820 50 0 0 {name=l99 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 860 80 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 50 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -80 0 0 {name=MIP1
W="tcleval($halver_inverter_pw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -50 0 1 {name=l102 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1120 -80 0 0 {name=l103 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1160 -110 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1160 -80 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1140 50 0 0 {name=MIN1
W="tcleval($halver_inverter_nw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 20 0 1 {name=l106 sig_type=std_logic lab=T1B}
C {devices/lab_pin.sym} 1120 50 0 0 {name=l107 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1160 80 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 50 0 1 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -80 0 0 {name=MIP2
W="tcleval($halver_inverter_pw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -50 0 1 {name=l110 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1420 -80 0 0 {name=l111 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1460 -110 0 1 {name=l112 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 -80 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1440 50 0 0 {name=MIN2
W="tcleval($halver_inverter_nw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 20 0 1 {name=l114 sig_type=std_logic lab=T2B}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l115 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1460 80 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 50 0 1 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1740 -80 0 0 {name=MIP3
W="tcleval($halver_inverter_pw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 -50 0 1 {name=l118 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 1720 -80 0 0 {name=l119 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1760 -110 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l121 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1740 50 0 0 {name=MIN3
W="tcleval($halver_inverter_nw)"
L="tcleval($halver_inverter_l)"
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1760 20 0 1 {name=l122 sig_type=std_logic lab=T3B}
C {devices/lab_pin.sym} 1720 50 0 0 {name=l123 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 1760 80 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 50 0 1 {name=l125 sig_type=std_logic lab=VSS}
