* Fine comparator, static preamp and latch
.subckt comparator_fine VIN VSS INN INP0 INP1 INP2 CLK SEL1 SEL2 EN OUT
* enable and select inverters
XMen enb EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2  $ sinks the 40 uA tail at 8 mV
XMep enb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa1n sel1b SEL1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa1p sel1b SEL1 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa2n sel2b SEL2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ static, minimum
XMa2p sel2b SEL2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ static, minimum
* clock gate: ck = CLK and EN
XMg1n ckb CLK g1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ CLK pin load about 2 fF
XMg2n g1 EN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1  $ series with XMg1n
XMg1p ckb CLK VIN VIN sg13_lv_pmos w=0.6u l=0.13u ng=1  $ CLK pin load about 2 fF
XMg2p ckb EN VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1  $ holds ckb high while EN low
XMcn ck ckb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  $ drives latch tail and precharge, 40 ps
XMcp ck ckb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1  $ 2x nmos for equal edges
* bias: resistor-referenced mirror, 10 uA at typical, off with EN low
XMh hb enb VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1  $ switch, 0.3 kohm beside the 150 kohm Rb
XMho hb enb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1  $ grounds Rb with EN low: no mirrored leakage
XRb hb vb VSS rppd w=0.5u l=150u  $ (VIN - vgs)/Rb, tracks the load resistors
XMb vb vb VSS VSS sg13_lv_nmos w=4u l=1u ng=2  $ diode, long L for mirror accuracy
XMt tl vb enb VSS sg13_lv_nmos w=16u l=1u ng=8  $ tail 4x the bias, 40 uA; source at VIN with EN low, no leakage
* select tree: SEL1 pair 1, else SEL2 pair 2, else pair 0
XMw1 s1 SEL1 tl VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 10 mV at 40 uA
XMwm m sel1b tl VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 10 mV at 40 uA
XMw2 s2 SEL2 m VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 10 mV at 40 uA
XMw0 s0 sel2b m VSS sg13_lv_nmos w=4u l=0.13u ng=2  $ 10 mV at 40 uA
* input pairs, drains on the shared loads
XMi0a on INP0 s0 VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ 32 um2 by Pelgrom, 1 mV pair sigma; W/L 128 for gm/ID
XMi0b op INN s0 VSS sg13_lv_nmos w=64u l=0.5u ng=8  $ matched
XMi1a on INP1 s1 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ 6 um2, 2.3 mV; short L, small tap charge
XMi1b op INN s1 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ matched
XMi2a on INP2 s2 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ as pair 1
XMi2b op INN s2 VSS sg13_lv_nmos w=20u l=0.3u ng=2  $ matched
* select-driven neutralisation of the tap pairs' source swing
XCk1 SEL1 INP1 cap_cmim w=1.45u l=1.45u  $ 3.4 fF: balances select and release kick on the 1 pF tap
XCk2 SEL2 INP2 cap_cmim w=1.45u l=1.45u  $ as XCk1
XRla VIN on VSS rppd w=0.5u l=36u  $ 19 kohm, 0.38 V drop: gain 6.5, pole 190 MHz at typical
XRlb VIN op VSS rppd w=0.5u l=36u  $ matched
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
.ends comparator_fine
