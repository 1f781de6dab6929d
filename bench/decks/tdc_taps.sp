* tdc tap delays and output timing
* One ref edge runs the line while fb is low, so every tap crossing is seen. fb then
* samples 150 ps late (all ones) and, a cycle later, 150 ps early (all zeros), so each
* output rises and falls once after an fb falling edge. A short fb pulse before the
* first ref edge clears the outputs from their power-up state.

.include @header@
.include @netlist@
.include @kit@

.param half=1.25n tref=@tref@

* supply ramp: the TSPC nodes float in a DC solution, so the run starts from zero
vdd vdd 0 pwl(0 0 20p {vdd})

* ref and fb through kit inverters
vref sref 0 pulse(0 {vdd} {tref-10p} 20p 20p {half-20p} {2*half})
vfb sfb 0 pwl(0 0 {tref-210p} 0 {tref-190p} {vdd} {tref-90p} {vdd} {tref-70p} 0 {tref+140p} 0 {tref+160p} {vdd} {tref+half+140p} {vdd} {tref+half+160p} 0
+ {tref+2*half-160p} 0 {tref+2*half-140p} {vdd} {tref+3*half-160p} {vdd} {tref+3*half-140p} 0)
xref1 sref vdd 0 ref1 INVx1_ASAP7_75t_R
xref2 ref1 vdd 0 ref INVx1_ASAP7_75t_R
xfb1 sfb vdd 0 fb1 INVx1_ASAP7_75t_R
xfb2 fb1 vdd 0 fb INVx1_ASAP7_75t_R

* en from the logic, high
ven sen 0 0
xen sen vdd 0 en INVx1_ASAP7_75t_R

xdut vdd 0 ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 tdc

* logic inputs on every output
xl0 q0 vdd 0 l0 INVx1_ASAP7_75t_R
xl1 q1 vdd 0 l1 INVx1_ASAP7_75t_R
xl2 q2 vdd 0 l2 INVx1_ASAP7_75t_R
xl3 q3 vdd 0 l3 INVx1_ASAP7_75t_R
xl4 q4 vdd 0 l4 INVx1_ASAP7_75t_R
xl5 q5 vdd 0 l5 INVx1_ASAP7_75t_R
xl6 q6 vdd 0 l6 INVx1_ASAP7_75t_R
xl7 q7 vdd 0 l7 INVx1_ASAP7_75t_R
xl8 q8 vdd 0 l8 INVx1_ASAP7_75t_R
xl9 q9 vdd 0 l9 INVx1_ASAP7_75t_R
xl10 q10 vdd 0 l10 INVx1_ASAP7_75t_R
xl11 q11 vdd 0 l11 INVx1_ASAP7_75t_R
xl12 q12 vdd 0 l12 INVx1_ASAP7_75t_R
xl13 q13 vdd 0 l13 INVx1_ASAP7_75t_R
xl14 q14 vdd 0 l14 INVx1_ASAP7_75t_R
xl15 q15 vdd 0 l15 INVx1_ASAP7_75t_R

* KLU runs this deck faster than the default solver, with the same results
.options klu

.control
set noaskquit
tran 1p @stop@ 0 1p uic
meas tran ref_rise when v(ref)=@half_vdd@ rise=1 td=200p
@measures@
let end_time = time[length(time)-1]
print end_time
.endc
