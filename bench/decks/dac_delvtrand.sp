* The DAC's unit source (2 fins at 2560 nm) with and without a 12 mV delvtrand. The source-gate
* voltage that gives 0.2 uA must move by 12 mV, or instance offsets are not reaching the model.

.include @header@

vsg s gp 0.3
vs s 0 {vdd}
vd0 d0 0 0.45
vd1 d1 0 0.45
Np0 d0 gp s s pmos_rvt l=2560n nfin=2
Np1 d1 gp s s pmos_rvt l=2560n nfin=2 delvtrand=0.012

.control
set noaskquit
dc vsg 0.1 0.6 0.5m
let ip0 = i(vd0)
let ip1 = i(vd1)
let source_gate = v(s) - v(gp)
meas dc vsg_base find source_gate when ip0=0.2u
meas dc vsg_offset find source_gate when ip1=0.2u
meas dc shifted find ip1 when ip0=0.2u
let ratio = shifted / 0.2u
print ratio
.endc
