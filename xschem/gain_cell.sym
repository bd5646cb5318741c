v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 0 -60 0 -40 {}
L 4 0 60 0 40 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=D dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VCAS dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {G} -55 -6 0 0 0.2 0.2 {}
T {D} 55 -6 0 1 0.2 0.2 {}
T {VCAS} 0 -36 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 24 0 0 0.2 0.2 {hcenter=true}
T {@symname} -55 -76 0 0 0.25 0.25 {}
T {@name} -55 62 0 0 0.2 0.2 {}
