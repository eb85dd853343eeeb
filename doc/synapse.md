# Synapse datasheet, draft

The synapse is a four-quadrant current-mode translinear multiplier on IHP SG13G2. The driver sinks the two inputs
as current pairs, and the block returns the product as a differential output current, IOUTN - IOUTP = 2 I_W x w.
The circuit and its sizing are described in the sizing note. This draft holds the signal-path figures of the
schematic, harmonic distortion and noise, with the two checks that stand behind each. The layout is not drawn yet,
so no figure here is after extraction, and the bandwidth, feedthrough and PSRR figures wait for the ac bench.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V nominal |
| VSS | supply | ground and substrate |
| XP, XN | current out | the driver sinks I_X(1 + x) and I_X(1 - x) |
| WP, WN | current out | the driver sinks I_W(1 + w) and I_W(1 - w) |
| IBIAS | current out | the driver sinks the bias current |
| IOUTP, IOUTN | current in | the output pair, each held at VDD/2 by the load |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 2.97 V to 3.63 V |
| Temperature | -20 C to 85 C |
| Process | typical, and the slow and fast MOS and HBT sections together |
| Bias current | 10 uA |
| x-pair current I_X | 20 uA |
| Weight current I_W | 10 uA, so full scale is 20 uA |

The nine locked corners combine these. Unless a section names another run, every figure below is on the schematic
at all nine, from one command run at commit 87d6d76 with one ngspice thread a run. The design review gives each
bench's time per corner in its bench times, under R10.

## Harmonic distortion

The thd bench drives x with a 100 kHz sine at 80 % FS through ideal input sinks, holds w at 80 % FS and the outputs
at VDD/2, and takes IOUTN - IOUTP. The transient settles for one period and keeps four, with the largest time step at
1/128 of a period. We read the distortion of that record in two ways:

- **First record.** ngspice's `linearize` puts the four periods on a uniform grid of 512 samples, and numpy's FFT
  gives harmonics 2 to 10 over the fundamental. This is the figure of the thd row.
- **Second record.** The simulator's own time points of the last three periods are spline-interpolated onto 600
  samples, and scipy's FFT gives the same sum. It shares the run but not the grid, the record length or the FFT.

From `python -m medrin.study thd --workers 1`:

| Corner | THD, first record, dB | THD, second record, dB | Difference, dB | Fundamental, uA |
|---|---|---|---|---|
| typ | -71.21 | -71.19 | 0.017 | 12.763 |
| slow_cold_low | -69.28 | -69.26 | 0.017 | 12.759 |
| slow_cold_high | -69.28 | -69.26 | 0.017 | 12.759 |
| slow_hot_low | -69.52 | -69.50 | 0.018 | 12.709 |
| slow_hot_high | -69.53 | -69.51 | 0.018 | 12.709 |
| fast_cold_low | -73.23 | -73.22 | 0.017 | 12.787 |
| fast_cold_high | -73.23 | -73.22 | 0.017 | 12.787 |
| fast_hot_low | -71.92 | -71.91 | 0.018 | 12.771 |
| fast_hot_high | -71.93 | -71.91 | 0.018 | 12.771 |

The two records agree within 0.02 dB at every corner, against the 1 dB that `tests/test_multiplier.py` allows at
typ. The first record reads 0.02 dB lower because `linearize` interpolates linearly between the simulator's
points. On the stand-in case of `tests/test_measure.py`, whose second and third harmonics are known, the second
record reads -39.117 dB against -39.117 dB by hand, and the first -39.132 dB.

The step was chosen from `python -m medrin.study thd_step --workers 1`, which runs the bench at typ with the same
record and a smaller largest step:

| Largest step, periods | THD, first record, dB | THD, second record, dB | ngspice, s |
|---|---|---|---|
| 1/64 | -71.220 | -71.158 | 2.9 |
| 1/128 | -71.206 | -71.188 | 5.6 |
| 1/256 | -71.200 | -71.196 | 7.0 |
| 1/512 | -71.199 | -71.198 | 11.9 |

At 1/128 both figures stand within 0.01 dB of the finest step at half its time. One period of settling is
enough. In a scratch run of six periods at 1/512 and typ, before the bench was fixed, every window from the first
period on gave the same THD within 1e-5 dB. That run is not kept as a command.

## Harmonic distortion over mismatch

The thd row is judged on the nominal schematic, as the specification writes it, and the figures above hold no
mismatch. With the kit's mismatch the symmetric schematic loses its cancellation of even harmonics, and the second
harmonic takes over. `python -m medrin.study thd_mismatch --workers 6` at commit 1b74dc4 runs the thd bench over
seeds 1 to 40 at typ:

