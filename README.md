# Osatune

Osatune is a clock-multiplier macro for image-sensor chips on IHP SG13G2, built with sg13_lv
devices only. It is an integer-N charge-pump PLL that takes a 10 MHz reference and drives
N x 10 MHz (N = 20 to 30) into a 200 fF clock tree from one supply of 1.08 to 1.32 V, over -40 to
85 C. Between frames PD is high and the macro is dark. When PD falls the loop starts from a known
state (VCTRL at VSS, divider reset) and settles to N x 10 MHz.

```
  PD goes to every block. In power-down each block is dark and has no DC path.

  +------+ IREF +---------+      ICP       +------+      VCTRL       +-----+ CKV +--------------+
  | bias |----->|  itrim  |--------------->|  cp  |-------+--------->| vco |--+->| clock driver |--> CLKOUT
  +------+      +---------+                +------+       |          +-----+  |  +--------------+   200 fF
                 TRIM[2:0]              UP,UPB,DN,DNB ^  +-----+              |
                                                      |  | lpf |          [buf cell]
  REF --[in gate]--> +-----+ -------------------------+  +-----+              | CKD
                     | pfd |                                             +---------+
              FB --> +-----+ <--------------[buf cell]----- fb ---------| divider |<-- N[4:0], PD
                                                                         +---------+
```

## Results

