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

The core (bias, itrim and cp) is drawn in Magic and every row that binds on it is judged on its
Magic extraction. The vco, lpf and pfd are xschem schematics with estimated wire loads. The loop
rows come from the `pll` runs of one whole `signoff run` of this tree on a clean clone; every
other figure names the `signoff sim` run that made it and what the blocks were: "drawn core" means bias,
itrim and cp extracted, "schematic pump" means bias extracted and itrim and cp schematic (the runs
made before itrim and cp were drawn). `signoff run` in CI repeats every one of them on the drawn
core. Rows marked pending are listed in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| settle, N = 20 | 8 us | 2.03 us | 2.73 us | 1.84 us | `pll`, drawn core |
| settle, N = 30 | 8 us | 2.65 us | 4.22 us | not settled, pending | `pll`, drawn core |
| settle_extracted, N = 24 | 8 us | 2.33 us | | | `pll`, drawn core |
| period_pp, N = 20 | 2% | 0.27% | 0.10% | 0.42% | `pll`, drawn core |
| period_pp, N = 30 | 2% | 0.18% | 0.24% | not settled, pending | `pll`, drawn core |
| pump_trimmed | 8% | 3.86% (code 4) | 4.69% (code 7) | 6.48% (code 1) | `trim` at 27 C, schematic pump |
| pump_untrimmed (reported) | | 3.86% | 15.1% | 17.8% | `trim` at 27 C, schematic pump |
| pump_drift (reported) | | 35.6% | 37.4% | 32.3% | `trim`, -40 to 85 C, schematic pump |
| pump_mismatch | 5% at 3 sigma | -1.16 to +2.76% | | | `cpmatch`, 40 samples, drawn core |
| bias_startup | 1 us | 0.29 us | 0.47 us | 0.29 us | `bias`, drawn core |
| power, N = 25 | 1.5 mW | 0.317 mW | | | `power`, drawn core |
| pd_current | 1 uA | | | 0.584 uA | `pdcurrent`, schematic pump |
| loop_margin, model_settle, jitter | | pending (model not built) | | | `model` |
| divider_failures, divider_ratios, divider_reset | 0, 29, 0 | 0, 29, 0 | | | `divider` (Icarus) |
| flow_* | | pending (flow not built) | | | `flow` |

