v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* halver.sym   Cascoded current halver symbol
* ------------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 200 {}
L 4 80 200 -80 200 {}
L 4 -80 200 -80 -80 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 40 100 40 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 40 -80 40 {}
L 4 -100 80 -80 80 {}
L 4 -100 120 -80 120 {}
L 4 -100 160 -80 160 {}
L 4 0 -100 0 -80 {}
L 4 0 200 0 220 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=IN dir=inout}
B 5 97.5 -42.5 102.5 -37.5 {name=OUTA dir=inout}
B 5 97.5 37.5 102.5 42.5 {name=OUTB dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=IBIAS dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM0 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM1 dir=in}
B 5 -102.5 117.5 -97.5 122.5 {name=TRIM2 dir=in}
B 5 -102.5 157.5 -97.5 162.5 {name=TRIM3 dir=in}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 217.5 2.5 222.5 {name=VSS dir=inout}
T {@symname} -30 -15 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {IN} -75 -7 0 0 0.2 0.2 {}
T {IBIAS} -75 -47 0 0 0.2 0.2 {}
T {TRIM0} -75 33 0 0 0.2 0.2 {}
T {TRIM1} -75 73 0 0 0.2 0.2 {}
T {TRIM2} -75 113 0 0 0.2 0.2 {}
T {TRIM3} -75 153 0 0 0.2 0.2 {}
T {OUTA} 75 -47 0 1 0.2 0.2 {}
T {OUTB} 75 33 0 1 0.2 0.2 {}
T {VDD} 5 -75 0 0 0.2 0.2 {}
T {VSS} 5 180 0 0 0.2 0.2 {}
