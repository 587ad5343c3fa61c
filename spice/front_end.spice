* Input network of the stage: bias, sub-ADC, bootstrapped switches and both channels' arrays.
* The stage adds the clock generator and the OTA; the benches load the residue with a second copy of this block
* that takes the stage's phases in antiphase.

.include sub_adc.spice

.subckt front_end vdd vss inp inn vrefp vrefn ibias iota vcmi sum_p sum_n res_p res_n
+ f1 f1b f2 f2b f1e f2e strobe eq d5 d4 d3 d2 d1 d0
xbias vdd vss ibias iota vcmi bias
xsub vdd vss inp inn vrefp vrefn strobe q5 q4 q3 q2 q1 q0 sub_adc

* channel a samples on f1, channel b on f2
xswap vdd vss f1 f1b inp bot_ap0 bot_ap1 bot_ap2 bot_ap3 bot_ap4 bot_ap5 bootstrap_switch
xswan vdd vss f1 f1b inn bot_an0 bot_an1 bot_an2 bot_an3 bot_an4 bot_an5 bootstrap_switch
xswbp vdd vss f2 f2b inp bot_bp0 bot_bp1 bot_bp2 bot_bp3 bot_bp4 bot_bp5 bootstrap_switch
xswbn vdd vss f2 f2b inn bot_bn0 bot_bn1 bot_bn2 bot_bn3 bot_bn4 bot_bn5 bootstrap_switch

xmdac vdd vss vrefp vrefn vcmi f1 f1b f2 f2b f1e f2e eq q5 q4 q3 q2 q1 q0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ sum_p sum_n res_p res_n d5 d4 d3 d2 d1 d0 mdac

* input pins to both channels and the comparators
xwirep inp vss cparasitic c=40f
xwiren inn vss cparasitic c=40f
.ends front_end
