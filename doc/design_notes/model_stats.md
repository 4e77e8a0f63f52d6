# Bank model and winner statistics, design notes

## 1. Bank and comparator model

survivor_bank (model/survivor_bank.sv) is the real-number model of the eight unit pairs and the differential-difference current comparator. Each pair carries its mirror error e in percent, and the comparator carries one decision threshold in percent of I. The whole-IP model and the logic benches set both through the tasks set_error and set_threshold. Its ports are those of the comparator and bank at the controller, listed in the following table.

| Port | Direction | Function |
|---|---|---|
| clk_dem | in | DEM clock, as at the controller |
| window | in | comparator window |
| cmp_en | in | comparator enable |
| sel_a[7:0], sel_b[7:0] | in | pairs on the A and B buses |
| rev | in | B pair reversed |
| cmp | out | decision, high when e_A > e_B' + threshold |

Every input reaches the model through its level shifter delay, and the timing block is the comparator's own two-bit twisted-ring counter (p = 0, 1, 2, 3 as 00, 10, 11, 01) on the shifted clock, which stops while cmp_en is low. The bus selection and rev are taken at reset release, on the edge that leaves p = 1. On the edge that leaves p = 3 the latch decides whether e_A - e_B' exceeds the threshold, where e_B' is e_B with rev low and -e_B with rev high, and cmp follows after the decision delay. A bus that holds several pairs carries their mean error, and a bus with no pair or an unknown select gives an unknown decision. cmp is held low while cmp_en is low. The two delays are parameters, listed below with the values of the logic bench.

| Parameter | Default | Stands for |
|---|---|---|
| SHIFT_DELAY | 30 ns | level_up on clock, window, enable and selects |
| DECISION_DELAY | 150 ns | decision latch and level_down |

The transistor comparator's strobe is now decoded from its registered states, so it too fires only on the edge that leaves a window's p = 3 (comparator design notes, Section 11). Its DEM state changes on the falling edges inside the integration, which the model leaves out, since the model carries the threshold that the DEM leaves.

## 2. Sizing rule and sampled banks

A pair lies within ±r with p = erf(r/(sigma·sqrt 2)), and a bank of eight holds one such pair with P = 1 - (1 - p)^8. If the search always keeps the best pair, the winner's |e| therefore has the distribution P(r) itself. The bench `make model-stats` tests that claim on the model. It runs `make pair-mismatch` (30 seeds of the unit pair at typical, sigma is their sample standard deviation), draws 10,000 banks of eight errors from N(0, sigma) with numpy's generator at seed 1, and runs each bank through the controller RTL and survivor_bank in Icarus. The winner's |e| is compared with P(r) by a one-sample Kolmogorov-Smirnov test (ks_pvalue, row winner_distribution, at least 0.01).

Until the comparator work of DR21 the threshold fed to the model was 0.05% of I, the bound of the comparator_threshold row, read from the sign-off configuration (Section 3). Each bank now carries its own threshold, drawn with the same generator after its eight errors from N(mean, spread) of the comparator's runs over eight kit mismatch seeds at typical (scripts/comparator_spread.py, comparator design notes, Section 11), so neither figure is typed in. The same banks are also searched in a second lane with a threshold of zero, which separates the threshold's share from the logic's.

## 3. Results with the bound as threshold

The following figures, from before the comparator work of DR21, come from the real-number model (controller RTL with survivor_bank), made by `signoff sim signoff/tutsen.toml model_stats`. The pair runs gave sigma = 0.2657% from 30 samples. `scripts/bank_sizing.py budget build/mismatch/pair_errors.txt` puts that against the 0.3452% allowed for r = 0.2%, P = 0.99 and n = 8, with a one-sided 95% upper bound of 0.3400%. The columns at 0.015% and 0.030% were made on the same banks by running model/stats_tb.sv with +threshold set to those values and `scripts/model_stats.py analyse`.

