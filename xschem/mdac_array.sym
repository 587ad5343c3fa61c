v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -63 -6 0 0 0.3 0.3 {}
T {@name} 135 -162 0 0 0.2 0.2 {}
P 4 5 130 -150 -130 -150 -130 150 130 150 130 -150 {}
B 5 147.5 -142.5 152.5 -137.5 {name=vdd dir=inout}
L 7 130 -140 150 -140 {}
T {vdd} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=vss dir=inout}
L 7 130 -120 150 -120 {}
T {vss} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=vrefp dir=inout}
L 7 130 -100 150 -100 {}
T {vrefp} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=vrefn dir=inout}
L 7 130 -80 150 -80 {}
T {vrefn} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vcmi dir=inout}
L 7 130 -60 150 -60 {}
T {vcmi} 125 -64 0 1 0.2 0.2 {}
B 5 -152.5 -142.5 -147.5 -137.5 {name=f1 dir=in}
L 4 -150 -140 -130 -140 {}
T {f1} -125 -144 0 0 0.2 0.2 {}
B 5 -152.5 -122.5 -147.5 -117.5 {name=f1b dir=in}
L 4 -150 -120 -130 -120 {}
T {f1b} -125 -124 0 0 0.2 0.2 {}
B 5 -152.5 -102.5 -147.5 -97.5 {name=f2 dir=in}
L 4 -150 -100 -130 -100 {}
T {f2} -125 -104 0 0 0.2 0.2 {}
B 5 -152.5 -82.5 -147.5 -77.5 {name=f2b dir=in}
L 4 -150 -80 -130 -80 {}
T {f2b} -125 -84 0 0 0.2 0.2 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=f1e dir=in}
L 4 -150 -60 -130 -60 {}
T {f1e} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=f2e dir=in}
L 4 -150 -40 -130 -40 {}
T {f2e} -125 -44 0 0 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=eq dir=in}
L 4 -150 -20 -130 -20 {}
T {eq} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=gp_ap[5:0] dir=in}
L 4 -150 0 -130 0 {}
T {gp_ap[5:0]} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=gn_ap[5:0] dir=in}
L 4 -150 20 -130 20 {}
T {gn_ap[5:0]} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=gp_an[5:0] dir=in}
L 4 -150 40 -130 40 {}
T {gp_an[5:0]} -125 36 0 0 0.2 0.2 {}
B 5 -152.5 57.5 -147.5 62.5 {name=gn_an[5:0] dir=in}
L 4 -150 60 -130 60 {}
T {gn_an[5:0]} -125 56 0 0 0.2 0.2 {}
B 5 -152.5 77.5 -147.5 82.5 {name=gp_bp[5:0] dir=in}
L 4 -150 80 -130 80 {}
T {gp_bp[5:0]} -125 76 0 0 0.2 0.2 {}
B 5 -152.5 97.5 -147.5 102.5 {name=gn_bp[5:0] dir=in}
L 4 -150 100 -130 100 {}
T {gn_bp[5:0]} -125 96 0 0 0.2 0.2 {}
B 5 -152.5 117.5 -147.5 122.5 {name=gp_bn[5:0] dir=in}
L 4 -150 120 -130 120 {}
T {gp_bn[5:0]} -125 116 0 0 0.2 0.2 {}
B 5 -152.5 137.5 -147.5 142.5 {name=gn_bn[5:0] dir=in}
L 4 -150 140 -130 140 {}
T {gn_bn[5:0]} -125 136 0 0 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=bot_ap[5:0] dir=inout}
L 7 130 -40 150 -40 {}
T {bot_ap[5:0]} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bot_an[5:0] dir=inout}
L 7 130 -20 150 -20 {}
T {bot_an[5:0]} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bot_bp[5:0] dir=inout}
L 7 130 0 150 0 {}
T {bot_bp[5:0]} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bot_bn[5:0] dir=inout}
L 7 130 20 150 20 {}
T {bot_bn[5:0]} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=sum_p dir=inout}
L 7 130 40 150 40 {}
T {sum_p} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=sum_n dir=inout}
L 7 130 60 150 60 {}
T {sum_n} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=res_p dir=inout}
L 7 130 80 150 80 {}
T {res_p} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=res_n dir=inout}
L 7 130 100 150 100 {}
T {res_n} 125 96 0 1 0.2 0.2 {}
