* Fine comparator, steered preamp and latch
.subckt comparator_fine VIN VSS INN INP0 INP1 INP2 CLK SEL1 SEL2 EN BEN OUT
* enable and select inverters
XMen enb EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, drives one inverter
XMep enb EN VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ 2x nmos for equal edges
XMa1n sel1b SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum: leaks with EN low; its slow edge only delays a release
XMa1p sel1b SEL1 VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ four 16 um switch gates: dump on soon after SEL1 falls
XMa2n sel2b SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ as XMa1n
XMa2p sel2b SEL2 VIN VIN sg13_lv_pmos w=4u l=0.13u ng=1  $ as XMa1p
* clock gate: ck = CLK and EN
XMg1n ckb CLK g1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ CLK pin load about 2 fF
XMg2n g1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ series with XMg1n
XMg1p ckb CLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ CLK pin load about 2 fF
XMg2p ckb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ holds ckb high while EN low
XMcn ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ drives latch tail and precharge, 40 ps
XMcp ck ckb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ 2x nmos for equal edges
* bias: resistor-referenced mirror, 10 uA at typical, on outside power-down (BEN), so ready in freeze
XMh hb benb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ switch, 0.3 kohm beside the 150 kohm Rb
XMho hb benb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ grounds Rb in power-down: no mirrored leakage
XRb hb vb VSS rppd w=0.5u l=150u  $ (VIN - vgs)/Rb, tracks the load resistors
XCsu hb vb cap_cmim w=7.3u l=7.3u  $ 80 fF across Rb: vb up within a few ns of BEN
XMb vb vb VSS VSS sg13_lv_nmos w=2.35u l=0.5u ng=1  $ diode, 2.35 um against each tail's 8 um: 40 uA a tail at typical
* one tail a pair, switched at its drain by EN below: vb stays put; no source moves at a select
XMt0 m0 vb VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4  $ 40 uA
XMt1 m1 vb VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4  $ as XMt0: equal tails keep the loads and dmp level
XMt2 m2 vb VSS VSS sg13_lv_nmos w=8u l=0.5u ng=4  $ as XMt1
* input pairs
XMi0a x0a INP0 t0 VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ 32 um2 by Pelgrom, 1 mV pair sigma; W/L 128 for gm/ID
XMi0b x0b INN t0 VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ matched
XMi1a x1a INP1 t1 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ 6 um2, 2.3 mV; short L, small tap charge
XMi1b x1b INN t1 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ matched
XMi2a x2a INP2 t2 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ as pair 1
XMi2b x2b INN t2 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ matched
* drain steering: SEL2 puts pair 2, else pair 0, onto u
XMs2a ua SEL2 x2a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ wide: 30 mV in triode, keeps pair 0 out of triode
XMs2b ub SEL2 x2b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMd2a w sel2b x2a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMs2a: same drop into w as into u
XMd2b w sel2b x2b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMs0a ua sel2b x0a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMs2a
XMs0b ub sel2b x0b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMd0a w SEL2 x0a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMd2a
XMd0b w SEL2 x0b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMw dmp VIN w VSS sg13_lv_nmos w=32u l=0.13u ng=16  $ always on, two XMsua: w at u's level
* SEL1 puts pair 1, else u, onto the loads; the rest into dmp
XMsua on sel1b ua VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ cascode at 20 uA, low vgs for the pairs' drain room
XMsub op sel1b ub VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMdua dmp SEL1 ua VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMsua
XMdub dmp SEL1 ub VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMs1a on SEL1 x1a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMsua
XMs1b op SEL1 x1b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
XMd1a dmp sel1b x1a VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ as XMsua
XMd1b dmp sel1b x1b VSS sg13_lv_nmos w=16u l=0.13u ng=8  $ matched
* loads
XRla VIN on VSS rppd w=0.5u l=36u  $ 19 kohm, 0.38 V drop: gain 6.5, pole 190 MHz at typical
XRlb VIN op VSS rppd w=0.5u l=36u  $ matched
XCla on VSS cap_cmim w=3.65u l=3.65u  $ 20 fF: holds on against the latch kick, 50 ps faster
XClb op VSS cap_cmim w=3.65u l=3.65u  $ matched
XRd VIN dmp VSS rppd w=2u l=33.6u  $ a quarter of a load for two tails, trimmed for the ends: dmp at the loads' level
* EN kick neutralisation on the inputs
XCn0 enk INP0 cap_cmim w=2u l=2u  $ 6.5 fF, pair 0's turn-on charge from its keep-alive level at typical
XCn1 enk INP1 cap_cmim w=1.17u l=1.17u  $ 2.2 fF, as XCn0 for pair 1
XCn2 enk INP2 cap_cmim w=1.17u l=1.17u  $ as XCn1
* latch, StrongARM
XMlt ft ck VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  $ tail, regeneration well within 1 ns
XMla xa op ft VSS sg13_lv_nmos w=4u l=0.5u ng=2  $ 2 um2, 3.9 mV pair, divided by the preamp gain
XMlb xb on ft VSS sg13_lv_nmos w=4u l=0.5u ng=2  $ matched
XMna ya yb xa VSS sg13_lv_nmos w=4u l=0.4u ng=2  $ cross-coupled, 1.6 um2: its offset reaches the input
XMnb yb ya xb VSS sg13_lv_nmos w=4u l=0.4u ng=2  $ matched
XMpa ya yb VIN VIN sg13_lv_pmos w=2u l=0.4u ng=1  $ cross-coupled, 0.8 um2
XMpb yb ya VIN VIN sg13_lv_pmos w=2u l=0.4u ng=1  $ matched
XMra ya ck VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ precharge in 2 ns
XMrb yb ck VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1  $ matched
* output SR latch: OUT = nand(ya, qb), qb = nand(yb, OUT, EN)
* ya and yb gate the stack bottoms: equal, state-free load on the latch
XMq1p OUT ya VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ sets OUT into 6 fF
XMq2p OUT qb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ as XMq1p
XMq1n q1 ya VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stack bottom, source at VSS
XMq2n OUT qb q1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ series
XMr1p qb yb VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ equal load on yb and ya
XMr2p qb OUT VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum
XMr3p qb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ OUT = 0 while EN low
XMr1n r1 yb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ stack bottom, equal load on yb and ya
XMr2n r2 OUT r1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ series
XMr3n qb EN r2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ series
Cwo OUT VSS 1f  $ wire estimate
Cwya ya VSS 0.5f  $ wire estimate
Cwyb yb VSS 0.5f  $ wire estimate
Cwon on VSS 2f  $ wire estimate
Cwop op VSS 2f  $ wire estimate
Cwua ua VSS 1f  $ wire estimate
Cwub ub VSS 1f  $ wire estimate
Cwdm dmp VSS 2f  $ wire estimate
* tails' EN switches, keep-alive tails, EN's copy and BEN's inverse; placed last, so that the
* devices above keep their mismatch draws
XMkn enk enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ EN's copy for the kick capacitors, about 41 fF
XMkp enk enb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ 2x nmos for equal edges
XMbn benb BEN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ minimum, static signal
XMbp benb BEN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ minimum, static signal
XMe0 t0 EN m0 VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ EN switch, about 10 mV at 40 uA
XMe1 t1 EN m1 VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ as XMe0
XMe2 t2 EN m2 VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ as XMe0
XMk0 t0 vb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ keep-alive, about 1.5 uA: holds the pair's drains near their level while EN is low
XMk1 t1 vb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ as XMk0
XMk2 t2 vb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1  $ as XMk0
.ends comparator_fine
