** small stand-ins for the core, its array, its OTA and the OTA's reset switch
.subckt core vdd vss top bottom
+ out
xarray vdd vss top bottom mdac_array
xota vdd vss top out ota
.ends
.subckt mdac_array vdd vss top bottom
XC1 top bottom cap_cmim w=9.2e-6 l=9.2e-6 m=1
XCW1 top vss cparasitic C=45f
XM1 bottom vdd vss vss sg13_lv_nmos w=3u l=0.3u ng=1 m=1
.ends
.subckt ota vdd vss in out
XM2 out in vss vss sg13_lv_nmos w=2u l=0.3u ng=1 m=1
XCW2 out vss cparasitic C=30f
xreset vdd vss in out bootstrap_switch
.ends
.subckt bootstrap_switch vdd vss vin out
XMswitch1 vin vdd out vss sg13_lv_nmos w=2.2u l=0.13u ng=1 m=1
XCgate_route vin vss cparasitic C=20f
.ends
