v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
L 4 -120 -60 -100 -60 {}
L 4 -120 -20 -100 -20 {}
L 4 120 -40 100 -40 {}
L 4 120 40 100 40 {}
L 4 -120 20 -100 20 {}
L 4 -120 60 -100 60 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=IREF dir=in}
B 5 -122.5 -22.5 -117.5 -17.5 {name=VGT dir=in}
B 5 117.5 -42.5 122.5 -37.5 {name=VTRIMG dir=out}
B 5 117.5 37.5 122.5 42.5 {name=VTRIMD dir=out}
B 5 -122.5 17.5 -117.5 22.5 {name=VREPG dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=VREPD dir=in}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {IREF} -95 -66 0 0 0.2 0.2 {}
T {VGT} -95 -26 0 0 0.2 0.2 {}
T {VREPG} -95 14 0 0 0.2 0.2 {}
T {VREPD} -95 54 0 0 0.2 0.2 {}
T {VTRIMG} 95 -46 0 1 0.2 0.2 {}
T {VTRIMD} 95 34 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} -95 -136 0 0 0.25 0.25 {}
T {@name} -95 122 0 0 0.2 0.2 {}