| Figure | Rule | Threshold 0 | 0.015% | 0.030% | 0.05% (judged) |
|---|---|---|---|---|---|
| best pair chosen | 1 | 1.0000 | 0.8402 | 0.7198 | 0.5933 |
| largest excess over the best pair | 0 | 0 | 0.024% | 0.055% | 0.097% |
| 99th percentile of winner \|e\| | 0.154% | 0.157% | 0.158% | 0.164% | 0.173% |
| banks with winner \|e\| within 0.2% | 0.9983 | 0.9983 | 0.9979 | 0.9974 | 0.9958 |
| ks_pvalue | | 0.431 | 2.5e-6 | 7.2e-49 | 7.4e-191 |

With a zero threshold the controller and the model keep the best pair of every bank, and the winner distribution agrees with the rule. With any threshold that the comparator has shown or is allowed, the test rejects the rule's distribution, so the row winner_distribution is missed.

## 4. Threshold and the winner

Both decisions of a cycle carry the same threshold t. B loses when exactly one of e_A - e_B > t and e_A + e_B > t holds, that is when |e_A - t| < |e_B|, so the search compares |e_B| with the error of A shifted by t. The rule's median winner is only 0.028% at this sigma, the same order as t, so the shift reorders the good pairs of most banks. The chosen pair is never worse than the best by more than about 2t, and the bank still holds its pair within 0.2% with a yield of 0.9958 at the bound, above P = 0.99. The rule with a zero-offset comparator is therefore the wrong reference for the whole distribution at thousands of banks, although the budget of the architecture's Section 4 allows for the comparator's resolution.

## 5. Logic bench against the model

The controller bench (`make logic-bench`) drives cmp from survivor_bank instead of a comparator of its own. A second bank with a decision delay of 1,150 ns serves the late_decision case. The bench logs the pairs that each strobe of the bank held and checks them against its reference model as before. The reset test (`make logic-reset`) is compiled with the bank model too. The table lists the runs.

| Run | Command | Result | Cost |
|---|---|---|---|
| Logic bench | `make logic-bench` | 10 cases pass, failures = 0 | 0.3 s |
| Reset test | `make logic-reset` | unknown_outputs = 0 | under 1 s |
| Pair mismatch, 30 seeds | `make pair-mismatch` | sigma_pct = 0.2657 | 3.2 s wall, one core |
| Winner statistics | `signoff sim signoff/tutsen.toml model_stats` | ks_pvalue = 7.41e-191 | 44.5 s wall, 43 s CPU, one core |

A copy of the bank model that ignored rev failed every case of the logic bench. A copy with the decision inverted passed, as it must, because the search uses only the XOR of the two decisions.

## 6. Threshold drawn from the comparator's mismatch runs (DR21)

With the registered strobe, the balanced DEM and the auto-zeroed integrator, the comparator's threshold without mismatch is +0.0006, +0.0005 and +0.0009% of I at typical, slow_cold and fast_hot, inside the ±0.008% that the review found the statistics need. Over mismatch it spreads far wider. The table lists the model's figures on the same 10,000 banks (seed 1, unit-pair sigma 0.2657% from 30 pair seeds), each bank with its threshold drawn from the eight comparator seeds, made by `scripts/model_stats.py draw` and `analyse` around model/stats_tb.sv on the thresholds that `scripts/comparator_spread.py --seeds 8` wrote (model, thresholds from the schematic cells with the kit's mismatch).

| Attempt | Threshold fed | best pair chosen | winner \|e\| within 0.2% | ks_pvalue |
|---|---|---|---|---|
| 1, landed comparator | 0.05%, the row's bound | 0.5933 | 0.9958 | 7.4e-191 |
| 2, auto-zeroed comparator, 4/10 um load (kept) | N(+0.0056%, 0.0187%) | 0.8446 | 0.9981 | 2.8e-11 |
| 3, as 2 with an 8/20 um load mirror | N(+0.0045%, 0.0149%) | 0.8749 | 0.9982 | 2.1e-6 |

A mean within the row and a spread of 0.015 to 0.019% still reorder the good pairs of one bank in six to eight, so the Kolmogorov-Smirnov test rejects the rule's distribution and winner_distribution stays in signoff/pending with these three attempts. The bank still holds its chosen pair within 0.2% in 0.998 of the banks, above the P = 0.99 of the sizing rule, and the zero-threshold lane of the same banks keeps its 0.431. The spread comes from the load mirror's chopping residual (comparator design notes, Section 11); the sign-off figure is made by `make model-stats`, which runs the eight seeds itself.
