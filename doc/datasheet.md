# Osatune datasheet

Osatune is a clock-multiplier macro on IHP SG13G2, built with sg13_lv devices only. It is an
integer-N charge-pump PLL that takes a 10 MHz reference and drives N x 10 MHz (N = 20 to 30) into
a 200 fF clock tree from one supply. A reference of about 10 uA from a beta multiplier feeds a
trimmed mirror bank that sets the pump current (20 uA after trim). The pump charges a
second-order filter (12 kOhm, 55 pF, 1.25 pF), whose voltage VCTRL drives a five-stage
current-starved ring through a V-to-I. A five-bit counter divides the ring's clock by N for the
phase detector. The blocks are listed in Osatune (Blocks).

Between frames PD is held high and the macro is dark, with no DC path in any block. When PD
falls after being high for at least 0.1 us, the loop starts from a known state (VCTRL and the
filter at VSS, divider reset) and settles to N x 10 MHz within a few microseconds. REF reaches the
phase detector through a clock gate, so only whole reference pulses pass when PD changes.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| REF | input | 10 MHz reference at CMOS levels, may run during power-down |
| PD | input | high for power-down |
| N[4:0] | input | multiplication factor, static, 20 to 30 in use |
| TRIM[2:0] | input | pump-current trim code, static, set once at test |
| CLKOUT | output | N x REF into 200 fF, low in power-down |

N and TRIM must be stable while PD is low. The divider also accepts N = 3 to 19 and 31, and the
codes 0, 1 and 2 divide by 32, 33 and 2 without locking up the counter, but the loop is only
characterized for N = 20 to 30.

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.20 | 1.32 | V |
| Temperature | -40 | 27 | 85 | C |
| Reference frequency | | 10 | | MHz |
| N | 20 | | 30 | |
| Output frequency | 200 | | 300 | MHz |
| Load on CLKOUT | | 200 | | fF |

Every figure below was simulated at three corners. Six further crossings of these ranges (the
slow corner at 1.32 V, the fast one at 1.08 V, each mos corner with the other rppd corner, and
the slow and typical mos corners with fast passives at -40 C and 1.08 V) are reported in
Crossings.

| Corner | mos | res, cap, hbt | VDD | Temperature | TRIM |
|---|---|---|---|---|---|
| tt | tt | typical | 1.20 V | 27 C | 4 |
| ss_cold | ss | wcs | 1.08 V | -40 C | 7 |
| ff_hot | ff | bcs | 1.32 V | 85 C | 1 |

The TRIM code of each corner is the one the `trim` bench picks for that process at 27 C, as the
test program would set it on such a die.

## Electrical characteristics

Every figure comes from one CI run (`make test`) of commit bec9cfa on a clean clone with an empty
HOME, unless the row names another run. Typ is the tt corner, and Min and Max are the least and
greatest of tt, ss_cold and ff_hot. The Run column names the bench of `signoff/osatune.toml` that
made the figure, and the Netlist column says what it simulated:

- extracted: bias, itrim and cp from the reduced extraction of their drawn layout (Magic's
  extraction with parallel fingers merged), with the vco, lpf and pfd from their schematics
- schematic: xschem netlists with estimated wire loads
- model: the real-number loop model in Icarus, with every parameter measured on the blocks at
  the corner (pump, pfd and filter from extracted and schematic runs as above)
- RTL: the divider RTL in Icarus
- gates: the divider's routed gate netlist (the flow's `6_final.v`), simulated as transistors
  without its wires
- routed: the divider after the OpenROAD flow, timed with its SPEF

### Normal operation

