# Design notes

Each note records a design failure met while building the design, with its cause and the fix.
Figures are from `signoff sim` runs at the corner named, on the schematic unless the note says
that a cell was drawn.

## Bias

### The kit's threshold voltage follows finger width

- Symptom: a K device drawn as one finger four times wider than the unit gave 60 mV across the
  core resistor instead of UT ln 4 = 36 mV, and IREF spread by 15% at 27 C.
- Cause: the sg13_lv threshold depends strongly on finger width. In weak inversion one 32 um
  finger carries about 3.4 times the current of eight 4 um fingers of the same total width.
- Fix: every ratio in the bias cell is built from identical fingers. K = 4 is four copies of the
  unit and the output is four copies of the mirror unit.

### Output conductance in weak inversion

- Symptom: IREF moved with the supply more than the hand estimate.
- Cause: PSP gives a large output conductance in weak inversion, even at L = 2 um.
- Fix: a cascode pair sets the drain of the K device to the drain voltage of the unit.

### Start-up detector tripped early

- Symptom: starts after power-down took 1.1 us at tt.
- Cause: the detector sensed the top of the diode stack, which the injected current itself lifted,
  so injection stopped long before the core carried its current.
- Fix: the detector senses the mirror gate line with half a unit, the injector is stronger
  (w = 2 um, l = 0.5 um) and the PMOS mirror is shorter (l = 3 um). Starts take 0.28 to 0.44 us
  over tt, ss_cold and ff_hot.

### Power-down leakage through the cascode

- Symptom: 282 nA in power-down at ff_hot.
- Cause: parking the PMOS gate line at VDD put the whole supply across the off cascode and K
  devices.
- Fix: an NMOS switch gated by PDB breaks that path and the injector's. The cell now draws 6.7 nA
  in power-down at ff_hot.

## Phase detector

### Reset pulse spread with kit flip-flops

- Symptom: with two sg13g2_dfrbp_1 flip-flops and an rppd and cap_cmim delay the reset pulse was
  840 ps at tt, 1307 ps at ss_cold and 642 ps at ff_hot, against 300 to 600 ps.
- Cause: reset reaches Q of that flip-flop through four or five internal stages, and gate delays
  grow about 2.3 times from ff_hot to ss_cold. An RC with a VDD/2 threshold still spreads 1.46
  times over the res and cap corners, so no RC value fits the window.
- Fix: a set-reset latch per side (nor2_1 and nor3_2) clocked by a short set pulse, so reset
  reaches Q in one stage. The delay is an rppd of 17.6 kOhm into 9.4 fF, read by a ratioed stage
  that switches near the NMOS threshold. That threshold is a smaller share of VDD at ff_hot, which
  lengthens the RC part there and offsets the faster gates. The pulse is now 375 to 506 ps.

### Set pulse too short

- Symptom: a set pulse from five inverters or a dlygate4sd1 (about 55 ps) took the latch output
  only to 0.34 V.
- Fix: one long-channel inverter (w = 0.3 um, l = 1 um) into a nor2_1. The dlygate4sd3 also worked
  but leaked 14 nA at ff_hot.

### UP latch left set after a reset at ff_hot

- Symptom: the `pll` run at ff_hot, N = 30 locked within 3 us, then every 2 us or so UP stayed
  high for about 70 ns after a reset pulse, VCTRL jumped from 0.70 to 0.95 V, and the loop
  slipped a cycle. The run ended unsettled. A run started at the lock voltage repeated it at
  2.2 us (UP high for 73 ns), with REF leading FB by 0.15 ns.
- Cause: RST was a ratioed node, MRP (gated by the NAND of QU and QD) against MRN (gated by the
  delayed NAND). It rose slowly and lost its pull-up as soon as either latch began to reset,
  because the NAND rose then. In the failing event RST peaked at 0.89 V and fell after about
  110 ps while QU and QD both stood near 0.55 V, and QU resolved back to set. The set pulses
  were already over. A longer reset RC (44 and 50 um of rppd in place of 34 um) lengthened UP
  and DN by 90 and 165 ps but left RST high for the same 108 ps. The pfd alone, driven through
  the loop's own gates and loads, never left a latch set for any skew from -300 to +300 ps, but
  its outputs still stood at 0.34 V when RST fell at ff_hot.
- Fix: RST holds itself. An inverter makes RSTB from RST (sized to trip low, so the hold takes
  over early); RSTB turns on a PMOS hold in series with two PMOS in parallel gated by QUN and
  QDN, and cuts MRN's path through a series NMOS. RST is pulled down only by two NMOS in series
  gated by QUN and QDN, that is when both latches have reset and both set pulses are over. The
  kit's inv_1 as the RSTB inverter did not work: RST reached only 0.95 V and RSTB stopped at
  0.55 V.
- Result: the reset pulse is 362 to 543 ps over the corners (375 to 506 before), and the latch
  outputs are below 2 mV when RST falls. The new `pfd` figure q_release_v (row pfd_release, at
  most 0.1 V) reads 0.344 V on the old pfd at ff_hot. The ff_hot, N = 30 run from the lock
  voltage ran 5 us with no UP or DN pulse longer than 1.2 ns after 1.5 us. The pfd has 70
  devices in place of 62, and its power-down leakage at ff_hot rose from 74 to 84 nA.
- Later replaced by the 50-device pfd below, which keeps the release rule (RST falls only when
  QUN and QDN are both high) but holds RST through NR in place of the RSTB inverter and PMOS hold.

### Phase detector in 50 devices

- Symptom: a 10 us `pll` run cost about 17 CPU-min, and the pfd held 70 of the loop's 192 PSP
  devices, each one evaluated at every Newton iteration.
- Fix: the same function in 50 devices.
  - Each side has one AOI21 in place of the clock inverter, the set nor2_1 and the latch nor2_1.
    Its set stack (REF and XU in series) conducts while REF is high and XU, REF through a
    long-channel inverter, has not fallen yet (12 devices by 8).
  - NR is a NAND of QU and QD with RST as a third, parallel input, so it stays low while RST is
    high and MRP holds RST. MCU and MCD still release RST only when QUN and QDN are both high, and
    are 4 um each to outweigh MRP. The RSTB inverter, MRS and the three hold PMOS are gone
    (14 devices by 10).
  - UPB is QU through one inv_2 and UP is QU through two, the same for DNB and DN (20 devices by
    12). The transmission gates are gone.
- Result: reset pulse 359 to 511 ps over the seven corners, skew 2 to 5 ps, latch outputs below
  2.4 mV when RST falls, outputs below 0.05 mV in power-down. The pfd's share of the power-down
  current at ff_hot fell from 84 to 69 nA. An offset sweep of -1 to +1 ns in 25 ps steps and a
  run with REF and FB 2.5% apart in frequency, at all seven corners, left no latch set and no
  pulse without its edge.
- A 2 us loop run at ff_hot, N = 30, both versions at the same time on the same machine: 72,600
  accepted points and 259,500 iterations for either, matrix load 186 s against 204 s, analysis
  204 s against 225 s (9.5% less). VCTRL at 2 us agreed within 0.03 mV.
- The schematic is typed out by `xschem/pfd_sch.py`, committed beside it. `cpkick` drives the
  pump through the same output stages.

### Set window too short from a long-channel NMOS

- Symptom: with XU from an inverter of 0.3/1 um, as the old set-pulse inverter, the set window
  was 62 to 93 ps and the latch did not set at ss_cold.
- Cause: the old window was timed by the long PMOS pulling up, the new one by the long NMOS
  pulling down, which is about three times stronger.
- Fix: an NMOS 2.5 um long. With 1.5 um QU had reached only 0.29 V when the window closed at
  ss_cold, with 2.5 um it reaches 0.85 V. The window is about 210 to 380 ps. At ff_hot it ends
  about when RST rises, which the hold covers (RST is 18 ps longer there).

### Output skew with one inverter a side

- Symptom: UP taken from UPB through a second inv_2 put 80 ps between UPB and DN at tt. With an
  inv_1 ahead of the UP and DN drivers the skew was 33 ps at tt and 50.7 ps at ss_cold.
- Fix: an inv_2 as that first stage. Both paths then start on the same slow QU edge (the nor3_2
  rising into about 13 um of gates) and the skew is 2 to 5 ps at every corner.
- UP from QUN was not used. QUN falls on every set pulse, in power-down too, and ahead of QU by
  the nor3_2 delay (94 to 154 ps in the old pfd), so it would cost pfd_pd_hold and pfd_skew.

### Release pair too weak against the reset pull-up

- Symptom: the first cut of the new reset path, with the release pair at 1 um as before, started
  with RST at 0.95 V and drew 208 uA at tt and ff_hot, and no pulse was measured.
- Cause: with RST feeding NR, the operating point has a second solution with RST high, where MRP
  (2 um) holds RST against the release pair.
- Fix: MCU and MCD of 4 um each. The only operating point is then RST low.
- Without its series device, MRN sets the pulse alone: 2.7 um gave 311 to 474 ps, 3.5 um 359 to
  513 ps (kept) and 4.5 um 417 to 561 ps over tt, ss_cold and ff_hot.

### Blind time after a reset

- The release now fights MRP until NR rises, so RST falls more slowly. With UP set 10 ns ahead
  and FB closing it, a second REF edge is caught from 0.70 ns after FB at ff_hot to 1.30 ns at
  ss_cold, against 0.65 to 1.20 ns for the old pfd. An earlier edge is lost. That happens only
  with a phase error near a whole reference period, during acquisition.

## Pump and trim

### Trim mirror ratio moved with process

- Symptom: the trim span was used up by the mirror ratio of itrim, which moved by 12% over the
  process corners.
- Cause: the input diode was one 8 um finger while the legs use 1.2 um fingers, and the threshold
  follows finger width (see the bias note).
- Fix: the input diode is ten 1.2 um fingers, the same finger as every leg.

### Pulse charge four to six times I x t

- Symptom: 300 to 600 ps pulses delivered up to 6.6 times I x t.
- Cause: with its switch open, the source node of a source-switched current source floats, and
  the device turns off slowly in weak inversion. The charge on its large gate-source capacitance
  then drains into OUT for about 100 ns after every pulse.