The project's own rows:

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| iref (at 27 C) | 8.7 to 11.3 uA | 9.94 uA | 8.74 uA | 11.29 uA | `iref`, drawn core |
| vco_low, VCTRL = 0.30 V | 180 MHz | 142 MHz | 153 MHz | 112 MHz | `vco` |
| vco_high, VCTRL = VDD - 0.30 V | 330 MHz | 504 MHz | 362 MHz | 524 MHz | `vco` |
| vco_gain_min, vco_gain_max (at the lock voltages) | 420 to 600 MHz/V | 557 to 585 | 436 to 436 | 464 to 528 | `vco` |
| vco_current at 300 MHz | 300 uA | 88 uA | 78 uA | 140 uA | `vco` |
| divider_speed (gate netlist at the VCO's top speed) | 0.5% | 0.005% | 0.004% | 0.022% | `divspeed` |
| pump_pulse (300, 450, 600 ps) | 10% | 6.5% | 9.5% | 8.0% | `cppulse`, drawn core |
| pump_kick (net charge of a reset pulse) | 10 fC | 4.0 fC | 1.8 fC | 8.1 fC | `cpkick`, drawn core |
| pump_wake (gate lines 0.5 us after PD falls) | 5% | 1.8% | 4.7% | 3.4% | `cpwake`, drawn core |
| pfd_reset_min, pfd_reset_max | 300 to 600 ps | 418 to 419 ps | 506 ps | 375 to 380 ps | `pfd` |
| layout_rules (LU.b, wide-metal spacing) | 0 | 0 in bias, itrim and cp | | | `rules`, `signoff/core.toml` |

The drawn cells pass the kit's DRC with zero errors and match their schematics in LVS
(`signoff run signoff/core.toml`). The power run found VCTRL = 0.496 V for 250 MHz, but CLKOUT
averaged 246.0 MHz in its window, because the pump's wake-up boost kicks VCTRL on the first
reference edges (design notes). The pfd figures are from the first cut's runs, and the pfd has not
changed since. The crossings of the specification's ranges are in `doc/crossings.md`.

![Wake-up at tt, N = 25 and ss_cold, N = 30 (schematic, pll bench)](doc/plots/wakeup.png)

The wake-up plot is made by `doc/plots/wakeup.py` from the `pll.raw` of two runs of the first
cut, and it has not been made again since the vco and filter changed. The drawn core is shown by
`doc/plots/core.py`:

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
| `cp` | xschem, drawn | source-switched pump, two matched pairs in common centroid, reservoir capacitors on the mirror gates, reset-kick compensation, gate-line wake-up boost, OUT held at VSS in PD |
| `lpf` | xschem | R = 12 kOhm (rppd), C1 = 55 pF, C2 = 1.25 pF (cap_cmim) |
| `vco_stage` | xschem | current-starved inverter with wide switches |
| `vco` | xschem | V-to-I that holds VCTRL across rppd and rsil in series through a local loop, three stages, level restorer, PD gating |
| `pfd` | xschem | two set-reset latches with one-stage reset, compensated RC reset delay, a reset line held until both latches have reset, PD hold |
| `divider` | `rtl/divider.sv` | five-bit counter loading 32 - N, terminal count registered one state early |
| `osatune` | `spice/osatune.spice` | top level: REF gate, blocks, kit-cell clock driver and divider port buffers |

The drawn cells are typed in Magic Tcl (`layout/bias.tcl`, `layout/itrim.tcl`, `layout/cp.tcl`)
with the kit's device generators, and `make layout` writes their GDS under `build/layout/`.
`layout/extblock.py` adds the EXTBlock layer that Magic leaves off rppd, and `layout/rules.py`
measures LU.b and the wide-metal spacing rules on the GDS beside the kit's deck.

In loop runs the divider RTL runs inside ngspice through d_cosim (Icarus). The power, power-down
and divider-speed benches simulate its Yosys gate netlist, typed out as SPICE by
`synth/gates_to_spice.py`.

## Tools and commands

The project needs `signoff` (the sign-off command on this machine), ngspice with the kit's OSDI
models, xschem, Magic, KLayout, Icarus Verilog, Yosys with `read_slang`, Python 3 with venv, make
and patch. `make` builds a virtual environment under `build/venv` with the packages of
`requirements.txt` (numpy, pytest and klayout from PyPI), because the system python3 of a
Debian machine is externally managed. Only a `signoff run` whose last line is SIGNOFF PASS is
signed off. Rows not met yet are listed with their reasons in `signoff/pending`, which
`signoff run` prints.

| Command | What it does |
|---|---|
| `make wake` | the main job: builds what it needs, then one wake-up at typical, N = 25, printing `t_settle_us` |
| `make test` | builds netlists, the divider vvp files, the gate netlist and the layouts, runs pytest, then `signoff run` on `signoff/osatune.toml`, `signoff/core.toml` and `signoff/crossings.toml` (the CI command) |
| `signoff sim signoff/osatune.toml BENCH --corner CORNER` | any one bench at one corner (after `make all venv`, with `build/venv/bin` first on PATH) |

`.ci/run` installs what these need and calls `make test`.

## Run times

A 10 us loop run was profiled at tt, N = 25 and ss_cold, N = 30 (design notes, run cost). Its
time goes to the device evaluations, about 1.3 ms a Newton iteration for some 190 PSP devices.
Keeping ngspice's default trtol and capping the step at 30 ps cut it by 35 to 43% against the
first cut's setting, with t_settle_us unchanged and period_pp within 0.05 points.

| Run | CPU time | Notes |
|---|---|---|
| `pll`, one 10 us run, schematic pump | 25 to 30 min | six runs at once with up to ten other runs on 8 cores |
| `cpmatch`, 40 samples, drawn core | 41 min in all | before the vco's load in the deck was cut to the macro's |
| `power`, drawn core | 13 min | loaded machine |
| `make test` on a clean clone, 8 cores | about 60 min wall | `signoff run signoff/osatune.toml` took 59 min (its spec check 3514 s), with seven loop runs of 27 to 34 CPU-min each, so about 300 CPU-min in all (estimated from the loop runs; the run folders were not kept) |

A loop run is still about twice the 12 CPU-min budget, and CI is over its 180 CPU-min budget.
The pfd's 62 devices, which switch every cycle, are the largest share left to cut.
