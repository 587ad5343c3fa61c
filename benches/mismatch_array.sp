* mismatch_array: each channel's gain and segment weights of mdac_array with the kit's mismatch, ideal OTA and timing

* Each side runs as its own inverting stage: an ideal amplifier (gain 1e5, 1.6 GHz) holds its summing node at
* 0.275 V, the level that puts its output near vcm after Cf was reset at vcmi, so the two sides and the two channels
* share nothing but the array's own switches. Bottom plates sample through ideal 100 ohm switches. Half periods are
* 25 ns, with the stage's edges after each clock edge (f1e and f2e 0.3 ns, f1 and f2 0.8 ns, the next phase 2.8 ns,
* eq in between). The reference switches close 0.2 ns after the connect switches, as behind the real drivers.

vdd vdd 0 {vdd}
vrefp vrefp 0 0.7875
vrefn vrefn 0 0.4125
vcmi vcmi 0 0.2
vcm vcm 0 0.6
vvirtual virtual 0 0.275

xarray vdd 0 vrefp vrefn vcmi f1 f1b f2 f2b f1e f2e eq
+ gp_ap5 gp_ap4 gp_ap3 gp_ap2 gp_ap1 gp_ap0 gn_ap5 gn_ap4 gn_ap3 gn_ap2 gn_ap1 gn_ap0
+ gp_an5 gp_an4 gp_an3 gp_an2 gp_an1 gp_an0 gn_an5 gn_an4 gn_an3 gn_an2 gn_an1 gn_an0
+ gp_bp5 gp_bp4 gp_bp3 gp_bp2 gp_bp1 gp_bp0 gn_bp5 gn_bp4 gn_bp3 gn_bp2 gn_bp1 gn_bp0
+ gp_bn5 gp_bn4 gp_bn3 gp_bn2 gp_bn1 gp_bn0 gn_bn5 gn_bn4 gn_bn3 gn_bn2 gn_bn1 gn_bn0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ sum_p sum_n res_p res_n mdac_array

* Ideal amplifier on each side. The 1 Gohm ties give the summing nodes a level before the first phase, and
* carry no current once a loop is closed.
rtiep sum_p virtual 1g
rtien sum_n virtual 1g
gotap res_p 0 sum_p virtual 10m
rotap res_p vcm 10meg
cotap res_p 0 1p
gotan res_n 0 sum_n virtual 10m
rotan res_n vcm 10meg
cotan res_n 0 1p

* phases: channel a samples while f1 is high, b while f2 is high
.param half=25n edge=50p
vf1 f1 0 pulse(0 {vdd} 2.8n {edge} {edge} {half-2n-edge} {2*half})
vf1b f1b 0 pulse({vdd} 0 2.8n {edge} {edge} {half-2n-edge} {2*half})
vf1e f1e 0 pulse(0 {vdd} 2.8n {edge} {edge} {half-2.5n-edge} {2*half})
vf2 f2 0 pulse(0 {vdd} {half+2.8n} {edge} {edge} {half-2n-edge} {2*half})
vf2b f2b 0 pulse({vdd} 0 {half+2.8n} {edge} {edge} {half-2n-edge} {2*half})
vf2e f2e 0 pulse(0 {vdd} {half+2.8n} {edge} {edge} {half-2.5n-edge} {2*half})
veq eq 0 pulse(0 {vdd} {half+1.2n} {edge} {edge} {1.1n-edge} {half})
vf1g f1g 0 pulse(0 1 3n {edge} {edge} {half-2n-edge} {2*half})
vf2g f2g 0 pulse(0 1 {half+3n} {edge} {edge} {half-2n-edge} {2*half})

