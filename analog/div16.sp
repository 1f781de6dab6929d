* div16 divide-by-16 clock divider

* TSPC flop, preset high
* A rising-edge TSPC flop with q = not d. With d tied to q it is a toggle stage.
* rst (and run, its complement) presets q high at any clock level without a fight:
* Nr1 only discharges y while ck is high, and Nr2 only holds q while ck is low,
* when the output stage is off.
.subckt div16_dffh vdd vss ck d q rst run fins=2
Np1 a d vdd vdd pmos_rvt l=20n nfin={fins}      $ input stage, x must rise within the low phase
Np2 x ck a vdd pmos_rvt l=20n nfin={fins}       $ in series with Np1, same width
Nn1 x d vss vss nmos_rvt l=20n nfin={fins}      $ may discharge x in the high phase, which y ignores
Np3 y ck vdd vdd pmos_rvt l=20n nfin={fins}     $ precharge of y in the low phase
Nn2 y x b vss nmos_rvt l=20n nfin={fins}        $ evaluate stack, matched to the precharge
Nn3 b ck vss vss nmos_rvt l=20n nfin={fins}     $ foot shared by evaluate and preset
Nr1 y rst b vss nmos_rvt l=20n nfin=1           $ preset, discharges y in the high phase so q is driven high
Np4 q y vdd vdd pmos_rvt l=20n nfin={fins}      $ output pull-up, drives the next clock input
Nn4 q ck c vss nmos_rvt l=20n nfin={fins}       $ output pull-down, clocked
Nn5 c y vss vss nmos_rvt l=20n nfin={fins}      $ output pull-down, data
Nr2 q run vdd vdd pmos_rvt l=20n nfin=1         $ preset, holds q high in the low phase
Ca a vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cb b vss {cwire}
Cc c vss {cwire}
.ends div16_dffh

* C2MOS flop, preset high
* A master-slave flop of two clocked inverters on ck and its complement ckn, with
* q = d. Unlike a TSPC flop its output does not dip while it holds a high value, so
* it is used where d stays put for several clock cycles. In preset a single pull-up
* holds q high while the slave is off. F's clock may also sit high in preset, and
* its slave then passes g, which G holds high.
.subckt div16_c2mos vdd vss ck ckn d q run fins=1
Npm1 pm d vdd vdd pmos_rvt l=20n nfin={fins}    $ master, transparent while ck is low
Npm2 m ck pm vdd pmos_rvt l=20n nfin={fins}     $ master clock, same width
Nnm2 m ckn nm vss nmos_rvt l=20n nfin={fins}    $ master clock complement
Nnm1 nm d vss vss nmos_rvt l=20n nfin={fins}    $ master data
Nps1 ps m vdd vdd pmos_rvt l=20n nfin={fins}    $ slave, transparent while ck is high
Nps2 q ckn ps vdd pmos_rvt l=20n nfin={fins}    $ slave clock complement
Nns2 q ck ns vss nmos_rvt l=20n nfin={fins}     $ slave clock, sets the clock to q delay
Nns1 ns m vss vss nmos_rvt l=20n nfin={fins}    $ slave data
Nr1 q run vdd vdd pmos_rvt l=20n nfin=1         $ preset, holds q high with the slave off
Cpm pm vss {cwire}
Cm m vss {cwire}
Cnm nm vss {cwire}
Cps ps vss {cwire}
Cns ns vss {cwire}
.ends div16_c2mos

* TSPC flop, preset low
* Used only where the clock input is held low during preset: the output stage is
* then off and a single pull-down holds q low.
.subckt div16_dffl vdd vss ck d q rst fins=1
Np1 a d vdd vdd pmos_rvt l=20n nfin={fins}      $ input stage, runs at half the ck rate or less
Np2 x ck a vdd pmos_rvt l=20n nfin={fins}       $ in series with Np1, same width
Nn1 x d vss vss nmos_rvt l=20n nfin={fins}      $ as in div16_dffh
Np3 y ck vdd vdd pmos_rvt l=20n nfin={fins}     $ precharge
Nn2 y x b vss nmos_rvt l=20n nfin={fins}        $ evaluate
Nn3 b ck vss vss nmos_rvt l=20n nfin={fins}     $ evaluate foot
Np4 q y vdd vdd pmos_rvt l=20n nfin={fins}      $ output pull-up
Nn4 q ck c vss nmos_rvt l=20n nfin={fins}       $ output pull-down, clocked
Nn5 c y vss vss nmos_rvt l=20n nfin={fins}      $ output pull-down, data
Nr1 q rst vss vss nmos_rvt l=20n nfin=1         $ preset, holds q low with the output stage off
Ca a vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cb b vss {cwire}
Cc c vss {cwire}
.ends div16_dffl

