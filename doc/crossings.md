# Crossings

The specification's three corners leave out some combinations that its ranges allow. We run each
block's shortest bench at six more corners from `benches/crossings.toml`, a configuration with
limits of its own (the same bounds as the rows and design rows of `signoff/osatune.toml`). It runs
outside CI with `make crossings`, as the specification asks for the crossings, and its results are
recorded here, failures too.

| Corner | mos | res, cap | Supply | Temperature | trim |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | -40 C | 7 |
| ff_hot_low | ff | bcs | 1.08 V | 85 C | 1 |
| ss_res_bcs | ss | bcs | 1.20 V | 27 C | 7 |
| ff_res_wcs | ff | wcs | 1.20 V | 27 C | 1 |
| ss_res_bcs_cold | ss | bcs | 1.08 V | -40 C | 7 |
| tt_res_bcs_cold | tt | bcs | 1.08 V | -40 C | 4 |

## Results

The table comes from one `signoff run benches/crossings.toml` of commit e98a0d5 (bias, itrim and cp
from their reduced extractions; vco, lpf and pfd schematic), which ended SIGNOFF PASS in 17.7
CPU-min. The trim bench picks its own code at each corner, so its error is that of the code it
picks.

| Row | Limit | ss_cold_high | ff_hot_low | ss_res_bcs | ff_res_wcs | ss_res_bcs_cold | tt_res_bcs_cold |
|---|---|---|---|---|---|---|---|
| bias_startup | 1 us | 0.229 us | 0.405 us | 0.319 us | 0.261 us | 0.453 us | 0.293 us |
| iref (27 C) | 8.7 to 11.3 uA | 8.92 uA | 11.10 uA | 10.85 uA | 9.12 uA | 10.73 uA | 10.97 uA |
| pump_trimmed (code picked) | 8% | | | 6.96% (2) | 4.80% (5) | | |
| pump_pulse | 10% | 9.45% | 8.63% | 3.95% | 6.36% | 4.36% | 6.40% |
| pump_kick | 10 fC | 1.20 fC | 7.05 fC | 6.94 fC | 1.23 fC | 2.49 fC | 1.73 fC |
| vco_low | 180 MHz | 104.3 MHz | 131.9 MHz | 150.7 MHz | 89.6 MHz | 165.3 MHz | 169.8 MHz |
| vco_high | 330 MHz | 447.0 MHz | 419.5 MHz | 468.2 MHz | 385.2 MHz | 411.4 MHz | 446.9 MHz |
| vco_gain_min | 420 MHz/V | 449 MHz/V | 564 MHz/V | 508 MHz/V | 454 MHz/V | 497 MHz/V | 559 MHz/V |
| vco_gain_max | 600 MHz/V | 461 MHz/V | 596 MHz/V | 536 MHz/V | 529 MHz/V | 523 MHz/V | 586 MHz/V |
| vtoi_bw | 15 MHz | 78.2 MHz | 49.9 MHz | 35.3 MHz | 87.9 MHz | 28.5 MHz | 38.6 MHz |
| pfd_reset_min | 300 ps | 415 ps | 402 ps | 415 ps | 419 ps | 466 ps | 413 ps |
| pfd_reset_max | 600 ps | 416 ps | 403 ps | 415 ps | 420 ps | 467 ps | 414 ps |
| pfd_release | 0.1 V | 0 V | 1.2 mV | 0 V | 1.3 mV | 0 V | 0 V |

Every row is met at every crossing. The thinnest margins are the vco gain at ff_hot_low (596
against 600 MHz/V), pump_pulse at ss_cold_high (9.45% against 10%) and vco_low at
tt_res_bcs_cold (169.8 against 180 MHz).

pump_pulse failed at ss_cold_high (10.49%, the 300 ps down pulse short of I x t) until the pump
got a charge dummy on each gate line and a narrower down source switch (design notes, gate lines
drawn down by every pulse). The vco gain once rose as the supply fell and with the low rppd
corner (678 MHz/V at ff_hot_low). The five-stage ring keeps the rppd and rsil V-to-I resistor
and adds an offset branch, which holds 449 to 596 MHz/V at the crossings (design notes, gain of
the five-stage ring).

The trim bench's pick moves to codes 2 and 5 at the rppd crossings, so a die whose rppd and mos
corners part company still finds a code inside the range.

## Cold crossings with fast passives

The last two corners put the low resistor corner at -40 C and 1.08 V, where the vco runs fastest
for a given VCTRL and its 200 MHz lock voltage sits lowest in the window (0.367 V at
ss_res_bcs_cold and 0.352 V at tt_res_bcs_cold). There the V-to-I's NMOS input pair carries
nanoamps, and the PMOS pair beside it keeps the bandwidth at the lock voltages at 28.5 and
38.6 MHz, against the 15 MHz of `vtoi_bw` (ten times the highest loop crossover).

One whole-loop run at the first of them, N = 20 (`make crossloop`, that is `signoff sim
benches/loops.toml pll --corner ss_res_bcs_cold --at n=20`, extracted core with the rest
schematic, 974 CPU-s), settles in 1.84 us with a period variation of 0.18% over the last
microsecond. The limits are 8 us and 2%.
