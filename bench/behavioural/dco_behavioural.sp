* dco behavioural stand-in
* Phase-domain oscillator that replaces dco_dac and dco_ring together. Its band is fixed by
* fband_low and fband_high (Hz at fine codes 0 and 1023, a straight line fitted at the
* corner through the measured operating point), and the fine bits are read from the pins at
* half supply. The phase, in cycles, is brought out for the behavioural divider.
.subckt dco_behavioural vdd vss en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ck phase
+ fband_low=5.5e9 fband_high=6.2e9 start_phase=0.25 edge_gain=12

* fine code
Bcode code vss V = u(v(fine0)-v(vdd)/2) + 2*u(v(fine1)-v(vdd)/2) + 4*u(v(fine2)-v(vdd)/2)
+ + 8*u(v(fine3)-v(vdd)/2) + 16*u(v(fine4)-v(vdd)/2) + 32*u(v(fine5)-v(vdd)/2)
+ + 64*u(v(fine6)-v(vdd)/2) + 128*u(v(fine7)-v(vdd)/2) + 256*u(v(fine8)-v(vdd)/2)
+ + 512*u(v(fine9)-v(vdd)/2)

* phase in cycles
* The integrator runs while en is high. While en is low it settles within a few picoseconds
* at -start_phase, where ck is low, so the first rising edge of ck comes start_phase cycles
* after en rises, as the ring restarts from its held state with ck low. It is off in the
* operating point, where the capacitor is open and any current would run away.
Cphase phase vss 1
Bfreq vss phase I = (time > 0 ? 1 : 0) * (u(v(en)-v(vdd)/2) * (fband_low + (fband_high-fband_low)*v(code)/1023)
+ - (1 - u(v(en)-v(vdd)/2)) * (v(phase) + start_phase) * 1e12)
Rhold phase vss 1e9

* clock
Bck ck vss V = v(vdd) * (0.5 + 0.5*tanh(edge_gain*sin(2*pi*v(phase))))
.ends dco_behavioural
