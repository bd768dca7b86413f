* dubhe-tank clock divider

* self-biased input inverter, feedback resistor brought out to sense
.subckt divider_input_stage input amplified sense vddd vss
XRF amplified sense vss rhigh w=0.5u l=18u ; about 47 kOhm, settles in a few ns and loads the output little
XMN amplified input vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; largest stage that the coupling capacitor can drive
XMP amplified input vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4 ; twice the NMOS puts the self-bias point near mid-supply
.ends divider_input_stage

* self-biased inverter whose output rests below the next threshold
.subckt divider_offset_stage input shifted sense vddd vss
XRF shifted sense vss rhigh w=0.5u l=9u ; about 23 kOhm, one part of the offset divider
XRB vddd sense vss rhigh w=0.5u l=108u ; about 280 kOhm, pulls the input up so the output rests about 45 mV low
XMN shifted input vss vss sg13_lv_nmos w=2u l=0.13u ; same finger width as the next stages so thresholds match
XMP shifted input vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the NMOS
.ends divider_offset_stage

* gain inverter, finger widths of the self-biased stages so all thresholds match
.subckt divider_inverter input output vddd vss
XMN output input vss vss sg13_lv_nmos w=2u l=0.13u ; smallest device of 2 um fingers, fan-out one
XMP output input vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ; twice the NMOS
.ends divider_inverter

.subckt divider buf_out en clk_out div8 vddd vss
* input coupling and first gain pair
XCC buf_out input cap_cmim w=8u l=8u ; about 95 fF, three times the inverter input so most of the swing reaches it
Xinput input amplified input vddd vss divider_input_stage
Xboost amplified boosted vddd vss divider_inverter

* second coupling and offset pair
XCC2 boosted coupled cap_cmim w=6u l=6u ; about 55 fF, drops the first pair's offset
Xoffset coupled shifted coupled vddd vss divider_offset_stage
Xrestore shifted restored vddd vss divider_inverter
Xsharpen restored sharpened vddd vss divider_inverter

* enable gate, output high while en is low or the input is dead
XMN4 squared sharpened stack vss sg13_lv_nmos w=2u l=0.13u ; stacked pull-down, as wide as the PMOS for a mid-supply threshold
XMN5 stack en vss vss sg13_lv_nmos w=2u l=0.13u ; enable device
XMP4 squared sharpened vddd vddd sg13_lv_pmos w=2u l=0.13u ; pull-up
XMP5 squared en vddd vddd sg13_lv_pmos w=1u l=0.13u ; holds the output high while en is low

* clock buffer, rests low
XMN6 clock squared vss vss sg13_lv_nmos w=2u l=0.13u ; drives the first divider stage and the output driver
XMP6 clock squared vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ; balanced edges
XMN7 clock_bar clock vss vss sg13_lv_nmos w=2u l=0.13u ; predriver, fan-out three
XMP7 clock_bar clock vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ; balanced edges
XMN8 clk_out clock_bar vss vss sg13_lv_nmos w=6u l=0.13u ng=3 ; 50 fF in about 30 ps at ss
XMP8 clk_out clock_bar vddd vddd sg13_lv_pmos w=12u l=0.13u ng=6 ; balanced edges

* clock stop detector, reset high once the clock has rested low for about 2 ns
XRS vddd stopped vss rhigh w=0.5u l=72u ; about 190 kOhm, trips 1.6 to 2.4 ns after the last clock edge, four periods of the lowest band
XMN40 stopped clock vss vss sg13_lv_nmos w=1u l=0.13u ; empties stopped in two of the short first clock pulses at ss, which releases the reset early
XMN41 running stopped vss vss sg13_lv_nmos w=0.5u l=0.13u ; sharpens the slow edge of stopped
XMP41 running stopped vddd vddd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XMN42 reset running vss vss sg13_lv_nmos w=0.5u l=0.13u ; reset driver, load is three reset fingers
XMP42 reset running vddd vddd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS

