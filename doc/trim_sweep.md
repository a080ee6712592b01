# Trim window against supply and temperature, from the model

Written by scripts/trim_sweep.tcl (make trim-sweep) on 2026-12-25.
At each corner and condition the model bench simulated the blocks on transistors and wrote the
model's parameters; the trim controller then swept the 32 codes around the model in Icarus. The
window is the first and last code that read both patterns; the nominal code of the timing
include is marked in or out of it. The array standby current is the model's, 256 cells of the
leakage run at that condition.

| Corner | VDD (V) | Temperature (C) | First | Last | Trim code | Holes | Empty | Nominal code in window | Violations | Array standby (nA) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.7 | 25 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 0.0893 |
| ss | 1.7 | 25 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.0703 |
| ff | 1.7 | 25 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 0.0929 |
| fs | 1.7 | 25 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.0989 |
| sf | 1.7 | 25 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 0.0347 |
| tt | 1.62 | 0 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.0206 |
| tt | 1.78 | 0 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 0.0265 |
| tt | 1.62 | 105 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 10.2103 |
| tt | 1.78 | 105 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 10.3615 |
| ss | 1.62 | 0 | 13 | 31 | 22 | 0 | 0 | yes | 0 | 0.0078 |
| ss | 1.78 | 0 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.0084 |
| ss | 1.62 | 105 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 9.7862 |
| ss | 1.78 | 105 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 9.9079 |
| ff | 1.62 | 0 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.0183 |
| ff | 1.78 | 0 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 0.0356 |
| ff | 1.62 | 105 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 10.6158 |
| ff | 1.78 | 105 | 9 | 31 | 20 | 0 | 0 | yes | 0 | 10.7581 |
| fs | 1.62 | 0 | 13 | 31 | 22 | 0 | 0 | yes | 0 | 0.0479 |
| fs | 1.78 | 0 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 0.1558 |
| fs | 1.62 | 105 | 12 | 31 | 21 | 0 | 0 | yes | 0 | 9.8310 |
| fs | 1.78 | 105 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 9.9636 |
| sf | 1.62 | 0 | 11 | 31 | 21 | 0 | 0 | yes | 0 | 0.0017 |
| sf | 1.78 | 0 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 0.0021 |
| sf | 1.62 | 105 | 10 | 31 | 20 | 0 | 0 | yes | 0 | 10.6946 |
| sf | 1.78 | 105 | 9 | 31 | 20 | 0 | 0 | yes | 0 | 10.8215 |
