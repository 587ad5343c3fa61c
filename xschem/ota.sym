v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -31.5 -6 0 0 0.3 0.3 {}
T {@name} 135 -82 0 0 0.2 0.2 {}
P 4 5 130 -70 -130 -70 -130 110 130 110 130 -70 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vdd dir=inout}
L 7 130 -60 150 -60 {}
T {vdd} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vss dir=inout}
L 7 130 -40 150 -40 {}
T {vss} 125 -44 0 1 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=inp dir=in}
L 4 -150 -60 -130 -60 {}
T {inp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=inn dir=in}
L 4 -150 -40 -130 -40 {}
T {inn} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=outp dir=out}
L 4 130 -20 150 -20 {}
T {outp} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=outn dir=out}
L 4 130 0 150 0 {}
T {outn} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=sensep dir=in}
L 4 130 40 150 40 {}
T {sensep} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=sensen dir=in}
L 4 130 60 150 60 {}
T {sensen} 125 56 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=vcm dir=in}
L 4 -150 -20 -130 -20 {}
T {vcm} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=ibias dir=inout}
L 7 130 20 150 20 {}
T {ibias} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=f1 dir=in}
L 4 -150 0 -130 0 {}
T {f1} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=f1b dir=in}
L 4 -150 20 -130 20 {}
T {f1b} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=f2 dir=in}
L 4 -150 40 -130 40 {}
T {f2} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=f2b dir=in}
L 4 -150 60 -130 60 {}
T {f2b} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=reset dir=in}
L 4 -150 80 -130 80 {}
T {reset} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=resetb dir=in}
L 4 -150 100 -130 100 {}
T {resetb} -125 96 0 0 0.2 0.2 {}
