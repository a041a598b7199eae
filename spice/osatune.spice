* Osatune clock multiplier, top level

* REFERENCE GATE
* The kit's clock gate passes REF only in whole pulses. Its latch is open while REF is low, so PD
* reaches REFG at the next low phase. An AND gate here made an edge of its own whenever PD fell
* while REF was high.
.subckt refgate VDD VSS REF PD REFG
xpdinv PDB PD VDD VSS sg13g2_inv_1
xgate REFG REF PDB VDD VSS sg13g2_lgcp_1
.ends refgate

.subckt osatune VDD VSS REF PD N0 N1 N2 N3 N4 TRIM0 TRIM1 TRIM2 CLKOUT

* REFERENCE
xrefgate VDD VSS REF PD REFG refgate

* BIAS AND PUMP
xbias VDD VSS PD IREF bias
xitrim VDD VSS PD IREF TRIM0 TRIM1 TRIM2 ICP itrim
xcp VDD VSS PD UP UPB DN DNB ICP VCTRL cp
xlpf VCTRL VSS PD lpf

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

* WIRE LOADS
* Estimated from the run of each net between the blocks, at 0.15 fF/um for a Metal3 wire with
* neighbours on both sides. The drawn core keeps its own extraction inside each cell.
xwiref IREF VSS cparasitic C=10f         $ bias beside itrim, about 60 um
xwicp ICP VSS cparasitic C=20f           $ itrim output to the trunk of cp, about 130 um
xwvctrl VCTRL VSS cparasitic C=45f       $ cp to R and C2 of lpf and on to the vco, about 300 um
xwckv CKV VSS cparasitic C=15f           $ vco to the clock driver and the divider buffer, about 100 um
xwckd CKD VSS cparasitic C=12f           $ divider buffer to the divider's clock pin, about 80 um
xwfb FB VSS cparasitic C=15f             $ divider back to the pfd, about 100 um

.ends osatune
