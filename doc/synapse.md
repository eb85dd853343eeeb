<!-- Written by python -m medrin.analysis.datasheet from doc/synapse.in.md and the signoff values. Edit those and regenerate, not this file. -->
# Synapse datasheet

The synapse is a four-quadrant current-mode translinear multiplier on IHP SG13G2. The driver sinks the two inputs
as current pairs, x into the quad's tails and w into the diode pair, and the block returns the product as a
differential output current, IOUTN - IOUTP = 2 I_X x w. The sizing note describes the circuit and how we sized it.

This datasheet gives the ports and operating conditions, the figure of every row of the locked specification at
every corner, and plots of the dc transfer, the harmonics and the x response. The sections after the plots describe
the benches and the studies behind the distortion, noise, breakdown and model-range figures. The synapse layout is
not drawn yet, so the area row has no figure.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V nominal |
| VSS | supply | ground and substrate |
| XP, XN | current out | quad tails; the driver sinks I_X(1 + x) and I_X(1 - x) |
| WP, WN | current out | w pair emitters; the driver sinks I_W(1 + w) and I_W(1 - w) |
| IBIAS | current out | the driver sinks the bias current |
| IOUTP, IOUTN | current in | the output pair, each held at VDD/2 by the load |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 2.97 V to 3.63 V |
| Temperature | -20 C to 85 C |
| Process | typical, and the slow and fast MOS and HBT sections together |
| Bias current | 10 uA |
| Tail current I_X | 10 uA, so full scale is 20 uA |
| w pair current I_W | 10 uA |

The driver's sinks see these pin voltages over the nine corners at x = w = 0 and at x, w = +-0.8, and must hold
their current down to the compliance:

| Pins | Pin voltage | Sink compliance |
|---|---|---|
| XP, XN | 0.680 V to 0.868 V | 0.6 V |
| WP, WN | 1.145 V to 1.519 V | 1.0 V |
| IBIAS | 1.831 V to 2.647 V | |

The sizing note gives the runs behind these figures and an hv nmos sink that meets them. A sink whose current falls
by more than about 1 % at its compliance uses up the dc bench's gain margin.

IBIAS must be on whenever the x and w sinks run, so the driver enables it with or before them and removes it with or
after them. If the x and w sinks run while IBIAS is off, a quad VCE rises past the limit of the vce rows below when
IBIAS returns. Every bench holds IBIAS on from its first time point, so those rows assume this order.

The nine locked corners combine these conditions. The figures and plots below are given at each corner they are
run at.

## Figures at every corner

The tables of this section and the plots of the next come from one run of `signoff run signoff/synapse.toml` with
signoff 1.6c at commit 96b998b. Signoff's verdict on that run was OPEN. Every figure is on the schematic.

The table gives each row of the locked specification with its limit and its value at every corner. Worst is the
least value of a row with a lower limit and the greatest of a row with an upper limit. The offset row has both, and
its worst is the value nearest either limit. Where names the corner, and for a row over mismatch the sample or the
end of the spread. Rows marked stretch are goals beyond the binding rows. A blank cell is a corner at which the row
is not run.

