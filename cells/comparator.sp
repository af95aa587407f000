* Two-pair StrongARM comparators
.subckt comparator_core VIN VSS INPA INNA INPB INNB CLK SELB EN OA OB ENI
* pin buffers
XMenn enb EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum gate on the EN pin
XMenp enb EN VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMein eni enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMeip eni enb VIN VIN sg13_lv_pmos w=0.15u l=0.13u ng=1  $ minimum, static signal
* cascode gates, off with EN low
XMsa1 sela SELB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum gate on the SELB pin
XMsa2 sela enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMsa3 sam enb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos, static signal
XMsa4 sela SELB sam VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ SELB pin, charges 2 cascode gates within a reset phase
XMsb1 selb sela VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
XMsb2 selb enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMsb3 sbm enb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos, static signal
XMsb4 selb sela sbm VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ charges 2 cascode gates within a reset phase
* clock gate, CLK grounded end
XMgn1 ckn ENI gn VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  $ series pair, ckn falls in about 40 ps into 10 fF
XMgn2 gn CLK VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1  $ CLK pin, 2.2 fF with XMgp2 against 3 fF
XMgp1 ckn ENI VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ holds ckn high with EN low
XMgp2 ckn CLK VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ CLK pin, ckn restores in the reset phase
* precharge clock
XMckn ck ckn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ precharge back on within the 1 ns reset
XMckp ck ckn VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 4 precharge gates off before the tail starts
* tail clocks
XMkan1 cka ckn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ tail A off in the reset phase
XMkan2 cka selb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ holds tail A off when B is chosen
XMkap1 kam selb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ series pmos, static select
XMkap2 cka ckn kam VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ tail and dummy gates rise in about 60 ps
XMkbn1 ckb ckn VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1  $ as XMkan1
XMkbn2 ckb sela VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ as XMkan2
XMkbp1 kbm sela VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMkap1
XMkbp2 ckb ckn kbm VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ as XMkap2
* late dummy clocks
XMda1 dab cka VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ delay stage
XMda2 dab cka VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ delay stage
XMda3 dka dab VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ dummies back on in reset
XMda4 dka dab VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ late dummy edge follows the drain fall
XMdb1 dbb ckb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMda1
XMdb2 dbb ckb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMda2
XMdb3 dkb dbb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ as XMda3
XMdb4 dkb dbb VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ as XMda4
* pair A, cascoded onto the X nodes
XMta ta cka VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ tail A, X nodes discharge in about 150 ps
XMap yap INPA ta VSS sg13_lv_nmos w=6u l=0.8u ng=2  $ 4.8 um2, 2.5 mV pair sigma by Pelgrom
XMan yan INNA ta VSS sg13_lv_nmos w=6u l=0.8u ng=2  $ matched to XMap
XMcap xp sela yap VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ cascode A, off isolates the idle pair from X swings
XMcan xn sela yan VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ matched to XMcap
XMdap1 cka INPA cka VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ dummy, returns the source-side channel charge
XMdap2 dka INPA dka VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ dummy, returns the drain-side channel charge
XMdan1 cka INNA cka VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap1
XMdan2 dka INNA dka VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap2
* pair B
XMtb tb ckb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XMta
XMbp ybp INPB tb VSS sg13_lv_nmos w=6u l=0.8u ng=2  $ as XMap
XMbn ybn INNB tb VSS sg13_lv_nmos w=6u l=0.8u ng=2  $ matched to XMbp
XMcbp xp selb ybp VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XMcap
XMcbn xn selb ybn VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ matched to XMcbp
XMdbp1 ckb INPB ckb VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap1
XMdbp2 dkb INPB dkb VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap2
XMdbn1 ckb INNB ckb VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap1
XMdbn2 dkb INNB dkb VSS sg13_lv_nmos w=2u l=0.8u ng=1  $ as XMdap2
* shared latch
XMlnp OA OB xp VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ latch nmos, regeneration through the pair
XMlnn OB OA xn VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ matched to XMlnp
XMlpp OA OB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ latch pmos, restores the losing side
XMlpn OB OA VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ matched to XMlpp
XMrop OA ck VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharges OA within the reset phase
XMron OB ck VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ as XMrop
XMrxp xp ck VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ precharges xp and its cascode within the reset phase
XMrxn xn ck VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMrxp
.ends comparator_core

.subckt comparator_sr VIN VSS OA OB ENI OUT SA SB
* equal loads on OA and OB
XMia SA OA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ small equal load on OA and OB
XMib SA OA VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2x nmos for equal edges
XMja SB OB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ matched to XMia
XMjb SB OB VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ matched to XMib
XMen enb ENI VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum, static signal
XMep enb ENI VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, static signal
* NOR SR latch, EN resets
XMr1 qb SA VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ pulls qb low on SA
XMr2 qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ hold
XMr3 r1 SA VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ series pmos
XMr4 qb q r1 VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ series pmos
XMs1 q SB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ pulls q low on SB
XMs2 q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ hold
XMs3 q enb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ EN low resets q
XMs4 s1 SB VIN VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series triple pmos
XMs5 s2 enb s1 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series triple pmos
XMs6 q qb s2 VIN sg13_lv_pmos w=1.5u l=0.13u ng=1  $ series triple pmos
* output buffer
XMon OUT qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 6 fF load edge about 30 ps
XMop OUT qb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos for equal edges
Cout OUT VSS 1f  $ wire estimate
.ends comparator_sr

.subckt comparator VIN VSS INPA INNA INPB INNB CLK SELB EN OUT
Xc VIN VSS INPA INNA INPB INNB CLK SELB EN oa ob eni comparator_core
Xs VIN VSS oa ob eni OUT sa sb comparator_sr
.ends comparator

.subckt comparator_step VIN VSS INPA INNA INPB INNB CLK SELB EN OUT DONE
Xc VIN VSS INPA INNA INPB INNB CLK SELB EN oa ob eni comparator_core
Xs VIN VSS oa ob eni OUT sa sb comparator_sr
* DONE when OUT agrees
XMin outb OUT VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1  $ minimum
XMip outb OUT VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum
XMd1 dnb sa d1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ aoi series pair
XMd2 d1 OUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ aoi series pair
XMd3 dnb sb d2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ aoi series pair
XMd4 d2 outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ aoi series pair
XMd5 d3 sa VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ aoi pull-up
XMd6 d3 OUT VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ aoi pull-up
XMd7 dnb sb d3 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ aoi pull-up
XMd8 dnb outb d3 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ aoi pull-up
XMe3 DONE dnb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ 6 fF load edge about 30 ps
XMe4 DONE dnb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos for equal edges
Cdone DONE VSS 1f  $ wire estimate
.ends comparator_step