- Fix: each source is tied to its own gate line while it is off (a 1.55 um NMOS from VBN to the
  down source on DNB, a 2 um PMOS from ICP to the up source on UP). The device stops at once and
  the charge stays in the reservoir. The off-switch strength sets the balance between turn-on and
  turn-off, so its width is tuned (about 2.3% of pulse charge per 0.1 um, of opposite sign at
  ss_cold and ff_hot).

### Down cascode cut off on every pulse

- Symptom: with a cascode on the down source, the pulses delivered 35 to 98% too little charge.
- Cause: the large down source drew its channel charge from the small cascode node when it turned
  on. That node jumped by about 0.7 V and cut the cascode off for the whole pulse.
- Fix: the cascode was removed, and the down devices are 3.75 um by 8 um (60 um2 a matched
  device) for output resistance.

### Reservoirs sized from the measured gate load

- Symptom: the first cut carried about 50 pF of reservoir capacitance, which slowed the wake-up.
- Cause: the reservoirs were sized before the gate load was known.
- Fix: the gate loads measured by AC are 0.54 pF on ICP and 0.43 pF on VBN. The reservoirs are
  now 12.15 pF and 10.8 pF, 22 and 25 times those loads. The ICP line still needs 0.42 to 0.61 us
  after PD falls and VBN 0.94 to 1.07 us, above the 0.5 us of the wake-up budget. A wake-up boost
  leg in itrim is left for the next step.

### The reset kick is a peak, not a net charge

- Symptom: each reset pulse moved +37 fC (tt) to +42 fC (ff_hot) onto OUT and back, while the
  net charge stayed under 5 fC (`cpkick`, OUT held at five levels over the control window).
- Cause: the drain share of the down sources' channel charge follows their common source node
  as it falls and rises. The up source, at half the area, takes back less.
- First attempt: a capacitor straight from DNB to OUT only moved the peak to the turn-off edge,
  because the source node rises only after DN has fallen.
- Fix: 31 fF of cap_cmim from DNB through 4 kOhm of rppd to OUT. The RC lines the compensating
  edge up with the source node. The peak is now 13 to 21 fC and the net 2.2 to 5.0 fC.

### Down off-switch retuned

- Symptom: the 300 ps down pulse read +11.3% at ff_hot after the kick compensation went in.
- Cause: the RC on DNB slows the gate of the down off-switch.
- Fix: the off-switch from 1.55 um to 1.85 um. pump_pulse reads 4.2, 6.9 and 8.4% at tt,
  ss_cold and ff_hot.

### Idle current into OUT at the low window edge (open)

- Symptom: with OUT at 0.30 V the idle current into the pump is 385 nA at tt, 95 nA at ss_cold
  and 635 nA at ff_hot. It falls to about 2 nA by 0.48 V.
- Cause: with its source held at VBN while the switch is open, the off down device sees OUT as
  its source, with VBN - OUT across gate and source, near the threshold there.
- Not fixed yet. A drain-side switch would remove it, and a lower VBN is ruled out by matching.
  The loop is judged with it in place.

### Gate-line wake-up boost

- Symptom: the two mirror gate lines took 0.4 to 1.1 us to settle after PD falls.
- Fix: a one-shot made of 0.34 pF from PDB to a node that a long NMOS (0.15 um by 12 um)
  discharges. For its first few hundred ns it turns on a sink that pulls ICP below its level,
  the second PMOS leg then overdrives VBN, and both diode lines settle from the fast side. A
  PDB switch under the sink keeps its leakage out of power-down (cp 31 nA at ff_hot).
- What did not work: a stronger or longer sink left VBN at 1.1 V and 8 to 15% off at 0.5 us.
  Moving charge from ICP to VBN through one transistor stalled at ss_cold, where the final ICP
  level (0.50 V) lies below that of VBN (0.53 V).

### Gate lines slow with the drawn bias at ss_cold

- Symptom: `cpwake` read 15.7% at ss_cold with the drawn bias, against 3.2% with its schematic.
- Cause: the drawn bias carries 418 fF of wiring against 50 fF estimated, so IREF rises about
  0.35 us after PD falls at ss_cold instead of 0.15 us. Each diode line needs the full current at
  its own level, and no boost in the pump can hold a line before IREF arrives.

### Gate lines drawn down by every pulse

- Symptom: the 300 ps down pulse delivered 10.5% less than I x t at the crossing ss_cold_high
  (ss, -40 C, 1.32 V), against 10% (row pump_pulse of the crossings). A fit over the three widths
  read about 7% of gain loss and 11 ps of dead time.
- Cause: turning on, the down source takes about 80 fC of gate charge from VBN, which drops 7.3 mV
  through the pulse and needs about 50 ns to recover through the diode, so the down current is
  about 7% low for the whole pulse. ICP rises 1.3 mV on an up pulse for the same reason.
- Fix: a charge dummy on each gate line, whose channel is on while the pump is off and releases
  as the pump turns on: M31 (5.6/8 um, gate on VBN, source and drain on SNX, SNX to VSS by M32 on
  DNB and up to a threshold below VDD by M33 on DN) and M34 (one up-source unit, 10/1.5 um, on
  ICP, driven by M36 on UP and M35 on UPB). A 3.75 um down dummy read -3.1% of gain and a 7.5 um
  one +2.3%.
- Result: pump_pulse reads 2.5 / 7.7 / 1.2% at tt / ss_cold / ff_hot and 9.3 / 8.5 / 4.1 / 6.3% at
  ss_cold_high / ff_hot_low / ss_res_bcs / ff_res_wcs (reduced extraction). The 8% we aimed at is
  missed at ss_cold_high and ff_hot_low. The pump's power-down leakage rose by about 70 nA at
  ff_hot through the dummies' drivers (pd_current 0.668 uA).

### Off-switch and source switch retuned for the dummies

- Symptom: with the dummies in and M26 at 1.85 um, the 300 ps down pulse spread from -6.4%
  (ss_cold_high) to +11.7% (ff_hot_low).
- Cause: the fixed charge per pulse is set by how M20 and M26 trade charge on SND, and M26's width
  moves the slow and the fast corners in opposite directions. With M20 at 10 um, ss_cold and
  ff_hot_low stayed about 17 points apart at any M26 width.
- Fix: M20 at 5 um cuts that to about 13.5 points (3 um leaves a loss of about 20%, and 3 um with
  M26 at 1 um is 14 points apart again). M26 at 1.5 um centres the spread at about +/-9%. The
  replica M10 follows M20 to 5 um: with M10 left at 10 um the up/down mismatch mean moved by
  +1.06%. The follower M33 read worse at -40 C at 1 um or 4 um than at 2 um.
- Still open: the 300 ps down pulse spans -9.3% to +8.5% over the corners. A reset of SND that
  depends less on the corner would be the next step.

### Driver split across the switch rows

- Symptom: on the first drawing with the dummies, the up pulses moved from about -3% to +8.5% at
  ss_cold.
- Cause: CMOS inverters driving the dummies put one device in each switch row, so the UP trunk grew
  from 0.8 to 12.2 fF and the DNB trunk from 3.8 to 15.5 fF, which slowed the off-switches.
- Fix: drivers of one device type in their own row (NMOS from DN and DNB, PMOS from UP and UPB).
  UP is back to 1.5 fF and DNB to 5.1 fF.

### Down source at 7.5/4 um (rejected)

- Tried: the same area with half the length, to halve the channel charge. The down current rose
  6% (the diode and the output see different drain voltages), which would move the locked trim
  codes, and ss_cold_high still read -15%.

### Charge-dummy drivers in power-down

- Symptom: in power-down, with DN low and DNB high, M32 holds SNX at VSS while M33 has the whole
  supply across it, and M36 holds SPX at VDD while M35 does. Their leakage had been put at about
  70 nA at ff_hot.
- Measured: cp and lpf alone in power-down at ff_hot (the header of `pdcurrent`, reduced
  extraction) read 4.3 nA through M33, 4.2 nA through M35 and 37.8 nA for the whole pump. With
  itrim on ICP the pump's supply reads about 69 nA more, because M23 parks ICP at VDD and the off
  mirror bank of itrim leaks from it. That path, not the drivers, is most of the pump's share
  in `pdcurrent`, and it is left as it is.
- Fix: M37 (2 um NMOS on PDB) under M32 and M38 (4 um PMOS on PD) above M36, each twice the
  driver it serves so that the pull after a pulse keeps most of its strength. Both go in the
  switch row of their own type. In power-down each off driver is now stacked with an off switch:
  SNX rises to 67 mV and SPX falls by 24 mV, and the two drivers leak 0.7 and 2.3 nA.
- Result (reduced extraction, `signoff sim signoff/osatune.toml cppulse cpkick cpwake --corner
  tt,ss_cold,ff_hot`): pump_pulse 2.1 / 7.8 / 1.2%, pump_kick 3.5 / 1.7 / 7.0 fC and pump_wake
  2.3 / 4.2 / 4.2% at tt / ss_cold / ff_hot, and pump_pulse 9.37% at ss_cold_high
  (`benches/crossings.toml`, 9.29% before). The pump's share of `pdcurrent` at ff_hot fell from
  106.6 to 101.0 nA. `signoff run signoff/core.toml` passes (DRC 0, LVS match, layout_rules 0).

### Wake-up timer left charged after a short gap

- Symptom: with the filter's discharge switch in place (see the filter notes), `pdgap` at tt,
  N = 30 read a second wake-up of 3.13 us against 2.73 us for the first (14.7%) after PD was high
  for 0.1 us, although C1 held only 6 mV when PD fell. After 0.3 us and 1 us the two agreed
  within 0.001%.
- Cause: PD rising pulls PDB down and kicks BT about 0.25 V below VSS through C8, and M28 alone
  needs about 0.3 us to bring it back. A scratch copy of `cpwake` with the same gap read BT at
  -0.25 V when PD fell again, so BT rose to 0.77 V instead of 1.01 V and the boost was weaker
  (VBN 0.15 V against 0.45 V 50 ns after PD fell).
