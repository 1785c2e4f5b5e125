v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* halver_trimcell.sch   One trim cell steered to either half
* ------------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {cell and switches} -260 -320 0 0 0.4 0.4 {}
C {devices/iopin.sym} -260 -440 0 0 {name=p1 lab=TT}
C {devices/iopin.sym} -260 -410 0 0 {name=p2 lab=VG}
C {devices/iopin.sym} -260 -380 0 0 {name=p3 lab=NA}
C {devices/iopin.sym} -260 -350 0 0 {name=p4 lab=NB}
C {devices/ipin.sym} -100 -440 0 0 {name=p5 lab=SA}
C {devices/ipin.sym} -100 -410 0 0 {name=p6 lab=SB}
C {devices/iopin.sym} -100 -380 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -140 -220 0 0 {name=MSA
W="tcleval($halver_switch_w)"
L="tcleval($halver_switch_l)"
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
C {devices/lab_pin.sym} -120 -250 0 1 {name=l1 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} -160 -220 0 0 {name=l2 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} -120 -190 0 1 {name=l3 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -120 -220 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 60 -220 0 0 {name=MSB
W="tcleval($halver_switch_w)"
L="tcleval($halver_switch_l)"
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
C {devices/lab_pin.sym} 80 -250 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 40 -220 0 0 {name=l6 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 80 -190 0 1 {name=l7 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 80 -220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -40 -90 0 0 {name=MD
W="tcleval($halver_trim_w)"
L="tcleval($halver_trim_l)"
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
C {devices/lab_pin.sym} -20 -120 0 1 {name=l9 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} -60 -90 0 0 {name=l10 sig_type=std_logic lab=VG}
C {devices/lab_pin.sym} -20 -60 0 1 {name=l11 sig_type=std_logic lab=TT}
C {devices/lab_pin.sym} -20 -90 0 1 {name=l12 sig_type=std_logic lab=VSS}
