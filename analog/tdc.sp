* tdc 16-stage delay-line time-to-digital converter

* line stage
* Two equal inverters make one non-inverting stage. The latch samples mid, which rises as
* ref's edge passes, so the latch decides on its fast path (see the latch).
.subckt tdc_stage vdd vss in mid out nf=5
Np1 mid in vdd vdd pmos_rvt l=20n nfin={nf}    $ 5 fins keep the step under 12.6 ps at ss_hot with doubled wire
Nn1 mid in vss vss nmos_rvt l=20n nfin={nf}    $ as Np1
Np2 out mid vdd vdd pmos_rvt l=20n nfin={nf}   $ drives the next stage only
Nn2 out mid vss vss nmos_rvt l=20n nfin={nf}   $ as Np2
.ends tdc_stage

* input load of a stage or a latch
* A gate pair whose output only carries its wire, placed where one path has an input that
* the other lacks, so the line and the replica see the same fan-out.
.subckt tdc_load vdd vss in nf=1
Np out in vdd vdd pmos_rvt l=20n nfin={nf}     $ copies the input it stands for
Nn out in vss vss nmos_rvt l=20n nfin={nf}     $ as Np
Cout out vss {cwire}
.ends tdc_load

* split-output latch
* An n-type split-output latch after Yuan and Svensson, transparent while ck is high, with
* a and b driving the retime flop's input pair directly. A rising d pulls b low and a low
* through Nc, which passes a low level well, so a passing edge is caught late in the
* clock edge. With ck low, a can only rise and b only fall, so any later data edge turns
* the flop's input pair off and the flop keeps the sampled level.
.subckt tdc_latch vdd vss d ck a b
Np1 a d vdd vdd pmos_rvt l=20n nfin=1          $ minimum, the line sees its gate
Nc a ck b vss nmos_rvt l=20n nfin=1            $ minimum, each adds to the fb driver's load
Nn1 b d vss vss nmos_rvt l=20n nfin=1          $ minimum, the line sees its gate
.ends tdc_latch

* retime flop
* A rising-edge TSPC flop on rc, which rises at fb's falling edge, about a replica delay
* before the latches open again. Its input pair takes the latch's split outputs, so q is
* the sampled tap, driven while rc is high and held on its own capacitance while rc is
* low. In standby rc stays low, y stays precharged and the output stage is off, so Nclr
* pulls q low without a fight.
.subckt tdc_flop vdd vss a b ck q enb
Np1 n a vdd vdd pmos_rvt l=20n nfin=1          $ input, gate is the latch's a, minimum
Np2 x ck n vdd pmos_rvt l=20n nfin=1           $ input stage clock, minimum
Nn1 x b vss vss nmos_rvt l=20n nfin=1          $ input, gate is the latch's b, minimum
Np3 y ck vdd vdd pmos_rvt l=20n nfin=1         $ precharge, minimum
Nn2 y x m vss nmos_rvt l=20n nfin=1            $ evaluate, minimum
Nn3 m ck vss vss nmos_rvt l=20n nfin=1         $ evaluate foot, minimum
Np4 q y vdd vdd pmos_rvt l=20n nfin=1          $ output pull-up, 1 fF logic load
Nn4 q ck c vss nmos_rvt l=20n nfin=1           $ output pull-down, clocked
Nn5 c y vss vss nmos_rvt l=20n nfin=1          $ output pull-down, data
Nclr q enb vss vss nmos_rvt l=20n nfin=1       $ standby clear, minimum
Cn n vss {cwire}
Cx x vss {cwire}
Cy y vss {cwire}
Cm m vss {cwire}
Cc c vss {cwire}
.ends tdc_flop

