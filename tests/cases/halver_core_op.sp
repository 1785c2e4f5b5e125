halver core operating point
* ------------------------------------------------------------------------------
* halver_core_op.sp   Plain 64-unit core at 200 uA, VG held
* ------------------------------------------------------------------------------
.include models.spice
.include params.spice
.temp 27

* sources
vg vg 0 {vg_volts}
vna na 0 {drain_volts}
vnb nb 0 {drain_volts}
iin in 0 200u

* half A
xa1 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa2 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa3 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa4 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa5 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa6 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa7 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa8 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa9 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa10 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa11 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa12 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa13 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa14 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa15 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa16 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa17 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa18 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa19 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa20 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa21 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa22 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa23 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa24 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa25 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa26 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa27 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa28 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa29 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa30 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa31 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xa32 na vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}

* half B
xb1 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb2 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb3 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb4 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb5 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb6 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb7 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb8 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb9 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb10 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb11 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb12 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb13 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb14 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb15 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb16 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb17 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb18 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb19 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb20 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb21 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb22 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb23 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb24 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb25 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb26 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb27 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb28 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb29 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb30 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb31 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}
xb32 nb vg in 0 sky130_fd_pr__nfet_01v8 w={unit_w} l={unit_l}

.control
op
let unit_vgs = v(vg) - v(in)
let halves = i(vna) + i(vnb)
echo block core
print unit_vgs
print v(in)
print halves
.endc
.end
