# Cladomo results

## 1. Run

The figures below come from one run of `.ci/run` on a fresh clone of commit 7c194f8 with an empty HOME, on 2 cores (`taskset -c 0,1`), on 2026-12-20. That run's `signoff run signoff/cladomo.toml` ended in `SIGNOFF OPEN` and measured the corners typ_1p20V_25C (tt, 1.20 V, 25 C) and slow_1p08V_125C (ss, 1.08 V, 125 C). The ratios of section 3 were printed by `python3 -m cladomo.compare` on the Liberty files of the same commit.

## 2. Stated benches

The spec rows that have a bench are listed below, with the worst value over both corners.

| row | figure | limit | worst | corner of the worst | status |
|---|---|---|---|---|---|
| tie_powerup | tie.powerup_pct | at least 95 % of VDD | 99.653 | slow_1p08V_125C | met |
| tap_leakage | tap.leak_pa | at most 10 pA | 0 | both | met |
| fill_leakage | fill.leak_pa | at most 1 pA | 0 | both | met |
| kit_inv2_delay (stretch) | kit.inv2_delay_ratio | at most 1.0 | 0.955 | typ_1p20V_25C | met |
| kit_dand2_delay (stretch) | kit.dand2_delay_ratio | at most 0.6 | 1.074 | slow_1p08V_125C | missed |

The tap and fill figures are zero because the extracted cells hold no MOS device and no resistor between the rails, and the kit has no model of the NWell junction.

## 3. Kit comparison

The ratios of the project's cells to the kit's are given below, each the project's figure over the kit's. The delay ratio is the mean over the table points that both Liberty files share (50 points of cell_rise and cell_fall for clINV_2, 25 points of the evaluate cell_rise for clDAND2). The leakage ratio is that of cell_leakage_power, the mean of each file's leakage states, and the area ratio is that of the Liberty areas.

| pair | corner | delay | leakage | area |
|---|---|---|---|---|
| clINV_2 / sg13g2_inv_2 | typ_1p20V_25C | 0.955 | 0.891 | 0.889 |
| clINV_2 / sg13g2_inv_2 | slow_1p08V_125C | 0.954 | 0.971 | 0.889 |
| clDAND2 / sg13g2_and2_1 | typ_1p20V_25C | 1.056 | 0.818 | 0.889 |
| clDAND2 / sg13g2_and2_1 | slow_1p08V_125C | 1.074 | 0.850 | 0.889 |

The stated bench `kit` gave the same delay ratios from its own simulations of the extracted netlists. Its leakage ratio of clDAND2 is taken in the kit's four leakage states of and2_1 with CK low, and it reads 0.740 at the typical corner and 0.825 at the slow one.

## 4. Models

The models checks of the same run passed as listed below.

| check | items passed |
|---|---|
| liberty | 70 of 70 |
| logic | 22 of 22 |
| arcs | 92 of 92 |
| rebuilt | 19 of 19 |

The setup bench of the same run found each of the four setup times of clDAND2 (A and B at both corners) met at its Liberty value and disturbed 10 ps later.