* tdc
.subckt tdc vdd vss ref fb en q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* input gates
* ref and fb see the same gate, and each gate output carries one stage input and one
* rc-gate input (a dummy on the ref side).
* At 2 fins, ngspice found no operating point at ff_cold (NaN after every gmin, source and
* transient step) once the stages they drive had 4 or more fins, so the gates have 3.
Npr1 nref ref vdd vdd pmos_rvt l=20n nfin=3    $ gate, equal on both inputs
Npr2 nref en vdd vdd pmos_rvt l=20n nfin=3     $ gate, equal on both inputs
Nnr1 nref ref sr vss nmos_rvt l=20n nfin=3     $ ref on the output side, as fb
Nnr2 sr en vss vss nmos_rvt l=20n nfin=3       $ en at the foot
Npf1 nfb fb vdd vdd pmos_rvt l=20n nfin=3      $ as Npr1
Npf2 nfb en vdd vdd pmos_rvt l=20n nfin=3      $ as Npr2
Nnf1 nfb fb sf vss nmos_rvt l=20n nfin=3       $ as Nnr1
Nnf2 sf en vss vss nmos_rvt l=20n nfin=3       $ as Nnr2
Xrcdummy vdd vss nref tdc_load nf=1            $ stands for the rc gate input on nfb

* standby and retime clock
* rc = en and not fb, so rc rises at fb's falling edge and stays low in standby.
Npe enb en vdd vdd pmos_rvt l=20n nfin=1       $ standby clear, slow path
Nne enb en vss vss nmos_rvt l=20n nfin=1       $ as Npe
Npg1 rcb nfb vdd vdd pmos_rvt l=20n nfin=1     $ minimum, it loads nfb
Npg2 rcb en vdd vdd pmos_rvt l=20n nfin=1      $ as Npg1
Nng1 rcb nfb sg vss nmos_rvt l=20n nfin=1      $ minimum, it loads nfb
Nng2 sg en vss vss nmos_rvt l=20n nfin=1       $ as Nng1
Nprc rc rcb vdd vdd pmos_rvt l=20n nfin=4      $ 16 flops, four clock gates each
Nnrc rc rcb vss vss nmos_rvt l=20n nfin=4      $ as Nprc

* ref driver, loaded as the fb driver
Npd1 dr1 nref vdd vdd pmos_rvt l=20n nfin=5    $ first inverter equals a stage input
Nnd1 dr1 nref vss vss nmos_rvt l=20n nfin=5    $ as Npd1
Npd2 l0 dr1 vdd vdd pmos_rvt l=20n nfin=6      $ 16 latch clocks and one stage input
Nnd2 l0 dr1 vss vss nmos_rvt l=20n nfin=6      $ as Npd2

* dummy latch clocks
* Eight with source and drain at vss and eight at vdd copy the latch clock devices at the
* zero-skew code, where latches 0 to 7 hold a low a and b and latches 8 to 15 a high one.
Nk0 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk1 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk2 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk3 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk4 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk5 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk6 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk7 vss l0 vss vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk8 vdd l0 vdd vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk9 vdd l0 vdd vss nmos_rvt l=20n nfin=1       $ as a latch clock device
Nk10 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device
Nk11 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device
Nk12 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device
Nk13 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device
Nk14 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device
Nk15 vdd l0 vdd vss nmos_rvt l=20n nfin=1      $ as a latch clock device

* delay line
X1 vdd vss l0 t0 n0 tdc_stage
X2 vdd vss n0 t1 n1 tdc_stage
X3 vdd vss n1 t2 n2 tdc_stage
X4 vdd vss n2 t3 n3 tdc_stage
X5 vdd vss n3 t4 n4 tdc_stage
X6 vdd vss n4 t5 n5 tdc_stage
X7 vdd vss n5 t6 n6 tdc_stage
X8 vdd vss n6 t7 n7 tdc_stage
X9 vdd vss n7 t8 n8 tdc_stage
X10 vdd vss n8 t9 n9 tdc_stage
X11 vdd vss n9 t10 n10 tdc_stage
X12 vdd vss n10 t11 n11 tdc_stage
X13 vdd vss n11 t12 n12 tdc_stage
X14 vdd vss n12 t13 n13 tdc_stage
X15 vdd vss n13 t14 n14 tdc_stage
X16 vdd vss n14 t15 n15 tdc_stage
Xend vdd vss n15 tdc_load nf=5                 $ stands for a 17th stage on the last output

