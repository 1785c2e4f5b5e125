* no subcircuit of the unit device
.subckt other_fet d g s b
.ends
