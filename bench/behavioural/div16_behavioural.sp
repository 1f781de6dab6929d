* div16 behavioural stand-in
* Ripple of four XSPICE toggle flops. rst sets the count to 8, so the first rising edge of fb
* comes on the 16th rising edge of ck after release, as in div16. Delays are explicit because
* XSPICE defaults to 1 ns.
.subckt div16_behavioural vdd vss ck rst fb stage_delay=8p

* to digital
.model div16_behavioural_in adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
Ain [ck rst] [ck_d rst_d] div16_behavioural_in

* ripple count
.model div16_behavioural_toggle d_tff (clk_delay={stage_delay} set_delay={stage_delay} reset_delay={stage_delay}
+ rise_delay=1p fall_delay=1p ic=0)
Ahigh high_d div16_behavioural_one
.model div16_behavioural_one d_pullup
Alow low_d div16_behavioural_zero
.model div16_behavioural_zero d_pulldown
A1 high_d ck_d low_d rst_d s1 s1b div16_behavioural_toggle
A2 high_d s1b low_d rst_d s2 s2b div16_behavioural_toggle
A3 high_d s2b low_d rst_d s3 s3b div16_behavioural_toggle
A4 high_d s3b rst_d low_d s4 s4b div16_behavioural_toggle

* to analog
.model div16_behavioural_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
Aout [s4] [fb] div16_behavioural_out
.ends div16_behavioural
