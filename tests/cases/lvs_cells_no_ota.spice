.subckt core vdd vss top bottom
xarray vdd vss top bottom mdac_array
.ends
.subckt mdac_array vdd vss top bottom
XC1 top bottom cap_cmim w=9.2e-6 l=9.2e-6 m=1
.ends
