# Synapse sizing

This note sizes the synapse schematic before any synapse layout is drawn. It gives the circuit, its operating points
over the nine locked corners, the offset and gain, the bandwidth remedies we compared, and the point we chose with
its margins. The layout, the extraction and the ac bench come later, so every figure here is on the schematic. The
thd and noise figures are in the datasheet draft.

Unless a line says otherwise, each table comes from one command run at commit 3f137d9. The `medrin.study` tables
run ngspice 45 on the kit's models, each run in its own folder. The analytic figures come from `python -m medrin.sizing`,
and the row figures from `signoff sim signoff/synapse.toml BENCH --schematic`.

## Design

The synapse is a Gilbert gain cell with every npn13G2 in a ground-referenced window and sg13_hv MOS devices taking
the supply range.

- **Bias.** The driver sinks 10 uA from IBIAS out of a diode of two hv pmos units (4 um / 2 um, 5 uA each). The same
  units mirror it into VB1 (10 units), into the collector reference (2 units) and into the booster bias (1 unit).
- **VB1.** Three diode-connected npn13G2 of 8 units each carry 10 uA below VB1, which therefore sits at three VBE.
  The x pair draws a constant 2 I_X from the same node.
- **x pair.** Two diode-connected devices of 16 units each, collector and base at VB1, emitters at XP and XN. The
  driver sinks I_X(1 + x) and I_X(1 - x), with I_X = 20 uA.
- **Quad.** Four devices of N_u = 88 separate units each. A (C1, XP, WP) and B (C2, XN, WP) share the WP tail, C
  (C1, XN, WN) and D (C2, XP, WN) the WN tail. The driver sinks I_W(1 +- w) from the tails, with I_W = 10 uA.
- **Collector reference.** 10 uA through 185 squares of rppd (47 kohm) above a diode of two npn13G2 units gives REF,
  about 1.18 V at typ. The diode makes REF fall by about 1 mV/K, as the collector window does.
- **Regulated cascodes.** An hv nmos (20 um / 0.45 um, four fingers) takes each collector to its output. Its gate is
  driven by a booster: an hv nmos pair (8 um / 1 um) comparing the collector with REF, a 1 uA tail, an hv pmos
  mirror load (2 um / 1 um), and 400 fF of cap_cmim in series with 40 kohm of rppd from the gate to ground.

No ideal element is in the block, and no instance carries m=. The netlist comes from `medrin/multiplier.py`, which
reads the design point from `medrin/synapse_sizing.toml`. `python -m medrin.sizing` writes that file from the
analysis, and reproduces it unchanged at 3f137d9.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V nominal, 2.97 V to 3.63 V |
| VSS | supply | ground and substrate |
| XP, XN | current out | x pair emitters; the driver sinks I_X(1 + x) and I_X(1 - x), I_X = 20 uA |
| WP, WN | current out | quad tails; the driver sinks I_W(1 + w) and I_W(1 - w), I_W = 10 uA |
| IBIAS | current out | bias reference; the driver sinks 10 uA |
| IOUTP, IOUTN | current in | output pair, each held at VDD/2 by the load; IOUTN - IOUTP = 2 I_W x w |

## Operating points

At x = w = 0 (`python -m medrin.study op`):

| Corner | VB1 | XP | WP | C1 | REF | Quad VBC | Quad VCE | Supply, uA |
|---|---|---|---|---|---|---|---|---|
| typ | 2.014 | 1.343 | 0.753 | 1.187 | 1.183 | 0.156 | 0.433 | 97.1 |
| slow_cold_low | 2.224 | 1.482 | 0.809 | 1.243 | 1.243 | 0.240 | 0.434 | 96.9 |
| slow_cold_high | 2.225 | 1.484 | 0.810 | 1.249 | 1.244 | 0.235 | 0.438 | 97.1 |
| slow_hot_low | 1.795 | 1.196 | 0.696 | 1.124 | 1.122 | 0.073 | 0.427 | 97.0 |
| slow_hot_high | 1.796 | 1.198 | 0.698 | 1.130 | 1.123 | 0.068 | 0.432 | 97.1 |
| fast_cold_low | 2.189 | 1.459 | 0.798 | 1.233 | 1.232 | 0.226 | 0.435 | 97.0 |
| fast_cold_high | 2.191 | 1.461 | 0.799 | 1.239 | 1.233 | 0.221 | 0.440 | 97.2 |
| fast_hot_low | 1.745 | 1.164 | 0.681 | 1.109 | 1.105 | 0.054 | 0.429 | 97.1 |
| fast_hot_high | 1.746 | 1.165 | 0.682 | 1.115 | 1.106 | 0.050 | 0.433 | 97.3 |