| Row | Limit | Unit | typ | slow_cold_low | slow_cold_high | slow_hot_low | slow_hot_high | fast_cold_low | fast_cold_high | fast_hot_low | fast_hot_high | Worst | Where | Netlist |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| supply_current | at most 250 | uA | 77.02 | 76.84 | 76.99 | 76.93 | 77.04 | 76.96 | 77.11 | 77.06 | 77.17 | 77.17 | fast_hot_high | schematic |
| nonlinearity | at most 1 | % FS | 0.01418 | 0.02258 | 0.02259 | 0.01435 | 0.01432 | 0.01222 | 0.01223 | 0.008870 | 0.008851 | 0.02259 | slow_cold_high | schematic |
| thd | at most -40 | dB | -92.61 | -91.93 | -91.97 | -87.91 | -87.94 | -97.68 | -97.75 | -93.02 | -93.06 | -87.91 | slow_hot_low | schematic |
| dynamic_range | at least 60 | dB | 71.89 | 71.88 | 71.88 | 71.90 | 71.90 | 71.89 | 71.89 | 71.90 | 71.90 | 71.88 | slow_cold_low | schematic |
| bandwidth | at least 20 | MHz | 81.80 | 85.72 | 86.92 | 59.96 | 60.47 | 106.8 | 108.3 | 76.31 | 77.01 | 59.96 | slow_hot_low | schematic |
| offset | -2 to 2 | % FS | -1.728 to 1.515 |  |  |  | -1.725 to 1.511 |  |  |  | -1.729 to 1.515 | -1.729 | fast_hot_high, mean - 3 sigma | schematic |
| vce_dc | at most 1.5 | V | 0.7082 | 0.7727 | 0.7727 | 0.6430 | 0.6430 | 0.7608 | 0.7609 | 0.6260 | 0.6261 | 0.7727 | slow_cold_high | schematic |
| vce_offset | at most 1.5 | V | 0.7082 | 0.7727 | 0.7727 | 0.6430 | 0.6430 | 0.7608 | 0.7609 | 0.6260 | 0.6261 | 0.7727 | slow_cold_high | schematic |
| vce_thd | at most 1.5 | V | 0.7082 | 0.7727 | 0.7727 | 0.6430 | 0.6430 | 0.7608 | 0.7609 | 0.6260 | 0.6261 | 0.7727 | slow_cold_high | schematic |
| vce_noise | at most 1.5 | V | 0.7082 | 0.7727 | 0.7727 | 0.6430 | 0.6430 | 0.7608 | 0.7609 | 0.6260 | 0.6261 | 0.7727 | slow_cold_high | schematic |
| vce_ac | at most 1.5 | V | 0.7082 | 0.7727 | 0.7727 | 0.6430 | 0.6430 | 0.7608 | 0.7609 | 0.6260 | 0.6261 | 0.7727 | slow_cold_high | schematic |
| area (stretch) | at most 10000 | um2 |  |  |  |  |  |  |  |  |  | not measured |  |  |
| weight_feedthrough (stretch) | at most -50 | dB | -176.9 | -191.9 | -189.0 | -182.6 | -188.9 | -185.6 | -169.4 | -181.7 | -192.6 | -169.4 | fast_cold_high | schematic |
| psrr (stretch) | at least 40 | dB | 44.70 | 44.77 | 43.56 | 44.10 | 42.83 | 46.41 | 45.14 | 45.75 | 44.41 | 42.83 | slow_hot_high | schematic |
| thd_mismatch | at most -40 | dB | -88.93 |  |  |  |  |  |  |  |  | -88.93 | typ, sample 31 | schematic |

### Rows over mismatch

The offset row is judged on mean - 3 sigma and mean + 3 sigma of its mismatch samples at each of its three
corners, and the thd_mismatch row on every one of its samples at typ. The table above gives the offset's two ends and
the thd_mismatch row's worst sample. Here are the spread of each offset and the worst sample and the median of
thd_mismatch:

| Row | Corner | Samples | Mean - 3 sigma | Mean + 3 sigma | Unit |
|---|---|---|---|---|---|
| offset | typ | 40 | -1.728 | 1.515 | % FS |
| offset | slow_hot_high | 40 | -1.725 | 1.511 | % FS |
| offset | fast_hot_high | 40 | -1.729 | 1.515 | % FS |

| Row | Corner | Samples | Worst | Worst sample | Median | Unit |
|---|---|---|---|---|---|---|
| thd_mismatch | typ | 40 | -88.93 | 31 | -91.53 | dB |

### What the rows measure

Each row takes one figure that a bench's post script prints, named by bench and figure:

