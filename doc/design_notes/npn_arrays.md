# Temperature error with mismatch: npn13G2 unit arrays

## 1. Cause

The kit's npn13G2 mismatch model draws an area factor of 10% sigma for every instance, whatever its Nx. ΔVbe = nf·kT/q·ln(A2/A1) therefore carries a relative error of 10%·sqrt(1/n1 + 1/n2)/ln(n2/n1) when Q1 and Q2 are built from n1 and n2 repeated units. A PTAT output read as temperature turns a relative error x into x·T, so the core as first built (one Q1 unit against eight Q2 units) has a 1-sigma error near 13.5 C at 27 C. No mirror, comparator or trim step of this IP sees that error, because the survivor search compares mirror pairs and not the bipolar pair.

## 2. Attempts

Three bipolar arrays were simulated with the same testbench at every corner. Each run is the core on its boot pair with the output block and buffer, a 1 us supply ramp and 60 us of settling, with the corner's MOS, resistor and capacitor sections and the HBT section with mismatch (seeds 1 to 10) or without it (the reference). The figure is the error of ΔVbe against the same corner without mismatch, as temperature. Q1's units are spread over the row so that their centroid is the row's centre.

| Attempt | Q1 units | Q2 units | Ratio | R1 and the rest |
|---|---|---|---|---|
| 1, core as first built | 1 | 8 | 8 | as designed |
| 2, larger arrays | 4 | 32 | 8 | unchanged |
| 3, larger ratio | 4 | 44 | 11 | R1 kept, so the core current is 15% higher |

The following table was printed by `make npn-arrays` (schematic, 99 runs of about 16 s of CPU each, two at a time). The sign-off reads every sample at -40, 27 and 125 C, and the error of a fixed area draw grows with T, so the 125 C columns are the ones that count against the limit.

| Q1:Q2 | Corner | ΔVbe without mismatch (mV) | Mean (C) | 1 sigma at the corner (C) | 1 sigma at 125 C (C) | Worst of 10 seeds at 125 C (C) |
|---|---|---|---|---|---|---|
| 1:8 | typical | 55.172 | +4.08 | 13.54 | 17.96 | +34.00 |
| 1:8 | slow_cold | 42.394 | +3.17 | 10.53 | 17.98 | +34.03 |
| 1:8 | fast_hot | 74.332 | +5.40 | 17.96 | 17.96 | +34.00 |
| 4:32 | typical | 55.063 | +1.33 | 5.18 | 6.87 | +13.93 |
| 4:32 | slow_cold | 42.300 | +1.03 | 4.02 | 6.87 | +13.93 |
| 4:32 | fast_hot | 74.205 | +1.76 | 6.87 | 6.87 | +13.94 |
| 4:44 | typical | 63.498 | +1.21 | 4.55 | 6.04 | +11.94 |
| 4:44 | slow_cold | 48.780 | +0.94 | 3.54 | 6.04 | +11.94 |
| 4:44 | fast_hot | 85.579 | +1.61 | 6.04 | 6.04 | +11.94 |

The same seed gives the same relative error at every corner, so the three corners differ only by T. Ten seeds leave each sigma uncertain by about a quarter.

## 3. Choice

Attempt 2 keeps the ratio of 8, so R1, R2, the output block and the datasheet curve stay as they are, and it cuts the error by a factor of 2.6. It was drawn as two rows of 20 units with dummies, passed DRC and LVS, and shifted vout by -0.64 C at 27 C against the fixed curve (`make hbt-sweep`, schematic). core_loop then found no operating point on it at typical and slow_cold, on the schematic and on the extraction, so core_phase_margin had no value there (layout design notes, Section 2.1). The core therefore stays at 1:8 in this round, and attempt 2 is the next step once that bench converges. Attempt 3 is the best figure, 12% below attempt 2, but it needs R1 of 2.75 segments and a new output ratio, and twelve more units in the layout and in every whole-IP run.

No array that fits this IP reaches the 2.5 C of temp_error. The relative error falls only as one over the square root of the unit count, so bringing the 1-sigma error at 125 C down to 0.8 C (2.5 C at 3 sigma) would take about 500 Q1 units and 4,000 Q2 units at a ratio of 8. temp_error and temp_error_stretch stay open with these attempts named.