VB1 moves by at most 2 mV between 2.97 V and 3.63 V at each temperature and process, against the 50 mV allowed.
At x = w = 0.8 (`op_full_scale`) the largest quad VBC is 0.275 V and the least quad VCE 0.344 V, both at the slow
corners.

The analysis lands within 12 mV of every node in this table. It sets each collector equal to REF, so it does not
show the booster's few millivolts of offset.

## Collector window and headroom

The quad collector must stay below VDD/2 less the cascode's VDS(sat), and above both the quad base less 0.35 V and
the quad emitter plus 0.3 V. The margins below come from PSP's vdss in the `op` run, and from the analysis for the
lower edge.

| Corner | Upper edge margin | Lower edge margin |
|---|---|---|
| typ | 0.340 | 0.127 |
| slow_cold_low | 0.135 | 0.108 |
| slow_hot_low | 0.217 | 0.123 |
| fast_cold_low | 0.145 | 0.120 |
| fast_hot_low | 0.233 | 0.123 |

The high-supply corners have 0.3 V more at the upper edge. The window is narrowest when cold and the supply is low,
where it is about 0.24 V wide. A flat I R reference, which we tried first, left the cascodes close to the triode edge
when hot at the low supply, which is why REF now carries a diode. Halving the density of the x pair and the shunt
lowered the quad bases when cold, by about 31 mV in the analysis, and opened the lower edge.

Every current source keeps more than 0.2 V above its saturation voltage at every corner (`op`, PSP vdss):

| Source | Least margin | At |
|---|---|---|
| VB1 mirror branch | 0.481 V | slow_cold_low |
| REF mirror branch | 1.462 V | slow_cold_low |
| booster bias branch | 1.905 V | slow_cold_low |
| booster tails | 0.247 V | slow_hot_low |
| booster output pmos | 0.617 V | slow_cold_low, x = w = 0.8 |

The cascodes are not current sources. Their margin is the window's upper edge, 0.127 V at slow_cold_low with
x = w = 0.8, which is less than the 0.2 V we keep for the sources. At x = w = 0 the analysis, whose VDS(sat) runs 15
to 80 mV above PSP's, gives 0.121 V.

Pin voltages over the corners at x = w = 0 and 0.8 are 1.145 V to 1.484 V on XP and XN and 0.681 V to 0.820 V on WP
and WN (`op`, `op_full_scale`), and 1.83 V to 2.65 V on IBIAS (`medrin.study.operating_point` at the same points).
The driver's sinks must hold their current with the pin as low as 1.0 V on XP and XN and 0.6 V on WP and WN.

We drove the dc bench through sg13_hv_nmos sinks at that edge (`python -m medrin.study sinks`, commit 78e48ab). Each
pin's sink mirrors 1:1 from a diode-connected copy, 2 um long, and is the narrowest width whose vdss plus 50 mV stays
within the edge at 1.8 times the pin's bias at every corner: 1.7 um on the W pins and 1.0 um on the X pins.

| Corner | k, ideal sinks | k, hv nmos sinks | Nonlinearity, % FS, hv nmos sinks | Least sink margin, V |
|---|---|---|---|---|
| typ | 0.9974 | 0.9708 | 0.128 | 0.261 |
| slow_cold_low | 0.9971 | 0.9741 | 0.090 | 0.349 |
| slow_hot_low | 0.9931 | 0.9531 | 0.238 | 0.140 |
| fast_cold_low | 0.9992 | 0.9773 | 0.116 | 0.353 |
| fast_hot_low | 0.9980 | 0.9601 | 0.245 | 0.144 |

The high-supply corners agree with the low ones within 0.001 in k. k stays inside the dc bench's 5 % gate at every
corner, but at slow_hot_low it keeps only 0.003 of it. In the width search behind those sizes, such short sinks
carried 3 to 5 % less than their copies at the edge, and that error reaches the w scale directly. The datasheet must
therefore ask for sinks that hold their current within about 1 % at the edge, or the driver uses up the gain margin.