The core (bias, itrim and cp) is drawn in Magic. The loop and pump benches simulate Magic's
extraction of it with parallel fingers merged and shorted dummies dropped (`make reduced`, the same
circuit with 68 devices in place of Magic's 202); `signoff/core.toml` judges the drawn cells on
Magic's own extraction. The vco, lpf and pfd are xschem schematics with estimated wire loads, and
the top level carries estimated loads on the nets between the blocks. Every figure in the two
tables below comes from one whole `signoff run signoff/osatune.toml` in the CI run of commit
bec9cfa on a clean clone with an empty HOME, which ended SIGNOFF PASS. "Extracted core" means bias,
itrim and cp from their reduced extraction; "rest schematic" means the vco, lpf and pfd from their
schematics. The `model` rows come from the real-number model. `signoff/pending` holds only the
lock-detect output that the specification leaves to later work.

| Row | Limit | tt | ss_cold | ff_hot | Run | Netlist |
|---|---|---|---|---|---|---|
| settle, N = 20 | 8 us | 2.04 us | 2.85 us | 2.13 us | `pll` | extracted core, rest schematic |
| settle, N = 30 | 8 us | 2.93 us | 4.44 us | 2.72 us | `pll` | extracted core, rest schematic |
| settle_extracted, N = 24 | 8 us | 2.34 us | | | `pll` | extracted core, rest schematic |
| period_pp, N = 20 | 2% | 0.14% | 0.09% | 0.33% | `pll` | extracted core, rest schematic |
| period_pp, N = 30 | 2% | 0.21% | 0.15% | 0.33% | `pll` | extracted core, rest schematic |
| pump_trimmed | 8% | 4.36% (code 4) | 5.68% (code 7) | 5.90% (code 1) | `trim` at 27 C | extracted core, rest schematic |
| pump_untrimmed (reported) | | 4.36% | 14.2% | 18.2% | `trim` at 27 C | extracted core, rest schematic |
| pump_drift (reported) | | 35.5% | 37.2% | 32.2% | `trim`, -40 to 85 C | extracted core, rest schematic |
| pump_mismatch | 5% at 3 sigma | -2.20 to +1.65% | | | `cpmatch`, 40 samples | extracted core, rest schematic |
| bias_startup | 1 us | 0.29 us | 0.47 us | 0.29 us | `bias` | extracted core |
| power, N = 25 | 1.5 mW | 0.427 mW | | | `power` | extracted core, rest schematic, routed divider cells |
| pd_current | 1 uA | | | 0.868 uA | `pdcurrent` | extracted core, rest schematic, routed divider cells |
| loop_margin, N = 20 | 45 deg | 52.7 deg | 56.1 deg | 51.1 deg | `model` | model (parameters from the extracted core and schematics) |
| loop_margin, N = 30 | 45 deg | 54.1 deg | 55.7 deg | 51.1 deg | `model` | model (parameters from the extracted core and schematics) |
| model_settle, N = 24 (reported) | | 2.63 us | | | `model` | model (parameters from the extracted core and schematics) |
| model_settle_error_pct (goal) | 20% | 12.4% against settle_extracted | | | `model` and `pll` | model against extracted core |
| jitter, N = 24 (estimate, stretch) | 5 ps | 7.14 ps | 6.54 ps | 6.77 ps | `model`, .noise of the stage and the vco | model (estimate from the schematic .noise) |
| divider_failures, divider_ratios, divider_reset | 0, 29, 0 | 0, 29, 0 | | | `divider` (Icarus) | RTL |
| flow_setup, flow_hold (slow and fast, 5% derate) | 0 ns | 1.297 ns, 0.182 ns | | | `flow` (`doc/flow.md`) | routed |
| flow_period, flow_derate, flow_corners, flow_violations | 2.857 ns, 5%, 2, 0 | 2.857 ns, 5%, 2, 0 | | | `flow` | routed |

The loop margin includes the phase of the V-to-I's pole, which the model measures at the lock
voltage of each corner and N (48 to 104 MHz). Without that phase the margins read 0.3 to 0.9 deg
higher (53.6, 56.9 and 51.8 deg at N = 20). The jitter estimate now counts the noise of the
V-to-I and the ring's bias lines that all five stages share, which is about twice the stages' own
(6.5 against 2.9 ps at tt), so the stretch row misses its 5 ps.

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Run | Netlist |
|---|---|---|---|---|---|---|
| iref (at 27 C) | 8.7 to 11.3 uA | 9.94 uA | 8.74 uA | 11.29 uA | `iref` | extracted core |
| vco_low, VCTRL = 0.30 V | 180 MHz | 119 MHz | 132 MHz | 89 MHz | `vco` | schematic |
| vco_high, VCTRL = VDD - 0.30 V | 330 MHz | 438 MHz | 341 MHz | 466 MHz | `vco` | schematic |
| vco_gain_min, vco_gain_max (at the lock voltages) | 420 to 600 MHz/V | 501 to 521 | 427 to 441 | 452 to 514 | `vco` | schematic |
| vtoi_bw (V-to-I bandwidth at the lock voltages) | 15 MHz | 60.8 MHz | 48.5 MHz | 81.1 MHz | `vco` | schematic |
| vco_current at 300 MHz | 300 uA | 149 uA | 126 uA | 217 uA | `vco` | schematic |
| divider_speed (routed gate netlist at the VCO's top speed) | 0.5% | 0.011% | 0.009% | 0.020% | `divspeed` | schematic vco, routed divider cells |
| pump_pulse (300, 450, 600 ps) | 10% | 2.1% | 8.1% | 1.2% | `cppulse` | extracted core |
| pump_kick (net charge of a reset pulse) | 10 fC | 3.5 fC | 1.7 fC | 7.1 fC | `cpkick` | extracted core |
| pump_wake (gate lines 0.5 us after PD falls) | 5% | 2.3% | 4.3% | 4.1% | `cpwake` | extracted core |
| pfd_reset_min, pfd_reset_max | 300 to 600 ps | 413 to 414 ps | 510 ps | 359 ps | `pfd` | schematic |
| pfd_release (latch outputs when RST falls) | 0.1 V | 0.5 mV | below 0 V | 2.4 mV | `pfd` | schematic |
| ref_extra_edges, ref_missing_edges | 0, 0 | 0, 0 | 0, 0 | 0, 0 | `refgate` | kit cells |
| layout_rules (LU.b, wide-metal spacing) | 0 | 0 in bias, itrim and cp | | | `rules`, `signoff/core.toml` | layout (GDS) |

The drawn cells pass the kit's DRC with zero errors and match their schematics in LVS
(`signoff run signoff/core.toml`). The power run starts the macro in lock at the VCTRL that its
search finds for 250 MHz (0.563 V) and reads CLKOUT at 250.18 MHz over its window, with no
reference period more than 0.47% off. The trim bench still picks codes 4, 7 and 1. In power-down
at ff_hot the divider takes 372 nA, the REF clock gate 195 nA, the pump 101 nA, the pfd 69 nA, the
vco 64 nA and the clock driver 54 nA. A wake-up after PD has been high for 0.1 us repeats the
first within 0.0003% at tt, N = 30 (`make pdgap`, outside CI), so the datasheet gives 0.1 us as
the shortest PD-high time. The crossings of the specification's ranges, which run outside CI, are
in `doc/crossings.md`.

The datasheet (`doc/datasheet.md`) gives every row with its minimum, typical and maximum, and the
main curves. They are made by `make plots` from the runs that `make test` leaves under
`build/signoff`; the ones shown here come from the CI run named above.

![Wake-up at tt, ss_cold and ff_hot, N = 20 and 30 (drawn core, pll bench)](doc/plots/wakeup.png)

The drawn core is shown by `doc/plots/core.py` from the GDS that `make layout` writes:

![The drawn core: bias, itrim and cp](doc/plots/core.png)

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| REF | input | 10 MHz reference at CMOS levels, may run during power-down |
| PD | input | high for power-down |
| N[4:0] | input | multiplication factor, static, 20 to 30 in use |
| TRIM[2:0] | input | pump-current trim code, static, set once at test |
| CLKOUT | output | N x REF into 200 fF, low in power-down |

The divider accepts N from 3 to 31. Out of that range N = 0 divides by 32, N = 1 by 33 and
N = 2 by 2; none of them locks up the counter. The `divider` testbench checks these three ratios
beside the range 3 to 31.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| `bias` | xschem, drawn | weak-inversion beta multiplier (K = 4, rppd), start-up branch, PD gating; about 10 uA into itrim |
| `itrim` | xschem, drawn | cascoded NMOS mirror bank with 1x, 2x and 4x trim legs; sinks ICP from the cp |
| `cp` | xschem, drawn | source-switched pump, two matched pairs in common centroid, reservoir capacitors on the mirror gates, charge dummies that give each gate line back what its source takes on a pulse, reset-kick compensation, gate-line wake-up boost, OUT held at VSS and the dummy drivers and boost timer switched off in PD |
| `lpf` | xschem | R = 12 kOhm (rppd), C1 = 55 pF, C2 = 1.25 pF (cap_cmim), an NMOS that empties C1 in power-down |
| `vco_stage` | xschem | current-starved inverter |
| `vco` | xschem | V-to-I that holds VCTRL across rppd and rsil in series through a local loop with an NMOS and a PMOS input pair, five stages, level restorer, PD gating |
| `pfd` | xschem (typed out by `xschem/pfd_sch.py`) | two latches set through an AOI21 window gate, one-stage reset through a compensated RC delay, a reset line that holds itself until both latches have reset, PD hold; 50 devices |
| `divider` | `rtl/divider.sv` | five-bit counter loading 32 - N, terminal count registered one state early |
| `osatune` | `spice/osatune.spice` | top level: REF clock gate (`refgate`), blocks, estimated wire loads between them, kit-cell clock driver and divider port buffers |
| model | `model/*.sv` | real-number loop model (pfd, pump, filter, vco and the divider RTL) run in Icarus by the `model` bench, with every parameter measured on the blocks at the corner |

The drawn cells are typed in Magic Tcl (`layout/bias.tcl`, `layout/itrim.tcl`, `layout/cp.tcl`)
with the kit's device generators, and `make layout` writes their GDS under `build/layout/`.
`layout/extblock.py` adds the EXTBlock layer that Magic leaves off rppd, and `layout/rules.py`
measures LU.b and the wide-metal spacing rules on the GDS beside the kit's deck.

In loop runs the divider RTL runs inside ngspice through d_cosim (Icarus). The power, power-down
and divider-speed benches simulate the netlist that the flow routes and times (`6_final.v`),
typed out as SPICE by `synth/gates_to_spice.py` (`make gates`), and the `flow` bench fails when
its own run routes a different netlist.

## Tools and commands

The project needs `signoff` (the sign-off command on this machine), ngspice with the kit's OSDI
models, xschem, Magic, KLayout, Icarus Verilog, Yosys with `read_slang`, the OpenROAD flow
scripts with OpenROAD and OpenSTA, Python 3 with venv, make and patch. `make` builds a virtual environment under `build/venv` with the packages of
`requirements.txt` (numpy, pytest and klayout from PyPI), because the system python3 of a
Debian machine is externally managed. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. Rows not met yet are listed with their reasons in `signoff/pending`, which
`signoff run` prints.

| Command | What it does |
|---|---|
| `make wake` | the main job: builds what it needs, then one wake-up at typical, N = 25, printing `t_settle_us` |
| `make test` | builds netlists, the divider vvp files, the gate netlist and the layouts, runs pytest, then `signoff run` on `signoff/osatune.toml` and `signoff/core.toml` (the CI command) |
| `make crossings` | outside CI: `signoff run benches/crossings.toml`, each block's shortest bench at the six crossings (recorded in `doc/crossings.md`) |
| `make crossloop` | outside CI: the loop at N = 20 at the cold crossing with fast passives |
| `make flow-sweep` | outside CI: the divider's flow at falling clock periods, table in `build/flow/sweep.md` (recorded in `doc/flow.md`) |
| `make pdgap` | outside CI: one loop run at tt, N = 30, with a second wake-up after PD is high for `GAP` seconds (default 1e-7) |
| `signoff sim signoff/osatune.toml BENCH --corner CORNER` | any one bench at one corner (after `make all venv`, with `build/venv/bin` first on PATH) |

`.ci/run` installs what these need and calls `make test`.

## Run times

A 10 us loop run was profiled at tt, N = 25 (design notes, run cost). Its time goes to the device
evaluations of some 210 PSP devices, at about 30,000 time points a microsecond, and the step
follows the truncation error almost everywhere. The five-stage ring, its V-to-I and the clock gate
on REF raised a loop run from about 15 to about 18 CPU-min (design notes, run cost with the
five-stage ring).

| Run | Time | Notes |
|---|---|---|
| `make test` on a clean clone, 8 cores, empty HOME | 29.2 min wall, 189.1 CPU-min (user and system time of the whole `.ci/run`) | the machine ran nothing else; over the 180 CPU-min budget |
| `signoff run signoff/osatune.toml` | about 25 min wall | seven loop runs at once, 17.5 to 19.5 CPU-min each |
| `model`, one row | 55 to 75 CPU-s | nine runs, one for each corner and N, and six more for the planted filter fault |
| `power` | about 9 CPU-min | the loop with the routed divider's 40 cells as transistors, 1.3 us |
| `cpmatch`, 40 samples | about 10 CPU-min | |
| `divspeed`, one corner | 3 to 4 CPU-min | two routed dividers at the vco's top speed (700 to 1120 MHz) |
| `vco`, one corner | 92 to 133 CPU-s | |
| `flow` | about 41 CPU-s | the whole flow from an empty folder; `make all` runs it once more for the gate netlist |
| `signoff run signoff/core.toml` | about 1 min wall | DRC, LVS, extraction and the rows on Magic's own extraction |
| `signoff run benches/crossings.toml` | 2.5 min wall, 17.7 CPU-min | outside CI |