| Row | Bench figure | Measured as |
|---|---|---|
| supply_current | `dc.supply_current_ua` | all current the block draws from VDD and the output loads, at the worst full-scale point |
| nonlinearity | `dc.nonlinearity_pct_fs` | max deviation from the best-fit x\*w plane, both inputs over +-80 % FS |
| thd | `thd.thd_db` | coherent FFT, x a 100 kHz sine at 80 % FS, w at 80 % FS |
| dynamic_range | `noise.dynamic_range_db` | full-scale sine output in rms over the .noise output noise integrated from 1 Hz to 1 MHz |
| bandwidth | `ac.bandwidth_mhz` | -3 dB, x to output, w at full scale |
| offset | `offset.offset_pct_fs` | output offset at x = w = 0, mean +- 3 sigma over mismatch, at typical and at the two hot corners where degeneration loses most margin |
| vce_dc | `dc.vce_max_v` | largest VCE of any npn13G2 over the sweep |
| vce_offset | `offset.vce_max_v` | largest VCE of any npn13G2 |
| vce_thd | `thd.vce_max_v` | largest VCE of any npn13G2 over the transient |
| vce_noise | `noise.vce_max_v` | largest VCE of any npn13G2 at the operating point |
| vce_ac | `ac.vce_max_v` | largest VCE of any npn13G2 at the operating point |
| area (stretch) | `synapse.area_um2` |  |
| weight_feedthrough (stretch) | `ac.feedthrough_db` | w to output with x = 0 |
| psrr (stretch) | `ac.psrr_db` | at 1 MHz |
| thd_mismatch | `thd.thd_db` | the thd row's stimulus over 40 fixed mismatch seeds at typical, every sample |

The dc bench sweeps without mismatch, so the nonlinearity figures are without it. Mismatch in the w pair adds an x
feedthrough in proportion to x (1 - w^2), which no best-fit x\*w plane absorbs. Over mismatch at typ, most samples
deviate from the plane by more than the nonlinearity row allows.

## Plots

![dc transfer at typ](synapse_dc.png)

*The dc bench at typ in the signoff 1.6c run at commit 96b998b. On the left the output current IOUTN - IOUTP against
x for w from -0.8 to 0.8, on the right its deviation from the best-fit plane in x times w, in % of full scale.*

![harmonics at typ](synapse_thd.png)

*The thd bench at typ in the signoff 1.6c run at commit 96b998b. Harmonics 1 to 10 of the first record, in dB under
the fundamental, with the THD of harmonics 2 to 10 and the thd row's limit.*

![x to output at typ and slow_hot_low](synapse_ac.png)

*The ac bench at typ and slow_hot_low in the signoff 1.6c run at commit 96b998b, slow_hot_low being the corner of
least bandwidth in the figures above. The x-to-output response in dB relative to its level at the lowest frequency,
with w at full scale, and the -3 dB line.*

## Small-signal response

The ac bench drives the synapse through the ideal input sinks of the dc bench and sweeps each small-signal path from
1 kHz to 1 GHz. x to the output with w at full scale gives the bandwidth row, and w to the output with x at zero,
over the same path with x at full scale, gives the weight_feedthrough row as the largest ratio up to 20 MHz. VDD to
the output at x = w = 0.8, with the loads following VDD/2, gives the psrr row at 1 MHz as
20 log10((I_FS / VDD) / |dIout/dVDD|), and the largest VCE over the bench's four operating points gives the vce_ac
row.

On the matched schematic the two halves of the w path cancel down to ngspice's numerical floor, so the
weight_feedthrough figure says only that they cancel. Mismatch and the layout will set its real value.

The figures above are on the schematic, which has no wiring. The sizing study plans a route allowance on the quad's
collector and tail nets, and the tail pole it adds sets the x bandwidth. `python -m medrin.analysis.study ac --workers 4` at
commit 96b998b runs the bench at every corner on the schematic and with that allowance:

| Corner | Bandwidth, MHz | With allowance, MHz | Peaking with allowance, dB | At x = w = 0.8 with allowance, MHz | PSRR, dB | PSRR with allowance, dB |
|---|---|---|---|---|---|---|
| typ | 81.8 | 40.2 | 0.34 | 14.9 | 44.7 | 44.7 |
| slow_cold_low | 85.7 | 45.0 | 0.35 | 17.2 | 44.8 | 44.5 |
| slow_cold_high | 86.9 | 45.5 | 0.34 | 17.3 | 43.6 | 43.6 |
| slow_hot_low | 60.0 | 30.5 | 0.37 | 11.8 | 44.1 | 44.0 |
| slow_hot_high | 60.5 | 30.7 | 0.36 | 11.9 | 42.8 | 42.9 |
| fast_cold_low | 106.8 | 52.0 | 0.33 | 18.6 | 46.4 | 46.2 |
| fast_cold_high | 108.3 | 52.6 | 0.32 | 18.7 | 45.1 | 45.1 |
| fast_hot_low | 76.3 | 35.0 | 0.34 | 12.7 | 45.8 | 45.7 |
| fast_hot_high | 77.0 | 35.2 | 0.34 | 12.8 | 44.4 | 44.5 |

