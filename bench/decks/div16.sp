div16 and clkbuf testbench
.include @HEADER@
.include @NETLIST@
.include @KIT@
.param period=@PERIOD@ release=@RELEASE@ start=@START@

* supplies, split to read each block's power
vdd vdd 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}

* ck from a pulse through kit inverters and the route to both blocks, with 10 to 15 ps
* edges as the ring's output stage gives them
* ck stays low from release until the start, as the stopped ring holds it after wake.
vck ck_source 0 pulse(0 {vdd} {start} 12p 12p {period/2-12p} {period})
xck1 ck_source vdd 0 ck_mid INVx2_ASAP7_75t_R
xck2 ck_mid vdd 0 ck INVx2_ASAP7_75t_R
cck ck 0 2f

* rst from the logic through a kit inverter, released once
vrst rst_source 0 pwl(0 0 {release} 0 {release+15p} {vdd})
xrst rst_source vdd 0 rst INVx1_ASAP7_75t_R

* blocks and loads
xdiv vdd_div 0 ck rst fb div16
cfb fb 0 2f
xbuf vdd_buf 0 ck out clkbuf
cout out 0 20f

* Hold nodes with a leak of 1e10 ohm so the operating point converges at -40 C,
* where the off devices of the dynamic stacks leave nodes with almost no conductance.
.option rshunt=1e10
.tran 0.5p @STOP@ 0 1p

.control
set wr_singlescale
set wr_vecnames
run
let end_time = time[length(time)-1]
print end_time
* buffer and ck edges at the operating frequency only, where every swing is full
if @EDGES@
meas tran buf_rise trig v(ck) val=@HALF@ rise=10 targ v(out) val=@HALF@ rise=10
meas tran buf_fall trig v(ck) val=@HALF@ fall=10 targ v(out) val=@HALF@ fall=10
meas tran buf_tr trig v(out) val=@LOW@ rise=10 targ v(out) val=@HIGH@ rise=10
meas tran buf_tf trig v(out) val=@HIGH@ fall=10 targ v(out) val=@LOW@ fall=10
meas tran ck_tr trig v(ck) val=@L10@ rise=10 targ v(ck) val=@H90@ rise=10
meas tran ck_tf trig v(ck) val=@H90@ fall=10 targ v(ck) val=@L10@ fall=10
meas tran i_div avg i(vdiv) from=@FROM@ to=@STOP@
meas tran i_buf avg i(vbuf) from=@FROM@ to=@STOP@
print buf_rise buf_fall buf_tr buf_tf ck_tr ck_tf i_div i_buf
end
wrdata @WAVES@ v(ck) v(rst) v(xdiv.rst_int) v(fb) v(xdiv.q1) v(xdiv.q2) v(xdiv.q3) v(xdiv.q4) v(xdiv.g) v(xdiv.f) v(xdiv.x4.y)
.endc
.end
