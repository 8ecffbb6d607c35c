v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
T {---------------------------------------------------------------------------
bias.sym   Bias block symbol
---------------------------------------------------------------------------} -80 -190 0 0 0.2 0.2 {hide=true}
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=VDD dir=inout}
L 4 -80 -90 -60 -90 {}
T {VDD} -55 -96 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=VSS dir=inout}
L 4 -80 -70 -60 -70 {}
T {VSS} -55 -76 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=EN dir=inout}
L 4 -80 -50 -60 -50 {}
T {EN} -55 -56 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=VBN dir=inout}
L 4 -80 -30 -60 -30 {}
T {VBN} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=VBP dir=inout}
L 4 -80 -10 -60 -10 {}
T {VBP} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=VGN dir=inout}
L 4 -80 10 -60 10 {}
T {VGN} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VGP dir=inout}
L 4 -80 30 -60 30 {}
T {VGP} -55 24 0 0 0.2 0.2 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VBF dir=inout}
L 4 -80 50 -60 50 {}
T {VBF} -55 44 0 0 0.2 0.2 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VBG dir=inout}
L 4 -80 70 -60 70 {}
T {VBG} -55 64 0 0 0.2 0.2 {}
B 5 -82.5 87.5 -77.5 92.5 {name=SETTLE dir=inout}
L 4 -80 90 -60 90 {}
T {SETTLE} -55 84 0 0 0.2 0.2 {}
T {@symname} 0 -130 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 115 0 0 0.25 0.25 {hcenter=true}
