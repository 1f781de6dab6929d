* dco_dac ring bias and fine-tuning current DAC

* one DAC bit
* The source is a unit mirror of the fine reference, 2 fins at 2560 nm a unit. The length
* sets its matching: at the mid-scale carry the step varies by the unit's sigma times
* sqrt(1023), and ff_cold binds, where gm/I is highest. There a 320 nm unit varied 6.8% and
* a 1280 nm unit 2.0%, against 1.0% at 2560 nm (0.33 LSB at the carry). More fins at a
* length gain little there, because gm/I rises as the current density falls. The second
* fin lowers the overdrive for ss_hot, where the top codes leave the source about 0.2 V: there
* a unit of one fin carried 78% of its current at 0.6 V, and one of two fins 86%.
* The source never leaves saturation. The local gate steers the bit into the dump while
* fine or en is low, so in standby every bit runs into the dump and at wake only the
* switches move.
.subckt dco_dac_bit vdd vss vbf fine en sum dump nsource=2 nswitch=1 ngate=1
Nsource d vbf vdd vdd pmos_rvt l=2560n nfin={nsource} $ binary weight, long for matching
Nswitch d on_b sum vdd pmos_rvt l=20n nfin={nswitch} $ series switch, drops under 5 mV
Ndump d on dump vdd pmos_rvt l=20n nfin={nswitch}    $ as Nswitch, on while the bit is off or en is low
Npa on_b fine vdd vdd pmos_rvt l=20n nfin={ngate}    $ nand of fine and en, a quarter of the switch
Npb on_b en vdd vdd pmos_rvt l=20n nfin={ngate}
Nna on_b fine mid vss nmos_rvt l=20n nfin={ngate}
Nnb mid en vss vss nmos_rvt l=20n nfin={ngate}
Npi on on_b vdd vdd pmos_rvt l=20n nfin={ngate}      $ drives the dump switch
Nni on on_b vss vss nmos_rvt l=20n nfin={ngate}
Cd d vss {cwire}
Con_b on_b vss {cwire}
Con on vss {cwire}
Cmid mid vss {cwire}
.ends dco_dac_bit

.subckt dco_dac vdd vss en fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 vring

* reference
* The reference runs with en low too, and the mirror gates hold vbp on Cvbp while en is
* low. When en falls, sum rises to vdd and kicks vbp through the sources' gate-drain
* capacitance. Held, vbp takes the opposite kick back when sum falls at wake, so the ring
* restarts on the current it stopped with. The reference reaches vbp through Rfilter and
* the hold switches, which with Cvbp put a pole near 25 kHz, far below the loop's 5 MHz.
* Without it the reference and hold switch noise, copied 144 times, set the jitter.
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
* node is not held in standby. The wake kicks it by -0.4 to -0.7 mV at code 511, under 0.1%
* of the ring's current, and the kick decays through the filter in about 0.5 us, whereas a
* held node of the 320 nm bits' gate area drooped about 0.3 mV per microsecond of standby
* from gate leakage at ss_hot, and this one has eight times that area.
* The filter resistor is low because the bits' gate leakage changes with the code: with the
* dump near 0.3 V a bit in the dump leaked more, and through 100 kOhm that moved every other
* bit by 0.2% at ss_hot, a mid-scale step of 3.9 LSB where the ring's current stepped 0.4 LSB.
Nreff vreff vreff vdd vdd pmos_rvt l=2560n nfin=64   $ diode, 32 units at the bits' current density
Rreff vreff vss {35.6k*rscale}                       $ sets about 5.8 uA, the DAC's 0.18 mA full scale at tt, in step with the bias branch
Rfiltf vreff vbf {10k*rscale}                        $ filter, pole near 300 kHz, low for the gate leakage
Cvbf vbf vdd {50p*cscale}                            $ the bits' gm is a ninth of the bias branch's, so less C than Cvbp
Nconnectf vbf startb vreff vdd pmos_rvt l=20n nfin=32 $ bypasses the filter during start-up
Nstartf vstartf vreff vdd vdd pmos_rvt l=2560n nfin=640 $ start-up diode, ten times Nreff, charges Cvbf and the bits' gates
Rstartf vstartf sink {3.56k*rscale}                  $ a tenth of Rreff
Nclosef vreff startb vstartf vdd pmos_rvt l=40n nfin=8 $ as Nclose

