* dco_dac ring bias and fine-tuning current DAC

* one DAC bit
* The source is a unit mirror of the fine reference. Its 320 nm gate puts it in moderate
* inversion (gm/I about 17 per volt against 28 at 40 nm) and gives it eight times the area,
* so a unit fin's current varies about 5% where the 40 nm source varied 24%. The source
* never leaves saturation: the bit steers its current either into the summing node or into
* the dump. A source switched off would fall into triode, and the charge of its long channel
* reached the summing node at every turn-on (about 13 fC at the mid-scale carry, 7 ps of phase).
.subckt dco_dac_bit vdd vss vbf fine sum dump nsource=1 nswitch=1
Nsource d vbf vdd vdd pmos_rvt l=320n nfin={nsource} $ binary weight, long for matching
Nswitch d fineb sum vdd pmos_rvt l=20n nfin={nswitch} $ series switch, drops under 5 mV
Ndump d fine dump vdd pmos_rvt l=20n nfin={nswitch}   $ as Nswitch, on while the bit is off
Npi fineb fine vdd vdd pmos_rvt l=20n nfin=1         $ local inverter, minimum, static
Nni fineb fine vss vss nmos_rvt l=20n nfin=1         $ as Npi
Cd d vss {cwire}
Cfineb fineb vss {cwire}
.ends dco_dac_bit

.subckt dco_dac vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring

* reference
* The reference runs with en low too, and the mirror gates hold vbp on Cvbp while en is
* low. When en falls, sum rises to vdd and kicks vbp through the sources' gate-drain
* capacitance. Held, vbp takes the opposite kick back when sum falls at wake, so the ring
* restarts on the current it stopped with. The reference reaches vbp through Rfilter and
* the hold switches, which with Cvbp put a pole near 25 kHz, far below the loop's 5 MHz.
* Without it the reference and hold switch noise, copied 160 times, set the jitter.
* The reference draws about 7 uA and none of it reaches vring.
Nref vref vref vsref vdd pmos_rvt l=40n nfin=32      $ diode, 32 unit fins at the bias branch's current density
Rsref vdd vsref {9k*rscale}                          $ 60 mV of degeneration, as the bias branch
Rref vref vss {51.5k*rscale}                         $ sets about 6.7 uA in the diode
Rfilter vref vfilter {50k*rscale}                    $ filter resistor, kept low because the mirrors' gate leakage drops across it
Nnhold vfilter en vbp vss nmos_rvt l=20n nfin=2       $ connects vbp to the filter while en is high, small for low charge injection
Nphold vfilter enb vbp vdd pmos_rvt l=20n nfin=2      $ complement of Nnhold so the injected charges cancel
Cvbp vbp vdd {100p*cscale}                           $ filter and hold capacitor, large because the resistor noise above the pole falls as 1/(R C^2)
* fine reference
* The bits have a reference of their own at their own length and current density. Their gate
* node is not held in standby. en's edges kick it by about 0.35 mV, under 0.1% of the ring's
* current, and the kick decays through the filter in about 0.5 us, whereas a held node of this
* gate area would droop about 0.3 mV per microsecond of standby from gate leakage at ss_hot.
* The filter resistor is low because the bits' gate leakage changes with the code: a bit that
* steers into the dump leaks more, and through 100 kOhm that moved every other bit by 0.2%
* at ss_hot, a mid-scale step of 3.9 LSB where the ring's current stepped 0.4 LSB.
Nreff vreff vreff vdd vdd pmos_rvt l=320n nfin=32    $ diode, 32 unit fins at the bits' current density
Rreff vreff vss {45k*rscale}                         $ sets about 6.7 uA, the DAC's 0.21 mA full scale at tt
Rfiltf vreff vbf {10k*rscale}                        $ filter, pole near 300 kHz, low for the gate leakage
Cvbf vbf vdd {50p*cscale}                            $ the bits' gm is a ninth of the bias branch's, so less C than Cvbp
Nconnectf vbf startb vreff vdd pmos_rvt l=20n nfin=32 $ bypasses the filter during start-up
Nstartf vstartf vreff vdd vdd pmos_rvt l=320n nfin=320 $ start-up diode, ten times Nreff, so Cvbf charges in about 0.1 us
Rstartf vstartf sink {4.5k*rscale}                   $ a tenth of Rreff
Nclosef vreff startb vstartf vdd pmos_rvt l=40n nfin=8 $ as Nclose

* fixed bias branch
* The branch's own drain noise sets most of the DAC's share of the jitter. 60 mV across a
* source resistor lowers it by about a third and the branch's mismatch by 2.7 times, and
* still leaves the drain about 0.13 V at ss_hot. More drop pushes it out of saturation there.
Nbias sum vbp vsbias vdd pmos_rvt l=40n nfin=5120    $ sets the band's bottom frequency
Rsbias vdd vsbias {56.25*rscale}                     $ a 160th of Rsref, 60 mV at 1.07 mA