- Fix: M39 (0.5 um NMOS on PD) clamps BT to VSS in power-down, beside M28 in the NMOS switch row.
  The same scratch run reads BT at 0 V when PD falls again, and ICP, VBN and BT within about
  12 mV of the first wake-up from 20 ns on. IREF still starts later after the short gap (0.15 V
  against 0.25 V at 0.1 us) and is within 7 mV by 0.2 us.
- Result (reduced extraction, `signoff sim signoff/osatune.toml cppulse cpkick cpwake --corner
  tt,ss_cold,ff_hot`): pump_pulse 2.1 / 8.1 / 1.2%, pump_kick 3.5 / 1.7 / 7.1 fC and pump_wake
  2.3 / 4.3 / 4.1% at tt / ss_cold / ff_hot. `signoff run signoff/core.toml` passes, with
  pump_pulse 8.77% and pump_wake 4.29% at ss_cold on Magic's own extraction.

## Oscillator and filter

### Kvco twice the planned value

- Symptom: the first VCO ran from 45 to 565 MHz over the control window at tt, a gain near
  980 MHz/V, where the filter of the plan assumed about 470 MHz/V. Its top speed at VCTRL = VDD
  was 646 MHz at tt and 828 MHz at ff_hot.
- Cause: the V-to-I is an NMOS with VCTRL on its gate, so the curve moves with the threshold,
  about 0.3 V between ss_cold and ff_hot. Holding 330 MHz at 0.78 V at ss_cold and 180 MHz at
  0.30 V at ff_hot then needs a gain of at least about 830 MHz/V, whatever the degeneration.
- Fix for the first cut: a 156 kOhm offset branch from VBP keeps the ring near 50 MHz at the low
  edge at ss_cold (top edge 354 MHz there), and the filter was resized for the measured gain to
  R = 7.5 kOhm, C1 = 55 pF, C2 = 2 pF. The sampled-loop estimate then gives 42 to 46 deg, short of
  the 45 deg of the specification at ss_cold and ff_hot. A V-to-I whose current does not follow
  the threshold (VCTRL across a resistor) is the fix for the next step, and the loop margin row
  stays pending until the model measures it.

### V-to-I that does not follow the threshold

- Symptom: with VCTRL across an rppd but the five-stage ring kept, the gain at the lock voltages
  was 405 MHz/V at ss_cold and 555 MHz/V at ff_hot, outside the 420 to 600 MHz/V band at
  ss_cold.
- Cause: a starved stage trips the next once its input passes that stage's switch threshold,
  so the stage delay still scaled with the threshold. ss_cold lost twice, because rppd at its
  high corner also lowers the current.
- Fix: three stages with switch devices twice as wide, so the starving current sets the edge.
  The gain is now 435 to 585 MHz/V at the lock voltages of tt, ss_cold and ff_hot.

### V-to-I input pair out of headroom

- Symptom: an NMOS input pair needs about 0.6 V of input level at ss_cold, and a PMOS pair tops
  out near 0.45 V at 1.08 V, so neither covers the 0.30 to 0.78 V window.
- Fix: an NMOS pair with both sources at VSS, its mirror load 3 um by 0.5 um (a 1 um by 2 um load
  collapsed at VCTRL of 0.7 V and above, and X ran above VCTRL).

### V-to-I peaking

- Symptom: 7 to 9 dB of peaking from VCTRL to the resistor node without compensation.
- Cause: the pair's gm grows exponentially with VCTRL, so the local loop's bandwidth spans 1.4 to
  200 MHz over the window.
- Fix: 0.29 pF of cap_cmim from VBP to VDD keeps the peaking at 2.2 dB or less at every corner
  (`vco` prints `vtoi_peak_db` and `vtoi_bw_mhz`).

### Slow V-to-I at the bottom of the window

- Symptom: at ss_cold the pair carries tens of nA at 0.3 V, so pulling VBP down after power-down
  took microseconds, and a VCTRL staircase swept upwards read 253 MHz at 0.30 V and 171 MHz at
  0.40 V.
- Fix: the `vco`, `trim` and `cpmatch` benches approach every level from above, where the V-to-I
  settles in tens of ns. In the loop VCTRL rises from VSS through this region, and the settle
  rows show its cost.

### vco operating point

- Symptom: the landed vco bench reached its operating point only through ngspice's transient
  fallback.
- Cause: four ring nodes floated in power-down, and Newton started from all nodes at VSS.
- Fix: every ring node is held in power-down (N1 high, N2 and N3 low), and the bench sets
  `.nodeset` for the power-down state. gmin stepping still runs once at the AC operating points,
  where the ring sits at its metastable point with PD low, and completes.

### Gain at the crossings

- Symptom: the vco held 435 to 585 MHz/V at tt, ss_cold and ff_hot, but read 622 to 678 MHz/V at
  the crossing ff_hot_low (ff, 85 C, 1.08 V), 589 to 608 MHz/V and 181.3 MHz at 0.30 V at
  ss_res_bcs.
- Cause: in a starved ring both switches must change state before the next stage flips, so each
  edge runs from one rail to near the far threshold. The frequency for a given current falls
  with the supply (about VDD^-1.6 at ff) and rises at ss. At ss, -40 C, 1.08 V the switches
  barely turn on at that point, so the ring slows there. The three corners pair ss with the low
  supply and ff with the high one, which hid both effects; the crossings add them to the rppd
  corner.
- Attempts:
  1. A current-fed ring (current into the supply node of three plain inverters). Its swing is
     set by the thresholds (0.41 to 0.46 V at ff_hot, 0.60 to 0.65 V at ss_cold), and the
     frequency for a given current spread 1.58:1 against the 1.43:1 that the band allows.
     Dropped before a restorer was designed.
  2. Starved-ring variants with ideal currents (NMOS starving 1.4 and 0.7 times the PMOS,
     switches twice as wide, PMOS switch body on its source): spreads of 1.46 to 1.53. With rppd
     alone it cannot close, because ss_res_bcs against ff_res_wcs at 27 C already takes 1.35.
  3. Switches twice as wide and the V-to-I resistor split between rppd and rsil.
- Fix: the third. The ring switches are 12 um (PMOS) and 6 um (NMOS), and the V-to-I resistor is
  65 squares of rppd (about 17 kOhm) in series with 7.2 kOhm of rsil (w = 1 um, l = 1030 um),
  24.1 kOhm at 27 C against 47 kOhm before. The rsil's 3100 ppm/K (170 for rppd) lowers the gain
  when hot and raises it when cold, where the ring's own spread lies. At 24.5 kOhm ss_cold read
  419.9 MHz/V, so the value is trimmed to 24.1 kOhm.
- Result: 424 to 586 MHz/V at all seven corners, vco_low at most 170.8 MHz (ss_res_bcs),
  vco_high at least 357 MHz (ss_cold). The margins are thin at ss_cold (423.7 against 420) and
  ff_hot_low (586 against 600). The wider switches raise the vco's power-down leakage at ff_hot
  from about 32 to 43 nA. The V-to-I bandwidth at VCTRL = 0.30 V falls to 0.93 MHz at ss_cold
  (15.8 MHz or more at the lock voltages).

### Duty cycle read from the wrong fall

- Symptom: the vco bench printed a duty cycle of -52% at one corner.
- Cause: the measure took the second fall after 200 ns, which could come before the rising edge
  it was paired with.
- Fix: it takes the first fall after that rising edge.

### Slow vco bench

- Symptom: the vco bench took 6 to 9 CPU-min a corner and runs at seven corners in CI.
- Fix: a 40 ps step cap in place of 10 ps, curve runs of 250 ns (300 ns for the 0.30 V point),
  search and gain runs of 180 ns, and a lock-voltage search that starts from the two curve points
  around the target and takes four steps. 106 to 132 CPU-s a corner; every figure lies within
  0.71% of a 10 ps run of the same deck at ss_cold, and the gains within 0.24%.

### Five-stage ring

- Symptom: the ring had three stages, where the specification names five. A five-stage ring of the
  same stage with a 47 kOhm rppd V-to-I had read 405 MHz/V at ss_cold.
- Cause: an edge of a five-stage ring has 3/5 of the time of a three-stage one at the same
  frequency, so the switches' own delay weighs more, and the ring needs more current per MHz
  for the same node load.
- Attempts (scratch sweeps of the schematic over the nine corners, gain from a local fit on a
  60 mV grid, so within a few percent of the vco bench):
  1. Five of the old stages with the V-to-I resistor at 0.6 of its value: the curve flattens at
     the top (top speed 342 MHz at ss_cold, 285 MHz at 0.78 V there) and the vco drew 268 uA at
     300 MHz at tt. Dropped.
  2. Switches at 0.6 of their width (7.2 um PMOS, 3.6 um NMOS) with the old resistor: 360 to
     475 MHz/V and 165 to 178 uA over four corners, so the gain was short at the low end.
  3. Starving devices three times their reference (MP of 2 um, MSP of 6 um) and the resistor
     1.25 times larger: VBP fell to 0.24 V at ss_cold, MP left saturation at the top of the
     window and X lagged VCTRL by 29 mV.
  4. MP of 4 um, MSP of 12 um, MSN of 6 um (ratio 3 on both sides) and 36 kOhm: 424 to
     592 MHz/V over the nine corners and about 110 to 210 uA at 300 MHz, but see the offset below.
- Result: the fourth, with the offset branch below. The V-to-I resistor is 99 squares of rppd
  (25.7 kOhm) in series with 11 kOhm of rsil at 27 C, in the same mix as before.

### V-to-I bandwidth at the bottom of the window

- Symptom: at ss_res_bcs_cold (ss, res bcs, -40 C, 1.08 V) the 200 MHz lock voltage lies near
  0.33 V. There the NMOS input pair carries nanoamps and the local loop crosses near 1 MHz,
  against 15 MHz, ten times the highest loop crossover.
- Fix: a PMOS input pair (M5, M6) beside the NMOS one, with a 2.4 uA tail (MT, gate on PD, so it
  is off in power-down). The X side (M6) pulls VBP down through the M7 and M8 mirror. The VCTRL
  side (M5) pulls from D2 through M9 and M10, so M4 and M3 push VBP up. The PMOS pair keeps a gm
  floor at the bottom of the window and fades out near the top, where the NMOS pair takes over.
