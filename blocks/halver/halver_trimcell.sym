v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------------------
* halver_trimcell.sym   Halver trim cell symbol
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
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -40 80 -40 100 {}
L 4 -100 40 -80 40 {}
L 4 -40 -100 -40 -80 {}
L 4 40 -100 40 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 80 -40 100 -40 {}
L 4 40 80 40 100 {}
B 5 -42.5 97.5 -37.5 102.5 {name=TT dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=VG dir=inout}
B 5 -42.5 -102.5 -37.5 -97.5 {name=NA dir=inout}
B 5 37.5 -102.5 42.5 -97.5 {name=NB dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SA dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=SB dir=in}
B 5 37.5 97.5 42.5 102.5 {name=VSS dir=inout}
T {@symname} -55 -15 0 0 0.3 0.3 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {NA} -45 -75 0 0 0.2 0.2 {}
T {NB} 35 -75 0 0 0.2 0.2 {}
T {SA} -75 -47 0 0 0.2 0.2 {}
T {SB} 75 -47 0 1 0.2 0.2 {}
T {VG} -75 33 0 0 0.2 0.2 {}
T {TT} -45 60 0 0 0.2 0.2 {}
T {VSS} 35 60 0 0 0.2 0.2 {}
