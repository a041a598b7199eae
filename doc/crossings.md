# Crossings

The specification's three corners leave out some combinations that its ranges allow. We run each
block's shortest bench at six more corners from `benches/crossings.toml`, a configuration with
limits of its own (the same bounds as the rows and design rows of `signoff/osatune.toml`).

| Corner | mos | res, cap | Supply | Temperature | trim |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | -40 C | 7 |
| ff_hot_low | ff | bcs | 1.08 V | 85 C | 1 |
| ss_res_bcs | ss | bcs | 1.20 V | 27 C | 7 |
| ff_res_wcs | ff | wcs | 1.20 V | 27 C | 1 |
| ss_res_bcs_cold | ss | bcs | 1.08 V | -40 C | 7 |
| tt_res_bcs_cold | tt | bcs | 1.08 V | -40 C | 4 |

## Results

The table comes from `signoff run benches/crossings.toml` in the CI run of commit 2aca3f8 on a
clean clone with an empty HOME (bias, itrim and cp from their reduced extractions; vco and pfd schematic). The trim
bench picks its own code at each corner, so its error is that of the code it picks.

| Row | Limit | ss_cold_high | ff_hot_low | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| bias_startup | 1 us | 0.232 us | 0.407 us | 0.322 us | 0.262 us |
| iref (27 C) | 8.7 to 11.3 uA | 8.92 uA | 11.10 uA | 10.85 uA | 9.12 uA |
| pump_trimmed (code picked) | 8% | | | 7.86% (2) | 4.57% (5) |
| pump_pulse | 10% | 9.29% | 8.55% | 4.01% | 6.31% |
| pump_kick | 10 fC | 1.19 fC | 7.04 fC | 6.93 fC | 1.22 fC |
| vco_low | 180 MHz | 138.0 MHz | 143.2 MHz | 170.8 MHz | 107.5 MHz |
| vco_high | 330 MHz | 478.7 MHz | 423.8 MHz | 484.4 MHz | 397.3 MHz |
| vco_gain_min | 420 MHz/V | 453 MHz/V | 563 MHz/V | 513 MHz/V | 441 MHz/V |
| vco_gain_max | 600 MHz/V | 462 MHz/V | 586 MHz/V | 541 MHz/V | 496 MHz/V |
| pfd_reset_min | 300 ps | 415 ps | 402 ps | 415 ps | 419 ps |
| pfd_reset_max | 600 ps | 416 ps | 403 ps | 415 ps | 420 ps |
| pfd_release | 0.1 V | 0 V | 0 V | 0 V | 0 V |

The pfd_release figures are within 2 mV of zero at every crossing.

Every row is met at every crossing. pump_pulse failed at ss_cold_high (10.49%, the 300 ps down
pulse short of I x t) until the pump got a charge dummy on each gate line and a narrower down
source switch (design notes, gate lines drawn down by every pulse). It now holds with 0.7 points
to spare there and 1.5 points at ff_hot_low, where the same pulse runs long.

Two earlier failures of the vco are mended as well. The vco gain rose as the supply fell and with the low rppd
corner (678 MHz/V at ff_hot_low, 608 MHz/V and 181.3 MHz at 0.30 V at ss_res_bcs). Wider ring
switches and a V-to-I resistor of rppd and rsil in series now hold 441 to 586 MHz/V at the
crossings (design notes, gain at the crossings).

The trim bench's pick moves to codes 2 and 5 at the rppd crossings, so a die whose rppd and mos
corners part company still finds a code inside the range. At ss_res_bcs the error with code 2 is
7.86%, close to the 8% of pump_trimmed.

## Cold crossings with fast passives

The last two corners put the low resistor corner at -40 C and 1.08 V, where the vco runs fastest
for a given VCTRL and its 200 MHz lock voltage sits lowest in the window. They run the vco rows and
the V-to-I bandwidth at the lock voltages (`vtoi_bw`, at least 15 MHz), and the other blocks'
rows as at the four crossings above. The figures come from `signoff sim benches/crossings.toml`
one bench at a time (vco on the five-stage schematic), not from a CI run. Every row holds.

| Row | Limit | ss_res_bcs_cold | tt_res_bcs_cold |
|---|---|---|---|
| vco_low | 180 MHz | 165.3 MHz | 169.8 MHz |
| vco_high | 330 MHz | 411.4 MHz | 446.9 MHz |
| vco_gain_min, vco_gain_max | 420 to 600 MHz/V | 497 to 523 MHz/V | 558 to 586 MHz/V |
| vtoi_bw | 15 MHz | 28.5 MHz | 38.6 MHz |
| bias_startup | 1 us | 0.451 us | 0.295 us |
| iref (27 C) | 8.7 to 11.3 uA | 10.73 uA | 10.97 uA |
| pump_pulse | 10% | 4.14% | 6.27% |
| pump_kick | 10 fC | 2.47 fC | 1.71 fC |
| pfd_reset_min, pfd_reset_max | 300 to 600 ps | 466 to 467 ps | 413 to 414 ps |
| pfd_release | 0.1 V | below 0 V | below 0 V |

The four crossings above were rerun for the vco in the same way (design notes, gain of the
five-stage ring), and every vco row holds there too.