| Parameter | Conditions | Min | Typ | Max | Limit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| period_pp | N = 20, last 1 us of a 10 us run | 0.09% | 0.14% | 0.33% | at most 2% | `pll` | extracted |
| period_pp | N = 30 | 0.15% | 0.21% | 0.33% | at most 2% | `pll` | extracted |
| power | N = 25, 1 us in lock, divider as transistors | | 0.427 mW | | at most 1.5 mW | `power` | extracted, gates |
| loop_margin | N = 20, sampled, with the V-to-I's pole | 51.1 deg | 52.7 deg | 56.1 deg | at least 45 deg | `model` | model |
| loop_margin | N = 30 | 51.1 deg | 54.1 deg | 55.7 deg | at least 45 deg | `model` | model |
| jitter (estimate) | N = 24, rms period, the stage's own and the shared bias-line noise | 6.54 ps | 7.14 ps | 7.14 ps | at most 5 ps (stretch, missed) | `model` | model |
| vco_low | VCTRL = 0.30 V | 89 MHz | 119 MHz | 132 MHz | at most 180 MHz | `vco` | schematic |
| vco_high | VCTRL = VDD - 0.30 V | 341 MHz | 438 MHz | 466 MHz | at least 330 MHz | `vco` | schematic |
| vco_gain_min | lower gain at the 200 and 300 MHz lock voltages | 427 MHz/V | 501 MHz/V | 501 MHz/V | at least 420 MHz/V | `vco` | schematic |
| vco_gain_max | higher gain at the 200 and 300 MHz lock voltages | 441 MHz/V | 521 MHz/V | 521 MHz/V | at most 600 MHz/V | `vco` | schematic |
| vtoi_bw | V-to-I bandwidth (VCTRL to X, -3 dB), lower of the two lock voltages | 48.5 MHz | 60.8 MHz | 81.1 MHz | at least 15 MHz | `vco` | schematic |
| vco_current | vco and level restorer at 300 MHz | 126 uA | 149 uA | 217 uA | at most 300 uA | `vco` | schematic |
| pfd_reset_min | shortest UP or DN pulse, REF and FB together | 359 ps | 413 ps | 510 ps | at least 300 ps | `pfd` | schematic |
| pfd_reset_max | longest UP or DN pulse, REF and FB together | 359 ps | 414 ps | 510 ps | at most 600 ps | `pfd` | schematic |
| pfd_release | higher latch output when the reset line is released | -0.6 mV | 0.5 mV | 2.4 mV | at most 0.1 V | `pfd` | schematic |
| pfd_skew | UPB falling to DN rising, REF and FB together | 3.0 ps | 3.0 ps | 4.8 ps | at most 50 ps | `pfd` | schematic |
| pump_pulse | 300, 450 and 600 ps pulses against I x t, worst of six | 1.2% | 2.1% | 8.1% | at most 10% | `cppulse` | extracted |
| pump_kick | net charge of one reset pulse on OUT, control window | 1.7 fC | 3.5 fC | 7.1 fC | at most 10 fC | `cpkick` | extracted |
| pump_mismatch | up against down at the mid lock voltage, 40 samples, mean -/+ 3 sigma | -2.20% | | +1.65% | within 5% | `cpmatch` | extracted |
| iref | steady, into itrim at the corner's code, 27 C | 8.74 uA | 9.94 uA | 11.29 uA | 8.7 to 11.3 uA | `iref` | extracted |
| divider_failures | N = 3 to 31 | | 0 | | 0 | `divider` | RTL |
| divider_ratios | ratios checked | | 29 | | at least 29 | `divider` | RTL |
| divider_speed | ratio error at N = 3 and 30, VCTRL = VDD | 0.009% | 0.011% | 0.020% | at most 0.5% | `divspeed` | gates |
| flow_setup | worst setup slack, slow and fast Liberty, 5% derate | | 1.297 ns | | at least 0 ns | `flow` | routed |
| flow_hold | worst hold slack, slow and fast Liberty, 5% derate | | 0.182 ns | | at least 0 ns | `flow` | routed |
| flow_period | clock period timed (350 MHz) | | 2.857 ns | | at most 2.857 ns | `flow` | routed |
| flow_derate | early and late derate | | 5% | | at least 5% | `flow` | routed |
| flow_corners | Liberty corners timed | | 2 | | at least 2 | `flow` | routed |
| flow_violations | detailed-route violations | | 0 | | 0 | `flow` | routed |

Power is given at tt alone, as the specification gives it. The power run finds the lock voltage
on the vco alone (0.563 V), starts the macro there with PD low from its operating point, and
reads the supply over 1 us from 0.3 us on, with CLKOUT at 250.18 MHz and no reference period
more than 0.47% off 250 MHz (design notes, power run out of lock after the wake-up boost).