- Failures on the way:
  1. The first cut put M5's drain on VBP. In power-down VBP sits at VDD, and M5 and M6 then
     formed a path through the D6 mirror to VSS: 16 uA of power-down current. Fix: a foot switch
     (MSW, gate on PDB) on the mirror sources, and clamps of D5 and D6 to VDD.
  2. At ff_hot VBP (0.84 V) lay above the tail node (0.65 V) at VCTRL = 0.30 V, so M5
     conducted backwards and X sat 63 mV above VCTRL. Fix: M5's drain into its own NMOS diode,
     mirrored into D2 as above.
- Result: vtoi_bw_lock_mhz (the lower of the -3 dB bandwidths at the two lock voltages) is 28.5 to
  88 MHz at the nine corners, and the peaking 0.2 to 2.2 dB (table below).

### Offset at the bottom of the window

- Symptom: with the fourth attempt, tt_res_bcs_cold read 194 MHz at 0.30 V and ss_res_bcs_cold
  185 MHz, against 180. ss_cold reached 357 MHz at 0.78 V. The rows need the ratio of those two
  readings to be 330/180 = 1.83, and the ring gave 1.84, so scaling the resistor could not meet
  both.
- Cause: the two dies differ by the resistor corner (about 1.25 between wcs and bcs for this
  rppd and rsil mix), and at -40 C and 1.08 V the ring compresses at the top of the window (f/V
  falls by 12% from 0.30 to 0.78 V). Wider starving devices (MSP of 20 um) gave only 2.5% back.
- Fix: MB, a long PMOS with its gate on PD, sources about 1 uA into X, so the branch current
  starts some 40 mV up the window. A pure offset leaves the gain alone and lowers the frequency
  at 0.30 V by more than that at 0.78 V. The resistor went up by 2% to take back the rise that
  the offset gave at ff_hot_low.
- Result: vco_low reads at most 169.8 MHz (tt_res_bcs_cold) and vco_high at least 341.1 MHz
  (ss_cold).

### Gain of the five-stage ring

- Result: 426 to 596 MHz/V at the lock voltages over the nine corners, inside the 420 to
  600 MHz/V band, with a spread of 1.40 (`vco` bench, schematic, table below). The margins are
  thin at ss_cold (426 against 420) and ff_hot_low (596 against 600). The curve compresses at
  -40 C and expands at 85 C (gains of 452 and 514 MHz/V at the two ff_hot lock voltages).

| Corner | f_low (MHz) | f_high (MHz) | Lock (V) | Gain (MHz/V) | i_vco (uA) | vtoi_bw_lock (MHz) | Peak (dB) | i_pd_vco (nA) |
|---|---|---|---|---|---|---|---|---|
| tt | 118.7 | 437.7 | 0.463, 0.659 | 501 to 521 | 149 | 60.8 | 1.22 | 1.8 |
| ss_cold | 131.7 | 341.1 | 0.457, 0.691 | 426 to 441 | 126 | 48.5 | 0.64 | 0.1 |
| ff_hot | 89.3 | 465.8 | 0.562, 0.773 | 452 to 514 | 217 | 81.1 | 1.70 | 64.1 |
| ss_cold_high | 104.3 | 447.0 | 0.512, 0.733 | 449 to 461 | 158 | 78.2 | 2.06 | 0.3 |
| ff_hot_low | 131.9 | 419.5 | 0.422, 0.596 | 564 to 596 | 146 | 49.9 | 0.70 | 54.6 |
| ss_res_bcs | 150.7 | 468.2 | 0.392, 0.584 | 508 to 536 | 125 | 35.3 | 0.43 | 0.4 |
| ff_res_wcs | 89.6 | 385.2 | 0.559, 0.764 | 454 to 529 | 189 | 87.9 | 2.23 | 8.5 |
| ss_res_bcs_cold | 165.3 | 411.4 | 0.367, 0.562 | 497 to 523 | 112 | 28.5 | 0.20 | 0.1 |
| tt_res_bcs_cold | 169.8 | 446.9 | 0.352, 0.526 | 558 to 586 | 116 | 38.6 | 0.57 | 0.4 |
- Every figure is from `signoff sim` of the `vco` bench on the schematic (`signoff/osatune.toml`
  for tt, ss_cold and ff_hot, `benches/crossings.toml` for the rest), before its runs were
  shortened (see the bench note below, which reproduces ff_hot within 0.01%).
  The power-down current rose from about 43 to 64 nA at ff_hot, because the leaking starving
  PMOS of the stage whose input and output are both held low is now 12 um wide.

### vco bench with five stages

- Symptom: with the five-stage ring the vco bench took 129 to 192 s a corner (wall time, two runs
  at once), against about 130 CPU-s allowed.
- Cause: more devices per time step, and the top curve point runs near 1.1 GHz at ff_hot.
- Fix: the V-to-I now settles within about 60 ns of a step at every level, so curve runs count
  from 130 ns and end at 180 ns (230 ns at 0.30 V), search and gain runs count from 100 ns and end
  at 150 ns, and the top two curve points, which start at their level, count from 70 ns. A
  corner now takes 92 to 127 CPU-s (`time signoff sim ... vco --corner C` at ss_cold, tt,
  ff_hot, ff_hot_low and tt_res_bcs_cold; ff_hot is the longest). Every figure at those five
  corners lies within 0.1% of the longer runs (ff_hot_low now reads 564 to 596 MHz/V).

### Top speed, trim and cpmatch with five stages

- The top speed at VCTRL = VDD is 700 MHz at ss_cold, 938 MHz at tt and 1104 MHz at ff_hot, and
  the routed divider still counts there (`divspeed`, ratio error 0.009%, 0.011% and 0.020%).
- The trim bench still picks codes 4, 7 and 1 at tt, ss_cold and ff_hot (pump_trimmed 4.36%,
  5.68% and 5.90%, mid lock voltage 0.563, 0.606 and 0.541 V at 1.2 V).
- The 250 MHz lock voltage at tt moved from about 0.52 to 0.56 V, so `cpmatch` now starts its
  secant from 0.52 and 0.60 V. It locks at 0.536 to 0.592 V over 40 samples and reads -2.96 to
  +2.30% at 3 sigma.

### Filter resized for the new gain

- Symptom: the filter of the first cut (7.5 kOhm, 55 pF, 2 pF) was sized for about 960 MHz/V. With
  the reworked vco (435 to 585 MHz/V) it would cross over near 0.5 MHz at the low-gain end.
- Fix: R = 12 kOhm, C1 = 55 pF, C2 = 1.25 pF (C1/C2 = 44), chosen on the estimate below. The model
  will measure the margin itself, and loop_margin stays pending until it does.
- The estimate takes the open loop L(s) = Icp Kvco Z(s) / (N s), with
  Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), finds the crossover fc, and
  subtracts the phase of a half reference period of delay, 360 fc T / 2 degrees with T = 100 ns,
  for the sampling of the charge pump. Inputs: Kvco from `vco` at both lock voltages of each
  corner, and Icp at the corner's temperature (20 uA at tt, 15.8 uA at ss_cold from `cppulse`,
  23.6 uA assumed at ff_hot from the reference's T/R).

| Corner | Icp | Kvco | N = 20 | N = 30 |
|---|---|---|---|---|
| tt | 20 uA | 511 to 516 MHz/V | 53.3 deg at 0.99 MHz | 54.6 deg at 0.67 MHz |
| ss_cold | 15.8 uA | 424 to 425 MHz/V | 54.6 deg at 0.66 MHz | 51.9 deg at 0.47 MHz |
| ff_hot | 23.6 uA | 439 to 488 MHz/V | 52.1 deg at 1.10 MHz | 54.7 deg at 0.68 MHz |
| ff_hot_low | 23.6 uA | 563 to 586 MHz/V | 49.2 deg at 1.30 MHz | 54.1 deg at 0.89 MHz |
| ss_res_bcs | 20 uA | 513 to 541 MHz/V | 52.8 deg at 1.03 MHz | 54.6 deg at 0.68 MHz |

- The gains are those of the vco with the rppd and rsil V-to-I (see the oscillator notes); the
  first rework's gains (435 to 585 MHz/V) gave 51.0 to 54.7 deg at the three corners and 46 deg
  at ff_hot_low.

### Filter left charged after a short gap

- Symptom: in power-down the pump holds VCTRL at VSS, but C1 empties only through R, about
  0.66 us a time constant, so a gap shorter than about 3 us started the next wake-up from a
  partly charged filter.
- Fix: M1 in `lpf`, an NMOS on PD from NZ to VSS. A one-device sweep of the kit's models (a
  scratch deck) emptied 55 pF from 1 V to 50 mV in 76 ns at ff_hot and 136 ns at ss_cold with
  2/0.13 um, and that device leaks 3.3 nA at ff_hot with 0.9 V on NZ, against a pump current of
  22 uA. Longer devices of this kit leak more, not less: 14.6 nA at 0.26 um and 22.6 nA at 0.5 um
  for the same width.
- Result: `pdgap` locks at tt, N = 30, raises PD for a gap and compares the second wake-up with
  the first (`signoff sim benches/loops.toml pdgap --corner tt --at gap=...`, reduced extraction
  for the core, schematics for the rest). With the switch alone a 0.1 us gap still failed, because
  of the pump's wake-up timer (see "Wake-up timer left charged after a short gap").

| Gap | Pump | NZ when PD falls again | First settle | Second settle | Change |
|---|---|---|---|---|---|
| 0.1 us | without M39 | 6.4 mV | 2.729 us | 3.129 us | 14.7% |
| 0.3 us | without M39 | 0.0 mV | 2.729 us | 2.729 us | 0.001% |
| 1 us | without M39 | 0.0 mV | 2.729 us | 2.729 us | 0.0005% |
| 0.1 us | with M39 | 6.4 mV | 2.729 us | 2.729 us | 0.0003% |
| 0.05 us | with M39 | 98 mV | 2.729 us | 2.703 us | 0.96% |

- The datasheet gives 0.1 us as the shortest PD-high time. The 50 ns run is within the 3% of the
  `pdgap` row, but C1 still holds 98 mV there, so that wake-up does not start from the known
  state and its match at one corner and one N is not relied on.

