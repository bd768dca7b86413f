* dubhe-tank oscillator core
.subckt osc_core ind_gate vgate vtail vdd vss
* active device
* Every MOS on the tank uses the kit's RF mode (rfmode=1), so gate, bulk and channel losses count.
* Parallel units use m, because the RF bulk network of one many-finger device scales as one finger.
XM1 drain ind_gate source vss sg13_lv_nmos w=8u l=0.13u ng=2 m=80 rfmode=1 pre_layout=0 ; 640 um at 4.8 mA, gm about 60 mS; wider adds more Cgd than gm
XC1 ind_gate source cap_cmim w=23.5u l=23.5u ; 0.83 pF, with Cgs sets C_gate and so the tuning range against negres
XC2 source vss cap_cmim w=37u l=37u ; 2.05 pF, about twice C1 plus Cgs, where the source-node conductance costs least
XMT source vtail vss vss sg13_lv_nmos w=384u l=1u ng=48 rfmode=1 pre_layout=0 ; 4.8 mA, 48 fingers of the bias diode, long for output resistance and matching

* drain feed
XRD vdd drain vss rppd w=46u l=0.5u ; about 4.3 ohm, drops 21 mV, so M1 keeps its drain near vdd; the 40u by 0.4u it replaces is shorter than rppd's 0.5 um minimum (Rppd.e), and this one is within 0.6 % of it at every corner
XCD drain vss cap_cmim w=120u l=120u ; 21.6 pF, 2.5 ohm at 2.85 GHz, so the drain is an RF ground and Cgd no Miller load

* gate bias
XRG vgate ind_gate vss rhigh w=0.5u l=18u ; about 50 kOhm, light load on the gate node
XCG vgate vss cap_cmim w=40u l=40u ; 2.4 pF, holds vgate while the tank's DC node is pulled through the varactor's hold resistor
.ends osc_core
