* delvtrand check on the kit's BSIM-CMG devices
* Each pair has one device with delvtrand=0.05. The gate voltage that gives 3 uA with
* and without it must differ by 50 mV, or instance offsets are not reaching the model.

.include @header@

vg g 0 0.35
vsg s gp 0.35
vn0 dn0 0 {vdd}
vn1 dn1 0 {vdd}
vp0 dp0 0 0
vp1 dp1 0 0
vs s 0 {vdd}
Nn0 dn0 g 0 0 nmos_rvt l=20n nfin=1
Nn1 dn1 g 0 0 nmos_rvt l=20n nfin=1 delvtrand=0.05
Np0 dp0 gp s s pmos_rvt l=20n nfin=1
Np1 dp1 gp s s pmos_rvt l=20n nfin=1 delvtrand=0.05

.control
set noaskquit
dc vg 0.1 0.6 2m
let in0 = -i(vn0)
let in1 = -i(vn1)
meas dc vgn_base find v(g) when in0=3u
meas dc vgn_offset find v(g) when in1=3u
dc vsg 0.1 0.6 2m
let ip0 = i(vp0)
let ip1 = i(vp1)
let source_gate = v(s) - v(gp)
meas dc vgp_base find source_gate when ip0=3u
meas dc vgp_offset find source_gate when ip1=3u
.endc