### Divider never left reset in the loop

- Symptom: in the first loop runs `fb` never rose, and the pump drove VCTRL to the supply.
- Cause: the d_cosim bridge sets the divider's inputs before the Icarus processes wait on them.
  PD is already high at time 0, so the counter saw no rising edge of PD and held unknown values.
  The VCO clock is stopped in power-down, so no clock edge reset it either. A run whose clock
  starts while PD is high hides the fault.
- Fix: the Icarus wrapper passes PD on through a 1 ps delay, which turns the level at time 0 into
  an edge that the counter sees. The gate netlist resets on the level and needs no such delay.

### Period variation at ff_hot, N = 20

- Symptom: period_pp is 4.9% at ff_hot, N = 20, against 2%. Every other loop run reads 0.3 to 1.0%.
  The loop locks there with VCTRL at 0.39 V, near the bottom of the control window.
- Cause: when the down switch closes, the source of the down devices (60 um2 each, held at VBN
  by the off-switch) falls by 0.55 V. The channel that forms draws part of its charge from OUT,
  which jumps by 30 mV on C2 in 0.1 ns (about 60 fC). When the switch opens again the channel
  charge returns and OUT drops. The two kicks nearly cancel in charge but not in time, and with a
  gain of about 960 MHz/V each kick moves the period by several percent. At mid-window the
  off-switch width balances the two, but not at 0.39 V.
- Attempt 1 (scratch copies of the loop run, 4 us from the lock voltage): C2 of 4 pF and 6 pF in
  place of 2 pF gave 2.8% and 2.0%, against 5.0% for the same run with 2 pF. The estimated
  sampled margin then falls to 37 and 33 deg at ff_hot, N = 20, so C2 was left at 2 pF.
