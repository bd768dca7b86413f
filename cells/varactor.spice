* dubhe-tank tuning varactor
.subckt varactor ind_tune vtune vhold vss
* DC block, tuning feed and tank hold
XCB ind_tune gates cap_cmim w=100u l=100u ; 15 pF, 5.3 times the largest varactor capacitance
XRT vtune gates vss rppd w=1u l=12u b=0 ; about 3 kOhm, 0.3 ohm of tank loss at the top of the band against FM noise and the vtune pole
* A vtune step moves the gates, and cb pulls the tank's DC node with them. The hold resistor returns that node
* to vgate in tens of nanoseconds, where the gate feed alone took microseconds.
XRH ind_tune vhold vss rppd w=1u l=20u b=0 ; about 5 kOhm, 0.25 ohm of tank loss at the top of the band

* accumulation-mode units, drain, source and n-well on vss
XV1 vss gates vss vss sg13_lv_pmos w=4u l=0.35u ng=1 m=172 rfmode=1 pre_layout=0 ; 1.1 to 2.8 pF over 0.1 to 1.1 V, Q 43 falling to 6.4; 4 um fingers carry half the drawn gate heads of 2 um ones per pF, and the count holds the extracted block at 2.51 pF
.ends varactor