## Offset

At x = w = 0 the output error is (I_W/2)(d_A - d_B + d_C - d_D), where each d is a device's relative area error with
a sigma of 10 % per npn13G2 instance. One unit per device gives 15 % FS at 3 sigma, and N_u units give that over
sqrt(N_u). The row judges the mean and 3 sigma of 40 fixed seeds against 2 % FS, so we size with 2 % / 1.233. That
gives N_u >= 86, and we take 88, the first count from 86 whose ABBA array stays within 2:1. The planned 3 sigma is
1.60 % FS.

| Run | Samples | Corner | Mean, % FS | Sigma, % FS | Mean +- 3 sigma |
|---|---|---|---|---|---|
| analysis | | every corner | 0 | 0.533 | -1.60 to 1.60 |
| `signoff sim ... offset --schematic` | 40 | typ | 0.072 | 0.454 | -1.29 to 1.43 |
| same | 40 | slow_hot_high | 0.072 | 0.453 | -1.29 to 1.43 |
| same | 40 | fast_hot_high | 0.072 | 0.454 | -1.29 to 1.43 |
| `signoff sim ... offset --schematic --samples 300` | 300 | typ | 0.020 | 0.497 | -1.47 to 1.51 |
| same | 300 | slow_hot_high | 0.020 | 0.496 | -1.47 to 1.51 |
| same | 300 | fast_hot_high | 0.020 | 0.497 | -1.47 to 1.51 |

The 300-seed sigma lies 7 % under the analysis, 1.7 times the 4 % standard error of a sigma from 300 samples. The
first 40 seeds happen to sit lower still. The offset does not depend on the corner, because it is a ratio of
saturation currents.

## Gain and degeneration

The dc bench fits IOUTN - IOUTP = k 2 I_W x w + c over x and w in +-0.8 and fails unless k lies within 5 % of +1.
The schematic gives k from 0.993 (slow_hot_low) to 0.999 (fast_cold) and at most 0.024 % FS of nonlinearity
(`signoff sim ... dc --schematic`). The analysis (`medrin.sizing.gain` with the quad's current gain of 250 at
slow_hot_low to 1,400 at fast_cold_low) puts k at 0.996 to 0.999, since only the quad's alpha lowers it. At
x = w = 0.5 the output lies within 2 % of 5 uA at typ, as `tests/test_multiplier.py` checks.

Emitter degeneration buys no offset. With R_E in each quad device's emitter and the x pair degenerated to the same
current-resistance product, the small-signal gain falls by r_e/(r_e + R_E), with r_e = 2 V_T / I_W, and the offset
falls by the same factor (`python -m medrin.study degeneration`, R_E = 2 kohm, 10 seeds):

| Figure at typ | R_E = 0 | R_E = 2 kohm | Ratio | r_e/(r_e + R_E) |
|---|---|---|---|---|
| fitted k over +-0.8 | 0.9974 | 0.8303 | 0.832 | 0.721 |
| gain at x = w = 0.05 | 0.9980 | 0.7254 | 0.727 | 0.721 |
| rms offset, % FS | 0.467 | 0.339 | 0.726 | 0.721 |

The fitted k falls less than the small-signal gain, because the degenerated surface bends over the larger tails, so
it misses the factor by 15 %. In units of the small-signal gain the offset is unchanged, and R_E stays zero.

## Bandwidth remedies

At N_u = 88 the collector and x nodes carry 176 units each, and 3.4 fF of wiring per unit puts 0.6 pF more on each.
We compared the remedies at slow_hot_low with that wiring, x driven and w at full scale (`remedies` and the analysis):

| Case | ngspice, MHz | Peaking, dB | Analysis, MHz |
|---|---|---|---|
| plain cascode, I_X = 10 uA | 19.6 | 0.00 | 19.5 |
| plain cascode, I_X = 20 uA | 24.8 | 0.00 | 24.3 |
| plain cascode, I_X = 40 uA | 27.5 | 0.00 | 26.7 |
| regulated cascode, I_X = 10 uA | 26.3 | 0.38 | 26.1 |
| regulated cascode, I_X = 20 uA | 34.9 | 0.46 | 34.1 |
| regulated cascode, I_X = 40 uA | 39.8 | 0.48 | 38.8 |
| no cascode, I_X = 20 uA | 65.7 | 0.00 | 66.0 |

