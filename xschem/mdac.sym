v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -152 0 0 0.2 0.2 {}
P 4 5 130 -140 -130 -140 -130 140 130 140 130 -140 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vdd dir=inout}
L 7 130 -130 150 -130 {}
T {vdd} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vss dir=inout}
L 7 130 -110 150 -110 {}
T {vss} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=vrefp dir=inout}
L 7 130 -90 150 -90 {}
T {vrefp} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=vrefn dir=inout}
L 7 130 -70 150 -70 {}
T {vrefn} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=vcmi dir=inout}
L 7 130 -50 150 -50 {}
T {vcmi} 125 -54 0 1 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=f1 dir=in}
L 4 -150 -130 -130 -130 {}
T {f1} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=f1b dir=in}
L 4 -150 -110 -130 -110 {}
T {f1b} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=f2 dir=in}
L 4 -150 -90 -130 -90 {}
T {f2} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=f2b dir=in}
L 4 -150 -70 -130 -70 {}
T {f2b} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=f1e dir=in}
L 4 -150 -50 -130 -50 {}
T {f1e} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=f2e dir=in}
L 4 -150 -30 -130 -30 {}
T {f2e} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=eq dir=in}
L 4 -150 -10 -130 -10 {}
T {eq} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=q[5:0] dir=in}
L 4 -150 10 -130 10 {}
T {q[5:0]} -125 6 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=bot_ap[5:0] dir=inout}
L 7 130 -30 150 -30 {}
T {bot_ap[5:0]} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bot_an[5:0] dir=inout}
L 7 130 -10 150 -10 {}
T {bot_an[5:0]} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=bot_bp[5:0] dir=inout}
L 7 130 10 150 10 {}
T {bot_bp[5:0]} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=bot_bn[5:0] dir=inout}
L 7 130 30 150 30 {}
T {bot_bn[5:0]} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=sum_p dir=inout}
L 7 130 50 150 50 {}
T {sum_p} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=sum_n dir=inout}
L 7 130 70 150 70 {}
T {sum_n} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=res_p dir=inout}
L 7 130 90 150 90 {}
T {res_p} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=res_n dir=inout}
L 7 130 110 150 110 {}
T {res_n} 125 106 0 1 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=d[5:0] dir=out}
L 4 130 130 150 130 {}
T {d[5:0]} 125 126 0 1 0.2 0.2 {}
