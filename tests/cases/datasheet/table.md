| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| all current the block draws from VDD and the output loads, at the worst full-scale point | at most 250 | 77.178 | uA | fast_hot_high | 76.926 | 77.178 | met on the schematic |
| max deviation from the best-fit x*w plane, both inputs over +-80 % FS | at most 1 | 0.022591 | % FS | slow_cold_high | 0.0088516 | 0.022591 | met on the schematic |
| coherent FFT, x a 100 kHz sine at 80 % FS, w at 80 % FS | at most -40 | -87.924 | dB | slow_hot_low | -97.803 | -87.924 | met on the schematic |
| full-scale sine output in rms over the .noise output noise integrated from 1 Hz to 1 MHz | at least 60 | 71.876 | dB | slow_cold_low | 71.876 | 71.902 | met on the schematic |
| -3 dB, x to output, w at full scale | at least 20 | 59.932 | MHz | slow_hot_low | 59.932 | 108.24 | met on the schematic |
| output offset at x = w = 0, mean +- 3 sigma over mismatch, at typical and at the two hot corners where degeneration loses most margin | at least -2, at most 2 | -1.7841 | % FS | fast_hot_high, 3sigma of 40 samples | -1.7841 | 1.7161 | met on the schematic |
| largest VCE of any npn13G2 over the sweep | at most 1.5 | 0.77272 | V | slow_cold_high | 0.62601 | 0.77272 | met on the schematic |
| largest VCE of any npn13G2 | at most 1.5 | 0.77272 | V | slow_cold_high | 0.62601 | 0.77272 | met on the schematic |
| largest VCE of any npn13G2 over the transient | at most 1.5 | 0.77272 | V | slow_cold_high | 0.62601 | 0.77272 | met on the schematic |
| largest VCE of any npn13G2 at the operating point | at most 1.5 | 0.77272 | V | slow_cold_high | 0.62601 | 0.77272 | met on the schematic |
| largest VCE of any npn13G2 at the operating point | at most 1.5 | 0.77272 | V | slow_cold_high | 0.62601 | 0.77272 | met on the schematic |
| area | at most 10000 |  | um2 |  |  |  | not measured (stretch) |
| w to output with x = 0 | at most -50 | -170.62 | dB | fast_cold_high | -211 | -170.62 | met on the schematic (stretch) |
| at 1 MHz | at least 40 | 42.797 | dB | slow_hot_high | 42.797 | 46.427 | met on the schematic (stretch) |
| the thd row's stimulus over 40 fixed mismatch seeds at typical, every sample | at most -40 | -89.472 | dB | typ sample 16 | -92.848 | -89.472 | met on the schematic |