The V-to-I's pole at the lock voltage lies at 48 to 104 MHz over the corners and N, and costs the
sampled margin 0.3 to 0.9 deg. The vco's top speed at VCTRL = VDD is 704 MHz at ss_cold, 953 MHz
at tt and 1122 MHz at ff_hot, and the routed divider keeps counting there (divider_speed).

### Wake-up from power-down

| Parameter | Conditions | Min | Typ | Max | Limit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| settle | N = 20, to 1% of N x 10 MHz after PD falls | 2.04 us | 2.04 us | 2.85 us | at most 8 us | `pll` | extracted |
| settle | N = 30 | 2.72 us | 2.93 us | 4.44 us | at most 8 us | `pll` | extracted |
| settle_extracted | N = 24, tt | | 2.34 us | | at most 8 us | `pll` | extracted |
| model_settle | N = 24, tt | | 2.63 us | | reported | `model` | model |
| model_settle_error_pct | model_settle against settle_extracted | | 12.4% | | at most 20% | goal | model, extracted |
| bias_startup | reference to 90% of its current, worst of every start | 0.29 us | 0.29 us | 0.47 us | at most 1 us | `bias` | extracted |
| pump_wake | ICP and VBN 0.5 us after PD falls, against their final level | 2.3% | 2.3% | 4.3% | at most 5% | `cpwake` | extracted |
| divider_reset | output bits unknown after reset | | 0 | | 0 | `divider` | RTL |
| pd_high_min | shortest PD-high time after which the wake-up repeats the first (settle within 3%), N = 30 | | 0.1 us | | reported | `make pdgap` (outside CI) | extracted |

Settling is judged on the mean frequency of every window of N output periods. The slowest case
is ss_cold at N = 30. The model settles 12.4% later than the transistors at tt, N = 24, where it
read 3.6% with the three-stage ring. The cause has not been traced yet.

### Trim

| Parameter | Conditions | Min | Typ | Max | Limit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| pump_trimmed | error from 20 uA with the picked code, 27 C, every supply and lock voltage | 4.36% (code 4) | 4.36% (code 4) | 5.90% (code 1) | at most 8% | `trim` | extracted |
| pump_untrimmed | error from 20 uA at the mid code (4), 27 C | 4.36% | 4.36% | 18.2% | reported | `trim` | extracted |
| pump_drift | trimmed current change from -40 to 85 C | 32.2% | 35.5% | 37.2% | reported | `trim` | extracted |

The trim bench picks codes 4, 7 and 1 at tt, ss_cold and ff_hot. The error at ss_cold (code 7)
is 5.68% with the top code, so a die slower than ss has no code left to raise its current.
The trimmed current follows the reference's T/R and rises by about a third from -40 to 85 C.
The loop rows above are simulated with the pump current of each corner's own temperature.

### Power-down

| Parameter | Conditions | Min | Typ | Max | Limit | Run | Netlist |
|---|---|---|---|---|---|---|---|
| pd_current | supply current, divider included, ff_hot | | | 0.868 uA | at most 1 uA | `pdcurrent` | extracted, gates |
| pfd_pd_hold | highest UP or DN while REF and FB toggle | 0.03 mV | 0.05 mV | 0.05 mV | at most 0.1 V | `pfd` | schematic |
| ref_extra_edges | edges into the pfd that REF did not make, PD falling with REF high and low | 0 | 0 | 0 | 0 | `refgate` | kit cells |
| ref_missing_edges | REF edges while PD is low that reach the pfd as no edge | 0 | 0 | 0 | 0 | `refgate` | kit cells |

Power-down current is given at ff_hot alone, as the specification gives it. In power-down
CLKOUT is low, VCTRL and the filter's C1 are held at VSS, and REF stops at the clock gate, whose
own clock input still toggles. The current splits into 372 nA for the divider, 195 nA for the REF
clock gate, 101 nA for the pump, 69 nA for the pfd, 64 nA for the vco, 54 nA for the clock driver
and 13 nA for the bias and trim.

## Curves

The curves are drawn by the scripts in `doc/plots` from the run folders of the CI run above
(`make plots` outside CI).

![Wake-up at the three corners, N = 20 and 30](plots/wakeup.png)

