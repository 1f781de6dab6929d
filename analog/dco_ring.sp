* dco_ring three-stage ring with switched-capacitor bands

* band capacitors of one stage node
* Each switch scales with its capacitor (4 fins per 2.7 fF), so every bit keeps the
* same RC and the off-state series capacitance stays binary. An open switch's plate is
* held at vdd by a weak pull-up. Left floating, it swings below vss, turns its switch
* partly on and pumps itself over some nanoseconds, so the frequency drifts by several
* percent after every start or band change.
.subckt dco_ring_bank vdd vss n band0 band1 band2 band3 band4 band5
C0 n s0 {2.7f*cscale}
C1 n s1 {5.4f*cscale}
C2 n s2 {10.8f*cscale}
C3 n s3 {21.6f*cscale}
C4 n s4 {43.2f*cscale}
C5 n s5 {86.4f*cscale}
Ns0 s0 band0 vss vss nmos_rvt l=20n nfin=4      $ unit switch, RC about 2 ps against a 15 ps stage delay
Ns1 s1 band1 vss vss nmos_rvt l=20n nfin=8      $ 2 units
Ns2 s2 band2 vss vss nmos_rvt l=20n nfin=16     $ 4 units
Ns3 s3 band3 vss vss nmos_rvt l=20n nfin=32     $ 8 units
Ns4 s4 band4 vss vss nmos_rvt l=20n nfin=64     $ 16 units
Ns5 s5 band5 vss vss nmos_rvt l=20n nfin=128     $ 32 units
Np0 s0 band0 vdd vdd pmos_rvt l=40n nfin=1     $ plate pull-up, weak so the open plate stays floating at ring frequencies
Np1 s1 band1 vdd vdd pmos_rvt l=40n nfin=1     $ as Np0
Np2 s2 band2 vdd vdd pmos_rvt l=40n nfin=1     $ as Np0
Np3 s3 band3 vdd vdd pmos_rvt l=40n nfin=1     $ as Np0
Np4 s4 band4 vdd vdd pmos_rvt l=40n nfin=1     $ as Np0
Np5 s5 band5 vdd vdd pmos_rvt l=40n nfin=1     $ as Np0
Cs0 s0 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cs4 s4 vss {cwire}
Cs5 s5 vss {cwire}
.ends dco_ring_bank

.subckt dco_ring vdd vss vring en band0 band1 band2 band3 band4 band5 ck

* ring
* Stage 1 is a NAND with en. en low turns the foot off and the clamp on, so n1 sits at
* vring, n2 low and n3 high with no current drawn. The first edge after en rises is n1
* falling through the foot, so the ring restarts from the same state every time.
Np1 n1 n3 vring vdd pmos_rvt l=40n nfin=576     $ twice minimum length for flicker, width sets the band-0 node charge and power
Nn1 n1 n3 foot vss nmos_rvt l=40n nfin=576      $ as Np1, same gate load on n3 as the other stages
Nfoot foot enf vss vss nmos_rvt l=40n nfin=2304 $ four times Nn1, so the foot costs stage 1 little speed
Nclamp n1 enf vring vdd pmos_rvt l=20n nfin=4   $ holds n1 at vring against leakage only

* en buffer
* The foot's gate is far too large for the kit inverter that drives en, which took over a
* nanosecond to turn it on at wake. Four inverters tapered by 4 drive it in about 20 ps.
Npe1 en1 en vdd vdd pmos_rvt l=20n nfin=4       $ small input for the kit inverter driving en
Nne1 en1 en vss vss nmos_rvt l=20n nfin=4       $ as Npe1
Npe2 en2 en1 vdd vdd pmos_rvt l=20n nfin=16     $ taper 4
Nne2 en2 en1 vss vss nmos_rvt l=20n nfin=16     $ taper 4
Npe3 en3 en2 vdd vdd pmos_rvt l=20n nfin=64     $ taper 4
Nne3 en3 en2 vss vss nmos_rvt l=20n nfin=64     $ taper 4
Npe4 enf en3 vdd vdd pmos_rvt l=20n nfin=256    $ drives the foot, about 9 times its own gate
Nne4 enf en3 vss vss nmos_rvt l=20n nfin=256    $ as Npe4
Np2 n2 n1 vring vdd pmos_rvt l=40n nfin=576     $ as Np1
Nn2 n2 n1 vss vss nmos_rvt l=40n nfin=576       $ as Nn1
Np3 n3 n2 vring vdd pmos_rvt l=40n nfin=576     $ as Np1
Nn3 n3 n2 vss vss nmos_rvt l=40n nfin=576       $ as Nn1

* bands
Xbank1 vdd vss n1 band0 band1 band2 band3 band4 band5 dco_ring_bank
Xbank2 vdd vss n2 band0 band1 band2 band3 band4 band5 dco_ring_bank
Xbank3 vdd vss n3 band0 band1 band2 band3 band4 band5 dco_ring_bank

* level restorer
* n2 swings only to vring, so the first inverter on vdd has a strong pull-down that puts its
* threshold near the middle of that swing, and its pull-up only leaks when n2 is high.
Npl1 ckb n2 vdd vdd pmos_rvt l=20n nfin=6       $ weak pull-up, threshold pulled toward vring/2
Nnl1 ckb n2 vss vss nmos_rvt l=20n nfin=12      $ twice the pull-up
Npl2 ck ckb vdd vdd pmos_rvt l=20n nfin=12      $ drives clkbuf and div16, about 12 fins of gate
Nnl2 ck ckb vss vss nmos_rvt l=20n nfin=12      $ as Npl2

* wire loads
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cn3 n3 vss {cwire}
Cfoot foot vss {cwire}
Cen1 en1 vss {cwire}
Cen2 en2 vss {cwire}
Cen3 en3 vss {cwire}
Cenf enf vss {cwire}
Cckb ckb vss {cwire}
.ends dco_ring
