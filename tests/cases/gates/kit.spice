* cells in the kit's port order
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends sg13g2_dfrbpq_1
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tielo L_LO VDD VSS
.ends
.subckt sg13g2_antennanp A VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
