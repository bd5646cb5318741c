v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -100 80 -100 {}
L 4 -80 100 80 100 {}
L 4 -80 -100 -80 100 {}
L 4 80 -100 80 100 {}
L 4 -100 -80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 60 -80 60 {}
L 4 100 -60 80 -60 {}
L 4 100 -20 80 -20 {}
L 4 100 20 80 20 {}
L 4 100 60 80 60 {}
L 4 0 -120 0 -100 {}
L 4 0 120 0 100 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IREF dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=EN0 dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN1 dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=EN2 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=OFF dir=in}
B 5 97.5 -62.5 102.5 -57.5 {name=VGT dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=VCAS dir=out}
B 5 97.5 17.5 102.5 22.5 {name=VBC dir=out}
B 5 97.5 57.5 102.5 62.5 {name=VBN dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {IREF} -75 -86 0 0 0.2 0.2 {}
T {EN0} -75 -26 0 0 0.2 0.2 {}
T {EN1} -75 -6 0 0 0.2 0.2 {}
T {EN2} -75 14 0 0 0.2 0.2 {}
T {OFF} -75 54 0 0 0.2 0.2 {}
T {VGT} 75 -66 0 1 0.2 0.2 {}
T {VCAS} 75 -26 0 1 0.2 0.2 {}
T {VBC} 75 14 0 1 0.2 0.2 {}
T {VBN} 75 54 0 1 0.2 0.2 {}
T {VDD} 0 -96 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 84 0 0 0.2 0.2 {hcenter=true}
T {@symname} -75 -136 0 0 0.25 0.25 {}
T {@name} -75 122 0 0 0.2 0.2 {}