* replica of eight stages
Xr1 vdd vss nfb rt0 r0 tdc_stage
Xr2 vdd vss r0 rt1 r1 tdc_stage
Xr3 vdd vss r1 rt2 r2 tdc_stage
Xr4 vdd vss r2 rt3 r3 tdc_stage
Xr5 vdd vss r3 rt4 r4 tdc_stage
Xr6 vdd vss r4 rt5 r5 tdc_stage
Xr7 vdd vss r5 rt6 r6 tdc_stage
Xr8 vdd vss r6 rt7 r7 tdc_stage
Xs0 vdd vss rt0 tdc_load                       $ stands for a latch input
Xs1 vdd vss rt1 tdc_load                       $ stands for a latch input
Xs2 vdd vss rt2 tdc_load                       $ stands for a latch input
Xs3 vdd vss rt3 tdc_load                       $ stands for a latch input
Xs4 vdd vss rt4 tdc_load                       $ stands for a latch input
Xs5 vdd vss rt5 tdc_load                       $ stands for a latch input
Xs6 vdd vss rt6 tdc_load                       $ stands for a latch input
Xs7 vdd vss rt7 tdc_load                       $ stands for a latch input

* setup compensation
* The latch needs mid to rise about 1.3 stage delays before ck falls. Sampling mid covers
* half a stage, and a load of four stage inputs on the replica's last output delays ck by
* the rest, so equal edges at ref and fb fall next to the boundary between 7 and 8 ones.
* The aperture grows with the wire on the latch outputs and the load does not, so the load
* puts the boundary about 2 ps early with the schematic's wire and a few ps late with the
* wire doubled.
Xsetup vdd vss r7 tdc_load nf=20               $ sized by the zero-crossing search at every corner, single and doubled wire

* fb driver
Npc1 dc1 r7 vdd vdd pmos_rvt l=20n nfin=5      $ as Npd1
Nnc1 dc1 r7 vss vss nmos_rvt l=20n nfin=5      $ as Nnd1
Npc2 ck dc1 vdd vdd pmos_rvt l=20n nfin=6      $ as Npd2
Nnc2 ck dc1 vss vss nmos_rvt l=20n nfin=6      $ as Nnd2
Xckdummy vdd vss ck tdc_load nf=5              $ stands for the first stage input on l0

* samplers
XL0 vdd vss t0 ck a0 b0 tdc_latch
XL1 vdd vss t1 ck a1 b1 tdc_latch
XL2 vdd vss t2 ck a2 b2 tdc_latch
XL3 vdd vss t3 ck a3 b3 tdc_latch
XL4 vdd vss t4 ck a4 b4 tdc_latch
XL5 vdd vss t5 ck a5 b5 tdc_latch
XL6 vdd vss t6 ck a6 b6 tdc_latch
XL7 vdd vss t7 ck a7 b7 tdc_latch
XL8 vdd vss t8 ck a8 b8 tdc_latch
XL9 vdd vss t9 ck a9 b9 tdc_latch
XL10 vdd vss t10 ck a10 b10 tdc_latch
XL11 vdd vss t11 ck a11 b11 tdc_latch
XL12 vdd vss t12 ck a12 b12 tdc_latch
XL13 vdd vss t13 ck a13 b13 tdc_latch
XL14 vdd vss t14 ck a14 b14 tdc_latch
XL15 vdd vss t15 ck a15 b15 tdc_latch

* retime flops
XF0 vdd vss a0 b0 rc q0 enb tdc_flop
XF1 vdd vss a1 b1 rc q1 enb tdc_flop
XF2 vdd vss a2 b2 rc q2 enb tdc_flop
XF3 vdd vss a3 b3 rc q3 enb tdc_flop
XF4 vdd vss a4 b4 rc q4 enb tdc_flop
XF5 vdd vss a5 b5 rc q5 enb tdc_flop
XF6 vdd vss a6 b6 rc q6 enb tdc_flop
XF7 vdd vss a7 b7 rc q7 enb tdc_flop
XF8 vdd vss a8 b8 rc q8 enb tdc_flop
XF9 vdd vss a9 b9 rc q9 enb tdc_flop
XF10 vdd vss a10 b10 rc q10 enb tdc_flop
XF11 vdd vss a11 b11 rc q11 enb tdc_flop
XF12 vdd vss a12 b12 rc q12 enb tdc_flop
XF13 vdd vss a13 b13 rc q13 enb tdc_flop
XF14 vdd vss a14 b14 rc q14 enb tdc_flop
XF15 vdd vss a15 b15 rc q15 enb tdc_flop

