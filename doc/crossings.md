# Crossings of the operating ranges

The five signed-off corners hold process, supply and temperature together at their usual pairings.
The runs below cross them once, outside CI, where the specification's ranges allow: slow and cold at
high supply, fast and hot at low supply, and the passives against the transistors. Each block ran its
shortest bench once at each crossing, without mismatch, on the schematic periphery with the drawn
cell, precharge and array extracted. You can repeat them with `make crossings`, which runs
`signoff sim crossings/crossings.toml` over the corners that crossings/crossings.toml defines.

| crossing | process | VDD | temperature | rppd and MIM |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -20 C | wcs |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_passive_bcs | ss | 1.08 V | -20 C | bcs |
| ff_passive_wcs | ff | 1.32 V | 85 C | wcs |

## Blocks

The regulator's figures are from `signoff sim crossings/crossings.toml reg_loop reg_step reg_start
--corner ss_cold_high,ff_hot_low,ss_passive_bcs,ff_passive_wcs --samples 0` with the present 0.45 pF
and 55 kOhm compensation, and the others from the same command with rsnm, sa_offset and leakage
(schematic regulator and sense amplifier, extracted cell and array).

| figure | limit | ss_cold_high | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|
| reg_loop.pm_deg, worst code | >= 50 deg | 58.86 | 54.92 | 54.14 | 90.67 |
| reg_step.t_settle_ns | <= 300 ns | 159.5 | 207.0 | 152.4 | 260.5 |
| reg_step.t_settle_tenth_ns, to 2.5 mV | <= 400 ns (N_SETTLE) | 185.0 | 267.4 | 193.0 | 295.3 |
| reg_step.step_min_mv / step_max_mv | 12.5 to 30 mV | 24.90 / 25.33 | 18.94 / 25.18 | 21.32 / 24.88 | 19.06 / 26.33 |
| reg_step.level_error_mv (project row) | <= 15 mV | 13.81 | 8.77 | **15.08** | **120.85** |
| reg_start.t_start_ns | <= 1000 ns | 191.8 | 208.6 | 232.2 | 182.4 |
| rsnm.rsnm_mv, nominal cell | >= 120 mV | 402.88 | 175.04 | 283.35 | 262.23 |
| sa_offset.sae_to_dout_ns | <= 0.4 ns (budget) | 0.200 | 0.213 | 0.323 | 0.155 |
| leakage.i_array_ua | <= 1 uA | 0.00089 | 0.30725 | 0.00029 | 0.34859 |

Every locked row holds at every crossing. The project's level row misses at ss_passive_bcs by
0.08 mV, and at ff_passive_wcs by the same mechanism as at ff_hot, only further: fast PMOS and slow rppd at 1.32 V put the pass gate near
0.75 V, above the top of the five-transistor OTA's output range, and the loop gain falls to 15 dB.
Every step still lies between 19 and 26.3 mV there, so the lock window is kept, and the case is listed
in signoff/pending with the level row.

## Macro

Figures from `signoff sim crossings/crossings.toml macro --corner
ss_cold_high,ff_hot_low,ss_passive_bcs,ff_passive_wcs --samples 0` (schematic periphery, drawn cell
and precharge extracted, no mismatch, with the macro bench's chgtol of 1e-15). These runs predate the
regulator's present compensation and were not repeated with it.

| figure | limit | ss_cold_high | ff_hot_low | ss_passive_bcs | ff_passive_wcs |
|---|---|---|---|---|---|
| macro.bit_errors | 0 | stopped at 5.67 us | 0 | 0 | 0 |
| macro.code_locked | | 11 | 0 | 8 | 0 |
| macro.wl_margin_mv | 10 to 55 mV | | 31.28 | 25.89 | 33.15 |
| macro.t_read_ns | <= 3.5 ns | | 1.925 | 2.661 | 1.504 |
| macro.split_min_mv | >= 50.3 mV | | 89.20 | 74.13 | 118.80 |
| macro.interlock_margin_ps | >= 50 ps | | 299.7 | 467.8 | 210.9 |
| macro.wl_rise_lowest_ns | <= 1 ns | | 0.155 | 0.395 | 0.105 |
| macro.p_analog_mw | | | 0.218 | 0.208 | 0.298 |

The ss_cold_high run locked code 11 (887.4 mV) and stopped with a too-small time step in a write of
its direct sweep, the failure that doc/design_notes.md describes under the macro bench, so it gives no
figure. Where the lock is code 0 the margin is set by the rule below the lowest code. It is 31 to 33 mV
rather than 35 mV because the locked level is taken over the user test's writes and the code-0 level
at the sweep's first write, which droop differently by about 3 mV.
