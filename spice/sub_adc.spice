* Sub-ADC: reference ladder and six four-input comparators, thresholds at +-1/16, 3/16, 5/16 of full scale

.subckt sub_adc vdd vss inp inn vrefp vrefn strobe q5 q4 q3 q2 q1 q0
xladder vrefp vrefn vss tap1 tap3 tap5 tap7 tap9 tap11 ladder

* q0 trips first, at -312.5 mV
xcmp0 vdd vss inp inn tap1 tap11 strobe q0 qb0 comparator
xcmp1 vdd vss inp inn tap3 tap9 strobe q1 qb1 comparator
xcmp2 vdd vss inp inn tap5 tap7 strobe q2 qb2 comparator
xcmp3 vdd vss inp inn tap7 tap5 strobe q3 qb3 comparator
xcmp4 vdd vss inp inn tap9 tap3 strobe q4 qb4 comparator
xcmp5 vdd vss inp inn tap11 tap1 strobe q5 qb5 comparator

* decision lines run to both channels' latches
xwire0 q0 vss cparasitic c=10f
xwire1 q1 vss cparasitic c=10f
xwire2 q2 vss cparasitic c=10f
xwire3 q3 vss cparasitic c=10f
xwire4 q4 vss cparasitic c=10f
xwire5 q5 vss cparasitic c=10f
.ends sub_adc
