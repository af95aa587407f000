* Preamplified two-pair comparators
.subckt comparator_core VIN VSS INPA INNA INPB INNB CLK SELB EN BEN Q QB oa ob lref=4.2u wt=4u rl=75u wp=8u lp=0.6u np=4
* pair select
XMsn selbn SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMsp selbn SELB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, static signal
* bias, on outside power-down: only the tails' drains follow EN
XMref VIN BEN vb VSS sg13_lv_nmos w=0.15u l={lref} ng=1  $ long, BEN at its gate: about 2 uA at typical, none in power-down; 4.2 um keeps the tails at 16 uA
XMdio vb vb VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1  $ reference diode, mirrored into the tails
* tails, chosen by SELB: one on at a time keeps the energy
XMea ta EN ma VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN switch at tail A's drain: vb does not move with EN
XMma ma vb VSS VSS sg13_lv_nmos w={wt} l=1u ng=1  $ tail A, 8 times the reference: about 16 uA
XMwa ca selbn ta VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ select switch A, small drop at the lowest tap
XMmb mb vb VSS VSS sg13_lv_nmos w={wt} l=1u ng=1  $ tail B, as XMma
XMwb cb SELB tb VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ select switch B, as XMwa
* input pairs, each on its own loads
XMap ypa INPA ca VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ 4.8 um2, 1.8 mV pair sigma by Pelgrom; wide for weak-inversion gm
XMan yna INNA ca VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ matched to XMap
XMbp ypb INPB cb VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ as XMap
XMbn ynb INNB cb VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ matched to XMbp
XRpa VIN ypa VSS rppd w=0.5u l={rl}  $ about 38 kohm: gain about 5, 0.3 V drop keeps the 1.0 V pair saturated
XRna VIN yna VSS rppd w=0.5u l={rl}  $ matched to XRpa
XRpb VIN ypb VSS rppd w=0.5u l={rl}  $ as XRpa; a released pair's loads rest at VIN, with no old decision on them
XRnb VIN ynb VSS rppd w=0.5u l={rl}  $ matched to XRpb
* latch inputs from the selected loads
XMga yp SELB ypa VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ A's pass gate, 0.9 V of drive: a few kohm into the latch gate's few fF
XMha yn SELB yna VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ matched to XMga
XMgb yp selbn ypb VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMga, for B
XMhb yn selbn ynb VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ matched to XMgb
* StrongARM latch
XMl1 x1 yn s VSS sg13_lv_nmos w=2u l=0.3u ng=1  $ 0.6 um2: 5 mV, divided by the preamp gain
XMl2 x2 yp s VSS sg13_lv_nmos w=2u l=0.3u ng=1  $ matched to XMl1
XMl3 oa ob x1 VSS sg13_lv_nmos w=1.2u l=0.2u ng=1  $ 0.24 um2, its offset meets the 3 mV budget after the preamp
XMl4 ob oa x2 VSS sg13_lv_nmos w=1.2u l=0.2u ng=1  $ matched to XMl3
XMl5 oa ob VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1  $ as XMl3, restores the losing side
XMl6 ob oa VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1  $ matched to XMl5
XMr1 oa CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ reset on the CLK pin: DONE falls in the reset phase at slow_cold
XMr2 ob CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ matched to XMr1
XMxe x1 CLK x2 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ equalises x1 and x2 in reset: the last decision leaves no memory
XMte s EN m VSS sg13_lv_nmos w=3u l=0.13u ng=1  $ EN low stops the latch, wide for a small series drop
XMtc m CLK VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1  $ latch tail on the CLK pin, 3.5 fF with XMr1, XMr2 and XMxe
* NAND SR latch, equal inputs on oa and ob
XMq1 Q oa VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ sets Q when oa falls, drives 6 fF of OUT in one gate
XMq2 Q QB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ hold
XMq3 Q QB q1 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair clears Q within the 500 ps budget
XMq4 q1 oa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ oa input, equal to XMp4
XMp1 QB ob VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ matched to XMq1
XMp2 QB Q VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ hold
XMp3 QB Q p1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak so XMen wins
XMp4 p1 ob VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ ob input, equal to XMq4
XMen QB EN VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ EN low sets QB, clears Q
* tail B's EN switch, placed last so that the devices above keep their mismatch draws
XMeb tb EN mb VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMea
.ends comparator_core

.subckt comparator VIN VSS INPA INNA INPB INNB CLK SELB EN BEN OUT
Xc VIN VSS INPA INNA INPB INNB CLK SELB EN BEN OUT qb oa ob comparator_core lref=4.2u wt=4u rl=75u
Cout OUT VSS 1f  $ wire estimate
.ends comparator

