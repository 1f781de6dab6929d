* tdc tap delays with threshold offsets
* One ref edge runs the line while fb stays low. The tdc here is a copy of the signed-off
* subcircuit with its own delvtrand on every transistor.

.include @header@
.include @copy@
.include @kit@

.param tref=@tref@

* supply ramp: the TSPC nodes float in a DC solution, so the run starts from zero
vdd vdd 0 pwl(0 0 20p {vdd})

* ref, fb and en through kit inverters
vref sref 0 pwl(0 0 {tref-10p} 0 {tref+10p} {vdd})
vfb sfb 0 0
ven sen 0 0
xref1 sref vdd 0 ref1 INVx1_ASAP7_75t_R
xref2 ref1 vdd 0 ref INVx1_ASAP7_75t_R
xfb1 sfb vdd 0 fb1 INVx1_ASAP7_75t_R
xfb2 fb1 vdd 0 fb INVx1_ASAP7_75t_R
xen sen vdd 0 en INVx1_ASAP7_75t_R

xdut vdd 0 ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* KLU runs this deck faster than the default solver, with the same results
.options klu

.control
set noaskquit
tran 1p @stop@ 0 1p uic
@measures@
let end_time = time[length(time)-1]
print end_time
.endc
