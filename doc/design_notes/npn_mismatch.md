# npn13G2 1:8 pair mismatch (diagnostic)

## 1. Setup

The figures below are a diagnostic of the kit's npn13G2 mismatch model and are not a sign-off figure. The deck benches/npn_pair.sp biases two 1:8 pairs of diode-connected npn13G2 at about 1 uA per side (2.6 MOhm from 3.3 V, tt, 27 C) with the kit's `hbt_typ_mismatch` section. One pair uses eight repeated Nx=1 instances for the large side, as the core does, and the other uses one Nx=8 instance. Each ΔVbe is referred to equal currents with nf·kT/q·ln(I1/I8).

The results were made by the following command (seeds 1 to 10).

```
make npn-mismatch
```

## 2. Results

The table lists ΔVbe per seed in mV. Without mismatch the deck gives nf·kT/q·ln 8 = 54.75 mV.

| Seed | 8 x Nx=1 | one Nx=8 |
|---|---|---|
| 1 | 58.25 | 56.44 |
| 2 | 55.96 | 55.13 |
| 3 | 59.74 | 56.83 |
| 4 | 53.17 | 55.72 |
| 5 | 57.66 | 51.56 |
| 6 | 52.57 | 48.57 |
| 7 | 58.05 | 53.30 |
| 8 | 53.91 | 53.20 |
| 9 | 54.22 | 61.39 |
| 10 | 54.57 | 58.57 |
| Mean | 55.81 | 55.07 |
| Sigma | 2.47 | 3.63 |

## 3. Reading

The spread agrees with a 10% area draw per instance. The single unit alone gives about 2.6 mV (kT/q x 0.1), and eight repeated units average their own draws down to about 0.9 mV, so the split pair should show about 2.75 mV against 3.7 mV for one Nx=8 instance. The core therefore keeps eight repeated Nx=1 units for Q2. Even so, 2.5 mV of ΔVbe sigma is about 4.5% of the PTAT voltage, or roughly 13 C at 27 C, which the survivor bank does not remove.