.subckt comparator_dual VIN VSS INPA INNA INPB INNB CLK SELB EN BEN Q QB oa ob lref=4.2u wt=4u rl=75u wp=8u lp=0.6u np=4
* pair select
XMsn selbn SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMsp selbn SELB VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, static signal
* bias, on outside power-down: only the tails' drains follow EN
XMref VIN BEN vb VSS sg13_lv_nmos w=0.15u l={lref} ng=1  $ long, BEN at its gate: about 2 uA at typical, none in power-down; 4.2 um keeps the tails at 16 uA
XMdio vb vb VSS VSS sg13_lv_nmos w=0.5u l=1u ng=1  $ reference diode, mirrored into the tails
* tails, both on while EN is high
XMea ta EN ma VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ EN switch at tail A's drain: vb does not move with EN
XMma ma vb VSS VSS sg13_lv_nmos w={wt} l=1u ng=1  $ tail A, 8 times the reference: about 16 uA
XMmb mb vb VSS VSS sg13_lv_nmos w={wt} l=1u ng=1  $ tail B, as XMma; no tap sees a tail switch
* input pairs, each on its own loads
XMap ypa INPA ta VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ 4.8 um2, 1.8 mV pair sigma by Pelgrom; wide for weak-inversion gm
XMan yna INNA ta VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ matched to XMap
XMbp ypb INPB tb VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ as XMap
XMbn ynb INNB tb VSS sg13_lv_nmos w={wp} l={lp} ng={np}  $ matched to XMbp
XRpa VIN ypa VSS rppd w=0.5u l={rl}  $ about 38 kohm: gain about 5, 0.3 V drop keeps the 1.0 V pair saturated
XRna VIN yna VSS rppd w=0.5u l={rl}  $ matched to XRpa
XRpb VIN ypb VSS rppd w=0.5u l={rl}  $ as XRpa
XRnb VIN ynb VSS rppd w=0.5u l={rl}  $ matched to XRpb
* latch inputs from the selected loads
XMga yp SELB ypa VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ A's pass gate, 0.9 V of drive: a few kohm into the latch gate's few fF
XMha yn SELB yna VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ matched to XMga
XMgb yp selbn ypb VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ as XMga, for B
XMhb yn selbn ynb VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ matched to XMgb
* StrongARM latch
XMl1 x1 yn s VSS sg13_lv_nmos w=2u l=0.3u ng=1  $ 0.6 um2: 5 mV, divided by the preamp gain
XMl2 x2 yp s VSS sg13_lv_nmos w=2u l=0.3u ng=1  $ matched to XMl1
XMl3 oa ob x1 VSS sg13_lv_nmos w=1.2u l=0.2u ng=1  $ 0.24 um2, its offset meets the 3 mV budget after the preamp
XMl4 ob oa x2 VSS sg13_lv_nmos w=1.2u l=0.2u ng=1  $ matched to XMl3
XMl5 oa ob VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1  $ as XMl3, restores the losing side
XMl6 ob oa VIN VIN sg13_lv_pmos w=1u l=0.2u ng=1  $ matched to XMl5
XMr1 oa CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ reset on the CLK pin: DONE falls in the reset phase at slow_cold
XMr2 ob CLK VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ matched to XMr1
XMxe x1 CLK x2 VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ equalises x1 and x2 in reset: the last decision leaves no memory
XMte s EN m VSS sg13_lv_nmos w=3u l=0.13u ng=1  $ EN low stops the latch, wide for a small series drop
XMtc m CLK VSS VSS sg13_lv_nmos w=1.6u l=0.13u ng=1  $ latch tail on the CLK pin, wider than the alert's: 490 ps at slow_cold, about 5 fF on the strobe
* NAND SR latch, equal inputs on oa and ob
XMq1 Q oa VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ sets Q when oa falls, drives 6 fF of OUT in one gate
XMq2 Q QB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ hold
XMq3 Q QB q1 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ series pair clears Q within the 500 ps budget
XMq4 q1 oa VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ oa input, equal to XMp4
XMp1 QB ob VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ matched to XMq1
XMp2 QB Q VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ hold
XMp3 QB Q p1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ weak so XMen wins
XMp4 p1 ob VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ ob input, equal to XMq4
XMen QB EN VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ EN low sets QB, clears Q
* enable kick cancelling
XRk EN enk VSS rppd w=0.5u l=30u  $ about 15 kohm: the caps' charge lags EN by about 0.15 ns, as the pairs' sources fall with the tails on at once
XCka INPA enk cap_cmim w=1.22u l=1.22u  $ 2.4 fF: about the lower tap's pair turning on near balance from its floating source, 2.9 fC at typical
XCkb INPB enk cap_cmim w=1.68u l=1.68u  $ 4.6 fF: with VOUT below the upper tap its device takes most of the tail, 5.5 fC
* tail B's EN switch, placed last so that the devices above keep their mismatch draws
XMeb tb EN mb VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ as XMea
.ends comparator_dual

.subckt comparator_step VIN VSS INPA INNA INPB INNB CLK SELB EN BEN OUT DONE
Xc VIN VSS INPA INNA INPB INNB CLK SELB EN BEN OUT qb oa ob comparator_dual lref=4.2u wt=4u rl=75u
* DONE once OUT agrees, oai22
XMd1 DONE oa d1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ reset pull-down, equal to XMd3
XMd2 DONE qb d1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ holds DONE low until qb falls
XMd3 d1 ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ equal to XMd1
XMd4 d1 OUT VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ strong, holds DONE low until OUT is near 0
XMd5 d2 oa VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pair, equal to XMd7
XMd6 DONE qb d2 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pair
XMd7 d3 ob VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ equal to XMd5
XMd8 DONE OUT d3 VIN sg13_lv_pmos w=0.4u l=0.13u ng=1  $ weaker, trips late on OUT falling
Cout OUT VSS 1f  $ wire estimate
Cdone DONE VSS 1f  $ wire estimate
.ends comparator_step