- The bandwidth row is worst at slow_hot_low. With the allowance it stands at 30.5 MHz, 10.5 MHz above the row, and
  the synapse layout must keep its routes inside the allowance to hold that margin.
- The bench also drives x at x = w = 0.8, where one tail carries 18 uA and the other 2 uA. The slow tail carries half
  of the x signal there, and the x bandwidth with the allowance falls to 11.8 MHz at slow_hot_low. No row
  judges this point, and the thd row's 100 kHz lies far below it.
- PSRR is least at slow_hot_high, 2.8 dB above the stretch row. The allowance hardly moves it.

On the matched schematic the two halves of the w path cancel, and the weight_feedthrough figure sits at ngspice's
numerical floor. `python -m medrin.analysis.study ac_mismatch --workers 4` at the same commit runs the bench over mismatch
seeds 1 to 40 at typ:

| Figure at typ | Least | Median | Greatest | Worst seed |
|---|---|---|---|---|
| w feedthrough, dB | -84.55 | -66.73 | -53.05 | 12 |
| Bandwidth, MHz | 80.16 | 81.87 | 83.33 | 13 |
| PSRR, dB | 43.72 | 44.60 | 45.39 | 17 |

Mismatch sets the feedthrough, and no sample reads above the stretch row's -50 dB. The worst lies 3.0 dB inside it.

Three cases in `tests/test_multiplier.py` hold the bench's figures against a second reading at typ:

- **Bandwidth.** On the netlist with the allowance the bench reads 40.19 MHz, and the study's own deck, which drives
  the tails from two current sources and reads the -3 dB point with ngspice's `meas`, reads 40.19 MHz. The test
  allows 1 %.
- **Feedthrough.** With XP's sink 1 % high, the w drive meets 0.01 I_X of tail difference at x = 0 and 2.01 I_X at
  x = 1, so the feedthrough is 20 log10(0.01 / 2.01), or -46.06 dB. The bench reads -46.06 dB, and the test allows
  0.1 dB.
- **Supply path.** A 100 kOhm resistor from VDD to the load that follows VDD/2 adds 5 uA/V of output, and the PSRR
  falls to 20 log10((20 uA / 3.3 V) / 5 uA/V), or 1.67 dB. The bench reads 1.64 dB, the synapse's own path making up
  the rest, and the test allows 0.1 dB.

The same file runs the supply case at x = 0, where the ripple cancels in IOUTN - IOUTP, and holds its PSRR at least
6 dB above that of the bench's point. `tests/test_measure.py` runs the bench deck on a kit-free stand-in with a
10 MHz pole, a known feedthrough and a known supply term, and `tests/test_response.py` holds the measurements on
synthetic responses, each with a case just past its row.

## Harmonic distortion

The thd bench drives x with a 100 kHz sine at 80 % FS through ideal input sinks, holds w at 80 % FS and the outputs
at VDD/2, and takes IOUTN - IOUTP. The transient settles for one period and keeps four, with the largest time step at
1/128 of a period. We read the distortion of that record in two ways:

- **First record.** ngspice's `linearize` puts the four periods on a uniform grid of 512 samples, and numpy's FFT
  gives harmonics 2 to 10 over the fundamental. This is the figure of the thd row.
- **Second record.** The simulator's own time points of the last three periods are spline-interpolated onto 600
  samples, and scipy's FFT gives the same sum. It shares the run but not the grid, the record length or the FFT.

The study tables of this and the following sections each come from one command run at commit 96b998b, with one
ngspice thread a run, and the command is given with each table. The design review gives each bench's time per
corner in its bench times, under R10.

From `python -m medrin.analysis.study thd --workers 4`:

