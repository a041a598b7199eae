* Osatune clock multiplier, top level
.subckt osatune VDD VSS REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT

* REFERENCE GATE
* PD stops a running reference here, so nothing behind it toggles in power-down
xpdinv PDB PD VDD VSS sg13g2_inv_1
xrefgate REFG REF PDB VDD VSS sg13g2_and2_1

* BIAS AND PUMP
xbias VDD VSS PD IREF bias
xitrim VDD VSS PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD VSS PD UP UPB DN DNB ICP VCTRL cp
xlpf VCTRL VSS lpf

* PHASE DETECTOR
xpfd VDD VSS PD REFG FB UP UPB DN DNB pfd

* OSCILLATOR AND CLOCK DRIVER
xvco VDD VSS PD VCTRL CKV vco
xdrive1 CKOUTA CKV VDD VSS sg13g2_buf_2
xdrive2 CLKOUT CKOUTA VDD VSS sg13g2_buf_8

* FEEDBACK DIVIDER
xckbuf CKD CKV VDD VSS sg13g2_buf_2
xdiv CKD PD N0 N1 N2 N3 N4 FBD VDD VSS divider
xfbbuf FB FBD VDD VSS sg13g2_buf_1

.ends osatune
