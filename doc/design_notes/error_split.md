# Untrimmed temperature error by source (diagnostic)

## 1. Method

The figures below are a diagnostic from the schematic and are not a sign-off figure. Each random source of the error budget is simulated alone with the kit's mismatch sections, over a small fixed set of seeds, and turned into a temperature error at 27 and 125 C with the sensitivities of the error budget. No trim and no curve fit per sample is applied.

The table lists the sources, the testbench that measures each and the conversion into temperature. T is the absolute temperature in kelvin.

| Source | Testbench and kit section | Seeds | Conversion |
|---|---|---|---|
| npn13G2 area draw | benches/npn_pair.sp, hbt_typ_mismatch, 1 uA per side at 27 C, eight repeated Nx=1 units against one | 10 | fractional ΔVbe error x gives x·T |
| Survivor pair | benches/pair_mismatch.sp, mos_tt_mismatch, unit pair at the core's levels at 27 C | 30 | unit-pair sigma through the best-of-eight rule, then -0.98·e·T |
| Output mirror Mr to Mo | benches/output_match.sp, mos_tt_mismatch | 10 | ratio error x gives x·T |
| Rout to R1 ratio | benches/resistor_ratio.sp, res_typ_mismatch, fourteen segments against two | 20 | ratio error x gives x·T |
| Buffer offset | benches/buffer_offset.sp, mos_tt_mismatch, unity follower on the output block at a PTAT 2I | 10 | offset over the datasheet curve's slope at the output level |

The survivor is the pair of smallest |e| among eight. With p = erf(r/(sigma·sqrt 2)) and P = 1 - (1 - p)^8, its 1-sigma and 3-sigma columns are the r at which P equals 0.683 and 0.997, so that row is not Gaussian and its 3-sigma figure is not three times its 1-sigma figure. The comparator's resolution is not included. A source whose seeds all give the same figure is printed as not modelled and left out of the totals.

The npn13G2 and unit-pair benches run at 27 C only. Their fractional errors are applied at 125 C as well, which holds for the area draw because ΔVbe and its error both scale with T, and is an estimate for the unit pair, whose levels move with temperature. The npn mean is taken against nf·kT/q·ln 8. The core's ΔVbe without mismatch lies 0.77% above that value (Core and output over the HBT sections, Section 2), which accounts for about +2.3 C of the +5.8 C at 27 C, and the rest lies within the sampling error of ten seeds (about 4.3 C).

## 2. Results

The table was printed by the following command. The whole target, including the npn13G2 and unit-pair runs, took about 22 s of CPU (13.3 s of wall time, at most two ngspice runs at a time).

```
make error-split
```

The table lists each source's mean, 1-sigma and 3-sigma contribution in C.

| Source | Seeds | Mean at 27 C | 1 sigma at 27 C | 3 sigma at 27 C | Mean at 125 C | 1 sigma at 125 C | 3 sigma at 125 C |
|---|---|---|---|---|---|---|---|
| npn13G2 area draw (1:8 dVbe) | 10 | +5.80 | 13.55 | 40.65 | +7.70 | 17.97 | 53.92 |
| Survivor pair, best of eight | 30 |  | 0.13 | 0.56 |  | 0.17 | 0.74 |
| Output mirror Mr to Mo | 10 | +0.01 | 0.07 | 0.21 | +0.01 | 0.08 | 0.24 |
| Rout to R1 ratio | 20 | -0.00 | 0.06 | 0.18 | -0.00 | 0.08 | 0.24 |
| Buffer offset | 10 | -0.01 | 0.14 | 0.42 | -0.01 | 0.13 | 0.40 |
| Total in quadrature |  |  | 13.55 | 40.65 |  | 17.97 | 53.92 |
| Total without the npn area draw |  |  | 0.21 | 0.75 |  | 0.25 | 0.91 |

## 3. Reading

The npn13G2 area draw sets the untrimmed error by two orders of magnitude. ΔVbe has a sigma of 2.47 mV on 54.75 mV (4.5%), which no choice of mirror removes. The other four sources together give 0.91 C at 3 sigma at 125 C.

Against the error budget at 125 C, the survivor pair (0.74 C, against 1.0 C with the comparator's resolution), the output mirror (0.060% at 3 sigma, against 0.10%) and the Rout to R1 ratio (0.060% at 3 sigma, against 0.075%) are within their lines. The buffer offset has a sigma of 0.37 mV, or 1.11 mV at 3 sigma against the 0.75 mV line, which is 0.40 C against 0.3 C. Ten seeds leave that sigma uncertain by about a quarter, so the buffer line needs more seeds, or a larger input pair, before it can be taken as met.