Wake-up from PD at tt, ss_cold and ff_hot for N = 20 and 30: VCTRL and the mean frequency of
every window of N output periods (`pll` runs, extracted core). The grey bands are 1% about
N x 10 MHz. The first reference edges after PD falls kick VCTRL to 0.95 V (ss_cold), 1.09 V (tt)
and 1.22 V (ff_hot), because the pump's wake-up boost makes both currents far too large for a few
hundred nanoseconds, and the loop then gives back the phase that the fast ring gained.

![vco frequency against VCTRL](plots/tuning.png)

The vco's tuning curve at each corner, swept downwards from VDD in steps of 0.1 V on the vco
schematic with its clock and divider buffers (the tuning table of the `model` runs, the same at
every N of a corner). The dotted lines mark the control window, 0.30 V to VDD - 0.30 V, and the
grey band is the lock range. At the window edges the table reads within 1 MHz of the `vco` rows.
Above the window the curve steepens, to 704 MHz (ss_cold) and 1122 MHz (ff_hot) at VDD, which the
divider_speed row covers. At 0.10 V, and at 0.20 V at ff_hot, it reads 0 MHz, which means the ring
gave fewer than three edges in a 50 ns count (below about 40 MHz or stopped).

![Pump current against trim code](plots/trim.png)

Pump current against TRIM[2:0] at 27 C and 1.2 V, the mean of the up and down currents at the
mid lock voltage (250 MHz), with the picked code circled (`trim` runs, extracted core). The
grey band is 20 uA within 8%.

![The model against the transistors, tt, N = 24](plots/model.png)

Wake-up at tt, N = 24 from the real-number model (`model` run) and from the transistors (`pll`
run, extracted core). The model's tuning table reaches the supply, so it follows the wake-up
kick, and its vco reads VCTRL through the V-to-I's pole. It settles 0.29 us later than the
transistors, mostly through a deeper dip near 0.9 us whose cause has not been traced. It leaves
out the idle leakage at the low window edge and the reset kick (design notes, settling of the
model).

![The drawn core: bias, itrim and cp](plots/core.png)

The drawn core (bias, itrim and cp) from its GDS (`make layout`). The three cells pass the kit's
DRC with no errors and match their schematics in LVS, with no LU.b or wide-metal spacing
violation (layout_rules), in the `signoff/core.toml` run of the same CI run. Their areas are
5096 um2 (bias), 7627 um2 (itrim) and 53530 um2 (cp). The same run repeats three rows on Magic's
own extraction, without the reduction: iref reads the same, pump_wake 2.3 to 4.3%, and
pump_pulse 1.2 to 8.8% (8.77% at ss_cold, against 8.08% on the reduced extraction).

## Not run or not met

Every row is met at the three corners, and the `signoff/osatune.toml` run ends in SIGNOFF PASS.
The following are open:

- The jitter estimate (a stretch row) reads 6.5 to 7.1 ps at N = 24 against 5 ps, now that it
  counts the noise of the V-to-I and the bias lines that all five stages share. It is an
  estimate from .noise, because ngspice's devices are silent in transient.
- The vco gain holds the 420 to 600 MHz/V band with thin margins at ss_cold (427) and at the
  crossing ff_hot_low (596), and pump_pulse reads 9.45% at ss_cold_high (Crossings).
- pd_current reads 0.868 uA at ff_hot against 1 uA, with 195 nA of it in the REF clock gate,
  whose clock input still toggles in power-down.
- The power, pdcurrent and divspeed runs simulate the routed cells of the divider but not its
  routed wires (no SPEF loads).
- The flow times both Liberty corners with one typical SPEF (Divider flow).
- Mismatch is simulated at tt alone (40 samples).
- The pump takes an idle current of 95 to 635 nA into OUT at the low edge of the control window
  (design notes, idle current into OUT at the low window edge). The loop is judged with it.
- The macro has no Liberty view.
- The lock-detect output that the specification names as later work is not built (listed in
  `signoff/pending`).
- CI ran in 29.2 min of wall time and 189.1 CPU-min on 8 cores (user and system time of the
  whole `.ci/run`), within 45 min but over the 180 CPU-min budget (design notes, run cost with
  the five-stage ring).
