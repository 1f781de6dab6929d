* clkbuf link clock buffer

* Four inverters tapered by about 3 from a 2-fin input (about 0.2 fF) to the 20 fF
* input stage of the link clock driver.
.subckt clkbuf vdd vss in out
Np1 n1 in vdd vdd pmos_rvt l=20n nfin=2      $ small input, it shares the ring's output with div16
Nn1 n1 in vss vss nmos_rvt l=20n nfin=2      $ as Np1
Np2 n2 n1 vdd vdd pmos_rvt l=20n nfin=6      $ taper 3
Nn2 n2 n1 vss vss nmos_rvt l=20n nfin=6      $ taper 3
Np3 n3 n2 vdd vdd pmos_rvt l=20n nfin=18     $ taper 3
Nn3 n3 n2 vss vss nmos_rvt l=20n nfin=18     $ taper 3
Np4 out n3 vdd vdd pmos_rvt l=20n nfin=54    $ 20 fF is about 3.4 times this stage's own gate
Nn4 out n3 vss vss nmos_rvt l=20n nfin=54    $ as Np4
Cn1 n1 vss {cwire}
Cn2 n2 vss {cwire}
Cn3 n3 vss {cwire}
.ends clkbuf