* local wires
Csr sr vss {cwire}
Csf sf vss {cwire}
Csg sg vss {cwire}
Cnref nref vss {cwire}
Cnfb nfb vss {cwire}
Cenb enb vss {cwire}
Crcb rcb vss {cwire}
Crc rc vss {cwire}
Cdr1 dr1 vss {cwire}
Cdc1 dc1 vss {cwire}
Cl0 l0 vss {cwire}
Cck ck vss {cwire}
Ct0 t0 vss {cwire}
Ct1 t1 vss {cwire}
Ct2 t2 vss {cwire}
Ct3 t3 vss {cwire}
Ct4 t4 vss {cwire}
Ct5 t5 vss {cwire}
Ct6 t6 vss {cwire}
Ct7 t7 vss {cwire}
Ct8 t8 vss {cwire}
Ct9 t9 vss {cwire}
Ct10 t10 vss {cwire}
Ct11 t11 vss {cwire}
Ct12 t12 vss {cwire}
Ct13 t13 vss {cwire}
Ct14 t14 vss {cwire}
Ct15 t15 vss {cwire}
Cn0 n0 vss {cwire}
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cn3 n3 vss {cwire}
Cn4 n4 vss {cwire}
Cn5 n5 vss {cwire}
Cn6 n6 vss {cwire}
Cn7 n7 vss {cwire}
Cn8 n8 vss {cwire}
Cn9 n9 vss {cwire}
Cn10 n10 vss {cwire}
Cn11 n11 vss {cwire}
Cn12 n12 vss {cwire}
Cn13 n13 vss {cwire}
Cn14 n14 vss {cwire}
Cn15 n15 vss {cwire}
Crt0 rt0 vss {cwire}
Crt1 rt1 vss {cwire}
Crt2 rt2 vss {cwire}
Crt3 rt3 vss {cwire}
Crt4 rt4 vss {cwire}
Crt5 rt5 vss {cwire}
Crt6 rt6 vss {cwire}
Crt7 rt7 vss {cwire}
Cr0 r0 vss {cwire}
Cr1 r1 vss {cwire}
Cr2 r2 vss {cwire}
Cr3 r3 vss {cwire}
Cr4 r4 vss {cwire}
Cr5 r5 vss {cwire}
Cr6 r6 vss {cwire}
Cr7 r7 vss {cwire}
Ca0 a0 vss {cwire}
Ca1 a1 vss {cwire}
Ca2 a2 vss {cwire}
Ca3 a3 vss {cwire}
Ca4 a4 vss {cwire}
Ca5 a5 vss {cwire}
Ca6 a6 vss {cwire}
Ca7 a7 vss {cwire}
Ca8 a8 vss {cwire}
Ca9 a9 vss {cwire}
Ca10 a10 vss {cwire}
Ca11 a11 vss {cwire}
Ca12 a12 vss {cwire}
Ca13 a13 vss {cwire}
Ca14 a14 vss {cwire}
Ca15 a15 vss {cwire}
Cb0 b0 vss {cwire}
Cb1 b1 vss {cwire}
Cb2 b2 vss {cwire}
Cb3 b3 vss {cwire}
Cb4 b4 vss {cwire}
Cb5 b5 vss {cwire}
Cb6 b6 vss {cwire}
Cb7 b7 vss {cwire}
Cb8 b8 vss {cwire}
Cb9 b9 vss {cwire}
Cb10 b10 vss {cwire}
Cb11 b11 vss {cwire}
Cb12 b12 vss {cwire}
Cb13 b13 vss {cwire}
Cb14 b14 vss {cwire}
Cb15 b15 vss {cwire}
.ends tdc
