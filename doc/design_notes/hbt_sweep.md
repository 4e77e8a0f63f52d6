# Core and output over the HBT sections (DR2)

## 1. Setup

The testbench benches/hbt_sweep.sp holds the core, the start-up, the bank with its boot pair as the mirror, the swap (straight), the output block and the buffer into its 2 pF ADC load. vdda rises to 3.3 V in 1 us with en following, the start-up starts the core, and the run ends at 60 us. Every figure is the average over the last 5 us, and the change of vout against the 5 us before must stay under 50 uV. MOS models are tt, resistors and capacitors typical, and the npn13G2 section is hbt_typ, hbt_wcs or hbt_bcs, each at -40, 27 and 125 C. The npn13G2 devices run with selft=0 as in the core.

The temperature error is the buffer output vout read through the datasheet curve, the same node that benches/curve.sp reads, minus the simulated temperature. Ic2/Ie2 is the sum of the collector currents of Q2's eight units over the sum of their emitter currents, taken from the VBIC instances. Ic1/Ic2 shows how well the mirror and cascodes hold the two collector currents equal.

The figures below come from the schematic and were made by the following command.

```
make hbt-sweep
```

The nine runs took about 260 s of CPU in all (139 s of wall time, two runs at a time).

## 2. Results

The table lists the nine points.

| HBT section | T (C) | ΔVbe (mV) | ΔVbe / (kT/q·ln 8) | ΔVbe / (nf(T)·kT/q·ln 8) | Ic2/Ie2 | Ic1/Ic2 | vout (V) | Error (C) |
|---|---|---|---|---|---|---|---|---|
| hbt_typ | -40 | 42.382 | 1.01443 | 1.00661 | 0.99912 | 1.00000 | 0.59282 | -0.02 |
| hbt_typ | 27 | 55.172 | 1.02579 | 1.00765 | 0.99847 | 0.99998 | 0.77120 | -0.03 |
| hbt_typ | 125 | 74.351 | 1.04212 | 1.00886 | 0.99764 | 0.99996 | 1.03845 | -0.03 |
| hbt_wcs | -40 | 42.406 | 1.01502 | 1.00719 | 0.99847 | 0.99999 | 0.59278 | -0.03 |
| hbt_wcs | 27 | 55.200 | 1.02632 | 1.00818 | 0.99731 | 0.99997 | 0.77071 | -0.21 |
| hbt_wcs | 125 | 74.384 | 1.04258 | 1.00931 | 0.99586 | 0.99993 | 1.03702 | -0.55 |
| hbt_bcs | -40 | 42.357 | 1.01385 | 1.00604 | 0.99951 | 1.00000 | 0.59271 | -0.06 |
| hbt_bcs | 27 | 55.143 | 1.02526 | 1.00714 | 0.99916 | 0.99998 | 0.77134 | +0.03 |
| hbt_bcs | 125 | 74.318 | 1.04166 | 1.00842 | 0.99871 | 0.99998 | 1.03912 | +0.21 |

The largest error is -0.55 C (hbt_wcs at 125 C).

## 3. Reading

ΔVbe over kT/q·ln 8 rises from 1.014 at -40 C to 1.042 at 125 C, which is the emission coefficient's temperature coefficient at work. Divided by nf(T) the ratio stays between 1.006 and 1.009, so nf(T) explains the curvature and the datasheet's second-order curve absorbs it at every HBT section. The remaining 0.6 to 0.9% of ΔVbe above nf(T)·kT/q·ln 8 does not come from the collector currents, which agree within 0.01%. It differs by under 0.1% between the sections and is part of the fixed curve.

The HBT sections move the output mainly through beta. The emitter current of Q2 sets V(R1) while the output copies the collector currents, so the output follows Ic2/Ie2. At 125 C hbt_wcs lowers Ic2/Ie2 by 0.18% against hbt_typ, which is -0.7 C, and its slightly larger ΔVbe returns about 0.2 C of that. The spread over the sections, -0.55 to +0.21 C at 125 C, lies within the 0.85 C that the error budget holds for nf, beta and the curve's residual.
