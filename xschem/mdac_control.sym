v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -72 -6 0 0 0.3 0.3 {}
T {@name} 135 -122 0 0 0.2 0.2 {}
P 4 5 130 -110 -130 -110 -130 110 130 110 130 -110 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vdd dir=inout}
L 7 130 -100 150 -100 {}
T {vdd} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vss dir=inout}
L 7 130 -80 150 -80 {}
T {vss} 125 -84 0 1 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=f1 dir=in}
L 4 -150 -100 -130 -100 {}
T {f1} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=f1b dir=in}
L 4 -150 -80 -130 -80 {}
T {f1b} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=f2 dir=in}
L 4 -150 -60 -130 -60 {}
T {f2} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=f2b dir=in}
L 4 -150 -40 -130 -40 {}
T {f2b} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=q[5:0] dir=in}
L 4 -150 -20 -130 -20 {}
T {q[5:0]} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=gp_ap[5:0] dir=out}
L 4 130 -60 150 -60 {}
T {gp_ap[5:0]} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=gn_ap[5:0] dir=out}
L 4 130 -40 150 -40 {}
T {gn_ap[5:0]} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=gp_an[5:0] dir=out}
L 4 130 -20 150 -20 {}
T {gp_an[5:0]} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=gn_an[5:0] dir=out}
L 4 130 0 150 0 {}
T {gn_an[5:0]} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=gp_bp[5:0] dir=out}
L 4 130 20 150 20 {}
T {gp_bp[5:0]} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=gn_bp[5:0] dir=out}
L 4 130 40 150 40 {}
T {gn_bp[5:0]} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=gp_bn[5:0] dir=out}
L 4 130 60 150 60 {}
T {gp_bn[5:0]} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=gn_bn[5:0] dir=out}
L 4 130 80 150 80 {}
T {gn_bn[5:0]} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=d[5:0] dir=out}
L 4 130 100 150 100 {}
T {d[5:0]} 125 96 0 1 0.2 0.2 {}