* fixed bias branch
* The branch's own drain noise sets most of the DAC's share of the jitter. 60 mV across a
* source resistor lowers it by about a third and the branch's mismatch by 2.7 times, and
* still leaves the drain about 0.13 V at ss_hot. More drop pushes it out of saturation there.
* Its current sets the bottom of every band and is highest on fast silicon at 125 C and
* 0.735 V with the low resistors, where 144 copies of the reference put the slowest code at
* 4.74 GHz, under the range's 4.8 GHz. The bits' full scale is scaled with it by Rreff, so the
* fine range keeps its share of the ring's current, and K_DCO at a fine code, on which the gain
* normalisation rests, does not move with the branch.
Nbias sum vbp vsbias vdd pmos_rvt l=40n nfin=4608    $ 144 times Nref, sets the band's bottom frequency
Rsbias vdd vsbias {62.5*rscale}                      $ a 144th of Rsref, 60 mV at 0.96 mA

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
X0 vdd vss vbf fine0 enbits sum dump dco_dac_bit nsource=2 nswitch=1 ngate=1
X1 vdd vss vbf fine1 enbits sum dump dco_dac_bit nsource=4 nswitch=1 ngate=1
X2 vdd vss vbf fine2 enbits sum dump dco_dac_bit nsource=8 nswitch=1 ngate=1
X3 vdd vss vbf fine3 enbits sum dump dco_dac_bit nsource=16 nswitch=1 ngate=1
X4 vdd vss vbf fine4 enbits sum dump dco_dac_bit nsource=32 nswitch=2 ngate=1
X5 vdd vss vbf fine5 enbits sum dump dco_dac_bit nsource=64 nswitch=4 ngate=1
X6 vdd vss vbf fine6 enbits sum dump dco_dac_bit nsource=128 nswitch=8 ngate=2
X7 vdd vss vbf fine7 enbits sum dump dco_dac_bit nsource=256 nswitch=16 ngate=4
X8 vdd vss vbf fine8 enbits sum dump dco_dac_bit nsource=512 nswitch=32 ngate=8
X9 vdd vss vbf fine9 enbits sum dump dco_dac_bit nsource=1024 nswitch=64 ngate=16

* enable
* The switch gate is large, so en reaches it through three inverters tapered by 4 to avoid
* a slow turn-on that lets vring sag at wake.
Npe1 en1 en vdd vdd pmos_rvt l=20n nfin=2            $ small input for the kit inverter driving en
Nne1 en1 en vss vss nmos_rvt l=20n nfin=2            $ as Npe1
Npe2 en2 en1 vdd vdd pmos_rvt l=20n nfin=8           $ taper 4
Nne2 en2 en1 vss vss nmos_rvt l=20n nfin=8           $ taper 4
Npe enb en2 vdd vdd pmos_rvt l=20n nfin=32           $ drives the switch gate and the hold switch
Nne enb en2 vss vss nmos_rvt l=20n nfin=32           $ as Npe
Npe3 enbits en1 vdd vdd pmos_rvt l=20n nfin=16       $ the bits' own en, so their gates don't slow enb
Nne3 enbits en1 vss vss nmos_rvt l=20n nfin=16       $ as Npe3
Nen sum enb vring vdd pmos_rvt l=20n nfin=576        $ passes the whole ring current with about 10 mV drop

* dump return
* The dump stays on through standby, which costs the bits' full scale (about 0.15 mW at tt).
* A dump that closed in standby left the long sources in triode, and opening it at rst's
* release, half a reference period before en, moved their channel charge onto their gate:
* vbf fell 9.3 mV at tt, and the ring's current stayed 1% high for the filter's 0.5 us.
* The dump returns through a diode, so it sits near the summing node (0.50 to 0.53 V with
* every bit in it), the drains of the bits that turn on at wake move little, and vbf moves
* by -0.4 to -0.7 mV. With the dump at vss vring lost 41 fC in the first 3 ns at tt. An
* 8-fin diode (0.54 to 0.59 V) kicked vbf by -1.2 to -1.6 mV, which brought the first
* feedback edge after a wake 12 to 16 ps earlier at 300 MHz.
Nreturn dump dump vss vss nmos_rvt l=20n nfin=12     $ diode, sized for the dump's level at full scale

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
Cenbits enbits vss {cwire}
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