* bottom plates to the inputs
.model sampler sw vt=0.6 vh=0.05 ron=100 roff=1e12
sap5 bot_ap5 inp f1 0 sampler
sap4 bot_ap4 inp f1 0 sampler
sap3 bot_ap3 inp f1 0 sampler
sap2 bot_ap2 inp f1 0 sampler
sap1 bot_ap1 inp f1 0 sampler
sap0 bot_ap0 inp f1 0 sampler
san5 bot_an5 inn f1 0 sampler
san4 bot_an4 inn f1 0 sampler
san3 bot_an3 inn f1 0 sampler
san2 bot_an2 inn f1 0 sampler
san1 bot_an1 inn f1 0 sampler
san0 bot_an0 inn f1 0 sampler
sbp5 bot_bp5 inp f2 0 sampler
sbp4 bot_bp4 inp f2 0 sampler
sbp3 bot_bp3 inp f2 0 sampler
sbp2 bot_bp2 inp f2 0 sampler
sbp1 bot_bp1 inp f2 0 sampler
sbp0 bot_bp0 inp f2 0 sampler
sbn5 bot_bn5 inn f2 0 sampler
sbn4 bot_bn4 inn f2 0 sampler
sbn3 bot_bn3 inn f2 0 sampler
sbn2 bot_bn2 inn f2 0 sampler
sbn1 bot_bn1 inn f2 0 sampler
sbn0 bot_bn0 inn f2 0 sampler

* Segment k of a channel goes to VREFP on the p side and VREFN on the n side when code exceeds k, during that
* channel's amplify phase, and every reference switch is off while it samples.
bgpap5 gp_ap5 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-5-0.5))
bgnap5 gn_ap5 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-5-0.5))
bgpan5 gp_an5 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-5-0.5)))
bgnan5 gn_an5 0 v=v(vdd)*v(f2g)*u(v(code_a)-5-0.5)
bgpap4 gp_ap4 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-4-0.5))
bgnap4 gn_ap4 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-4-0.5))
bgpan4 gp_an4 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-4-0.5)))
bgnan4 gn_an4 0 v=v(vdd)*v(f2g)*u(v(code_a)-4-0.5)
bgpap3 gp_ap3 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-3-0.5))
bgnap3 gn_ap3 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-3-0.5))
bgpan3 gp_an3 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-3-0.5)))
bgnan3 gn_an3 0 v=v(vdd)*v(f2g)*u(v(code_a)-3-0.5)
bgpap2 gp_ap2 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-2-0.5))
bgnap2 gn_ap2 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-2-0.5))
bgpan2 gp_an2 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-2-0.5)))
bgnan2 gn_an2 0 v=v(vdd)*v(f2g)*u(v(code_a)-2-0.5)
bgpap1 gp_ap1 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-1-0.5))
bgnap1 gn_ap1 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-1-0.5))
bgpan1 gp_an1 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-1-0.5)))
bgnan1 gn_an1 0 v=v(vdd)*v(f2g)*u(v(code_a)-1-0.5)
bgpap0 gp_ap0 0 v=v(vdd)*(1-v(f2g)*u(v(code_a)-0-0.5))
bgnap0 gn_ap0 0 v=v(vdd)*v(f2g)*(1-u(v(code_a)-0-0.5))
bgpan0 gp_an0 0 v=v(vdd)*(1-v(f2g)*(1-u(v(code_a)-0-0.5)))
bgnan0 gn_an0 0 v=v(vdd)*v(f2g)*u(v(code_a)-0-0.5)
bgpbp5 gp_bp5 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-5-0.5))
bgnbp5 gn_bp5 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-5-0.5))
bgpbn5 gp_bn5 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-5-0.5)))
bgnbn5 gn_bn5 0 v=v(vdd)*v(f1g)*u(v(code_b)-5-0.5)
bgpbp4 gp_bp4 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-4-0.5))
bgnbp4 gn_bp4 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-4-0.5))
bgpbn4 gp_bn4 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-4-0.5)))
bgnbn4 gn_bn4 0 v=v(vdd)*v(f1g)*u(v(code_b)-4-0.5)
bgpbp3 gp_bp3 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-3-0.5))
bgnbp3 gn_bp3 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-3-0.5))
bgpbn3 gp_bn3 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-3-0.5)))
bgnbn3 gn_bn3 0 v=v(vdd)*v(f1g)*u(v(code_b)-3-0.5)
bgpbp2 gp_bp2 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-2-0.5))
bgnbp2 gn_bp2 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-2-0.5))
bgpbn2 gp_bn2 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-2-0.5)))
bgnbn2 gn_bn2 0 v=v(vdd)*v(f1g)*u(v(code_b)-2-0.5)
bgpbp1 gp_bp1 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-1-0.5))
bgnbp1 gn_bp1 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-1-0.5))
bgpbn1 gp_bn1 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-1-0.5)))
bgnbn1 gn_bn1 0 v=v(vdd)*v(f1g)*u(v(code_b)-1-0.5)
bgpbp0 gp_bp0 0 v=v(vdd)*(1-v(f1g)*u(v(code_b)-0-0.5))
bgnbp0 gn_bp0 0 v=v(vdd)*v(f1g)*(1-u(v(code_b)-0-0.5))
bgpbn0 gp_bn0 0 v=v(vdd)*(1-v(f1g)*(1-u(v(code_b)-0-0.5)))
bgnbn0 gn_bn0 0 v=v(vdd)*v(f1g)*u(v(code_b)-0-0.5)

