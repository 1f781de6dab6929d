* tdc codes over input skew
* One measured fb cycle at 400 MHz after power-up. Each point changes only the fb delay;
* the code is read 150 ps after fb falls.

.include @header@
.include @netlist@
.include @kit@

.param tref=@tref@ half=1.25n skew=0
.param tfb={tref+skew}

* supply ramp: the TSPC nodes float in a DC solution, so the run starts from zero
vdd vdd 0 pwl(0 0 20p {vdd})

* ref and fb through kit inverters
vref sref 0 pulse(0 {vdd} {tref-15p} 20p 20p {half-20p} {2*half})
vfb sfb 0 pulse(0 {vdd} {tfb-15p} 20p 20p {half-20p} {2*half})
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
let index = 0
foreach skew @skews@
  alterparam skew = $skew
  reset
  tran 1p @stop@ 0 1p uic
  echo point = $&index
  meas tran ref_rise when v(ref)=@half_vdd@ rise=1 td=200p
  meas tran fb_rise when v(fb)=@half_vdd@ rise=1 td=100p
  meas tran fb_fall when v(fb)=@half_vdd@ fall=1 td=600p
  let read = fb_fall + 150p
@reads@
  let end_time = time[length(time)-1]
  print end_time
  let index = index + 1
end
.endc
