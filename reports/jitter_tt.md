# Simulator settings of the constraint decks, tt

We choose the settings of the constraint decks ([simulator.constraint] in stela/spec.toml) by their cost in time steps from a grid of 40: maximum steps of 1, 2, 3, 5 and 10 ps, reltol 1e-3, 1e-4, 1e-5 and 1e-6 and the trap and gear methods. At each setting, dfxtp_1's setup_rising rise_constraint (extracted netlist, state 0) is searched at the corner slew pairs of the constraint grid, and CK-to-Q is then swept across the pushout point in 0.05 ps steps. The setting with the fewest time steps whose jitter is under 0.05 ps and whose pushout offset lies within 0.125 ps of the finest setting's (0.25 ps, reltol 1e-6, trap) at every pair is chosen.

## Method

A sweep holds 61 trials on a fixed 0.05 ps grid, centred on the grid point nearest the search's answer, with Q loaded by the search load, so the sweeps of every setting at a pair share their offsets. Each trial is judged again from its CK-to-Q and the sweep's reference run with f = 0.1, and the pushout offset is the least passing offset. The jitter is the largest residual of a cubic fit of CK-to-Q against offset, divided by the slope at the pushout offset, plus the width of any band in which a pass lies below a fail. The 0.05 ps limit is that of the Stela architecture (Constraint search).

The cost of a setting is the number of time points of every transient in its 4 sweep decks (the reference runs and every trial, with any retried transient counted again), as each deck echoes them. The search decks are not counted, because their trial count depends on where the search starts. A setting whose search or sweep failed at any pair, or that retried a transient there, is not eligible. The finest setting serves as the reference and is not a candidate.

## Sweeps