* Ten samples a channel: one that warms the amplifier up, each code n = 0 to 6 at its centre (n - 3) x 125 mV,
* then +-100 mV at code 3. The input steps 1.5 ns after each clock edge, and each channel's code steps while it
* samples.
vinp inp 0 pwl(
+ 0n 0.6 51.5n 0.6 51.6n 0.4125 101.5n 0.4125 101.6n 0.475 151.5n 0.475 151.6n 0.5375 201.5n 0.5375 201.6n 0.6
+ 251.5n 0.6 251.6n 0.6625 301.5n 0.6625 301.6n 0.725 351.5n 0.725 351.6n 0.7875 401.5n 0.7875 401.6n 0.65
+ 451.5n 0.65 451.6n 0.55)
vinn inn 0 pwl(
+ 0n 0.6 51.5n 0.6 51.6n 0.7875 101.5n 0.7875 101.6n 0.725 151.5n 0.725 151.6n 0.6625 201.5n 0.6625 201.6n 0.6
+ 251.5n 0.6 251.6n 0.5375 301.5n 0.5375 301.6n 0.475 351.5n 0.475 351.6n 0.4125 401.5n 0.4125 401.6n 0.55
+ 451.5n 0.55 451.6n 0.65)
vcodea code_a 0 pwl(
+ 0n 3 51.5n 3 51.6n 0 101.5n 0 101.6n 1 151.5n 1 151.6n 2 201.5n 2 201.6n 3 251.5n 3 251.6n 4 301.5n 4
+ 301.6n 5 351.5n 5 351.6n 6 401.5n 6 401.6n 3)
vcodeb code_b 0 pwl(
+ 0n 3 76.5n 3 76.6n 0 126.5n 0 126.6n 1 176.5n 1 176.6n 2 226.5n 2 226.6n 3 276.5n 3 276.6n 4 326.5n 4
+ 326.6n 5 376.5n 5 376.6n 6 426.5n 6 426.6n 3)

* Plates start at their reset level: in a plain operating point every switch is off, and the first amplify phase
* of channel b drove an output below ground, where the feedback switches conduct with their gates low.
.ic v(xarray.top_ap)=0.2 v(xarray.top_an)=0.2 v(xarray.top_bp)=0.2 v(xarray.top_bn)=0.2
.ic v(xarray.fb_ap)=0.2 v(xarray.fb_an)=0.2 v(xarray.fb_bp)=0.2 v(xarray.fb_bn)=0.2

.option method=gear reltol=1e-5 abstol=1e-12 vntol=1e-7

.control
tran 0.1n 526n 0 0.2n
let vd = vector(10)
let code = vector(10)
let i = 1
while i < 8
  let vd[i] = 0.125*(i - 4)
  let code[i] = i - 1
  let i = i + 1
end
let vd[8] = 0.1
let vd[9] = -0.1
let code[8] = 3
let code[9] = 3
* each residue 0.2 ns before the end of its channel's amplify phase
let residue = v(res_p) - v(res_n)
echo "channel sample input code residue" > residues.txt
let i = 1
while i < 10
  let ta = (2*i + 2)*25n - 0.2n
  let tb = (2*i + 3)*25n - 0.2n
  meas tran ra find residue at=$&ta
  meas tran rb find residue at=$&tb
  let input = vd[i]
  let n = code[i]
  echo "a $&i $&input $&n $&ra" >> residues.txt
  echo "b $&i $&input $&n $&rb" >> residues.txt
  let i = i + 1
end
rusage time
quit
.endc
.end