| Corner | THD, first record, dB | THD, second record, dB | Difference, dB | Fundamental, uA | Quad VCE min, V |
|---|---|---|---|---|---|
| typ | -92.61 | -92.59 | 0.015 | 12.740 | 0.364 |
| slow_cold_low | -91.93 | -91.92 | 0.015 | 12.729 | 0.375 |
| slow_cold_high | -91.97 | -91.96 | 0.015 | 12.729 | 0.380 |
| slow_hot_low | -87.91 | -87.89 | 0.016 | 12.658 | 0.344 |
| slow_hot_high | -87.94 | -87.92 | 0.016 | 12.658 | 0.349 |
| fast_cold_low | -97.68 | -97.67 | 0.011 | 12.777 | 0.377 |
| fast_cold_high | -97.75 | -97.74 | 0.011 | 12.777 | 0.382 |
| fast_hot_low | -93.02 | -93.00 | 0.014 | 12.753 | 0.345 |
| fast_hot_high | -93.06 | -93.05 | 0.015 | 12.753 | 0.350 |

The study's worst corner is slow_hot_low, 47.9 dB under the thd row's limit. The two records agree within 0.02 dB
at every corner, against the 1 dB that `tests/test_multiplier.py` allows at typ. The first record reads about
0.015 dB lower because `linearize` interpolates linearly between the simulator's points. On the stand-in case of
`tests/test_measure.py`, whose second and third harmonics are known, the second record reads -39.117 dB against
-39.117 dB by hand, and the first -39.132 dB.

The post also prints the least VCE of any quad device over the record. It falls at the trough, x = +-0.8 with
w = 0.8, and `tests/test_multiplier.py` holds it within 5 mV of the dc operating point there at typ.

We chose the step with `python -m medrin.analysis.study thd_step --workers 4`, which runs the bench at typ with the same
record and a smaller largest step:

| Largest step, periods | THD, first record, dB | THD, second record, dB | ngspice, s |
|---|---|---|---|
| 1/64 | -92.551 | -92.510 | 1.9 |
| 1/128 | -92.608 | -92.593 | 3.1 |
| 1/256 | -92.620 | -92.616 | 5.8 |
| 1/512 | -92.623 | -92.620 | 10.2 |

At 1/128 both figures stand within 0.03 dB of the finest step at under a third of its time. The four runs shared the machine
with other runs, so their times are longer than the bench times of the design review. One period of settling is
enough. In a scratch run of six periods at 1/512 and typ, in the first sizing, every window from the first period
on gave the same THD within 1e-5 dB. That run is not kept as a command.

## Harmonic distortion over mismatch

The thd_mismatch row runs the thd bench over 40 fixed mismatch seeds at typ and judges every sample against the thd
row's limit. The rows over mismatch above give signoff's worst sample and median.
`python -m medrin.analysis.study thd_mismatch --workers 4` runs seeds 1 to 40 at typ and at slow_hot_low:

| Corner | Worst THD, dB | Worst seed | Median THD, dB | Worst second harmonic, dB | Samples past the limit |
|---|---|---|---|---|---|
| typ | -88.87 | 31 | -91.60 | -96.21 | 0 of 40 |
| slow_hot_low | -85.13 | 31 | -87.22 | -92.89 | 0 of 40 |

The study's worst figure at typ lies 0.06 dB from signoff's, and both put it at seed 31. Mismatch costs at most
3.7 dB of THD at either corner, and the second harmonic, which the matched schematic cancels to about -149 dB,
stays 56 dB under the limit. The netlist from the cells puts the bias mirror ahead of the quad, so each seed draws
other areas for the quad's units than it did up to b3e8334, when the worst sample was seed 16 at -89.49 dB.

With x on the diode pair, as in the first sizing, the same bench put 7 of 40 samples past the limit at typ, the
worst at -32.2 dB (seed 39), with a median of -45.2 dB (`thd_mismatch` at commit 1b74dc4). A VBE mismatch shifted
the pair's tanh argument by some theta, and tanh(atanh(x) + theta) is about x + theta (1 - x^2), so the second
harmonic was 0.468 times the record's mean output in every sample. With x on the tails the output is
I_XP T1(w) - I_XN T2(w), a straight line in the x currents, and at a fixed w mismatch leaves a gain error and an
offset.
`tests/test_multiplier.py` runs seed 39 at typ, which must meet the limit with its second harmonic under -60 dB.

The kit's npn13G2 takes mm_ok=0 to drop an instance's mismatch, and `python -m medrin.analysis.study mismatch_parts
--workers 4` splits the record's mean over the same 40 seeds at typ:

