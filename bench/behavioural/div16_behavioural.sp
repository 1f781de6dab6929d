* div16 behavioural stand-in
* A phase-domain divider on the behavioural oscillator's phase (in ck cycles, held at
* -start_phase in standby, so rising ck edge k after wake comes at phase k - 1). fb falls
* at ck edge 8 and rises at ck edge 16, then every 16, as div16 does when rst is released
* while ck is static. delay_cycles is fb's delay from ck in ck cycles, fitted so that the
* first fb edge after wake lands where the transistor deck puts it. fb is held high by rst,
* and after release until a quarter cycle before its first fall, so the standby phase
* never reaches the count. The divider reads the phase instead of counting ck through
* bridges, because an adc_bridge samples ck on the analog time points and would add up to
* a time step of jitter to every fb edge.
.subckt div16_behavioural vdd vss phase rst fb delay_cycles=0.2 edge_gain=64
Bcount count vss V = (0.5 - 0.5*tanh(40*(v(rst)/v(vdd) - 0.5)))
+ * (0.5 + 0.5*tanh(16*(v(phase) - 6.75 - delay_cycles)))
Bfb fb vss V = v(vdd) * (1 - v(count) * (0.5 + 0.5*tanh(edge_gain*sin(2*pi*(v(phase) - 7 - delay_cycles)/16))))
Ccount count vss 1f
.ends div16_behavioural
