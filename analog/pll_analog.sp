* nenuphar-clock analog core
.subckt pll_analog vdd vss ref en rst band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 fb out

* oscillator
Xdac vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring dco_dac
Xring vdd vss vring en band0 band1 band2 band3 band4 band5 ck dco_ring

* divider and detector
Xdiv vdd vss ck rst fb div16
Xtdc vdd vss ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* forwarded clock
Xbuf vdd vss ck out clkbuf

* wire loads
Cvring vring vss {cwire}
Cck ck vss {cwire}
.ends pll_analog
