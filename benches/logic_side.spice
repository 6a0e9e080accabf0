* logic-side buffers
.subckt logic_side comp_lo comp_hi lo_d hi_d vddd vss
Xblo comp_lo vss vss vddd vddd lo_d sky130_fd_sc_hd__buf_1
Xbhi comp_hi vss vss vddd vddd hi_d sky130_fd_sc_hd__buf_1
Cwlo lo_d vss 5f
Cwhi hi_d vss 5f
.ends logic_side