* divider
* rst is released while the ring is stopped and ck is static low, so the stages leave
* preset between ck edges and the release needs no retiming. The dynamic nodes then hold
* their preset levels on their own capacitance until the ring restarts, which is half a
* reference period and the wake delay later (under 2 ns at 300 MHz). The first rising ck
* edge after release is edge 1 below.
* Ripple count: stage 1 toggles q1 on each rising ck edge, and stages 2 to 4 toggle
* on the rising edges of c1 = not q1, q2 and q3. q4 settles up to three stage delays
* after c1, too late to sample with ck at the top frequency, so flop G samples q4 on
* the next c1 edge (two ck periods later) and flop F retimes g on the next ck edge.
* fb then follows a ck edge by one flop and the output buffer at every frequency. Six
* inverters ahead of the buffer centre the restart error in its window: the first fb edge
* came 74 ps early at ff_cold with a 300 MHz reference and 21 ps late at ss_hot with
* 400 MHz without a delay. The chain is tapered up to 6 fins so that its delay is set by
* gate and drain charge. Four minimum inverters gave the same delay, but their nodes were
* mostly wire, and doubled wire loads added 18 ps at ss_hot.
* Preset holds q1 = 1 (c1 = 0), q2 = 0, q3 = 1, q4 = 1, g = 1 and f = 1. Counted
* from the first rising ck edge after release, c1 rises on the odd edges, q4 rises
* after edge 13 and falls after edge 5, G passes these on at edges 15 and 7, and F
* at edges 16 and 8. So fb is high through preset and release, falls on the 8th
* rising ck edge and rises on the 16th, then every 16.
.subckt div16 vdd vss ck rst fb
Npn ckn ck vdd vdd pmos_rvt l=20n nfin=2              $ ck complement for F
Nnn ckn ck vss vss nmos_rvt l=20n nfin=2              $ as Npn
Npr run rst vdd vdd pmos_rvt l=20n nfin=1             $ preset drive, untimed, it only has to settle before the ring restarts
Nnr run rst vss vss nmos_rvt l=20n nfin=1             $ as Npr
Npi rst_int run vdd vdd pmos_rvt l=20n nfin=1         $ as Npr, four preset gates
Nni rst_int run vss vss nmos_rvt l=20n nfin=1         $ as Npr
X1 vdd vss ck q1 q1 rst_int run div16_dffh fins=2    $ the only stage at the ck rate, light load
Npc c1 q1 vdd vdd pmos_rvt l=20n nfin=2               $ c1 inverter, keeps three clock inputs off q1
Nnc c1 q1 vss vss nmos_rvt l=20n nfin=2               $ as Npc
X2 vdd vss c1 q2 q2 rst_int div16_dffl fins=1         $ half rate, minimum, clock low in preset
X3 vdd vss q2 q3 q3 rst_int run div16_dffh fins=1     $ quarter rate, minimum
X4 vdd vss q3 q4 q4 rst_int run div16_dffh fins=1     $ eighth rate, minimum
XG vdd vss c1 q1 q4 g run div16_c2mos fins=1          $ q4 has two ck periods to settle, minimum
XF vdd vss ck ckn g f run div16_c2mos fins=2          $ sets fb's delay from ck, g has a ck period to settle
Npd1 fd1 f vdd vdd pmos_rvt l=20n nfin=2              $ restart delay, six inverters tapered to 6 fins, about 22 ps at tt
Nnd1 fd1 f vss vss nmos_rvt l=20n nfin=2              $ as Npd1
Npd2 fd2 fd1 vdd vdd pmos_rvt l=20n nfin=4            $ taper 2
Nnd2 fd2 fd1 vss vss nmos_rvt l=20n nfin=4            $ as Npd2
Npd3 fd3 fd2 vdd vdd pmos_rvt l=20n nfin=6            $ taper 1.5, gate and drain load now outweigh the wire
Nnd3 fd3 fd2 vss vss nmos_rvt l=20n nfin=6            $ as Npd3
Npd4 fd4 fd3 vdd vdd pmos_rvt l=20n nfin=6            $ as Npd3
Nnd4 fd4 fd3 vss vss nmos_rvt l=20n nfin=6            $ as Npd3
Npd5 fd5 fd4 vdd vdd pmos_rvt l=20n nfin=6            $ as Npd3
Nnd5 fd5 fd4 vss vss nmos_rvt l=20n nfin=6            $ as Npd3
Npd6 fd6 fd5 vdd vdd pmos_rvt l=20n nfin=6            $ as Npd3
Nnd6 fd6 fd5 vss vss nmos_rvt l=20n nfin=6            $ as Npd3
Npo1 fbb fd6 vdd vdd pmos_rvt l=20n nfin=2            $ output buffer, first inverter, taper 2
Nno1 fbb fd6 vss vss nmos_rvt l=20n nfin=2            $ as Npo1
Npo2 fb fbb vdd vdd pmos_rvt l=20n nfin=4             $ drives the TDC's fb buffer and the logic clock root
Nno2 fb fbb vss vss nmos_rvt l=20n nfin=4             $ as Npo2
Cckn ckn vss {cwire}
Crst rst_int vss {cwire}
Crun run vss {cwire}
Cq1 q1 vss {cwire}
Cc1 c1 vss {cwire}
Cq2 q2 vss {cwire}
Cq3 q3 vss {cwire}
Cq4 q4 vss {cwire}
Cg g vss {cwire}
Cf f vss {cwire}
Cfd1 fd1 vss {cwire}
Cfd2 fd2 vss {cwire}
Cfd3 fd3 vss {cwire}
Cfd4 fd4 vss {cwire}
Cfd5 fd5 vss {cwire}
Cfd6 fd6 vss {cwire}
Cfbb fbb vss {cwire}
.ends div16
