* dubhe-tank band-select bank
.subckt band_bank ind_gate ind_tune band0 band1 vdd vss
* off-state drain bias
* An off switch's drain sits at 0.45 vdd, so the tank swing coupled through its unit neither
* forward-biases the junction nor takes the drain past the device rating.
XRBT vdd vbank vss rhigh w=0.5u l=108u ; about 290 kOhm, with XRBB 2.2 uA
XRBB vbank vss vss rhigh w=0.5u l=90u ; about 245 kOhm
XCBK vbank vss cap_cmim w=10u l=10u ; 0.15 pF, RF ground for the four bias resistors

* tuning-side units, which move the top of each band
XC0 ind_tune drain0 cap_cmim w=8.5u l=8.5u ; 0.15 pF unit
XS0 drain0 band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=16 rfmode=1 pre_layout=0 ; 64 um, about 20 ohm on, unit Q near 30
XR0 vbank drain0 vss rhigh w=0.5u l=72u ; about 200 kOhm
XC1 ind_tune drain1 cap_cmim w=12u l=12u ; 0.29 pF, two units
XS1 drain1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=32 rfmode=1 pre_layout=0 ; twice the unit switch
XR1 vbank drain1 vss rhigh w=0.5u l=72u ; about 200 kOhm

* gate-side units, which move the bottom of each band
* Near vtune 1.1 V the varactor is large and C_gate sets the frequency, so only a step in C_gate reaches
* the bottom of the band, where the capacitor corners spread the frequency most.
XG0 ind_gate gdrain0 cap_cmim w=5.1u l=5.1u ; 37 fF unit, large enough that code 3 reaches 2.60 GHz with slow transistors and bcs passives at -20 C and 1.32 V
XGS0 gdrain0 band0 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=8 rfmode=1 pre_layout=0 ; 24 um, the gate node's larger swing needs a small off capacitance
XGR0 vbank gdrain0 vss rhigh w=0.5u l=72u ; about 200 kOhm
XG1 ind_gate gdrain1 cap_cmim w=7.25u l=7.25u ; 73 fF, two units
XGS1 gdrain1 band1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 m=16 rfmode=1 pre_layout=0 ; twice the unit switch
XGR1 vbank gdrain1 vss rhigh w=0.5u l=72u ; about 200 kOhm
.ends band_bank
