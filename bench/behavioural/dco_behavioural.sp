* dco behavioural stand-in
* Phase-domain oscillator that replaces dco_dac and dco_ring together. Its band is fixed by
* fband_low and fband_high (Hz at fine codes 0 and 1023, a straight line fitted at the
* corner through the measured operating point), and the fine bits are read from the pins at
* half supply. The phase, in cycles, is brought out for the behavioural divider.
.subckt dco_behavioural vdd vss en band0 band1 band2 band3 band4 band5
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 ck phase
+ fband_low=5.5e9 fband_high=6.2e9 start_phase=0.25 edge_gain=12

* pin levels
* Each pin is read through a steep tanh instead of a step, because a step in the
* integrator's current stopped the ff_cold deck on a vanishing time step at wake.
.func level(pin) {0.5 + 0.5*tanh(40*(pin/v(vdd) - 0.5))}
Bon on vss V = level(v(en))
Bcode code vss V = level(v(fine0)) + 2*level(v(fine1)) + 4*level(v(fine2)) + 8*level(v(fine3))
+ + 16*level(v(fine4)) + 32*level(v(fine5)) + 64*level(v(fine6)) + 128*level(v(fine7))
+ + 256*level(v(fine8)) + 512*level(v(fine9))

* phase in cycles
* The integrator runs while en is high. While en is low it settles within a few picoseconds
* at -start_phase, where ck is low, so the first rising edge of ck comes start_phase cycles
* after en rises, as the ring restarts from its held state with ck low. It is off in the
* operating point, where the capacitor is open and any current would run away.
Cphase phase vss 1
Bfreq vss phase I = (time > 0 ? 1 : 0) * (v(on) * (fband_low + (fband_high-fband_low)*v(code)/1023)
+ - (1 - v(on)) * (v(phase) + start_phase) * 1e12)
Rhold phase vss 1e9
Con on vss 1f
Ccode code vss 1f

* clock
Bck ck vss V = v(vdd) * (0.5 + 0.5*tanh(edge_gain*sin(2*pi*v(phase))))
.ends dco_behavioural
