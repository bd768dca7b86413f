* dubhe-tank bias
.subckt bias iref en vgate vtail vbuf vdd vss
* reference branch, iref sunk by the bench
XRSR vdd sr vss rppd w=1u l=5u ; 1.3 kOhm, 65 mV of degeneration at 50 uA
XMR1 mr nref sr vdd sg13_lv_pmos w=48u l=1u ng=6 ; mirror unit, wide so V_DSAT is about 0.16 V at ss_cold, long for matching
XMR2 nref iref mr vdd sg13_lv_pmos w=48u l=0.5u ng=6 ; cascode, its gate sits below rc
XRC nref iref vss rppd w=1u l=17u ; 4.5 kOhm, 0.22 V keeps the mirror units 80 mV out of triode at ss_cold

* tail branch, 100 uA
* The diode sits near 0.7 V at ss_cold, which leaves no room for a cascode, so this output is plain.
XRS1 vdd s1 vss rppd w=2u l=5u ; degeneration of two units
XM11 ntail nref s1 vdd sg13_lv_pmos w=96u l=1u ng=12 ; two mirror units, 0.24 V above V_DSAT at ss_cold
XMTD ntail ntail vss vss sg13_lv_nmos w=8u l=1u ; diode, one finger of the core tail, 4.2 mA with 42 fingers; 8 um2 for matching
XRTL ntail vtail vss rppd w=1u l=8u ; 2 kOhm with the cap filters the diode noise ahead of the tail
XCTL vtail vss cap_cmim w=20u l=20u ; 0.6 pF

* buffer branch, 50 uA
XRS2 vdd s2 vss rppd w=1u l=5u ; degeneration of one unit
XM21 m2 nref s2 vdd sg13_lv_pmos w=48u l=1u ng=6 ; one mirror unit
XM22 nbuf iref m2 vdd sg13_lv_pmos w=48u l=0.5u ng=6 ; cascode
XMBD nbuf nbuf vss vss sg13_lv_nmos w=5u l=0.5u ; diode, one finger of the buffer tail, 0.35 mA with 7 fingers
XRBL nbuf vbuf vss rppd w=1u l=8u ; 2 kOhm noise filter
XCBL vbuf vss cap_cmim w=14u l=14u ; 0.3 pF

* gate replica branch, 100 uA, no room for a cascode
XRS3 vdd s3 vss rppd w=2u l=2u ; light degeneration, M31 still drops about 0.1 V into triode at ss_cold
XM31 vgate nref s3 vdd sg13_lv_pmos w=96u l=1u ng=12 ; two mirror units
XMGR vgate vgate rep vss sg13_lv_nmos w=8u l=0.13u ng=2 ; M1 replica at twice its current density, lifts the tail's headroom about 30 mV
XRGR rep vss vss rppd w=1u l=9u ; 2.3 kOhm, the core tail keeps 0.18 V above V_DSAT at ss_cold

* tail enable, biases stay on
XIEP enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ; enable inverter
XIEN enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ; enable inverter
XMOT vtail enb vss vss sg13_lv_nmos w=2u l=0.13u ; holds the core tail off
XMOB vbuf enb vss vss sg13_lv_nmos w=2u l=0.13u ; holds the buffer tail off
.ends bias
