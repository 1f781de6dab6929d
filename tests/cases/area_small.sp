* area estimate case: transistors, a rail and a coupling capacitor, a wire load and a resistor

.subckt area_leaf vdd vss in out nsource=6
Nsource out in vdd vdd pmos_rvt l=40n nfin={nsource}   $ 12 fins by the instance, two gates in series
Nsink out in vss vss nmos_rvt l=20n nfin=3 m=2          $ two devices of 3 fins
Cout out vss {cwire}
.ends area_leaf

.subckt area_top vdd vss in out
Xleaf vdd vss in out area_leaf nsource=12
Cfilter out vss {10f*cscale}
Ccouple in out {4f*cscale}
Rbias out vdd {7.14k*rscale}
.ends area_top