| Mismatch at typ | Mean output sigma, uA | Worst THD, dB | Samples past the limit |
|---|---|---|---|
| every device | 0.0399 | -88.87 | 0 of 40 |
| w pair matched | 0.0393 | -90.93 | 0 of 40 |
| quad matched | 0.0001 | -87.90 | 0 of 40 |

The quad now sets the whole mean, and the w pair's mismatch reaches it only through the quad's imbalance. In the
first sizing the mean's sigma was 0.222 uA, most of it from the x pair. Matching the w pair improves the worst THD
by 2.06 dB, while matching the quad leaves it 0.97 dB worse, and neither brings it back to the matched -92.61 dB.

## Noise and dynamic range

ngspice's `.noise` reads only node voltages, and a node held by a source carries none. The noise bench therefore
runs each output current through a 0 V source into its load and turns it into a node voltage with a 1 V/A
current-controlled source. `.noise` runs on the difference of the two nodes from 1 Hz to 1 MHz at 20 points a
decade, at x = w = 0 and at each of the eight combinations of x and w at 0 and full scale. The post integrates each
density squared over the band, takes the largest total and gives the dynamic range as the rms of a full-scale sine,
14.14 uA, over it. It fails on a total that is zero, negative or not finite.

From `python -m medrin.analysis.study noise --workers 4`:

| Corner | Noise at x = w = 0, nA rms | Largest noise, nA rms | Dynamic range, dB |
|---|---|---|---|
| typ | 2.538 | 3.598 | 71.89 |
| slow_cold_low | 2.538 | 3.604 | 71.88 |
| slow_cold_high | 2.538 | 3.604 | 71.88 |
| slow_hot_low | 2.541 | 3.593 | 71.90 |
| slow_hot_high | 2.540 | 3.593 | 71.90 |
| fast_cold_low | 2.537 | 3.599 | 71.89 |
| fast_cold_high | 2.537 | 3.599 | 71.89 |
| fast_hot_low | 2.540 | 3.595 | 71.90 |
| fast_hot_high | 2.540 | 3.595 | 71.90 |

The output noise is shot noise, and its hand figure comes from `medrin.analysis.sizing.output_noise`:

- Each tail's two collectors share a current held by its sink, so their shot noise reaches the difference as
  2q I_t (1 - w^2), or 2q 2 I_X (1 - w^2) over both tails.
- The w devices run into their sinks, so their shot noise becomes a base voltage that the quad's slope
  2 I_X x (1 - w^2) / (2 V_T) returns as 2q 2 I_X^2 x^2 (1 - w^2) / I_W.

The largest total is at x = +-1 and w = 0, where the two terms are equal, 2q 40 uA over 1 MHz, or 3.580 nA. The
bench reads 3.598 nA at typ, 0.5 % above it, and 2.538 nA against 2.532 nA at x = w = 0.
`tests/test_multiplier.py` holds both within 5 % at typ. With w at full scale every tail passes whole to one
collector and the shot-noise terms vanish, so the point the bench used to run flattered the dynamic range.

Two checks stand behind the bench itself:

- **Resistor into a short.** The noise bench with a 20 kOhm resistor from IOUTN to ground in place of the synapse
  reads 0.9109 nA at typ, against 0.9104 nA of thermal noise at 27 C (the same study run).
  `tests/test_measure.py` runs the bench deck on a kit-free stand-in of the same kind and holds it within 1 %.
- **Held output.** A deck that runs `.noise` on the held output nodes, with no sensing, reads a total of exactly
  zero, and the post fails on it (`tests/test_measure.py`).

## Breakdown

Every bench reports the largest VCE of any npn13G2, and each gives its own vce row in the figures above. All five
benches find it on the same device, the diode under the collector reference, whose VCE is its VBE and does not move
with the signal. It is greatest at the slow cold corners and least at the fast hot corners.

## Model range

The quad runs at about 57 nA a unit at x = w = 0, with a VBE of 0.48 V to 0.67 V over the corners. The kit states
its HBT model is fitted for VBE of 0.65 V to 0.96 V and VCE from 0.4 V. At the trough of the THD record the least
quad VCE is 0.344 V at slow_hot_low and 0.345 V at fast_hot_low, both at 85 C, so there the quad's figures rest on the
model's extrapolation in VCE as well as in VBE. The quad's collector sits at REF, inside its window, at every corner.