* start-up
* The filter settles in tens of microseconds, and vbp sits near vdd after power-up with
* the hold switches open. For about 2.8 us after vdd rises, a second diode of ten times
* the current joins the reference and Nconnect ties vbp to vref, so vbp is set before en
* first rises. en can't start it, because en is low in standby too, where vbp must stay
* held. The delay node rests at vdd, so the start-up is off in every operating point.
Rdelay vdd delay {2meg*rscale}                       $ power-on delay, 4 us with Cdelay
Cdelay delay vss {2p*cscale}                         $ as Rdelay
Npd1 start delay vdd vdd pmos_rvt l=20n nfin=1
Nnd1 start delay vss vss nmos_rvt l=20n nfin=1
Npd2 startb start vdd vdd pmos_rvt l=20n nfin=1
Nnd2 startb start vss vss nmos_rvt l=20n nfin=1
Nstart vstart vref vsstart vdd pmos_rvt l=40n nfin=320 $ ten times Nref at the same current density, so vref keeps its level
Rsstart vdd vsstart {900*rscale}                     $ a tenth of Rsref
Rstart vstart sink {5.15k*rscale}                    $ a tenth of Rref
Nsink sink start vss vss nmos_rvt l=20n nfin=512     $ cuts both start-up currents, wide because its drop pulls vref and vreff off through Nclose and Nclosef
Nclose vref startb vstart vdd pmos_rvt l=40n nfin=8   $ makes Nstart a diode during start-up, long for low leakage into vref
Nconnect vbp startb vref vdd pmos_rvt l=20n nfin=32   $ bypasses the filter and the hold switches, settles Cvbp in about 1 us, off with almost no voltage across it

* fine bits
X0 vdd vss vbf fine0 sum dump dco_dac_bit nsource=1 nswitch=1
X1 vdd vss vbf fine1 sum dump dco_dac_bit nsource=2 nswitch=1
X2 vdd vss vbf fine2 sum dump dco_dac_bit nsource=4 nswitch=1
X3 vdd vss vbf fine3 sum dump dco_dac_bit nsource=8 nswitch=1
X4 vdd vss vbf fine4 sum dump dco_dac_bit nsource=16 nswitch=2
X5 vdd vss vbf fine5 sum dump dco_dac_bit nsource=32 nswitch=4
X6 vdd vss vbf fine6 sum dump dco_dac_bit nsource=64 nswitch=8
X7 vdd vss vbf fine7 sum dump dco_dac_bit nsource=128 nswitch=16
X8 vdd vss vbf fine8 sum dump dco_dac_bit nsource=256 nswitch=32
X9 vdd vss vbf fine9 sum dump dco_dac_bit nsource=512 nswitch=64

* enable
* The switch gate is large, so en reaches it through three inverters tapered by 4 to avoid
* a slow turn-on that lets vring sag at wake.
Npe1 en1 en vdd vdd pmos_rvt l=20n nfin=2            $ small input for the kit inverter driving en
Nne1 en1 en vss vss nmos_rvt l=20n nfin=2            $ as Npe1
Npe2 en2 en1 vdd vdd pmos_rvt l=20n nfin=8           $ taper 4
Nne2 en2 en1 vss vss nmos_rvt l=20n nfin=8           $ taper 4
Npe enb en2 vdd vdd pmos_rvt l=20n nfin=32           $ drives the switch gate and the hold switch
Nne enb en2 vss vss nmos_rvt l=20n nfin=32           $ as Npe
Nen sum enb vring vdd pmos_rvt l=20n nfin=576        $ passes the whole ring current with about 10 mV drop
Ndumpen dump en2 vss vss nmos_rvt l=20n nfin=32       $ returns the steered current, open in standby

* supply decoupling
Cdec vring vss {3p*cscale}                           $ keeps ring ripple off vring and holds vring through standby

* wire loads
Csum sum vss {cwire}
Cdump dump vss {cwire}
Cvbfw vbf vss {cwire}
Cvreff vreff vss {cwire}
Cvstartf vstartf vss {cwire}
Cvsref vsref vss {cwire}
Cvsbias vsbias vss {cwire}
Cvsstart vsstart vss {cwire}
Cenb enb vss {cwire}
Cen1 en1 vss {cwire}
Cen2 en2 vss {cwire}
Cvbpw vbp vss {cwire}
Cvref vref vss {cwire}
Cvfilter vfilter vss {cwire}
Cdelayw delay vss {cwire}
Cstart start vss {cwire}
Cstartb startb vss {cwire}
Cvstart vstart vss {cwire}
Csink sink vss {cwire}
.ends dco_dac
