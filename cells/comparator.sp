* StrongARM comparator
.subckt comparator VIN VSS INP INN CLK EN OUT DONE win=8u lin=0.5u ngin=4
* input pair: alert default 4 um2 by Pelgrom (3.9 mV um), 2.8 mV pair sigma against the 3 mV offset budget;
* the step comparators take 2u/0.26u (7.6 mV sigma, 30 mV tap margin) so that their 0.3 pF selector node
* is kicked by about 5 mV
* clock gate: clki = CLK and EN; EN low holds reset with no toggling
XMgn1 clkb CLK gn VSS sg13_lv_nmos w=1.5u l=0.13u ng=1  $ series pair 1.5x of inverter nmos for equal fall
XMgn2 gn EN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1   $ as XMgn1
XMgp1 clkb CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ restores clkb within the 1 ns low phase
XMgp2 clkb EN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1   $ as XMgp1
XMcn clki clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ clki fall within 50 ps into about 12 fF
XMcp clki clkb VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ clki rise 50 ps into tail and reset gates, decision budget 250 ps
Cclki clki VSS 2f  $ wire estimate
* StrongARM core
XMtail tail clki VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ tail current for X-node discharge in about 100 ps at slow_cold
XMin1 xm INP tail VSS sg13_lv_nmos w={win} l={lin} ng={ngin}
XMin2 xp INN tail VSS sg13_lv_nmos w={win} l={lin} ng={ngin}  $ matched to XMin1
XMln1 om op xm VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ latch nmos, gm for regeneration, offset divided by input-pair gain
XMln2 op om xp VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ matched to XMln1
XMlp1 om op VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ latch pmos, restores the losing output to VIN
XMlp2 op om VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ matched to XMlp1
XMrs1 om clki VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharges om in the 1 ns reset phase
XMrs2 op clki VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XMrs1
XMrs3 xm clki VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ precharges xm, no memory of last decision
XMrs4 xp clki VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ as XMrs3
Com om VSS 0.5f  $ wire estimate
Cop op VSS 0.5f  $ wire estimate
* equal inverter loads on om and op; sa or ra rises on a decision
XMian sa om VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small load on om, same as op
XMiap sa om VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2x nmos for equal edges
XMibn ra op VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ matched to XMian
XMibp ra op VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ matched to XMiap
* NOR SR latch holds the decision through reset: sa sets q, ra resets it
XMs1n1 q ra VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, drives one gate pair
XMs1n2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMs1p1 s1 ra VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos 2x nmos
XMs1p2 q qb s1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMs1p1
XMs2n1 qb sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMs2n2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMs2p1 s2 sa VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos 2x nmos
XMs2p2 qb q s2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMs2p1
* OUT = not qb, full swing into the 5 fF bridge
XMon OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 6 fF load edge about 30 ps
XMop OUT qb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos for equal edges
Cout OUT VSS 1f  $ wire estimate
* DONE = sa or ra, buffered
XMdn1 dn sa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMdn2 dn ra VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMdp1 d1 sa VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos 2x nmos
XMdp2 dn ra d1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMdp1
XMbn2 DONE dn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 6 fF load edge about 30 ps
XMbp2 DONE dn VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos for equal edges
Cdone DONE VSS 1f  $ wire estimate
.ends comparator
