* two cells in the kit's port order
.subckt sg13g2_inv_1 Y A VDD VSS
.ends sg13g2_inv_1
.subckt sg13g2_dfrbpq_1 Q D RESET_B CLK VDD VSS
.ends sg13g2_dfrbpq_1
