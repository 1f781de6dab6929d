* loop core co-simulation smoke test
.include @HEADER@
.include @CELLS@

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* fb at 400 MHz, reset, and TDC taps that change after each falling edge of fb
vfb fb 0 pulse(0 {vdd} 0.5n 20p 20p 1.23n 2.5n)
vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
@TAPS@

* analog to digital, with an explicit 1 ps delay
.model to_digital adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
ain [fb rst @Q_NODES@] [fb_d rst_d @Q_DIGITAL@] to_digital

* loop core
@LOGIC@

* digital to analog, driving the complement of each output
.model to_analog dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)
aout [@OUT_DIGITAL@] [@OUT_NODES@] to_analog

* restore the true outputs through kit inverters
@RESTORE@

* merge breakpoints closer than 1 fs, which stall a 1 ps maximum step at a source corner
.options method=trap minbreak=1e-15
.tran 1p @STOP@ 0 @STEP@

.control
set wr_singlescale
set wr_vecnames
run
wrdata @WAVES@ @VECTORS@
let end_time = time[length(time) - 1]
print end_time
.endc
.end
