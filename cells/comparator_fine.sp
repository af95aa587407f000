* Fine comparator, three pairs
.subckt comparator_fine VIN VSS INN INP0 INP1 INP2 CLK SEL1 SEL2 EN OUT
* clock gate: cke = CLK and EN
XMg1n ckb CLK g1 VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ CLK pin load 2.2 fF of the 5 fF budget
XMg2n g1 EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ series with XMg1n
XMg1p ckb CLK VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ CLK pin load 2.2 fF of the 5 fF budget
XMg2p ckb EN VIN VIN sg13_lv_pmos w=0.8u l=0.13u ng=1  $ holds ckb high while EN low, no toggling
XMcen cke ckb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ drives three tails and two precharge gates
XMcep cke ckb VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ 2x nmos for equal edges
XMcbn ckc cke VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ ckc: second-stage tail, reset-phase low
XMcbp ckc cke VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ 2x nmos for equal edges
XMenn enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMenp enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
* select decode, static
XMa1n sel1b SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa1p sel1b SEL1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa2n sel2b SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa2p sel2b SEL2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb0n1 s0b sel1b b0 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ s0b = SEL1 or SEL2
XMb0n2 b0 sel2b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb0p1 s0b sel1b VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb0p2 s0b sel2b VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb2n1 s2b SEL2 b2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ s2b = not (SEL2 and not SEL1)
XMb2n2 b2 sel1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb2p1 s2b SEL2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMb2p2 s2b sel1b VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
* static pair enables: se = selected and EN
Xse0 VIN VSS enb s0b se0 comparator_fine_nor
Xse1 VIN VSS enb sel1b se1 comparator_fine_nor
Xse2 VIN VSS enb s2b se2 comparator_fine_nor
* pair 0 dummy clock: ck0 = cke and pair 0 selected
XMk0n1 ck0 ckc VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ drives the 7 um2 dummy in 50 ps
XMk0n2 ck0 s0b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ as XMk0n1
XMk0p1 k0 s0b VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ static input at VIN side
XMk0p2 ck0 ckc k0 VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ clocked input at output side
* second stage: latch powered from ckc, released by xa, xb
XMp2t p2 ckc VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ second-stage tail, regeneration within 150 ps
XMlp1 oa ob p2 VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ latch pmos, fast regeneration
XMlp2 ob oa p2 VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ matched to XMlp1
XMln1 oa ob VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ latch nmos
XMln2 ob oa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ matched to XMln1
XMra oa xa VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ holds oa low until xa falls; 1 um2 for matching
XMrb ob xb VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1  $ matched to XMra
* first stage: xa, xb precharged in reset
XMr3 xa cke VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharges xa and the pair drains in 2 ns
XMr4 xb cke VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ matched to XMr3
* foot: opens once the latch has decided
XMf f doneb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ foot, not current limiting
XMdn1 doneb oa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ doneb = nor(oa, ob)
XMdn2 doneb ob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum
XMdp1 dn1 oa VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos
XMdp2 doneb ob dn1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos
* pair 0: VREF
XMc0a xa se0 d0a VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ select cascode, shields the pair from xa
XMc0b xb se0 d0b VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ matched
XMi0a d0a INP0 t0 VSS sg13_lv_nmos w=48u l=0.5u ng=24  $ 24 um2 by Pelgrom, 1.1 mV; short L, small channel charge
XMi0b d0b INN t0 VSS sg13_lv_nmos w=48u l=0.5u ng=24  $ matched
XMs0 t0 se0 n0 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ select, static, isolates t0 from cke
XMt0 n0 cke f VSS sg13_lv_nmos w=1.2u l=0.13u ng=1  $ clocked tail, decision within 1 ns at slow_cold
XMd0 ck0 INP0 ck0 VSS sg13_lv_nmos w=14u l=0.5u ng=1  $ opposite-phase dummy, nulls VREF kick at typical
* pair 1: FINE_DN tap
XMc1a xa se1 d1a VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ select cascode, shields the pair from xa
XMc1b xb se1 d1b VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ matched
XMi1a d1a INP1 t1 VSS sg13_lv_nmos w=20u l=0.3u ng=10  $ 6 um2 by Pelgrom, 2.3 mV; short L for the 1 pF tap
XMi1b d1b INN t1 VSS sg13_lv_nmos w=20u l=0.3u ng=10  $ matched
XMs1 t1 se1 n1 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ select, static, isolates t1 from cke
XMt1 n1 cke f VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ clocked tail, weak for a small tap kick
* pair 2: FINE_UP tap
XMc2a xa se2 d2a VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ select cascode, shields the pair from xa
XMc2b xb se2 d2b VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ matched
XMi2a d2a INP2 t2 VSS sg13_lv_nmos w=20u l=0.3u ng=10  $ as pair 1
XMi2b d2b INN t2 VSS sg13_lv_nmos w=20u l=0.3u ng=10  $ matched
XMs2 t2 se2 n2 VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ select, static, isolates t2 from cke
XMt2 n2 cke f VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMt1
* output latch: oa sets OUT, ob clears it
XMia oab oa VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ oab = not oa
XMip oab oa VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos
XMiqn obb ob VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ equal load on ob
XMiqp obb ob VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ equal load on ob
XMop OUT oab VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ sets OUT into 6 fF and the keeper
XMon OUT ob VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ clears OUT into 6 fF and the keeper
XMoe OUT enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ OUT = 0 while EN low
XMdum VSS oa VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ load on oa equal to XMon on ob
XMk1n outb OUT VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ keeper inverter
XMk1p outb OUT VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ keeper inverter
XMk2n OUT outb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ weak keeper, overpowered by XMop
XMk2p OUT outb VIN VIN sg13_lv_pmos w=0.3u l=0.5u ng=1  $ weak keeper, overpowered by XMon
Cwo OUT VSS 1f  $ wire estimate
Cwa oa VSS 0.5f  $ wire estimate
Cwb ob VSS 0.5f  $ wire estimate
Cwxa xa VSS 1f  $ wire estimate
Cwxb xb VSS 1f  $ wire estimate
.ends comparator_fine

* static pair enable, nor of enb and the pair's select
.subckt comparator_fine_nor VIN VSS A B Y
XMn1 Y A VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMn2 Y B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMp1 y1 B VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos
XMp2 Y A y1 VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ series pmos
.ends comparator_fine_nor
