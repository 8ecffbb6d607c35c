v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -140 60 -140 {}
L 4 60 -140 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -140 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=RFP dir=inout}
B 5 -82.5 -62.5 -77.5 -57.5 {name=RFN dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=LOA dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=LOB dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=VBN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VBP dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=C1 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=C2 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=C3 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=C4 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=SECM dir=inout}
L 4 -80 -120 -60 -120 {}
L 4 -80 -100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 60 40 80 40 {}
L 4 60 60 80 60 {}
L 4 60 80 80 80 {}
L 4 60 100 80 100 {}
L 4 60 120 80 120 {}
T {@symname} -50 -160 0 0 0.3 0.3 {}
T {@name} -50 145 0 0 0.2 0.2 {}
