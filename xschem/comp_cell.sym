v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 60 70 60 {}
L 4 -70 -60 -70 60 {}
L 4 70 -60 70 60 {}
L 4 -90 -40 -70 -40 {}
L 4 90 -40 70 -40 {}
L 4 -90 0 -70 0 {}
L 4 -90 40 -70 40 {}
L 4 0 -80 0 -60 {}
L 4 0 80 0 60 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=SENSE dir=in}
B 5 87.5 -42.5 92.5 -37.5 {name=INJ dir=out}
B 5 -92.5 -2.5 -87.5 2.5 {name=VBC dir=in}
B 5 -92.5 37.5 -87.5 42.5 {name=VBN dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {SENSE} -65 -46 0 0 0.2 0.2 {}
T {INJ} 65 -46 0 1 0.2 0.2 {}
T {VBC} -65 -6 0 0 0.2 0.2 {}
T {VBN} -65 34 0 0 0.2 0.2 {}
T {VDD} 0 -56 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 44 0 0 0.2 0.2 {hcenter=true}
T {@symname} -65 -96 0 0 0.25 0.25 {}
T {@name} -65 82 0 0 0.2 0.2 {}
