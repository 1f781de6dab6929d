* div16 behavioural stand-in
* Ripple of four XSPICE toggle flops and an output delay. rst sets the count to 8
* asynchronously, and it is released while ck is static, as in div16, so the first
* rising edge of fb comes on the 16th rising edge of ck after release and fb stays high
* until edge 8. fb_delay is fitted so that the first fb edge after wake lands where the
* transistor deck puts it. Every delay is explicit because XSPICE defaults to 1 ns.
.subckt div16_behavioural vdd vss ck rst fb fb_delay=30p

* to digital
.model div16_behavioural_in adc_bridge (in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
Ain [ck rst] [ck_d rst_d] div16_behavioural_in

* ripple count
.model div16_behavioural_toggle d_tff (clk_delay=1p set_delay=1p reset_delay=1p
+ rise_delay=1p fall_delay=1p ic=0)
Ahigh high_d div16_behavioural_one
.model div16_behavioural_one d_pullup
Alow low_d div16_behavioural_zero
.model div16_behavioural_zero d_pulldown
A1 high_d ck_d low_d rst_d s1 s1b div16_behavioural_toggle
A2 high_d s1b low_d rst_d s2 s2b div16_behavioural_toggle
A3 high_d s2b low_d rst_d s3 s3b div16_behavioural_toggle
A4 high_d s3b rst_d low_d s4 s4b div16_behavioural_toggle

* output delay
* The bridges and the ripple take about 10 ps of the fitted delay.
.model div16_behavioural_delay d_buffer (rise_delay={max(fb_delay-10p, 1p)} fall_delay={max(fb_delay-10p, 1p)})
Adelay s4 fb_d div16_behavioural_delay

* to analog
.model div16_behavioural_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Aout [fb_d] [fb] div16_behavioural_out
.ends div16_behavioural
