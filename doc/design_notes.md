# Design notes

Each note records a design failure met while building the first cut, with its cause and the fix.
Figures are from schematic runs with `signoff sim` at the corner named.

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

### Divider never left reset in the loop

- Symptom: in the first loop runs `fb` never rose, and the pump drove VCTRL to the supply.
- Cause: the d_cosim bridge sets the divider's inputs before the Icarus processes wait on them.
  PD is already high at time 0, so the counter saw no rising edge of PD and held unknown values.
  The VCO clock is stopped in power-down, so no clock edge reset it either. A run whose clock
  starts while PD is high hides the fault.
- Fix: the Icarus wrapper passes PD on through a 1 ps delay, which turns the level at time 0 into
  an edge that the counter sees. The gate netlist resets on the level and needs no such delay.

### Period variation at ff_hot, N = 20 (open)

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
- Next: keep OUT away from the channel charge of the large down devices (a drain-side switch, or
  steering the current to a node held at VCTRL while the switch is open), and a V-to-I with a
  lower gain (see the Kvco note).

### Gate-level divider runs are slow

- Symptom: the divider speed bench with three gate netlists took 17 min for 0.6 us at tt.
- Cause: about 1200 PSP devices at a 20 ps step limit.
- Fix: two dividers (N = 3 and 30, the reload extremes) and no step limit below the default.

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
