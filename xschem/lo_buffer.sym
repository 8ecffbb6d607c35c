v {xschem version=3.4.5 file_version=1.2
* ---------------------------------------------------------------------------
* lo_buffer.sym   LO buffer symbol
* ---------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 60 -90 60 90 {}
L 4 60 90 -60 90 {}
L 4 -60 90 -60 -90 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
L 4 -80 -60 -60 -60 {}
T {VDD} -55 -65 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VSS dir=inout}
L 4 -80 -30 -60 -30 {}
T {VSS} -55 -35 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=EN dir=inout}
L 4 -80 0 -60 0 {}
T {EN} -55 -5 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=LOP dir=inout}
L 4 -80 30 -60 30 {}
T {LOP} -55 25 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=LON dir=inout}
L 4 -80 60 -60 60 {}
T {LON} -55 55 0 0 0.2 0.2 {}
B 5 77.5 -17.5 82.5 -12.5 {name=LOA dir=inout}
L 4 60 -15 80 -15 {}
T {LOA} 55 -20 0 1 0.2 0.2 {}
B 5 77.5 12.5 82.5 17.5 {name=LOB dir=inout}
L 4 60 15 80 15 {}
T {LOB} 55 10 0 1 0.2 0.2 {}
T {@symname} -55 -115 0 0 0.25 0.25 {}
T {@name} -55 95 0 0 0.2 0.2 {}