- 7 of the 40 samples stand past -40 dB, the worst at -32.2 dB (seed 39), and the median is -45.2 dB.
- In every sample the second harmonic is 0.468 times the record's mean output.

The ratio shows the cause. A VBE mismatch shifts a pair's tanh argument by some theta, and
tanh(atanh(x) + theta) is about x + theta (1 - x^2). One theta gives both the mean and, through
x^2 = 0.32 - 0.32 cos(2 omega t) at 80 % FS, a second harmonic of 0.32 / 0.68 = 0.47 of the mean. Under mismatch the
thd row is therefore an offset row at w = 0.8: -40 dB needs the record's mean within 0.273 uA, or 1.36 % FS.

The mean's spread is 0.222 uA, 2.2 times the offset row's 0.099 uA at x = w = 0. In the analysis the x pair's
mismatch enters the output weighted by w, so the offset row at w = 0 cannot see it. The kit's npn13G2 takes
mm_ok=0 to drop an instance's mismatch, and `python -m medrin.study mismatch_parts --workers 7` at commit ba18f21
splits the spread over the same 40 seeds:

| Mismatch at typ | Mean output sigma, uA | Worst THD, dB | Samples past -40 dB |
|---|---|---|---|
| every device | 0.2218 | -32.19 | 7 of 40 |
| x pair matched | 0.1026 | -39.42 | 1 of 40 |
| quad matched | 0.2100 | -33.71 | 8 of 40 |

The x pair's 16 units a device give most of the spread, and the quad's 88 units alone already exceed the 0.091 uA
that -40 dB at 3 sigma allows. Since the spread of each part falls as the square root of its units, meeting that
would take roughly twice the quad's units and fifteen times the x pair's, which the sizing has not weighed against
area and bandwidth. `tests/test_multiplier.py` keeps seed 39 as an expected failure.

## Noise and dynamic range

ngspice's `.noise` reads only node voltages, and a node held by a source carries none. The noise bench therefore
runs each output current through a 0 V source into its load and turns it into a node voltage with a 1 V/A
current-controlled source. `.noise` runs on the difference of the two nodes, with w at full scale and x = 0, from
1 Hz to 1 MHz at 20 points a decade. The post integrates the density squared over the band and gives the dynamic
range as the rms of a full-scale sine, 14.14 uA, over the integrated noise. It fails on a total that is zero,
negative or not finite.

From `python -m medrin.study noise --workers 1`:

| Corner | Noise, nA rms | Shot-noise estimate, nA rms | Dynamic range, dB |
|---|---|---|---|
| typ | 3.115 | 3.100 | 73.14 |
| slow_cold_low | 3.118 | 3.100 | 73.13 |
| slow_cold_high | 3.118 | 3.100 | 73.13 |
| slow_hot_low | 3.114 | 3.100 | 73.14 |
| slow_hot_high | 3.114 | 3.100 | 73.14 |
| fast_cold_low | 3.114 | 3.100 | 73.14 |
| fast_cold_high | 3.114 | 3.100 | 73.14 |
| fast_hot_low | 3.113 | 3.100 | 73.15 |
| fast_hot_high | 3.113 | 3.100 | 73.15 |

The output noise is shot noise. With w at full scale the WP tail carries 2 I_W and the WN tail nothing. The two
collectors of the WP pair share a fixed tail, so their shot noise reaches the difference whole, 2q 2 I_W. The x
devices run into ideal sinks, so their shot noise becomes a base voltage that the quad's net transconductance
I_W w / V_T returns as 2q 2 I_W^2 w^2 / I_X. Together that is 2q 30 uA over 1 MHz, 3.100 nA, which
`medrin.sizing.output_noise` computes. The simulated figure stands 0.5 % above it at typ, and
`tests/test_multiplier.py` holds the two within 10 %. In `signoff sim signoff/synapse.toml noise --schematic
--corner typ` the density is 7.0 pA/sqrt(Hz) at 1 Hz and 3.1 pA/sqrt(Hz) from 1 kHz up, and what lies above the
1 kHz level adds 0.2 % to the noise power.

Two checks stand behind the bench itself:

- **Resistor into a short.** The noise bench with a 20 kOhm resistor from IOUTN to ground in place of the synapse
  reads 0.9109 nA at typ, against 0.9104 nA of thermal noise at 27 C (the same study run).
  `tests/test_measure.py` runs the bench deck on a kit-free stand-in of the same kind and holds it within 1 %.
- **Held output.** A deck that runs `.noise` on the held output nodes, with no sensing, reads a total of exactly
  zero, and the post fails on it (`tests/test_measure.py`).

## Breakdown

Every bench reports the largest VCE of any npn13G2. Over the thd transient and at the noise operating point it is
0.773 V at the slow cold corners and 0.626 V at the fast hot corners, against the 1.5 V row, in both study runs
above.