* first TSPC stage, toggles on the rising clock edge
XMP10 first_p first_q vddd vddd sg13_lv_pmos w=2u l=0.13u ; data pull-up
XMP11 first_a clock first_p vddd sg13_lv_pmos w=2u l=0.13u ; clock gate of the transparent-low stage
XMN10 first_a first_q vss vss sg13_lv_nmos w=1u l=0.13u ; data pull-down
XMP12 first_b clock vddd vddd sg13_lv_pmos w=1.5u l=0.13u ; precharge
XMN11 first_b first_a first_n vss sg13_lv_nmos w=2u l=0.13u ; evaluate
XMN12 first_n clock vss vss sg13_lv_nmos w=2u l=0.13u ; evaluate clock
XMP13 first_q first_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2 ; output pull-up, widened from 2u to keep the q rise inside the short high clock phase at ss_hot_bcs with the reset finger on q
XMN13 first_q clock first_m vss sg13_lv_nmos w=2u l=0.13u ; output clock
XMN14 first_m first_b vss vss sg13_lv_nmos w=2u l=0.13u ; output pull-down
XMN16 first_q reset vss vss sg13_lv_nmos w=2u l=0.13u ; holds q low while the clock is stopped, a third finger beside MN13 so it adds no q diffusion
XMN15 first_out first_q vss vss sg13_lv_nmos w=1u l=0.13u ; isolates the dynamic output
XMP15 first_out first_q vddd vddd sg13_lv_pmos w=2u l=0.13u ; balanced edges

* second TSPC stage
XMP20 second_p second_q vddd vddd sg13_lv_pmos w=1u l=0.13u ; half speed, half size
XMP21 second_a first_out second_p vddd sg13_lv_pmos w=1u l=0.13u ; clock gate
XMN20 second_a second_q vss vss sg13_lv_nmos w=0.5u l=0.13u ; data pull-down
XMP22 second_b first_out vddd vddd sg13_lv_pmos w=1u l=0.13u ; precharge
XMN21 second_b second_a second_n vss sg13_lv_nmos w=1u l=0.13u ; evaluate
XMN22 second_n first_out vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate clock
XMP23 second_q second_b vddd vddd sg13_lv_pmos w=1u l=0.13u ; output pull-up
XMN23 second_q first_out second_m vss sg13_lv_nmos w=1u l=0.13u ; output clock
XMN24 second_m second_b vss vss sg13_lv_nmos w=1u l=0.13u ; output pull-down
XMN26 second_b reset vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds b low, because first_out rests high and only b floats then
XMN25 second_out second_q vss vss sg13_lv_nmos w=0.5u l=0.13u ; isolates the dynamic output
XMP25 second_out second_q vddd vddd sg13_lv_pmos w=1u l=0.13u ; balanced edges

* third TSPC stage
XMP30 third_p third_q vddd vddd sg13_lv_pmos w=1u l=0.13u ; quarter speed, same cells as the second stage
XMP31 third_a second_out third_p vddd sg13_lv_pmos w=1u l=0.13u ; clock gate
XMN30 third_a third_q vss vss sg13_lv_nmos w=0.5u l=0.13u ; data pull-down
XMP32 third_b second_out vddd vddd sg13_lv_pmos w=1u l=0.13u ; precharge
XMN31 third_b third_a third_n vss sg13_lv_nmos w=1u l=0.13u ; evaluate
XMN32 third_n second_out vss vss sg13_lv_nmos w=1u l=0.13u ; evaluate clock
XMP33 third_q third_b vddd vddd sg13_lv_pmos w=1u l=0.13u ; output pull-up
XMN33 third_q second_out third_m vss sg13_lv_nmos w=1u l=0.13u ; output clock
XMN34 third_m third_b vss vss sg13_lv_nmos w=1u l=0.13u ; output pull-down
XMN37 third_q reset vss vss sg13_lv_nmos w=1u l=0.13u ; holds q low as in the first stage

* div8 driver
XMN35 third_out third_q vss vss sg13_lv_nmos w=0.5u l=0.13u ; isolates the dynamic output
XMP35 third_out third_q vddd vddd sg13_lv_pmos w=1u l=0.13u ; balanced edges
XMN36 div8 third_out vss vss sg13_lv_nmos w=2u l=0.13u ; 20 fF in about 40 ps
XMP36 div8 third_out vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2 ; balanced edges
.ends divider
