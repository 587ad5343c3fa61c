v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -58.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -132 0 0 0.2 0.2 {}
P 4 5 130 -120 -130 -120 -130 160 130 160 130 -120 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vdd dir=inout}
L 7 130 -110 150 -110 {}
T {vdd} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vss dir=inout}
L 7 130 -90 150 -90 {}
T {vss} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=clk dir=in}
L 4 -150 -110 -130 -110 {}
T {clk} -125 -114 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=f1 dir=out}
L 4 130 -70 150 -70 {}
T {f1} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=f1b dir=out}
L 4 130 -50 150 -50 {}
T {f1b} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=f2 dir=out}
L 4 130 -30 150 -30 {}
T {f2} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=f2b dir=out}
L 4 130 -10 150 -10 {}
T {f2b} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=f1e dir=out}
L 4 130 10 150 10 {}
T {f1e} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=f2e dir=out}
L 4 130 30 150 30 {}
T {f2e} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=strobe dir=out}
L 4 130 50 150 50 {}
T {strobe} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=eq dir=out}
L 4 130 70 150 70 {}
T {eq} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=phase dir=out}
L 4 130 90 150 90 {}
T {phase} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=capture dir=out}
L 4 130 110 150 110 {}
T {capture} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=reset dir=out}
L 4 130 130 150 130 {}
T {reset} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=resetb dir=out}
L 4 130 150 150 150 {}
T {resetb} 125 146 0 1 0.2 0.2 {}
