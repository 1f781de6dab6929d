* dco_dac ring bias and fine-tuning current DAC

* one DAC bit
* The source is a unit mirror of the bias branch, the switch steers it into the summing
* node. The switch is sized to drop under 5 mV at the bit's current.
.subckt dco_dac_bit vdd vss vbp fine sum nsource=1 nswitch=1
Nsource d vbp vdd vdd pmos_rvt l=40n nfin={nsource}  $ binary weight, same length as the reference
Nswitch d fineb sum vdd pmos_rvt l=20n nfin={nswitch} $ series switch, small drop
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
* Without it the reference and hold switch noise, copied about 190 times, set the jitter.
* The reference draws about 7 uA and none of it reaches vring.
Nref vref vref vdd vdd pmos_rvt l=40n nfin=32        $ diode, 32 unit fins at the same current density as the mirrors
Rref vref vss {60k*rscale}                           $ sets about 7 uA in the diode
Rfilter vref vfilter {50k*rscale}                    $ filter resistor, kept low because the mirrors' gate leakage drops across it
Nnhold vfilter en vbp vss nmos_rvt l=20n nfin=2       $ connects vbp to the filter while en is high, small for low charge injection
Nphold vfilter enb vbp vdd pmos_rvt l=20n nfin=2      $ complement of Nnhold so the injected charges cancel
Cvbp vbp vdd {100p*cscale}                           $ filter and hold capacitor, large because the resistor noise above the pole falls as 1/(R C^2)
* fixed bias branch
Nbias sum vbp vdd vdd pmos_rvt l=40n nfin=5120       $ sets the band's bottom frequency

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
Nstart vstart vref vdd vdd pmos_rvt l=40n nfin=320   $ ten times Nref at the same current density, so vref keeps its level
Rstart vstart sink {6k*rscale}                       $ a tenth of Rref
Nsink sink start vss vss nmos_rvt l=20n nfin=128     $ cuts the start-up current, wide so that its drop moves vref by under 0.3 mV
Nclose vref startb vstart vdd pmos_rvt l=40n nfin=8   $ makes Nstart a diode during start-up, long for low leakage into vref
Nconnect vbp startb vref vdd pmos_rvt l=20n nfin=32   $ bypasses the filter and the hold switches, settles Cvbp in about 1 us, off with almost no voltage across it

* fine bits
X0 vdd vss vbp fine0 sum dco_dac_bit nsource=1 nswitch=1
X1 vdd vss vbp fine1 sum dco_dac_bit nsource=2 nswitch=1
X2 vdd vss vbp fine2 sum dco_dac_bit nsource=4 nswitch=1
X3 vdd vss vbp fine3 sum dco_dac_bit nsource=8 nswitch=1
X4 vdd vss vbp fine4 sum dco_dac_bit nsource=16 nswitch=2
X5 vdd vss vbp fine5 sum dco_dac_bit nsource=32 nswitch=4
X6 vdd vss vbp fine6 sum dco_dac_bit nsource=64 nswitch=8
X7 vdd vss vbp fine7 sum dco_dac_bit nsource=128 nswitch=16
X8 vdd vss vbp fine8 sum dco_dac_bit nsource=256 nswitch=32
X9 vdd vss vbp fine9 sum dco_dac_bit nsource=512 nswitch=64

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

* supply decoupling
Cdec vring vss {3p*cscale}                           $ keeps ring ripple off vring and holds vring through standby

* wire loads
Csum sum vss {cwire}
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
