* dubhe-tank macro netlist
* A drawn block brings its own wiring in its extraction. The loads below are estimates of the
* wiring between blocks, which is not drawn.
.subckt dubhe_tank vdd vddd vss iref en band0 band1 vtune ind_gate ind_tune clk_out div8
* blocks
Xbias iref en vgate vtail vbuf vdd vss bias
Xcore ind_gate vgate vtail vdd vss core_source osc_core
Xvaractor ind_tune vtune vgate vss varactor
Xbank ind_gate ind_tune band0 band1 vdd vss band_bank
Xbuffer ind_gate vbuf buf_out vdd vss buffer
Xdivider buf_out en clk_out div8 vddd vss divider

* estimated wire loads between blocks
Cw_gate ind_gate vss 15f
Cw_tune ind_tune vss 15f
Cw_buf buf_out vss 15f
Cw_vgate vgate vss 10f
Cw_vtail vtail vss 20f

* junctions of M1's isolated p-well, which the extraction leaves out
* The box is the drawn nBuLay of layout/osc_core.tcl, whose n-well ring is 1.05 um wide as the kit's model assumes.
Xcore_well core_source vdd vss isolbox w=51.36u l=12.86u
.ends dubhe_tank

* off-core tank inductor
* The kit has no inductor model, so the 5 nH board or package inductor is this lumped model.
.subckt inductor ind_gate ind_tune
L1 ind_gate mid 5n
R1 mid ind_tune 7.2 ; Q 12 at 2.75 GHz
.ends inductor
