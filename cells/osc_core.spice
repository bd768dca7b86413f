* dubhe-tank oscillator core
.subckt osc_core ind_gate vgate vtail vdd vss source
* active device
* Every MOS on the tank uses the kit's RF mode (rfmode=1), so gate, bulk and channel losses count.
* Parallel units use m, because the RF bulk network of one many-finger device scales as one finger.
* M1 sits in an isolated p-well (nBuLay under it, an n-well ring on vdd) with its body on its source. A body on
* vss put gmb across the source node and cost a fifth of the negative resistance. The well's junctions are not
* extracted, so the macro netlist models them from the drawn well on the source port.
XM1 drain ind_gate source source sg13_lv_nmos w=8u l=0.13u ng=2 m=80 rfmode=1 pre_layout=0 ; 640 um at 4.2 mA, gm about 60 mS; wider adds more Cgd than gm
XC1 ind_gate source cap_cmim w=23.5u l=23.5u ; 0.83 pF, with Cgs sets C_gate and so the tuning range against negres
XC2 source vss cap_cmim w=32u l=32u ; 1.54 pF, which with the well's 0.44 pF junction keeps the 2 pF at the source where its conductance costs least
XMT source vtail vss vss sg13_lv_nmos w=336u l=1u ng=42 rfmode=1 pre_layout=0 ; 4.2 mA, 42 fingers of the bias diode, long for output resistance and matching; more current swings the gate further and narrows each code in the transients

* drain feed
XRD vdd drain vss rppd w=46u l=0.5u ; about 4.3 ohm, drops 20 mV, so M1 keeps its drain near vdd; the 40u by 0.4u it replaces is shorter than rppd's 0.5 um minimum (Rppd.e), and this one is within 0.6 % of it at every corner
XCD drain vss cap_cmim w=120u l=120u ; 21.6 pF, 2.5 ohm at 2.85 GHz, so the drain is an RF ground and Cgd no Miller load

* gate bias
XRG vgate ind_gate vss rhigh w=0.5u l=18u ; about 50 kOhm, light load on the gate node
XCG vgate vss cap_cmim w=40u l=40u ; 2.4 pF, holds vgate while the tank's DC node is pulled through the varactor's hold resistor
.ends osc_core