| Settings (maximum step, reltol, method) | Pair (ns) | Pushout offset ps | Difference ps | Jitter ps | Steps |
|---|---|---|---|---|---|
| 0.25 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0006 | 1205788 |
| 0.25 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.550 | +0.000 | 0.0007 | 1220971 |
| 0.25 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -5.950 | +0.000 | 0.0002 | 1745145 |
| 0.25 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 1776375 |
| 1 ps, reltol 1e-3, trap | CLK 0.01 D 0.01 | 73.350 | +0.050 | 0.0018 | 303364 |
| 1 ps, reltol 1e-3, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0020 | 306947 |
| 1 ps, reltol 1e-3, trap | CLK 1.5 D 0.01 | -5.950 | +0.000 | 0.0031 | 438125 |
| 1 ps, reltol 1e-3, trap | CLK 1.5 D 1.5 | 135.500 | +0.050 | 0.0056 | 445936 |
| 1 ps, reltol 1e-3, gear | CLK 0.01 D 0.01 | 73.350 | +0.050 | 0.0014 | 303364 |
| 1 ps, reltol 1e-3, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0017 | 306947 |
| 1 ps, reltol 1e-3, gear | CLK 1.5 D 0.01 | -5.950 | +0.000 | 0.0022 | 438125 |
| 1 ps, reltol 1e-3, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0028 | 445936 |
| 1 ps, reltol 1e-4, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0006 | 303364 |
| 1 ps, reltol 1e-4, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0007 | 306947 |
| 1 ps, reltol 1e-4, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0005 | 438125 |
| 1 ps, reltol 1e-4, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 445936 |
| 1 ps, reltol 1e-4, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0007 | 303364 |
| 1 ps, reltol 1e-4, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0006 | 306947 |
| 1 ps, reltol 1e-4, gear | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0003 | 438125 |
| 1 ps, reltol 1e-4, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 445936 |
| 1 ps, reltol 1e-5, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0006 | 303424 |
| 1 ps, reltol 1e-5, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0007 | 306984 |
| 1 ps, reltol 1e-5, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0003 | 438132 |
| 1 ps, reltol 1e-5, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 445962 |
| 1 ps, reltol 1e-5, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0007 | 303512 |
| 1 ps, reltol 1e-5, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0008 | 307058 |
| 1 ps, reltol 1e-5, gear | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0004 | 438220 |
| 1 ps, reltol 1e-5, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 446028 |
| 1 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0007 | 305627 |
| 1 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0007 | 308642 |
| 1 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0003 | 439798 |
| 1 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 447139 |
| 1 ps, reltol 1e-6, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0010 | 306812 |
| 1 ps, reltol 1e-6, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0008 | 309330 |
| 1 ps, reltol 1e-6, gear | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0010 | 440614 |
| 1 ps, reltol 1e-6, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0004 | 447527 |
| 2 ps, reltol 1e-3, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0017 | 152864 |
| 2 ps, reltol 1e-3, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0011 | 154556 |
| 2 ps, reltol 1e-3, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0004 | 220200 |
| 2 ps, reltol 1e-3, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0025 | 224171 |
| 2 ps, reltol 1e-3, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0013 | 152864 |
| 2 ps, reltol 1e-3, gear | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0010 | 154556 |
| 2 ps, reltol 1e-3, gear | CLK 1.5 D 0.01 | -6.100 | -0.150 | 0.0005 | 220200 |
| 2 ps, reltol 1e-3, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0026 | 224171 |
| 2 ps, reltol 1e-4, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0010 | 152864 |
| 2 ps, reltol 1e-4, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0010 | 154556 |
| 2 ps, reltol 1e-4, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0004 | 220200 |
| 2 ps, reltol 1e-4, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0007 | 224171 |
| 2 ps, reltol 1e-4, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0010 | 152870 |
| 2 ps, reltol 1e-4, gear | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0011 | 154560 |
| 2 ps, reltol 1e-4, gear | CLK 1.5 D 0.01 | -6.100 | -0.150 | 0.0017 | 220200 |
| 2 ps, reltol 1e-4, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0010 | 224171 |
| 2 ps, reltol 1e-5, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0017 | 153222 |
| 2 ps, reltol 1e-5, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0016 | 154876 |
| 2 ps, reltol 1e-5, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0012 | 220417 |
| 2 ps, reltol 1e-5, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0007 | 230696 |
| 2 ps, reltol 1e-5, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0017 | 153869 |
| 2 ps, reltol 1e-5, gear | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0015 | 155428 |
| 2 ps, reltol 1e-5, gear | CLK 1.5 D 0.01 | -6.100 | -0.150 | 0.0032 | 220960 |
| 2 ps, reltol 1e-5, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0007 | 224803 |
| 2 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0027 | 156906 |
| 2 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0016 | 157398 |
| 2 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0042 | 223175 |
| 2 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0008 | 232419 |
| 2 ps, reltol 1e-6, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0103 | 160232 |
| 2 ps, reltol 1e-6, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0031 | 159910 |
| 2 ps, reltol 1e-6, gear | CLK 1.5 D 0.01 | -6.050 | -0.100 | 0.0090 | 225779 |
| 2 ps, reltol 1e-6, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0006 | 227846 |
| 3 ps, reltol 1e-3, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0077 | 102989 |
| 3 ps, reltol 1e-3, trap | CLK 0.01 D 1.5 | 254.650 | +0.100 | 0.0011 | 103980 |
| 3 ps, reltol 1e-3, trap | CLK 1.5 D 0.01 | -6.050 | -0.100 | 0.0074 | 147840 |
| 3 ps, reltol 1e-3, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0015 | 150432 |
| 3 ps, reltol 1e-3, gear | CLK 0.01 D 0.01 | 73.250 | -0.050 | 0.0080 | 102989 |
| 3 ps, reltol 1e-3, gear | CLK 0.01 D 1.5 | 254.850 | +0.300 | 0.0009 | 103983 |
| 3 ps, reltol 1e-3, gear | CLK 1.5 D 0.01 | -6.300 | -0.350 | 0.0044 | 147840 |
| 3 ps, reltol 1e-3, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0014 | 150432 |
| 3 ps, reltol 1e-4, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0086 | 102994 |
| 3 ps, reltol 1e-4, trap | CLK 0.01 D 1.5 | 254.650 | +0.100 | 0.0008 | 103983 |
| 3 ps, reltol 1e-4, trap | CLK 1.5 D 0.01 | -6.050 | -0.100 | 0.0062 | 147840 |
| 3 ps, reltol 1e-4, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0016 | 150435 |
| 3 ps, reltol 1e-4, gear | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0079 | 103092 |
| 3 ps, reltol 1e-4, gear | CLK 0.01 D 1.5 | 254.850 | +0.300 | 0.0021 | 104056 |
| 3 ps, reltol 1e-4, gear | CLK 1.5 D 0.01 | -6.300 | -0.350 | 0.0057 | 147924 |
| 3 ps, reltol 1e-4, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0013 | 150503 |
| 3 ps, reltol 1e-5, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0082 | 103660 |
| 3 ps, reltol 1e-5, trap | CLK 0.01 D 1.5 | 254.650 | +0.100 | 0.0038 | 104541 |
| 3 ps, reltol 1e-5, trap | CLK 1.5 D 0.01 | -6.050 | -0.100 | 0.0096 | 148335 |
| 3 ps, reltol 1e-5, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0017 | 150802 |
| 3 ps, reltol 1e-5, gear | CLK 0.01 D 0.01 | 73.200 | -0.100 | 0.0166 | 104446 |
| 3 ps, reltol 1e-5, gear | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0078 | 105147 |
| 3 ps, reltol 1e-5, gear | CLK 1.5 D 0.01 | -6.250 | -0.300 | 0.0105 | 148901 |
| 3 ps, reltol 1e-5, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0010 | 151253 |
| 3 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.300 | +0.000 | 0.0049 | 108646 |
| 3 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0029 | 107952 |
| 3 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -6.000 | -0.050 | 0.0054 | 152023 |
| 3 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0020 | 153152 |
| 3 ps, reltol 1e-6, gear | CLK 0.01 D 0.01 | 73.200 | -0.100 | 0.0126 | 112555 |
| 3 ps, reltol 1e-6, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0135 | 110995 |
| 3 ps, reltol 1e-6, gear | CLK 1.5 D 0.01 | -6.100 | -0.150 | 0.0089 | 155241 |
| 3 ps, reltol 1e-6, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0050 | 155534 |
| 5 ps, reltol 1e-3, trap | CLK 0.01 D 0.01 | 73.250 | -0.050 | 0.0645 | 62677 |
| 5 ps, reltol 1e-3, trap | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0212 | 63222 |
| 5 ps, reltol 1e-3, trap | CLK 1.5 D 0.01 | -6.200 | -0.250 | 0.1076 | 89561 |
| 5 ps, reltol 1e-3, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0037 | 91151 |
| 5 ps, reltol 1e-3, gear | CLK 0.01 D 0.01 | 73.150 | -0.150 | 0.0568 | 62677 |
| 5 ps, reltol 1e-3, gear | CLK 0.01 D 1.5 | 255.100 | +0.550 | 0.0174 | 63224 |
| 5 ps, reltol 1e-3, gear | CLK 1.5 D 0.01 | -6.700 | -0.750 | 0.0867 | 89571 |
| 5 ps, reltol 1e-3, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0031 | 91151 |
| 5 ps, reltol 1e-4, trap | CLK 0.01 D 0.01 | 73.250 | -0.050 | 0.0733 | 62688 |
| 5 ps, reltol 1e-4, trap | CLK 0.01 D 1.5 | 254.700 | +0.150 | 0.0183 | 63226 |
| 5 ps, reltol 1e-4, trap | CLK 1.5 D 0.01 | -6.200 | -0.250 | 0.1029 | 89563 |
| 5 ps, reltol 1e-4, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0020 | 91151 |
| 5 ps, reltol 1e-4, gear | CLK 0.01 D 0.01 | 73.200 | -0.100 | 0.0736 | 62867 |
| 5 ps, reltol 1e-4, gear | CLK 0.01 D 1.5 | 255.100 | +0.550 | 0.0147 | 63376 |
| 5 ps, reltol 1e-4, gear | CLK 1.5 D 0.01 | -6.750 | -0.800 | 0.0816 | 89719 |
| 5 ps, reltol 1e-4, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0020 | 91277 |
| 5 ps, reltol 1e-5, trap | CLK 0.01 D 0.01 | 73.200 | -0.100 | 0.0521 | 64251 |
| 5 ps, reltol 1e-5, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0108 | 64352 |
| 5 ps, reltol 1e-5, trap | CLK 1.5 D 0.01 | -6.200 | -0.250 | 0.0448 | 90661 |
| 5 ps, reltol 1e-5, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0016 | 91907 |
| 5 ps, reltol 1e-5, gear | CLK 0.01 D 0.01 | 73.000 | -0.300 | 0.0404 | 65396 |
| 5 ps, reltol 1e-5, gear | CLK 0.01 D 1.5 | 254.650 | +0.100 | 0.0100 | 65190 |
| 5 ps, reltol 1e-5, gear | CLK 1.5 D 0.01 | -6.350 | -0.400 | 0.0323 | 91632 |
| 5 ps, reltol 1e-5, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0023 | 92537 |
| 5 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.250 | -0.050 | 0.0108 | 70572 |
| 5 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0121 | 68887 |
| 5 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -6.050 | -0.100 | 0.0048 | 95537 |
| 5 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0041 | 95187 |
| 5 ps, reltol 1e-6, gear | CLK 0.01 D 0.01 | 73.150 | -0.150 | 0.0133 | 76697 |
| 5 ps, reltol 1e-6, gear | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0182 | 73900 |
| 5 ps, reltol 1e-6, gear | CLK 1.5 D 0.01 | -6.200 | -0.250 | 0.0108 | 100707 |
| 5 ps, reltol 1e-6, gear | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0072 | 99421 |
| 10 ps, reltol 1e-3, trap | CLK 0.01 D 0.01 | 73.000 | -0.300 | 0.0918 | 32884 |
| 10 ps, reltol 1e-3, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.0124 | 32943 |
| 10 ps, reltol 1e-3, trap | CLK 1.5 D 0.01 | -6.600 | -0.650 | 0.0013 | 46245 |
| 10 ps, reltol 1e-3, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0594 | 47042 |
| 10 ps, reltol 1e-3, gear | CLK 0.01 D 0.01 | 72.700 | -0.600 | 0.0919 | 32876 |
| 10 ps, reltol 1e-3, gear | CLK 0.01 D 1.5 | 255.000 | +0.450 | 0.0119 | 32925 |
| 10 ps, reltol 1e-3, gear | CLK 1.5 D 0.01 | -7.400 | -1.450 | 0.0004 | 46230 |
| 10 ps, reltol 1e-3, gear | CLK 1.5 D 1.5 | 135.500 | +0.050 | 0.0510 | 47042 |
| 10 ps, reltol 1e-4, trap | CLK 0.01 D 0.01 | 72.850 | -0.450 | 0.1830 | 33046 |
| 10 ps, reltol 1e-4, trap | CLK 0.01 D 1.5 | 254.600 | +0.050 | 0.1000 | 33113 |
| 10 ps, reltol 1e-4, trap | CLK 1.5 D 0.01 | -6.500 | -0.550 | 0.0707 | 46386 |
| 10 ps, reltol 1e-4, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0624 | 47131 |
| 10 ps, reltol 1e-4, gear | CLK 0.01 D 0.01 | 72.100 | -1.200 | 0.1163 | 33105 |
| 10 ps, reltol 1e-4, gear | CLK 0.01 D 1.5 | 254.500 | -0.050 | 0.3049 | 33192 |
| 10 ps, reltol 1e-4, gear | CLK 1.5 D 0.01 | -7.250 | -1.300 | 0.0315 | 46395 |
| 10 ps, reltol 1e-4, gear | CLK 1.5 D 1.5 | 135.500 | +0.050 | 0.0555 | 47134 |
| 10 ps, reltol 1e-5, trap | CLK 0.01 D 0.01 | 72.950 | -0.350 | 0.1280 | 35302 |
| 10 ps, reltol 1e-5, trap | CLK 0.01 D 1.5 | 254.500 | -0.050 | 0.1707 | 34725 |
| 10 ps, reltol 1e-5, trap | CLK 1.5 D 0.01 | -6.300 | -0.350 | 0.0603 | 47993 |
| 10 ps, reltol 1e-5, trap | CLK 1.5 D 1.5 | 135.500 | +0.050 | 0.0454 | 48166 |
| 10 ps, reltol 1e-5, gear | CLK 0.01 D 0.01 | 72.600 | -0.700 | 0.0733 | 37672 |
| 10 ps, reltol 1e-5, gear | CLK 0.01 D 1.5 | 254.450 | -0.100 | 0.1195 | 36768 |
| 10 ps, reltol 1e-5, gear | CLK 1.5 D 0.01 | -6.750 | -0.800 | 0.0356 | 50114 |
| 10 ps, reltol 1e-5, gear | CLK 1.5 D 1.5 | 135.600 | +0.150 | 0.0582 | 49926 |
| 10 ps, reltol 1e-6, trap | CLK 0.01 D 0.01 | 73.250 | -0.050 | 0.0125 | 45443 |
| 10 ps, reltol 1e-6, trap | CLK 0.01 D 1.5 | 254.550 | +0.000 | 0.0169 | 42692 |
| 10 ps, reltol 1e-6, trap | CLK 1.5 D 0.01 | -6.150 | -0.200 | 0.0097 | 56321 |
| 10 ps, reltol 1e-6, trap | CLK 1.5 D 1.5 | 135.450 | +0.000 | 0.0114 | 54862 |
| 10 ps, reltol 1e-6, gear | CLK 0.01 D 0.01 | 73.150 | -0.150 | 0.0179 | 53166 |
| 10 ps, reltol 1e-6, gear | CLK 0.01 D 1.5 | 254.500 | -0.050 | 0.0131 | 49455 |
| 10 ps, reltol 1e-6, gear | CLK 1.5 D 0.01 | -6.300 | -0.350 | 0.0187 | 63618 |
| 10 ps, reltol 1e-6, gear | CLK 1.5 D 1.5 | 135.550 | +0.100 | 0.0182 | 61122 |

