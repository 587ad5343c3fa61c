* Shared-OTA MDAC stage: 2.5 bits, gain 4, two interleaved channels on one OTA

.include front_end.spice

.subckt stage vdd vss inp inn clk vrefp vrefn vcm ibias outp outn d5 d4 d3 d2 d1 d0 phase capture
xclock vdd vss clk f1 f1b f2 f2b f1e f2e strobe eq phase capture reset resetb clock_gen
xfront vdd vss inp inn vrefp vrefn ibias iota vcmi f1 f1b f2 f2b strobe d5 d4 d3 d2 d1 d0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ gp_ap5 gp_ap4 gp_ap3 gp_ap2 gp_ap1 gp_ap0 gn_ap5 gn_ap4 gn_ap3 gn_ap2 gn_ap1 gn_ap0
+ gp_an5 gp_an4 gp_an3 gp_an2 gp_an1 gp_an0 gn_an5 gn_an4 gn_an3 gn_an2 gn_an1 gn_an0
+ gp_bp5 gp_bp4 gp_bp3 gp_bp2 gp_bp1 gp_bp0 gn_bp5 gn_bp4 gn_bp3 gn_bp2 gn_bp1 gn_bp0
+ gp_bn5 gp_bn4 gp_bn3 gp_bn2 gp_bn1 gp_bn0 gn_bn5 gn_bn4 gn_bn3 gn_bn2 gn_bn1 gn_bn0 front_end

* The core's OTA pins are joined to the arrays here: the p side's summing node feeds the inverting input, and the
* CMFB senses the outputs through its own pins.
xcore vdd vss vrefp vrefn vcmi vcm iota f1 f1b f2 f2b f1e f2e eq
+ gp_ap5 gp_ap4 gp_ap3 gp_ap2 gp_ap1 gp_ap0 gn_ap5 gn_ap4 gn_ap3 gn_ap2 gn_ap1 gn_ap0
+ gp_an5 gp_an4 gp_an3 gp_an2 gp_an1 gp_an0 gn_an5 gn_an4 gn_an3 gn_an2 gn_an1 gn_an0
+ gp_bp5 gp_bp4 gp_bp3 gp_bp2 gp_bp1 gp_bp0 gn_bp5 gn_bp4 gn_bp3 gn_bp2 gn_bp1 gn_bp0
+ gp_bn5 gp_bn4 gp_bn3 gp_bn2 gp_bn1 gp_bn0 gn_bn5 gn_bn4 gn_bn3 gn_bn2 gn_bn1 gn_bn0
+ bot_ap5 bot_ap4 bot_ap3 bot_ap2 bot_ap1 bot_ap0 bot_an5 bot_an4 bot_an3 bot_an2 bot_an1 bot_an0
+ bot_bp5 bot_bp4 bot_bp3 bot_bp2 bot_bp1 bot_bp0 bot_bn5 bot_bn4 bot_bn3 bot_bn2 bot_bn1 bot_bn0
+ sum_p sum_n outp outn sum_n sum_p outp outn outp outn reset resetb core
.ends stage