- Fix: the delayed compensation charge from DNB (see "The reset kick is a peak, not a net
  charge") and the lower vco gain. period_pp now reads 0.03 to 0.33% in every loop run.

### Gate-level divider runs are slow

- Symptom: the divider speed bench with three gate netlists took 17 min for 0.6 us at tt.
- Cause: about 1200 PSP devices at a 20 ps step limit.
- Fix: two dividers (N = 3 and 30, the reload extremes) and no step limit below the default.

## Top level

### Extra reference edge when PD fell with REF high

- Symptom: every loop run lets PD fall 20 ns before a REF rise. With REF gated by an AND2 of REF
  and PDB, PD falling while REF is high opens the gate on a high level and hands the pfd a rising
  edge that the reference did not make.
- Fix: the kit's clock gate `sg13g2_lgcp_1` with PDB on its GATE input. Its latch is open only
  while REF is low, so the pfd sees whole reference pulses: after PD falls the first edge through
  is the next REF rise, and when PD rises with REF high the pulse runs to its end.
- Result: `refgate` lets PD fall once with REF high and once with REF low, and raises it once
  with REF high. It reads 6 REF edges passed, 0 extra and 0 missing at tt, ss_cold and ff_hot
  (`signoff sim signoff/osatune.toml refgate`, kit cells and pfd schematic). The same run with the
  AND2 put back in a scratch copy of the deck reads one extra edge.
- Cost: REF still toggles the clock gate's own input stage in power-down (CLKB, CLKBB and the
  latch's clock devices, about 15 fF a cycle), while its output stays low. The gate's share of
  `pdcurrent` at ff_hot rose from 10.5 nA with the AND2 to 194.8 nA, and pd_current reads
  0.847 uA of 1 uA. Not tried: a REF gate in front of the clock gate would remove most of that,
  but it needs its PDB delayed behind the one on the latch, which is a race of its own.

### Wire loads between the blocks

- Symptom: the top level and the filter carried no wire loads, while every leaf schematic carries
  its own estimate.
- Fix: kit `cparasitic` loads on the nets between the blocks, from the distance each net runs in
  an estimated floorplan at 0.15 fF/um (a Metal3 wire with neighbours on both sides): IREF 10 fF,
  ICP 20 fF, VCTRL 45 fF, CKV 15 fF, CKD 12 fF and FB 15 fF in the top level, and 40 fF on NZ along
  the seven C1 units in `lpf`. The drawn core keeps its own extraction inside each cell.
- Result, with the dummy-driver switches, the filter's discharge switch and the clock gate in
  place: `signoff sim signoff/osatune.toml pll --corner tt --at n=25` reads t_settle 2.42 us and
  period_pp 0.14% (reduced extraction for the core, schematics for the rest). With the timer
  clamp M39 added to the pump it reads 2.42 us and 0.13%.

## Drawn core

### VSS shorted to PD in LVS

- Symptom: the first bias layout failed LVS with VSS and PD merged.
- Cause: a net that is both a source or drain and a gate in one row (VSS on the dummies) took the
  gate rail's position, so its Metal1 ran down through the gate pads.
- Fix: separate rail tables above and below each row.

### Via and metal rules at the resistor ends

- Symptom: V1.b, and Metal2 and Metal3 areas under 0.144 um2, at the rppd ends.
- Cause: the kit's rppd generator draws its own Via1 by default, on top of the script's, and
  0.3 um via pads and single-contact trunks were too small.
- Fix: `vias 0` on the generator, 0.5 um pads, trunks at least 0.7 um long.

### Metal1 spacing at the 0.13 um devices

- Symptom: M1.b at the short devices of the bias.
- Cause: the gate line came within 0.14 um of a source and drain strip.
- Fix: gate lines start at the pad centre and source and drain lines at the active centre.

### Slower start once drawn

- Symptom: bias_startup at ss_cold went from 0.44 us on the schematic to 0.64 us drawn, and the
  pump's gate lines missed their wake-up row at ss_cold (see the pump notes).
- Cause: 418 fF of wiring against the 50 fF estimate, because every rail ran from the left edge
  to a column of trunks beyond the widest row. The start-up node X is the most sensitive, at
  about 0.2% of gate-line error per fF, because only the 0.3 um by 20 um PMOS charges it.
- Fix: rails span only the terminals they serve, each trunk sits near the middle of its rails,
  the detector units moved beside the injector (a dummy takes their place in the core rows), and
  X, N1B and N2 take the rails nearest the devices. The wiring fell to 249 fF (X from 75 to
  7.5 fF), IREF reaches 90% 0.45 us after PD falls at ss_cold, and `cpwake` reads 4.72% there
  with all three cells drawn.

### Capacitor generator limits

- Symptom: LVS of cp found 9 capacitors against 4, with unconnected plates.
- Cause: Magic's cap_cmim generator draws at most 30 um a side, and its arrays left some units
  unconnected and grew towards the lower left.
- Fix: each 60 um by 60 um reservoir is a grid of single 30 um units joined by Metal5 and
  TopMetal1 bridges, each placed after it is made. signoff compares capacitors by summed area,
  and the perimeter term makes each split capacitor about 0.8% larger in simulation.

### Wiring on the boost and the up source

- Symptom: the boost node carried 69 fF and pump_pulse read 10.95% at ss_cold once cp was drawn.
- Cause: wiring on the boost node weakens the one-shot, and charge on the up source node is lost
  from every up pulse.
- Fix: the small capacitors sit nearest the trunks, the switches and the boost beside the bus,
  and the up source node takes the innermost rails. The boost node fell to 12 fF, the up source
  node from 15 to 12.6 fF, and pump_pulse to 9.3 to 9.5% at ss_cold.

## Run cost

### Loop runs four times over budget

- Symptom: a 10 us `pll` run took 27 to 29 min in CI against a budget of 12 CPU-min.
- Cause: the profile of one run at tt, N = 25 (first-cut blocks, schematic) reads 232,000 to
  508,000 accepted time points and 3.5 to 4.7 Newton iterations each. About 80% of the time is
  spent loading the matrix, about 1.3 ms an iteration for some 190 PSP devices through OSDI,
  so the cost follows the device count times the time points. ngspice also lowers trtol from 7
  to 1 for the whole circuit when an XSPICE device is present (here the d_cosim divider), which
  we had not asked for.
- Settings tried on the same deck, each run alone on one thread with 10 to 12 other runs on the
  eight cores (CPU time, so the loaded machine inflates all of them alike):

| Setting | Accepted points | CPU time | t_settle_us | period_pp_pct |
|---|---|---|---|---|
| 20 ps cap, trtol 1 (landed) | | 39.6 min | 2.932 | 0.662 |
| 20 ps cap, trtol 7 | 508,000 | 32.8 min | 2.932 | 0.684 |
| 30 ps cap, trtol 7 | 350,000 | 22.5 min | 2.932 | 0.705 |
| 50 ps cap, trtol 1 | 330,000 | 28.6 min | 2.936 | 0.819 |
| 50 ps cap, trtol 7 | 232,000 | 19.1 min | 2.936 | 0.897 |
| 50 ps cap, trtol 7, KLU | 232,000 | about 19 min | 2.936 | 0.883 |
| 50 ps cap, trtol 7, abstol 1e-10, vntol 1e-5 | 232,000 | 19.1 min | | |
| 50 ps cap, trtol 7, reltol 2e-3 | 213,000 | 16.8 min | 2.936 | 0.825 |
| 100 ps cap, trtol 1 | 271,000 | 26.8 min | 2.936 | 1.121 |

- The settling time hardly moves, but the period variation over the last microsecond grows with
  the step, because the edge times of the ring carry the integration error. Cubic in place of
  linear interpolation of the crossings changed it by less than 0.02 points, so the error is in
  the simulation and not in the measurement.
- Fix: `set xtrtol=7` and a 30 ps cap. At ss_cold, N = 30 the same setting reads 6.230 us and
  0.341% in 21.9 CPU-min against 6.226 us and 0.334% in 33.9 CPU-min for the landed setting.
  That is 35 to 43% less CPU than the landed setting, but still about twice the 12 CPU-min budget, because
  the device evaluations dominate. Fewer devices that switch every cycle (the pfd has 62) are
  the next lever.

### Drawn core with three times its devices

- Symptom: with bias, itrim and cp drawn, a loop run cost about as much as the first cut's
  schematic loop, although the step settings had cut that by 35 to 43%.
- Cause: Magic extracts every unit finger and every end dummy as a device of its own. The three
  cells came to 193 PSP devices (bias 90, itrim 74, cp 29) against 70 in their schematics, out of
  310 in the whole macro, and each one is evaluated at every Newton iteration. Many dummies have
  all four terminals on one net.
- Fix: `make reduced` takes Magic's extraction (`signoff extract` on `signoff/core.toml`) and
  `osatune/reduce.py` merges fingers with the same model, size, gate, bulk and drain-source pair
  into one instance of m fingers, junction areas and perimeters averaged drain for drain, and
  drops the devices whose four terminals are one net. Every wiring capacitance stays. The kit's
  mismatch scales with m x w x l, so a merged group draws the same spread as its fingers. The
  three cells come to 59 devices (bias 16, itrim 23, cp 20). osatune.toml and crossings.toml
  name the result as each cell's `extracted` netlist, which signoff matches against the
  schematic; core.toml keeps Magic's own, so its rows check the reduction.
- A 2 us loop run at tt, N = 25 from the lock voltage took 194 CPU-s against 341 with Magic's
  netlist (same 70,600 accepted points and 247,000 iterations, matrix load time 179 against
  323 s); VCTRL agreed within 3 uV and the CLKOUT edges within 25 ps after 2 us. iref and
  cpwake at ss_cold read the same to four digits on both netlists.
- With the reduced netlist, gear and trapezoidal integration were compared again on a 4 us run
  at tt, N = 25 started at the lock voltage, period_pp read over its last microsecond (the
  reference edges alone move the period by about 4 ps there):

| Setting | Accepted points | CPU time | period_pp_pct | period rms |
|---|---|---|---|---|
| gear, 20 ps cap, trtol 1 | 232,000 | 651 s | 0.181 | 0.024% |
| gear, 30 ps cap, trtol 7 (kept) | 141,000 | 388 s | 0.223 | 0.028% |
| gear, 50 ps cap, trtol 7 | 95,000 | 305 s | 0.400 | 0.079% |
| trap, 30 ps cap, trtol 7 | 135,000 | 352 s | 0.163 | 0.029% |
| trap, 40 ps cap, trtol 7 | 103,000 | 280 s | 0.502 | 0.106% |
| trap, 50 ps cap, trtol 7 | 84,000 | 240 s | 0.233 | 0.040% |
| trap, 70 ps cap, trtol 7 | 63,000 | 208 s | 0.832 | 0.182% |
| trap, 100 ps cap, trtol 7 | 46,000 | 175 s | 1.157 | 0.192% |

  The trapezoidal rule is not monotonic in its step (40 ps reads worse than 50 ps), so no cap
  of it can be trusted at the other corners without a run of its own. We kept gear with the
  30 ps cap.
- The planted start-up fault became a slip in schematic and layout alike: with the reduction
  built through `signoff extract`, a layout that does not match its schematic stops the build
  before any bench runs.

### Device bypass

- Tried: `.option bypass=1` on the 2 us loop run from the lock voltage (reduced netlist), to skip
  the static bias devices. 206 CPU-s against 205 without, with the same 70,681 time points and
  247,428 iterations: the kit's PSP devices come through OSDI, which evaluates every device at
  every iteration.

### Block benches over budget

- Symptom: the benches other than the loop, vco and pfd took about 74 CPU-min over the three
  configurations.
- Cause: 20 ps step caps over long quiet holds that gave only DC currents (`cppulse`), a
  `divspeed` run more than twice as long as its last edge, a five-run secant search with 20 ps
  steps for every mismatch sample (`cpmatch`), a reset before every operating point of the trim
  table, and a 10 ns cap over 103 us in `bias`.
- Fix: `cppulse` measures its DC currents in two short runs a side with a 1 ns cap and keeps the
  20 ps cap only around the pulses; `divspeed` ends after its last measured edge; `cpkick` puts
  its pulses earlier; `cpmatch` starts its secant search from 0.45 and 0.55 V with three runs
  and a 50 ps step (the lock voltage lands within about 1 mV); the trim table changes its
  sources with `alter`; `bias` steps at up to 50 ns. About 43 CPU-min, with every figure within
  2% or a tenth of its margin of the old decks on the same netlists.
- What did not work: an operating point in place of the `cppulse` holds read the down current
  0.17% high at ff_hot, because the down side is still settling 0.3 to 0.5 us after it turns on,
  which moved q_err_pct by 0.19 points. A trim count window of 50 or 60 ns in place of 80 ns
  moved the 200 MHz lock voltage by 3 to 4 mV at ss_res_bcs and err_pct from 7.84 to 7.95%.
- Note that the pulse charge depends on the step inside the pulse: the same 300 ps pulse
  integrates to 5.73 fC with a 20 ps cap, 5.79 fC with 100 ps and 5.68 fC with dense breakpoints
  and no cap, so q_err_pct carries about one point of numerical spread.

### Pulse charge read through the step size

- Symptom: with the reduced extraction, pump_pulse read 10.48% at ss_cold against 9.54% on
  Magic's own netlist, and 4.83% against 6.52% at tt, although every DC current agreed to four
  digits.
- Cause: the bench integrated the sampled current into OUT after the run. With a 20 ps cap the
  few points inside a 300 ps pulse and the switching spikes left the charge uncertain by more
  than a point, and any change of the netlist moved the time points. At ss_cold the same deck
  read 8.0 to 10.6% for caps of 4 to 20 ps. With a 4 ps cap Magic's netlist and the reduced one
  agreed within 0.13 points (9.26 and 9.39%), so the reduction was not the cause.
- Fix: the current into OUT is copied onto a 1 nF capacitor, so the simulator integrates it by
  its own rule together with the pump's device charges, and the pulse run has a 10 ps cap. At
  ss_cold this reads 8.3% (10 ps) and 9.1% (4 ps). At the crossing ss_cold_high it reads 10.49%
  at 10 ps and 10.53% at 4 ps, against 5.6% from the old measure, so the pump misses its own
  row there (pending).

### Power run out of lock after the wake-up boost

- Symptom: in the `power` run the first reference edge after PD falls kicks VCTRL to 0.74 V and
  the vco runs at 430 MHz for about 100 ns. The loop then runs 2 to 3% slow to give the gained
  phase back, and CLKOUT averages 246.0 MHz in the window instead of 250 MHz.
- Cause: the boost pulls ICP to about 0.14 V and VBN overshoots to about 0.9 V, so both pump
  currents are far too large while the first reset pulses are on.
- Not fixed in the pump yet. The `power` bench prints the CLKOUT frequency and the drift of VCTRL
  in its window and refuses a run more than 2% off N x 10 MHz. With the vco of the rppd and rsil
  V-to-I, CLKOUT averages 248.2 MHz in the window, so the power figure reads about 0.7% low.
- The kick leaves the divider's output about two thirds of a reference period ahead, and the loop
  takes several microseconds to give it back at 1% slow, so a longer run would not reach lock
  within the bench's budget.
- Fix in the bench: the `power` run no longer pulses PD. PD is low from the operating point, which
  holds the bias, trim and pump lines at their settled levels, VCTRL and C1 start at the searched
  voltage, every flip-flop of the routed divider starts cleared by `.ic` (the Q nets are read from
  the gate netlist, so a renamed register fails the bench), the pfd starts with UP and DN low, and
  one ring node starts the ring. The first reference edge is placed 30.5 vco periods in, on the
  first feedback edge. The bench now refuses a run in which any reference period of the window is
  more than 1% off N x 10 MHz. At tt (signoff sim, schematic vco, extracted core) CLKOUT averages
  249.97 MHz, the worst period is 0.11% off, VCTRL moves by 0.7 mV, and the power reads 0.414 mW
  against 0.411 mW in the old window. The run costs the same (505 CPU-s).
- With the five-stage ring the same run read 0.426 mW in 603 CPU-s. The first reference edge lands
  a few ns ahead of the first feedback edge, which lifts VCTRL by 6 mV and puts CLKOUT 1.2% fast in
  the second reference period; from 0.3 us on every period lies within 0.5% and the supply
  current is steady. The window now starts at 0.3 us, and the run ends at 1.3 us.

### Power search and the time step

- Symptom: the landed `power` run took 25 min in CI, most of it in nine 150 ns runs of the whole
  macro, held in power-down, to find the lock voltage. With the step cap loosened to 0.2 or
  1 ns the loop stopped with "timestep too small" on a quiet input node between 28 and 287 ns.
- Cause: the search paid for every device of the macro and the gate-level divider. The
  time-step failure was not traced. It came with large Newton steps during the wake-up, and
  reltol = 1e-4 got through at four times the points.
- Fix: `power` is a command bench. It finds the lock voltage on the vco alone with the trim
  bench's staircase sweep, then runs the macro once for 1.5 us with a 50 ps cap, starting VCTRL
  and C1 at that voltage. 13 CPU-min on the loaded machine against 44 for the landed bench.
  `pdcurrent` steps at up to 5 ns, because the macro is static in power-down apart from the
  REF gate, whose edges are breakpoints (0.6376 against 0.6374 uA at 100 ps, 31 against
  374 CPU-s). `divspeed` counts 60 clocks in place of about 150.

### Step caps and search lengths in the block benches

- Symptom: the pulse charge runs (cppulse, the model's pulse and pfd runs, cpkick) held a 10 or 20 ps
  cap over their whole length, although the pump is idle for all but a nanosecond of each 100 ns.
  The model's pulse run took 34 CPU-s, cpkick 35 CPU-s a corner.
- Cause: the cap was chosen when the charge was integrated from the sampled current. With the charge
  integrated in the circuit, the truncation error control can place the steps itself.
- Fix: no fixed cap (1 ns) and trtol = 0.1 in place of the default 7, so the step shrinks only where
  the pulses are. At ss_cold the model's pulse currents moved from 14.774 / 14.406 uA (10 ps cap) to
  14.779 / 14.410 uA against 14.772 / 14.400 uA with a 4 ps cap, in 2.5 CPU-s; the reset pulse
  read 533.5 ps against 533.6 ps with a 2 ps cap and 534.0 ps with the 10 ps cap. cpkick at ff_hot_low read
  7.49 / 2.42 / 1.51 / 1.69 fC at the first four levels against 7.45 / 2.36 / 1.45 / 1.62 fC with
  a 4 ps cap, where the 20 ps cap had read 7.84 / 2.99 / 2.14 / 2.32 fC; 7 CPU-s against 35.
  cppulse at ss_cold_high read 9.29% against 9.32% with a 4 ps cap and 9.28% with the 10 ps cap,
  in 9 CPU-s against 73, and 8.55% against 8.48% (10 ps) at ff_hot_low. The `pfd` bench read
  reset pulses within 0.6 ps and skews within 0.5 ps of its 10 ps cap at ff_hot and ss_cold, in
  7 CPU-s against about 15.
- The same control on a ring oscillator costs more than the cap: the model's tuning table at
  ss_cold took 61 CPU-s with trtol = 0.1 against 21 CPU-s with its 50 ps cap, and read 0.2% higher.
  The ring decks keep their caps. The loop decks cannot use it at all: ngspice sets trtol for a
  circuit with XSPICE devices from the integer xtrtol, and 0.1 became 0 ("timestep too small").
- The model runs its Icarus loop at the bench's own N only (the other N are runs of their own);
  the phase margins of all three N are still printed. A model run at ss_cold, N = 20 took 38 CPU-s
  against 84, with the same t_settle_us (2.9175) and pm_deg (56.903).
- Tried on a 2 us loop run at tt from the lock voltage: a tighter reltol in place of the cap,
  since trtol cannot go below 1 there. reltol 2e-4 with a 200 ps cap took 416 CPU-s and reltol
  5e-4 with a 100 ps cap 304 CPU-s, against 206 CPU-s for the landed 30 ps cap (trtol 7), because
  the Newton iterations doubled (497,000 and 365,000 against 246,000). Rejected.
- divspeed with a 100 or 150 ps cap in place of 50 ps: no saving (272 and 277 CPU-s at ff_hot on a
  loaded machine), because its 1,600 gate devices switch at 750 MHz and the truncation error
  already holds the step near 38 ps. Kept at 50 ps.
- The vco bench's lock-voltage search stops once a run reads within 1 MHz of its target, in place
  of always taking four steps. At ss_cold the gains read 423.9 / 425.1 MHz/V against 423.7 /
  425.2, the 300 MHz lock voltage 0.6511 V against 0.6519 V, in 85 CPU-s against 106.
- divspeed counts 30 clocks in place of 60 (N = 30 over one period, N = 3 over ten), and its run
  ends at 0.17 us in place of 0.28 us. One clock dropped still reads 3.3% against the 0.5% limit.
  The ratio errors read 0.022 / 0.0014 / 0.045% at tt / ss_cold / ff_hot, in 119 / 211 / 158
  CPU-s against about 180 / 330 / 235.
- The trim and power benches' vco staircase starts at the top of the control window in place of
  the supply, since every lock voltage lies inside the window: 24 steps in place of 32 over the
  three supplies. The trim bench printed the same lock voltages, errors and codes at tt and
  ss_cold, in 63 CPU-s against 85.
- Tried and rejected: a hold of 60 ns in place of 80 ns on every vco staircase. The trim bench
  read the same errors and codes, but the model's tuning table at ss_cold read 1% high at 0.30
  and 0.33 V and up to 1.7% high below the window (the V-to-I had not settled in 30 ns), and its
  settling time at N = 30 moved from 4.31 to 4.42 us against 4.33 us on the transistors.

### Loop step cap of 35 ps

- Symptom: with every other bench cut, CI still took 181 CPU-min against 180, of which the seven
  loop runs were about 105.
- Tried: the loop deck's step cap on full 10 us runs of the landed blocks, against the slow
  setting (20 ps cap, trtol 1), one thread each, seven runs at once on the eight cores:

| Setting | tt, N = 20: CPU | t_settle_us | period_pp_pct | ss_cold, N = 30: CPU | t_settle_us | period_pp_pct |
|---|---|---|---|---|---|---|
| 20 ps cap, trtol 1 | 1503 s | 2.02789 | 0.149 | 1575 s | 4.32800 | 0.039 |
| 30 ps cap, trtol 7 | 961 s | 2.02789 | 0.152 | | 4.32798 | 0.083 |
| 35 ps cap, trtol 7 (kept) | 863 s | 2.02789 | 0.239 | 878 s | 4.32798 | 0.096 |
| 40 ps cap, trtol 7 | 807 s | 2.02787 | 0.292 | 812 s | 4.32800 | 0.189 |

- Fix: a 35 ps cap, the largest that keeps period_pp within 0.1 points of the slow setting at
  both corners (0.090 and 0.057 points) with the same settling time; 40 ps misses by 0.14 points
  at tt. It saves about 10% of every loop run. The 30 ps row at ss_cold is the landed CI run.


### Run cost with the five-stage ring

- Symptom: with the five-stage ring, its PMOS input pair, the lpf switch and the kit's clock gate
  at the reference input, a 10 us loop run took 1065 to 1093 CPU-s (`signoff sim` of `pll` at tt,
  N = 24, ss_cold, N = 30 and ff_hot, N = 20) against 840 to 1002 CPU-s before, and a model run 75
  to 111 CPU-s against 44 to 59. The estimate for the whole CI run came to about 190 CPU-min.
- Cause: some 35 more PSP devices in every loop run (eight in the ring, nine in the V-to-I, ten
  more in the clock gate than in the AND gate, four in the pump and lpf), and a tuning table in the
  model that sweeps a ring which now runs near 1 GHz at the top of its range.
- Fix: the model's tuning table steps by 0.1 V in place of 0.05 V (12 levels in place of 18 at
  1.2 V). At tt, N = 24, ss_cold, N = 30 and ff_hot, N = 20 the margins moved by 0.2 deg at most
  and the settling times by less than 0.1 ns, at 55 to 75 CPU-s a run. The power run's window
  starts 0.2 us earlier (see the power note).
- The CI run of 9b82613 (crossings already outside CI) still took 191.1 CPU-min against 180,
  with the seven loop runs at about 18.5 CPU-min each. Attempts on the loop run, each at tt,
  N = 24 (and ff_hot, N = 20) against 1068 CPU-s, 2.3375 us and 0.174% at 35 ps and xtrtol 7:
  1. A step cap of 45 ps: 1056 CPU-s, 2.3375 us, 0.250%; at ff_hot 1023 against 1093 CPU-s and
     0.331% both. The step follows the truncation error almost everywhere, so the cap buys
     little and costs the period figure its accuracy. Rejected.
  2. xtrtol 10: 1065 CPU-s, 0.196%. No saving. Rejected.
  3. xtrtol 14: 1014 CPU-s, 0.254%; at ff_hot 1017 CPU-s, 0.443%. About 5% for a period figure
     0.1 points off. Rejected.
- Kept: `cpmatch` counts from 35 ns and stops at 70 ns (the ring is within 0.3% of its final
  frequency about 25 ns after the step from the window top, checked at tt), 577 against 662
  CPU-s for the 40 samples with the same figures to 0.003 points; `divspeed` stops at 125 ns,
  since its last measured edge comes near 102 ns at ss_cold, with the same figures.
- Not done yet: the REF clock gate is 20 of the loop's roughly 210 devices, so a gate of our own
  with about half of them would save some 5 CPU-min and most of its 195 nA of power-down
  current; PD could reach the loop bench through a source impedance instead of a kit buffer.

## Benches

### Lock-voltage search stepped on stale values

- Symptom: the first power run printed no power, with `alterparam vlock=` refused nine times.
- Cause: every `tran` in a control block opens a plot of its own, so the bounds of the bisection,
  kept in the plot of the first run, were out of sight in the next.
- Fix: the search keeps its vectors in the plot `const` and writes to it by name, as the vco
  bench does. A step whose measure fails counts as too slow.

### A failed measure could pass a row

- Symptom: found by reading the vco bench. Its frequencies started at zero, so a ring that did
  not run at the low window edge would have read 0 MHz and met the 180 MHz bound.
- Cause: a measure that fails in a control block leaves the vector that should hold its result
  at its starting value.
- Fix: each figure starts where its row fails (the low edge at 1 GHz, the high edge at zero, the
  current at 300 MHz at 1e9 uA).

## Model

### Wake-up as a delay

- Symptom: with the pump held off until its gate lines were within 2% of their final level
  (0.49 us at tt), the model settled in 3.42 us against 2.42 us on the transistors at tt,
  N = 24; with no delay at all it read 2.92 us.
- Cause: the wake-up boost makes both pump currents far too large at first (the up current about
  nine times its final value 50 ns after PD falls, the down current about four times at 120 ns),
  so the transistor VCTRL is already at 0.29 V 0.2 us after PD falls.
- Fix: two short runs with one source held on give each current in 10 ns bins over the first
  1.5 us, as a share of its final value, and the pump model follows these shares. The 2%
  settling time of the currents is still printed as `t_wake_us`.

### Filter elements from two frequencies

- Symptom: with the filter resistor at a tenth of its length the bench stopped, because the
  elements it found did not reproduce the admittance it had read at 100 MHz (3% off).
- Cause: the elements were taken with C1 as a short at 100 MHz, which holds next to 12 kOhm but
  not next to 1.2 kOhm.
- Fix: C2 is solved for, so that the series branch left at 100 MHz and C2 add up to the total
  read at 1 kHz, and the elements must also reproduce a third reading at 1 MHz within 1%.

### Settling of the model

- Symptom: the model settled 0 to 12% faster than the transistors (2.12 against 2.42 us at tt,
  N = 24), and its VCTRL never dipped to 0.3 V near 0.6 us as the transistors' does.
- Cause: the tuning table stopped at the top of the control window (0.9 V at tt), and the vco
  model holds the end value beyond it. The pump's wake-up boost kicks VCTRL to about 1.05 V, where
  the ring runs at 570 MHz, but the model's ring stayed at 455 MHz. It then overshot less, fell
  back sooner, and missed the cycle slip that follows.
- Fix: the table also holds three levels above the window, up to the supply (1.0, 1.1 and 1.2 V
  at tt). The model's frequency in each 100 ns now follows the transistors' within 2% from 0.3 us
  on, the slip at 0.6 us included, and it settles in 2.434 us against 2.42 us (run of the previous
  pfd and pump, tt, N = 24). At N = 30 it reads 2.551 us against 2.537 us at ff_hot and 4.314 us
  against 4.335 us at ss_cold (2.335 and 4.118 us before). The table run costs three more steps.
- Still left out: the slow V-to-I on a rising VCTRL below the window (its table is swept
  downwards), the idle leakage at the low window edge, the reset kick, and the REF gate and
  divider buffer delays.
- At ff_hot, N = 30 the model read 2.02 us with the pump measured at the N = 20 lock voltage and
  2.34 us at its own; the 1% crossing can fall either side of a slow tail.

### The V-to-I's pole

- Symptom: the margin and the model took the vco's V-to-I as instant. Its bandwidth falls to 1 to
  3 MHz at the lock voltage at slow mos with fast passives, -40 C and 1.08 V, where its lag at a
  0.8 MHz crossover takes 15 to 18 deg off the sampled margin (the design review, Review of the
  landed specification). Neither `loop_margin` nor the model's wake-up could show it.
- Measure: `model` runs the vco cell alone with PD low and VCTRL from an ideal source at the lock
  voltage of N = 20, 24 and 30, an AC sweep from 10 kHz to 10 GHz at 40 points a decade. The pole
  is the first frequency at which v(X) / VCTRL falls 3 dB below its value at 10 kHz, interpolated in
  log f and dB, so any peaking before it is passed over. A response that never falls 3 dB stops the
  bench. The pole at the run's N goes into the parameter file as `vtoi_pole_hz`.
- Margin: the open loop carries the pole as Icp Kvco Z(s) / (N s (1 + s / wv)). The crossover is
  found with it, and the margin loses atan(fc / fv) beside the half reference period of sampling
  delay. `pm_deg` has the pole and `pm_no_vtoi_deg` is the same loop with an instant V-to-I; the
  other N print as `pm_nXX_deg`, `pm_no_vtoi_nXX_deg` and `vtoi_pole_nXX_mhz`.
- Model: the vco reads its tuning table through a first-order lag of VCTRL at that pole, solved
  exactly for VCTRL held over each 20 ps step and reset to VSS in power-down, so the wake-up and
  the lock see the same pole. The pole moves with VCTRL (the input pair's gm grows exponentially,
  see "V-to-I peaking"), and the model holds the value at the lock voltage. On the way up from VSS
  the transistors' V-to-I is slower than the model's.
- Result (`signoff sim signoff/osatune.toml model`, parameters from the extracted core and the
  schematics):

| Corner, N | vtoi_pole_mhz | pm_deg | pm_no_vtoi_deg | t_settle_us | CPU time |
|---|---|---|---|---|---|
| tt, 24 | 57.3 | 53.66 | 54.48 | 2.422 | 59.5 s |
| tt, 20 | 33.9 | 51.86 | 53.48 | | |
| tt, 30 | 97.3 | 54.14 | 54.53 | | |
| ss_cold, 20 | 16.2 | 54.62 | 56.92 | 2.928 | 53.9 s |
| ss_cold, 24 | 47.4 | 55.91 | 56.59 | 3.526 | 46.5 s |
| ss_cold, 30 | 110.0 | 55.13 | 55.37 | 4.423 | 49.3 s |
| ff_hot, 20 | 68.3 | 51.06 | 51.80 | 1.831 | 64.6 s |
| ff_hot, 24 | 93.0 | 51.34 | 51.80 | 2.228 | 61.6 s |
| ff_hot, 30 | 122.4 | 50.96 | 51.28 | 2.535 | 61.0 s |

- The pole costs 0.3 to 2.3 deg at the three corners, most at ss_cold, N = 20, where the lock
  voltage sits lowest. At tt, N = 24 the model settles in 2.422 us against 2.426 us without the pole,
  3.5% from the 2.34 us of settle_extracted in the README's CI run. The lag adds about 0.8 CPU-s to
  the Icarus run, and the AC sweeps and the shared noise run about 0.7 CPU-s. The tt run without
  them took 53.6 CPU-s in the same session, so most of the spread in the table is the machine's
  load.
- Not run: the model at slow mos with fast passives, -40 C and 1.08 V, where the review found the
  slow V-to-I. No configuration holds that crossing yet.

### Shared noise in the jitter estimate

- Symptom: the jitter estimate scaled the noise of one vco_stage, with VBP and VBN from ideal
  sources, to a period. The noise of the V-to-I and of the bias lines moves the current of every
  stage together, so it adds as frequency noise and was missing.
- Method: the stage deck also steps VBP and VBN by 5 mV either side and takes d ln I / dV of the
  pull-up and pull-down currents (-6.50 /V and 8.22 /V at tt, N = 24). A `.noise` run of the whole
  vco cell at the lock voltage, with PD low and VCTRL from an ideal source, then reads half of each
  line's relative current change, summed in the deck by two controlled sources so that the
  correlation of VBP and VBN is kept. Each stage's rising edge is set by its PMOS and its falling
  edge by its NMOS, hence the halves. The relative frequency noise S_y is integrated as
  var(T) / T^2 = integral of S_y(f) sinc^2(f T) df from the loop's crossover, below which the loop
  removes the vco's own drift, up to 10 GHz, on a fine log grid. The filter's resistor noise on
  VCTRL is not counted. The two parts are independent, so `jitter_ps` is their root sum of
  squares, printed beside `jitter_stage_ps` and `jitter_shared_ps`. The rppd check stays.
- Result, N = 24 (runs of the table above):

| Corner | jitter_stage_ps | jitter_shared_ps | jitter_ps |
|---|---|---|---|
| tt | 2.61 | 5.14 | 5.76 |
| ss_cold | 2.50 | 4.72 | 5.34 |
| ff_hot | 2.27 | 4.91 | 5.41 |

  At N = 20 the total reads 6.50 ps at ss_cold and 6.75 ps at ff_hot, and at N = 30 4.06 and
  4.14 ps.
- The shared part is larger than the stage's own and takes the estimate over the 5 ps of the
  stretch row at every corner. At tt, N = 24 it is 4.3 ps from 10 to 100 MHz and 2.3 ps from the
  crossover to 10 MHz, that is the white noise inside the V-to-I's own bandwidth. The same deck
  run by hand with a noise summary (crossover to 240 MHz) puts MMP and MDN (the VBN branch), MP and
  the mirror M3 and M4 ahead of the input pair and the resistors. A faster V-to-I widens this band, so it must be checked against this
  figure. Taken from 10 kHz in place of the crossover, flicker noise lifts the shared part to
  5.48 ps. The row is open, because the remedy (less noise in the bias branch, or a filter on VBN)
  lies in the vco cell.

## Divider flow

### Power grid on a small core

- Symptom: pdngen stopped with PDN-0185 at 30% utilisation.
- Cause: the platform's TopMetal1 straps need a core wider than about 44 um.
- Fix: `CORE_UTILIZATION = 10` gives a 76 x 72 um core for the 40 cells.

### Placement on every core

- Symptom: global placement of 37 cells took 240 CPU-s, the whole flow about 290 CPU-s.
- Cause: the placer's threads wait on each other when every core of a loaded machine gets one.
- Fix: `NUM_CORES = 1`. The flow takes about 47 CPU-s with the same result.

### Dummy clock load without parasitics

- Symptom: at 1.1 ns the timing session reported a driver with no parasitics, and the bench
  failed the run.
- Cause: the tree builder adds a dummy clock load (`clkload0`) whose output pin is not connected.
- Fix: unconnected output pins are listed and may lack parasitics; any other driver without them
  still fails the run.

### Two sets of Liberty files

- The platform's Liberty copies (revision 0.1.3) differ from the kit's (0.1.4, other footprint
  names), so `LIB_FILES`, `SLOW_LIB_FILES` and `FAST_LIB_FILES` all point at the kit's.
- `5_route_drc.rpt` is empty when there are no violations, so the bench also reads the final
  count from the routing log, and the two must agree.

### Routed netlist in the transistor benches

- Symptom: with the gate netlist typed out from the flow's routed `6_final.v` in place of the
  Yosys netlist, pdcurrent read 572 uA at ff_hot, the power run's CLKOUT ran at 548 MHz, and the
  divspeed measures found no edges.
- Cause: the routed module lists its ports as clk, fb, pd, n, while the Yosys one lists clk, pd,
  n, fb. `synth/gates_to_spice.py` kept the module's order, so the subcircuit's pins no longer
  matched the instance `xdiv CKD PD N0 N1 N2 N3 N4 FBD VDD VSS divider` in `spice/osatune.spice`.
- Fix: the script writes the ports in the instance's order (clk, pd, n_0 to n_4, fb, VDD, VSS)
  whatever the module's order, and fails on a missing or extra port. It reads the routed netlist
  token by token (escaped names, plain assigns, unused wires, fill and decap cells on the supplies).
  `make gates` types out `build/flow/main/results/ihp-sg13g2/divider/base/6_final.v` to
  `build/gates/divider.spice`, which power, pdcurrent and divspeed include, and stops when the
  power bench's `cell` list lacks a kit cell of that netlist. The flow bench's own run compares
  its `6_final.v` with the one in `build/flow/main` and fails when they differ. Three runs in two
  folders gave identical files. The Yosys script of the first cut is gone.
- Result: the routed netlist has 40 cells against the 36 of the Yosys one: seven port buffers
  (sg13g2_buf_1), three clock-tree sg13g2_buf_4, and nor3_2 and nor4_2 picked by the resizer.

| Row | Yosys netlist | Routed netlist |
|---|---|---|
| pd_current, ff_hot | 0.597 uA | 0.677 uA (divider 372 nA) |
| power, tt, N = 25 | 0.378 mW | 0.408 mW |
| divider_speed, tt / ss_cold / ff_hot | 0.014% worst | 0.0059% / 0.00069% / 0.0018% |

- The benches simulate the routed cells but not the routed wires; the SPEF loads are left out.
