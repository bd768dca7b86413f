* dubhe-tank tuning varactor
.subckt varactor ind_tune vtune vhold vss
* DC block, tuning feed and tank hold
XCB ind_tune gates cap_cmim w=100u l=100u ; 15 pF, 4.5 times the largest varactor capacitance
XRT vtune gates vss rppd w=1u l=16u b=0 ; about 4 kOhm, 0.2 ohm of tank loss at the top of the band against FM noise
* A vtune step moves the gates, and cb pulls the tank's DC node with them. The hold resistor returns that node
* to vgate in tens of nanoseconds, where the gate feed alone took microseconds.
XRH ind_tune vhold vss rppd w=1u l=12u b=0 ; about 3 kOhm, 0.35 ohm of tank loss at the top of the band

* accumulation-mode units, drain, source and n-well on vss
XV1 vss gates vss vss sg13_lv_pmos w=2u l=0.35u ng=1 m=320 rfmode=1 pre_layout=0 ; 1.3 to 3.3 pF over 0.1 to 1.1 V, Q 40 falling to 6; 1 um gates reach only Q 1.7
.ends varactor
