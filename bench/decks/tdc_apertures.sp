* tdc latch apertures with threshold offsets
* The tdc here is a copy of the signed-off subcircuit with its own delvtrand on every
* transistor and each latch input brought out to its own pin. One fb edge makes the common
* latch clock fall, and each latch input rises at its own time from a line stage copy, so
* every latch is tried at its own lead in the same run. ref stays low and the line is idle.

.include @header@
.include @netlist@
.include @copy@
.include @kit@

.param tfb=@tfb@

* supply ramp: the TSPC nodes float in a DC solution, so the run starts from zero
vdd vdd 0 pwl(0 0 20p {vdd})

* ref, fb and en through kit inverters
vref sref 0 0
vfb sfb 0 pwl(0 0 {tfb-10p} 0 {tfb+10p} {vdd})
ven sen 0 0
xref1 sref vdd 0 ref1 INVx1_ASAP7_75t_R
xref2 ref1 vdd 0 ref INVx1_ASAP7_75t_R
xfb1 sfb vdd 0 fb1 INVx1_ASAP7_75t_R
xfb2 fb1 vdd 0 fb INVx1_ASAP7_75t_R
xen sen vdd 0 en INVx1_ASAP7_75t_R

xdut vdd 0 ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 tdc_apertures

* latch inputs
* Each input is the middle node of a nominal line stage fed by a kit inverter, so its edge
* and load are those of a tap.
@drivers@

* KLU runs this deck faster than the default solver, with the same results
.options klu

.control
set noaskquit
tran 1p @stop@ 0 1p uic
meas tran ck_high find v(xdut.ck) at=@ck_check@
meas tran ck_fall when v(xdut.ck)=@half_vdd@ fall=1 td=@tfb@
let read = ck_fall + @read_delay@
@measures@
let end_time = time[length(time)-1]
print end_time
.endc
