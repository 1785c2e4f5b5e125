# ------------------------------------------------------------------------------
# rules.tcl   Device table and drawing rules for sky130A
# ------------------------------------------------------------------------------
namespace eval koumat::rules {
    # device: diffusion, contacts, body tap, well, tie net, least W and L, largest W and L (um)
    variable devices {
        nfet_01v8 {diff ndiff contact ndiffc tap psd tap_contact psc well {}    tie VSS wmin 0.42 lmin 0.15 wmax 100 lmax 100 model sky130_fd_pr__nfet_01v8}
        pfet_01v8 {diff pdiff contact pdiffc tap nsd tap_contact nsc well nwell tie VDD wmin 0.42 lmin 0.15 wmax 100 lmax 100 model sky130_fd_pr__pfet_01v8}
    }

    # unit geometry
    variable grid      0.005
    variable sd        0.36
    variable gap_x     0.95
    variable strip     0.29
    variable contact   0.17
    variable bottom    0.60
    variable margin_y  0.90
    variable bus_space 0.30
    variable bus_least 0.40
    variable slot      0.60
    variable slot_step 0.90
    variable edge      2.00
    variable well_over 0.40
    variable ring_band 0.57
}

proc koumat::rules::device {name} {
    variable devices
    if {![dict exists $devices $name]} {
        error "-device: unknown device '$name' (known: [join [dict keys $devices] {, }])"
    }
    return [dict get $devices $name]
}

# a size in um: a number on the manufacturing grid inside the device's range
proc koumat::rules::size {option value device} {
    variable grid
    set rule [device $device]
    if {![string is double -strict $value]} {
        error "$option: '$value' is not a number"
    }
    set key [string range $option 1 end]
    set least [dict get $rule ${key}min]
    set most [dict get $rule ${key}max]
    if {$value < $least || $value > $most} {
        error "$option: $value um is outside $least to $most um for $device"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$option: $value um is off the $grid um grid"
    }
    return $value
}

proc koumat::rules::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}