## Settings

A reason counts the pairs at which the setting failed a run, retried a transient, reached the jitter limit or missed the offset bound.

| Settings (maximum step, reltol, method) | Worst jitter ps | Worst difference ps | Steps | Eligible | Why not |
|---|---|---|---|---|---|
| 1 ps, reltol 1e-3, trap | 0.0056 | +0.050 | 1494372 | yes |  |
| 1 ps, reltol 1e-3, gear | 0.0028 | +0.050 | 1494372 | yes |  |
| 1 ps, reltol 1e-4, trap | 0.0007 | -0.050 | 1494372 | yes |  |
| 1 ps, reltol 1e-4, gear | 0.0007 | -0.050 | 1494372 | yes |  |
| 1 ps, reltol 1e-5, trap | 0.0007 | -0.050 | 1494502 | yes |  |
| 1 ps, reltol 1e-5, gear | 0.0008 | -0.050 | 1494818 | yes |  |
| 1 ps, reltol 1e-6, trap | 0.0007 | -0.050 | 1501206 | yes |  |
| 1 ps, reltol 1e-6, gear | 0.0010 | -0.050 | 1504283 | yes |  |
| 2 ps, reltol 1e-3, trap | 0.0025 | -0.050 | 751791 | yes |  |
| 2 ps, reltol 1e-3, gear | 0.0026 | -0.150 | 751791 | no | offset (2 of 4) |
| 2 ps, reltol 1e-4, trap | 0.0010 | -0.050 | 751791 | yes |  |
| 2 ps, reltol 1e-4, gear | 0.0017 | -0.150 | 751801 | no | offset (2 of 4) |
| 2 ps, reltol 1e-5, trap | 0.0017 | -0.050 | 759211 | no | retried (1 of 4) |
| 2 ps, reltol 1e-5, gear | 0.0032 | -0.150 | 755060 | no | offset (2 of 4) |
| 2 ps, reltol 1e-6, trap | 0.0042 | -0.050 | 769898 | no | retried (1 of 4) |
| 2 ps, reltol 1e-6, gear | 0.0103 | -0.100 | 773767 | yes |  |
| 3 ps, reltol 1e-3, trap | 0.0077 | -0.100 | 505241 | yes |  |
| 3 ps, reltol 1e-3, gear | 0.0080 | -0.350 | 505244 | no | offset (2 of 4) |
| 3 ps, reltol 1e-4, trap | 0.0086 | -0.100 | 505252 | yes |  |
| 3 ps, reltol 1e-4, gear | 0.0079 | -0.350 | 505575 | no | offset (2 of 4) |
| 3 ps, reltol 1e-5, trap | 0.0096 | -0.100 | 507338 | yes |  |
| 3 ps, reltol 1e-5, gear | 0.0166 | -0.300 | 509747 | no | offset (2 of 4) |
| 3 ps, reltol 1e-6, trap | 0.0054 | -0.050 | 521773 | yes |  |
| 3 ps, reltol 1e-6, gear | 0.0135 | -0.150 | 534325 | no | offset (1 of 4) |
| 5 ps, reltol 1e-3, trap | 0.1076 | -0.250 | 306611 | no | jitter (2 of 4), offset (2 of 4) |
| 5 ps, reltol 1e-3, gear | 0.0867 | -0.750 | 306623 | no | jitter (2 of 4), offset (3 of 4) |
| 5 ps, reltol 1e-4, trap | 0.1029 | -0.250 | 306628 | no | jitter (2 of 4), offset (2 of 4) |
| 5 ps, reltol 1e-4, gear | 0.0816 | -0.800 | 307239 | no | jitter (2 of 4), offset (2 of 4) |
| 5 ps, reltol 1e-5, trap | 0.0521 | -0.250 | 311171 | no | jitter (1 of 4), offset (1 of 4) |
| 5 ps, reltol 1e-5, gear | 0.0404 | -0.400 | 314755 | no | offset (2 of 4) |
| 5 ps, reltol 1e-6, trap | 0.0121 | -0.100 | 330183 | yes |  |
| 5 ps, reltol 1e-6, gear | 0.0182 | -0.250 | 350725 | no | offset (2 of 4) |
| 10 ps, reltol 1e-3, trap | 0.0918 | -0.650 | 159114 | no | jitter (2 of 4), offset (2 of 4) |
| 10 ps, reltol 1e-3, gear | 0.0919 | -1.450 | 159073 | no | jitter (2 of 4), offset (3 of 4) |
| 10 ps, reltol 1e-4, trap | 0.1830 | -0.550 | 159676 | no | jitter (4 of 4), offset (2 of 4) |
| 10 ps, reltol 1e-4, gear | 0.3049 | -1.300 | 159826 | no | jitter (3 of 4), offset (2 of 4) |
| 10 ps, reltol 1e-5, trap | 0.1707 | -0.350 | 166186 | no | jitter (3 of 4), offset (2 of 4) |
| 10 ps, reltol 1e-5, gear | 0.1195 | -0.800 | 174480 | no | jitter (3 of 4), offset (3 of 4) |
| 10 ps, reltol 1e-6, trap | 0.0169 | -0.200 | 199318 | no | offset (1 of 4) |
| 10 ps, reltol 1e-6, gear | 0.0187 | -0.350 | 227361 | no | offset (2 of 4) |

## Choice

Chosen: a maximum step of 5 ps, reltol 1e-6 and the trap method, with 330183 time steps over the 4 sweeps, a worst jitter of 0.0121 ps and a worst offset difference of -0.100 ps.

[simulator.constraint] in stela/spec.toml holds these settings.

Generated by `python -m stela.verify.jitter --jobs 5 --out reports/jitter_tt.md`.
