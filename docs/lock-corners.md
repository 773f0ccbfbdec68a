# The whole transistor loop at the loop rows' corners

Written by `make lock-corners` (benches/lock_table.py) from its runs of a0ed856-dirty (a "-dirty" tree had uncommitted changes).

| corner | N | locked | fabric clock error (ppm) | settling, last 300 ns (ps) | pull-in (ns) | model's step error (%) | divider's count | first corrections right (of 3) | power (mW) | CPU minutes |
|---|---|---|---|---|---|---|---|---|---|---|
| ff_n40C_1v89 | 30 | 1 | 3.91 | 0.84 | 351 | 13.4 | 29 | 3 | 37.66 | 60.9 |
| ff_n40C_1v89 | 31 | 1 | 5.59 | 1.36 | 197 | 6.2 | 31 | 3 | 37.39 | 58.5 |
| ss_125C_1v71 | 30 | 1 | 5.12 | 0.70 | 364 | 21.4 | 30 | 3 | 24.57 | 57.8 |
| ss_125C_1v71 | 31 | 1 | 0.66 | 0.21 | 344 | 9.5 | 31 | 3 | 24.24 | 57.1 |
| tt_27C_1v80 | 30 | 1 | 4.94 | 0.53 | 306 | 15.1 | 30 | 3 | 30.32 | 58.0 |
| tt_27C_1v80 | 31 | 1 | 2.06 | 0.58 | 223 | 10.2 | 31 | 3 | 30.08 | 53.6 |
