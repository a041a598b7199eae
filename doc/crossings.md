# Crossings

The specification's three corners leave out some combinations that its ranges allow. We run each
block's shortest bench at four more corners from `signoff/crossings.toml`, a configuration with
limits of its own (the same bounds as the rows and design rows of `signoff/osatune.toml`).

| Corner | mos | res, cap | Supply | Temperature | trim |
|---|---|---|---|---|---|
| ss_cold_high | ss | wcs | 1.32 V | -40 C | 7 |
| ff_hot_low | ff | bcs | 1.08 V | 85 C | 1 |
| ss_res_bcs | ss | bcs | 1.20 V | 27 C | 7 |
| ff_res_wcs | ff | wcs | 1.20 V | 27 C | 1 |

## Results

The table comes from `signoff run signoff/crossings.toml` on a clean clone of the tree with the
whole core drawn (bias, itrim and cp simulated from their extractions; vco and pfd schematic).
The trim bench picks its own code at each corner, so its error is that of the code it picks.
Before itrim and cp were drawn the same run gave the same failures, with bias_startup 0.25 to
0.39 us, pump_pulse 2.7 to 7.3% and pump_kick 1.3 to 7.5 fC.

| Row | Limit | ss_cold_high | ff_hot_low | ss_res_bcs | ff_res_wcs |
|---|---|---|---|---|---|
| bias_startup | 1 us | 0.232 us | 0.408 us | 0.321 us | 0.261 us |
| iref (27 C) | 8.7 to 11.3 uA | 8.92 uA | 11.10 uA | 10.85 uA | 9.12 uA |
| pump_trimmed (code picked) | 8% | | | 6.40% (3) | 4.56% (5) |
| pump_pulse | 10% | 5.57% | 9.82% | 6.83% | 4.04% |
| pump_kick | 10 fC | 1.51 fC | 7.89 fC | 7.33 fC | 1.71 fC |
| vco_low | 180 MHz | 129.7 MHz | 153.6 MHz | **181.3 MHz** | 110.8 MHz |
| vco_high | 330 MHz | 495.7 MHz | 488.8 MHz | 536.3 MHz | 426.4 MHz |
| vco_gain_min | 420 MHz/V | 483 MHz/V | 622 MHz/V | 589 MHz/V | 465 MHz/V |
| vco_gain_max | 600 MHz/V | 490 MHz/V | **678 MHz/V** | **608 MHz/V** | 535 MHz/V |
| pfd_reset_min | 300 ps | 424 ps | 400 ps | 411 ps | 437 ps |
| pfd_reset_max | 600 ps | 425 ps | 403 ps | 412 ps | 442 ps |

Failures, in bold above:

- The vco gain rises as the supply falls, because the ring's swing follows VDD while its current
  does not. At ff_hot_low (1.08 V) the gain at the lock voltages reads 622 to 678 MHz/V. The
  estimated sampled margin there is 46 deg at N = 20 (12 kOhm, 55 pF, 1.25 pF, 23.6 uA), above
  the 45 deg of loop_margin but below our 50 deg aim.
- At ss_res_bcs the low rppd corner raises the V-to-I current, so the vco reads 181.3 MHz at
  0.30 V and 608 MHz/V at its 300 MHz lock voltage. An earlier run there stopped on a division by
  zero in the bench's secant search (two equal readings), which the bench now catches.
- Both cases stay listed in `signoff/pending` until the V-to-I follows the supply.

The trim bench's pick moves to codes 3 and 5 at the rppd crossings, so a die whose rppd and mos
corners part company still finds a code inside the range.
