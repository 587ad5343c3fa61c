v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
T {@symname} -36 -6 0 0 0.3 0.3 {}
T {@name} 135 -212 0 0 0.2 0.2 {}
P 4 5 130 -200 -130 -200 -130 200 130 200 130 -200 {}
B 5 147.5 -192.5 152.5 -187.5 {name=vdd dir=inout}
L 7 130 -190 150 -190 {}
T {vdd} 125 -194 0 1 0.2 0.2 {}
B 5 147.5 -172.5 152.5 -167.5 {name=vss dir=inout}
L 7 130 -170 150 -170 {}
T {vss} 125 -174 0 1 0.2 0.2 {}
B 5 147.5 -152.5 152.5 -147.5 {name=vrefp dir=inout}
L 7 130 -150 150 -150 {}
T {vrefp} 125 -154 0 1 0.2 0.2 {}
B 5 147.5 -132.5 152.5 -127.5 {name=vrefn dir=inout}
L 7 130 -130 150 -130 {}
T {vrefn} 125 -134 0 1 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=vcmi dir=inout}
L 7 130 -110 150 -110 {}
T {vcmi} 125 -114 0 1 0.2 0.2 {}
B 5 -152.5 -192.5 -147.5 -187.5 {name=vcm dir=in}
L 4 -150 -190 -130 -190 {}
T {vcm} -125 -194 0 0 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=iota dir=inout}
L 7 130 -90 150 -90 {}
T {iota} 125 -94 0 1 0.2 0.2 {}
B 5 -152.5 -172.5 -147.5 -167.5 {name=f1 dir=in}
L 4 -150 -170 -130 -170 {}
T {f1} -125 -174 0 0 0.2 0.2 {}
B 5 -152.5 -152.5 -147.5 -147.5 {name=f1b dir=in}
L 4 -150 -150 -130 -150 {}
T {f1b} -125 -154 0 0 0.2 0.2 {}
B 5 -152.5 -132.5 -147.5 -127.5 {name=f2 dir=in}
L 4 -150 -130 -130 -130 {}
T {f2} -125 -134 0 0 0.2 0.2 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=f2b dir=in}
L 4 -150 -110 -130 -110 {}
T {f2b} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=f1e dir=in}
L 4 -150 -90 -130 -90 {}
T {f1e} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=f2e dir=in}
L 4 -150 -70 -130 -70 {}
T {f2e} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=eq dir=in}
L 4 -150 -50 -130 -50 {}
T {eq} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=gp_ap[5:0] dir=in}
L 4 -150 -30 -130 -30 {}
T {gp_ap[5:0]} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=gn_ap[5:0] dir=in}
L 4 -150 -10 -130 -10 {}
T {gn_ap[5:0]} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=gp_an[5:0] dir=in}
L 4 -150 10 -130 10 {}
T {gp_an[5:0]} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=gn_an[5:0] dir=in}
L 4 -150 30 -130 30 {}
T {gn_an[5:0]} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=gp_bp[5:0] dir=in}
L 4 -150 50 -130 50 {}
T {gp_bp[5:0]} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=gn_bp[5:0] dir=in}
L 4 -150 70 -130 70 {}
T {gn_bp[5:0]} -125 66 0 0 0.2 0.2 {}
B 5 -152.5 87.5 -147.5 92.5 {name=gp_bn[5:0] dir=in}
L 4 -150 90 -130 90 {}
T {gp_bn[5:0]} -125 86 0 0 0.2 0.2 {}
B 5 -152.5 107.5 -147.5 112.5 {name=gn_bn[5:0] dir=in}
L 4 -150 110 -130 110 {}
T {gn_bn[5:0]} -125 106 0 0 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=bot_ap[5:0] dir=inout}
L 7 130 -70 150 -70 {}
T {bot_ap[5:0]} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=bot_an[5:0] dir=inout}
L 7 130 -50 150 -50 {}
T {bot_an[5:0]} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=bot_bp[5:0] dir=inout}
L 7 130 -30 150 -30 {}
T {bot_bp[5:0]} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bot_bn[5:0] dir=inout}
L 7 130 -10 150 -10 {}
T {bot_bn[5:0]} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=sum_p dir=inout}
L 7 130 10 150 10 {}
T {sum_p} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=sum_n dir=inout}
L 7 130 30 150 30 {}
T {sum_n} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=res_p dir=inout}
L 7 130 50 150 50 {}
T {res_p} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=res_n dir=inout}
L 7 130 70 150 70 {}
T {res_n} 125 66 0 1 0.2 0.2 {}
B 5 -152.5 127.5 -147.5 132.5 {name=ota_inp dir=in}
L 4 -150 130 -130 130 {}
T {ota_inp} -125 126 0 0 0.2 0.2 {}
B 5 -152.5 147.5 -147.5 152.5 {name=ota_inn dir=in}
L 4 -150 150 -130 150 {}
T {ota_inn} -125 146 0 0 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=ota_outp dir=out}
L 4 130 90 150 90 {}
T {ota_outp} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=ota_outn dir=out}
L 4 130 110 150 110 {}
T {ota_outn} 125 106 0 1 0.2 0.2 {}
B 5 -152.5 167.5 -147.5 172.5 {name=sensep dir=in}
L 4 -150 170 -130 170 {}
T {sensep} -125 166 0 0 0.2 0.2 {}
B 5 -152.5 187.5 -147.5 192.5 {name=sensen dir=in}
L 4 -150 190 -130 190 {}
T {sensen} -125 186 0 0 0.2 0.2 {}
B 5 147.5 127.5 152.5 132.5 {name=reset dir=in}
L 4 130 130 150 130 {}
T {reset} 125 126 0 1 0.2 0.2 {}
B 5 147.5 147.5 152.5 152.5 {name=resetb dir=in}
L 4 130 150 150 150 {}
T {resetb} 125 146 0 1 0.2 0.2 {}