- The plain cascode's gate sits on a replica of it at the reference. Raising I_X moves the x pole up, but the
  collector pole then holds the response below 28 MHz.
- The regulated cascode lowers the collector node's impedance by the booster's gain. The booster loop closes against
  the cascode's own gm/C, so a bare capacitor at the booster output leaves it poorly damped. The 40 kohm in series
  with the capacitor adds a zero near 10 MHz, which keeps the peaking under 0.5 dB.
- Without cascodes the collectors sit on the load's VDD/2. That removes the collector pole, but it would put the
  quad's collector capacitance of every synapse onto the shared output line of a row, so we record the case and keep
  the cascodes.
- An npn13G2 common-base cascode gave 32.6 MHz at I_X = 20 uA in the probe that the architecture note reports
  (section "Offset and bandwidth are the contested rows"). Its collector would sit at the load's VDD/2, which
  follows VDD, so we did not run it again.

We chose the regulated cascode with I_X = 20 uA, the least x-pair current that reaches 30 MHz with the booster. It
gives 34.9 MHz with 0.46 dB of peaking at slow_hot_low, and 34.9 MHz to 59.1 MHz over the nine corners (`bandwidth`).
At the THD point, x = w = 0.8, the weakest collector carries 3.6 uA and the peaking stays at 0.32 dB or less
(`damping`). The analysis lands within 5 % of every ngspice figure in the remedy table.

![Feasible region in N_u and I_X](sizing.png)

The plot comes from `python doc/sizing_plot.py`. It shades the offset limit and the region under the analytic
30 MHz contour at slow_hot_low, and marks the chosen point.

## Chosen point and margins

| Figure | Chosen point | Limit or plan | Margin |
|---|---|---|---|
| N_u | 88 | 86 for offset | 2 units |
| offset, 40 samples, worst corner | 1.43 % FS | 2 % FS | 0.57 % FS |
| offset, 300 samples, worst corner | 1.51 % FS | 2 % FS | 0.49 % FS |
| bandwidth at slow_hot_low, estimated wiring | 34.9 MHz | 30 MHz planned, 20 MHz row | 4.9 MHz |
| peaking | 0.46 dB | 1 dB | 0.54 dB |
| supply current, worst full-scale point | 97.3 uA | 250 uA | 153 uA |
| nonlinearity | 0.024 % FS | 1 % FS | 0.98 % FS |
| fitted k | 0.993 to 0.999 | 1 +- 0.05 | 0.043 |
| largest npn13G2 VCE, dc sweep | 0.773 V | 1.5 V | 0.73 V |
| area estimate | 22,400 um2 | 10,000 um2 stretch | unmet |

The row figures come from `signoff sim ... dc --schematic` and `offset --schematic` at 3f137d9. The largest VCE
belongs to the diode-connected devices, whose VCE is their VBE.

The area is an estimate from the unit count. The quad with one ring of dummies takes 15,560 um2 at the hbt_quad
pitch, and the x pair, shunt, mirror, boosters, capacitors and resistors take the rest. Under this kit's mismatch
model the quad alone needs 4 x 86 units, so the 10,000 um2 stretch row stays unmet, and N_u is not cut.

## Special cases

- At x = w = 0 a quad unit carries about 57 nA, and its VBE runs from 0.48 V (fast_hot_high) to 0.67 V
  (slow_cold_low) in the `op` table. That is below the 0.65 V to 0.96 V over which the kit states its HBT model is
  fitted, so the quad's figures rest on the model's extrapolation.
- The resistors and capacitors are typical in every locked corner. REF scales with the rppd sheet, so a sheet
  15 % high would move REF up by about 70 mV, which the cold, low-supply corner's 0.135 V upper margin absorbs.
- A tail at zero current leaves its emitters floating, and at the hot corners ngspice's default solver met singular
  matrices and spent minutes in gmin stepping. The benches use KLU, 1 Tohm shunts, an abstol of 10 fA and a starting
  guess. In a dc run at slow_hot_high before 3f137d9, the default abstol left single sweep points 120 nA off, which
  read as 0.6 % FS of nonlinearity.
