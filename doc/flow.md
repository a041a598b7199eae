# Divider flow

The divider (`rtl/divider.sv`) goes through the kit's stock OpenROAD flow by `flow/run.py`, with
the settings in `flow/config.mk`: Yosys's `read_slang`, the kit's slow and fast Liberty
(`CORNERS = slow fast`), 0.05 ns of setup and hold margin, clock-tree leaves of at most 8 and a
buffer distance of 100 um, tracks at 0.48 um in x and 0.42 um in y, and fill without decap
cells. `flow/timing.tcl` then times the routed netlist with the flow's SPEF at each corner in a
session of its own, with a 5% early and late derate read back from the timer. The `flow` bench
of `signoff/osatune.toml` runs the whole flow from an empty folder each time.

The clock is 2.857 ns (350 MHz). Every input and output carries a fifth of the period as its
external delay, which is our own budget, and the inputs are driven by sg13g2_buf_2.

## Result

From `make flow` (40 cells, die 112 x 112 um, about 47 CPU-s):

| Figure | Value | Limit |
|---|---|---|
| setup_slack_ns (slow, the `fb` output path) | 1.297 | at least 0 |
| hold_slack_ns (fast, `fb` register D) | 0.182 | at least 0 |
| period_ns | 2.857 | at most 2.857 |
| derate_pct | 5 | at least 5 |
| corners_timed | 2 | at least 2 |
| route_violations | 0 | 0 |

## Highest frequency that closes

`make flow-sweep` (outside CI) steps the period down until two periods in a row fail:

| Period | Frequency | Setup slack | Hold slack | Route violations | Result |
|---|---|---|---|---|---|
| 2.857 ns | 350 MHz | 1.297 ns | 0.182 ns | 0 | pass |
| 2.500 ns | 400 MHz | 1.004 ns | 0.184 ns | 0 | pass |
| 2.200 ns | 455 MHz | 0.760 ns | 0.179 ns | 0 | pass |
| 2.000 ns | 500 MHz | 0.607 ns | 0.184 ns | 0 | pass |
| 1.800 ns | 556 MHz | 0.437 ns | 0.180 ns | 0 | pass |
| 1.600 ns | 625 MHz | 0.272 ns | 0.181 ns | 0 | pass |
| 1.500 ns | 667 MHz | 0.211 ns | 0.177 ns | 0 | pass |
| 1.400 ns | 714 MHz | 0.187 ns | 0.181 ns | 0 | pass |
| 1.300 ns | 769 MHz | 0.083 ns | 0.177 ns | 0 | pass |
| 1.200 ns | 833 MHz | -0.004 ns | 0.181 ns | 0 | fail |
| 1.100 ns | 909 MHz | -0.029 ns | 0.160 ns | 0 | fail |

The highest frequency that closes is 769 MHz. At 1.2 ns the count[3] register-to-register path
fails at the slow corner.

Not covered: the flow extracts one typical SPEF, and both Liberty corners are timed with it, not
with maximum RC at the slow corner and minimum RC at the fast one.

The power, power-down and divider-speed benches simulate the routed netlist of `build/flow/main`
(`6_final.v`, typed out by `make gates` to `build/gates/divider.spice`), and the `flow` bench fails
when its own run routes a different netlist. They simulate the routed cells without the routed
wires.
