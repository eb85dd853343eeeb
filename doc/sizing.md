# Synapse sizing

This note sizes the synapse schematic before any synapse layout is drawn. It gives the circuit, its operating points
over the nine locked corners, the offset and gain, the bandwidth remedies we compared, and the point we chose with
its margins. The layout and the extraction come later, so every figure here is on the schematic. The thd, noise and
ac figures are in the synapse datasheet.

Unless a line says otherwise, each table comes from one command run at commit 96b998b, where the netlist is built
from the signed-off cells (see Netlist from the cells). The `medrin.analysis.study` tables run ngspice 45 on the
kit's models, each run in its own folder and on one thread, with `--workers 4`. The analytic figures come from
`python -m medrin.analysis.sizing`, and the row figures from the whole `signoff run signoff/synapse.toml` at the same
commit or from `signoff sim signoff/synapse.toml BENCH --schematic` where a line says so.

## Design

The synapse is a Gilbert gain cell with every npn13G2 in a ground-referenced window and sg13_hv MOS devices taking
the supply range. x drives the quad's two tails and w the diode pair, so the output is a straight line in the x
currents for any mismatch sample (see Port roles below).

- **Bias.** The driver sinks 10 uA from IBIAS out of a diode of two hv pmos units (4 um / 2 um over two fingers,
  5 uA each). The same units mirror it into VB1 (6 units), into the collector reference (2 units) and into the
  booster bias (1 unit).
- **VB1.** Three diode-connected npn13G2 of 8 units each carry 10 uA below VB1, which therefore sits at three VBE.
  The w pair draws a constant 2 I_W from the same node.
- **w pair.** Two diode-connected devices of 8 units each, collector and base at VB1, emitters at WP and WN. The
  driver sinks I_W(1 + w) and I_W(1 - w), with I_W = 10 uA. The pair runs at the shunt's current density, so WP
  and WN sit two VBE above ground.
- **Quad.** Four devices of N_u = 88 separate units each. A (C1, base WP) and B (C2, base WN) share the XP tail,
  C (C1, base WN) and D (C2, base WP) the XN tail. The driver sinks I_X(1 + x) and I_X(1 - x) from the tails, with
  I_X = 10 uA.
- **Collector reference.** 10 uA through 185 squares of rppd (47 kohm) above a diode of two npn13G2 units gives REF,
  about 1.18 V at typ. The diode makes REF fall by about 1 mV/K, as the collector window does.
- **Regulated cascodes.** An hv nmos (20 um / 0.45 um, four fingers) takes each collector to its output. Its gate is
  driven by a booster: an hv nmos pair (8 um / 1 um) comparing the collector with REF, a 1 uA tail, an hv pmos
  mirror load (2 um / 1 um), and 400 fF of cap_cmim in series with 150 squares of rppd (38.4 kohm at 27 C) from
  the gate to ground. The two tails are one unit each of an hv nmos mirror whose diode of five units takes the
  booster bias, each unit 2 um / 2 um over four fingers.

No ideal element is in the block, and no instance carries m=. The netlist comes from `medrin/cells/multiplier.py`,
which reads the design point from `medrin/cells/synapse_sizing.toml`. `python -m medrin.analysis.sizing` writes that
file from the analysis, and reproduces it unchanged at 96b998b.

| Port | Direction | Function |
|---|---|---|
| VDD | supply | 3.3 V nominal, 2.97 V to 3.63 V |
| VSS | supply | ground and substrate |
| XP, XN | current out | quad tails; the driver sinks I_X(1 + x) and I_X(1 - x), I_X = 10 uA |
| WP, WN | current out | w pair emitters and quad bases; the driver sinks I_W(1 + w) and I_W(1 - w), I_W = 10 uA |
| IBIAS | current out | bias reference; the driver sinks 10 uA |
| IOUTP, IOUTN | current in | output pair, each held at VDD/2 by the load; IOUTN - IOUTP = 2 I_X x w |

### Netlist from the cells

The schematic is the circuit that the synapse layout will draw. Each primitive that the layout places is an
instance of the subcircuit that its own generator writes, and those subcircuits stand in the netlist ahead of the
synapse's own. Every one of them is a cell of signoff/synapse.toml, signed off there.

| Instance | Cell | Nets on its ports |
|---|---|---|
| XBIAS | hv_pmos_mirror_r2_6_2_1_f2 | IBIAS VB1 REF NB VDD |
| XQUAD | hbt_quad_nx88 | C1 WP XP C2 WN XN VSS |
| XWPAIR | hbt_pair_nx8 | VB1 VB1 WP VB1 VB1 WN VSS |
| XRREF | rppd_array_r2_w0p5_l46p25 | REF RD VSS |
| XTAILS | hv_nmos_mirror_r5_1_1_f4_w2 | NB TP TN VSS |
| XRZ | rppd_array_r2_2_w0p5_l37p5 | ZP VSS ZN VSS VSS |
| XCC | cmim_array_r2_2_s11p5 | GP ZP GN ZN VSS |

No primitive draws the other devices, so they keep lines of their own, with the finger split that the layout will
draw:

| Devices | Lines | Each |
|---|---|---|
| VB1 shunt | XQS1_1 to XQS3_8 | one npn13G2 unit, 8 a diode |
| reference diode | XQR1, XQR2 | one npn13G2 unit |
| booster input pairs | XMIP, XMFP, XMIN, XMFN | 8 um / 1 um, one finger |
| booster loads | XMLP, XMOP, XMLN, XMON | 2 um / 1 um, one finger |
| cascodes | XMCP, XMCN | 20 um / 0.45 um, four fingers of 5 um |

Up to b3e8334 the netlist wrote the bias mirror as single 4 um fingers, the booster tail mirror as one 10 um finger
with 2 um outputs, the damping capacitor as one plate of 16.3 um and each damping resistor as one segment of 75 um.
LVS merges parallel fingers and compares total width, so it could not tell. mos_mirror draws both mirror sections,
so we re-sized the netlist to what the signed-off cells draw and gave mos_mirror no new parameter. The sizing table
gained the finger counts (`mirror.fingers`, `booster.tail_fingers`), the capacitor's units of 11.5 um
(`booster.cc_units`, `booster.cc_side`) and the damping resistor's segments (`booster.rz_segments`), and we fitted
the analysis's devices of medrin/analysis/mos_fit.toml again at the drawn split. At 0.5 um the tail mirror's fingers
fit a threshold 21 mV lower in the diode and 17 mV lower in the tails than the single fingers did at typ.

`tests/test_consistency.py` flattens the synapse netlist and compares it device by device (model, finger width,
length, finger count and the net of each terminal) with the subcircuits of the listed cells and a typed list of
the devices above. Copies with one finger width changed, one finger count changed and one device on a wrong net
each fail and name the device, and so does the old tail mirror of single fingers.

The degeneration case of the study below has no primitive, since each quad device needs an emitter resistor of its
own. It writes the quad and the w pair as unit lines in the order of their subcircuits, so that each unit draws
the same mismatch sample as in the primitive. `tests/test_multiplier.py` holds the offset of two seeds equal on
both netlists with 1 mOhm of degeneration.

### Port roles

The first sizing drove x into the diode pair and w into the tails. Mismatch in the pair or the quad shifts each quad
pair's tanh argument by some theta, and with x on the pair tanh(atanh(x) + theta) is about x + theta (1 - x^2), a
second harmonic of x. Over 40 mismatch samples at typ that put 7 past the -40 dB THD row. With x on the tails the
output is I_XP T1(w) - I_XN T2(w), where T1 and T2 depend on w and the mismatch only, so at a fixed w mismatch gives
a gain error and an offset but no harmonic of x. The offset at x = w = 0 is unchanged, since the quad alone sets it.
The x path now runs through the tail node, whose pole is I_X / (2 pi n V_T C_tail), and the pair node carries only w.

## Operating points

At x = w = 0 (`python -m medrin.analysis.study op`):

| Corner | VB1 | WP | XP | C1 | REF | Quad VBC | Quad VCE | Supply, uA |
|---|---|---|---|---|---|---|---|---|
| typ | 2.014 | 1.342 | 0.753 | 1.187 | 1.183 | 0.156 | 0.434 | 77.0 |
| slow_cold_low | 2.225 | 1.483 | 0.809 | 1.243 | 1.243 | 0.240 | 0.433 | 76.8 |
| slow_cold_high | 2.225 | 1.483 | 0.810 | 1.249 | 1.244 | 0.235 | 0.438 | 77.0 |
| slow_hot_low | 1.795 | 1.196 | 0.696 | 1.124 | 1.122 | 0.072 | 0.427 | 76.9 |
| slow_hot_high | 1.796 | 1.197 | 0.697 | 1.130 | 1.123 | 0.067 | 0.433 | 77.0 |
| fast_cold_low | 2.190 | 1.460 | 0.798 | 1.233 | 1.232 | 0.226 | 0.435 | 77.0 |
| fast_cold_high | 2.190 | 1.460 | 0.799 | 1.239 | 1.233 | 0.221 | 0.440 | 77.1 |
| fast_hot_low | 1.745 | 1.163 | 0.680 | 1.109 | 1.105 | 0.054 | 0.429 | 77.1 |
| fast_hot_high | 1.746 | 1.164 | 0.681 | 1.115 | 1.106 | 0.049 | 0.434 | 77.2 |

VB1 moves by at most 2 mV between 2.97 V and 3.63 V at each temperature and process, against the 50 mV allowed.
At x = w = 0.8 (`op_full_scale`) the largest quad VBC is 0.276 V, at slow_cold_low, and the least quad VCE 0.344 V,
at slow_hot_low. The nodes are those of the first sizing within 1 mV, since the quad bases still sit two VBE up at
the shunt's density and the tails one VBE below them. The supply fell from 97.1 uA to 77.1 uA at typ when the VB1
branch came to feed a 20 uA pair in place of a 40 uA one.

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
when hot at the low supply, which is why REF now carries a diode. The w pair runs at the shunt's density of
1.25 uA a unit. Both once ran at twice that, and halving it lowered the quad bases by about 31 mV when cold and
opened the lower edge.

Every current source keeps more than 0.2 V above its saturation voltage at every corner (`op` and `op_full_scale`,
PSP vdss):

| Source | Least margin | At |
|---|---|---|
| VB1 mirror branch | 0.484 V | slow_cold_low |
| REF mirror branch | 1.465 V | slow_cold_low |
| booster bias branch | 1.943 V | slow_hot_low |
| booster tails | 0.259 V | slow_hot_low |
| booster output pmos | 0.618 V | slow_cold_low, x = w = 0.8 |

The cascodes are not current sources. Their margin is the window's upper edge, 0.127 V at slow_cold_low with
x = w = 0.8, which is less than the 0.2 V we keep for the sources. At x = w = 0 the analysis, whose VDS(sat) runs 15
to 80 mV above PSP's, gives 0.121 V.

## Input pins and the driver's sinks

Over the nine corners at x = w = 0 and at the four full-scale points x, w = +-0.8, the pins sit at (`medrin.analysis.study.
operating_point`):

| Pins | Least | Greatest |
|---|---|---|
| XP, XN | 0.680 V, fast_hot_low, x = w = 0 | 0.868 V, slow_cold_high, x = w = 0.8 |
| WP, WN | 1.145 V, fast_hot_low, x = w = -0.8 | 1.519 V, slow_cold_high, x = w = 0.8 |
| IBIAS | 1.836 V, slow_cold_low, x = w = -0.8 | 2.652 V, fast_hot_high, x = w = 0.8 |

The driver's sinks must hold their current with the pin as low as 0.6 V on XP and XN and 1.0 V on WP and WN.
We drove the dc bench through sg13_hv_nmos sinks that meet that compliance (`python -m medrin.analysis.study sinks`). Each
pin's sink mirrors 1:1 from a diode-connected copy, 4 um long, and is the narrowest width on a 0.1 um grid whose
vdss plus 50 mV stays within the compliance at 1.8 times the pin's bias at every corner (`sink_widths`): 1.1 um on
the W pins and 3.5 um on the X pins. The worst vdss plus 50 mV is 0.991 V on W and 0.597 V on X, both at
slow_hot_low.

| Corner | k, ideal sinks | k, hv nmos sinks | Nonlinearity, % FS, hv nmos sinks | Least sink margin, V |
|---|---|---|---|---|
| typ | 0.9957 | 0.9833 | 0.052 | 0.251 |
| slow_cold_low | 0.9951 | 0.9841 | 0.034 | 0.334 |
| slow_hot_low | 0.9893 | 0.9704 | 0.091 | 0.132 |
| fast_cold_low | 0.9986 | 0.9880 | 0.053 | 0.341 |
| fast_hot_low | 0.9967 | 0.9788 | 0.098 | 0.137 |

The high-supply corners agree with the low ones within 0.001 in k. k stays inside the dc bench's 5 % gate at every
corner, with 0.020 of it left at slow_hot_low. A run of `sink_widths` and `sinks` with 2 um sinks, before we set
the length to 4 um, gave 0.5 um and 1.7 um and a k of 0.946 at slow_hot_low, outside the gate, because such short
sinks carried several percent less than their copies at the edge. The datasheet must therefore ask for sinks that
hold their current within about 1 % at the edge, or the driver uses up the gain margin.

## Offset

At x = w = 0 the output error is (I_X/2)(d_A - d_B + d_C - d_D), where each d is a device's relative area error with
a sigma of 10 % per npn13G2 instance. One unit per device gives 15 % FS at 3 sigma, and N_u units give that over
sqrt(N_u). The row judges the mean and 3 sigma of 40 fixed seeds against 2 % FS, so we size with 2 % / 1.233. That
gives N_u >= 86, and we take 88, the first count from 86 whose ABBA array stays within 2:1. The planned 3 sigma is
1.60 % FS.

| Run | Samples | Corner | Mean, % FS | Sigma, % FS | Mean +- 3 sigma |
|---|---|---|---|---|---|
| analysis | | every corner | 0 | 0.533 | -1.60 to 1.60 |
| `signoff run` | 40 | typ | -0.107 | 0.540 | -1.73 to 1.51 |
| same | 40 | slow_hot_high | -0.107 | 0.539 | -1.72 to 1.51 |
| same | 40 | fast_hot_high | -0.107 | 0.541 | -1.73 to 1.52 |
| `signoff sim ... offset --schematic --samples 300` | 300 | typ | -0.020 | 0.537 | -1.63 to 1.59 |
| same | 300 | slow_hot_high | -0.020 | 0.536 | -1.63 to 1.59 |
| same | 300 | fast_hot_high | -0.021 | 0.537 | -1.63 to 1.59 |

The netlist from the cells puts the bias mirror ahead of the quad, so the kit draws the quad's areas at other places
of each seed's sequence and these seeds are a new draw. Up to b3e8334 the 40 samples gave a mean of -0.034 % FS and
a sigma of 0.583 % FS. Now the 40-sample sigma lies 1.3 % over the analysis and its mean 1.2 standard errors below
zero, both inside what 40 samples carry. The worst end, -1.73 % FS, leaves 0.27 % FS of the row. Over 300 samples
the sigma lies 0.7 % over the analysis. The offset does not depend on the corner, because it is a ratio of
saturation currents.

## Gain and degeneration

The dc bench fits IOUTN - IOUTP = k 2 I_X x w + c over x and w in +-0.8 and fails unless k lies within 5 % of +1.
The schematic gives k from 0.989 (slow_hot_low) to 0.999 (fast_cold) and at most 0.023 % FS of nonlinearity
(the dc bench of the whole `signoff run`). The quad's base current now comes out of the w pair's emitter currents, and
more of it on the side that carries less, so it narrows the split that the quad sees by 1/(1 + 2 r), with
r = I_X / (beta I_W). With the quad's alpha, `medrin.analysis.sizing.gain` puts k at 0.988 (slow_hot_low) to 0.998
(fast_cold), within 0.13 % of the dc bench at each corner. `tests/test_multiplier.py` holds the two within 0.3 % at
slow_hot_low, where the quad's current gain is least and the base current takes 0.80 % of the gain.
At x = w = 0.5 the output lies within 2 % of 5 uA at typ, as `tests/test_multiplier.py` checks.

Emitter degeneration buys no offset. With R_E in each quad device's emitter and the w pair degenerated to the same
current-resistance product, the small-signal gain falls by r_e/(r_e + R_E), with r_e = 2 V_T / I_X, and the offset
falls by the same factor (`python -m medrin.analysis.study degeneration`, R_E = 2 kohm, 10 seeds):

| Figure at typ | R_E = 0 | R_E = 2 kohm | Ratio | r_e/(r_e + R_E) |
|---|---|---|---|---|
| fitted k over +-0.8 | 0.9957 | 0.8288 | 0.832 | 0.721 |
| gain at x = w = 0.05 | 0.9952 | 0.7228 | 0.726 | 0.721 |
| rms offset, % FS | 0.661 | 0.480 | 0.726 | 0.721 |

The fitted k falls less than the small-signal gain, because the degenerated surface bends over the larger tails, so
it misses the factor by 15 %. In units of the small-signal gain the offset is unchanged, and R_E stays zero.

## Bandwidth

With w at full scale each tail's current passes whole through one quad device, and the x path has two poles: the
tail node, 1/gm of that device against its emitter and the tail wiring, and the collector node, the regulated
cascode's source against the quad collector capacitance. The pair node leaves the x path. The tail pole is
I_X / (2 pi n V_T C_tail), and I_X is fixed by i_fs, so the lever is the tail wiring. The x drive moves the two tails
in antiphase, so a capacitor from XP to XN counts twice.

### Wiring allowance

The quad's own wiring comes from signoff's extraction of hbt_quad_nx88 with the narrow emitter tracks (see the
primitives note, section Tail wiring): 401.75 fF on each collector net and 538.96 fF on each tail net, 117.85 fF of
which couples XP to XN. That is 2.28 fF, 3.06 fF and 0.67 fF a unit over the 176 units of a net. With this wiring
alone the analysis gives 32.1 MHz at slow_hot_low. The synapse's routes from the quad ports to the cascodes and the
tail drivers come on top. `python -m medrin.analysis.sizing` finds that 0.450 fF a unit, to ground on each collector and
tail net, takes slow_hot_low to 30 MHz, and we plan 0.4 fF a unit, 70 fF a net. The synapse layout must keep its
collector and tail nets within these figures:

| Net | Quad, fF | Routes, fF | Allowance, fF |
|---|---|---|---|
| C1, C2 to ground | 401.75 | 70.4 | 472.2 |
| XP, XN to ground, coupling included | 538.96 | 70.4 | 609.4 |
| XP to XN | 117.85 | 0 | 117.85 |

The remedy, bandwidth and damping tables below carry this allowance as capacitors on the schematic. At slow_hot_low
the analysis puts the tail pole at 40.0 MHz, the boosted collector at 43.8 MHz and the w node at 54.8 MHz.

### Remedies

We compared the remedies at slow_hot_low with x driven and w at full scale (`remedies` and the analysis):

| Case | ngspice, MHz | Peaking, dB | Analysis, MHz |
|---|---|---|---|
| plain cascode, allowed wiring | 22.7 | 0.00 | 22.5 |
| regulated cascode, allowed wiring, I_W = 5 uA | 30.5 | 0.37 | 30.2 |
| regulated cascode, allowed wiring, I_W = 10 uA | 30.5 | 0.37 | 30.2 |
| regulated cascode, allowed wiring, I_W = 20 uA | 30.5 | 0.37 | 30.2 |
| regulated cascode, no wiring | 60.0 | 0.26 | 60.3 |
| regulated cascode, XP to XN coupling taken to ground | 32.0 | 0.38 | 31.7 |
| no cascode, allowed wiring | 39.7 | 0.00 | 40.0 |

- The plain cascode's gate sits on a replica of it at the reference. Its collector pole holds the response near
  23 MHz.
- The regulated cascode lowers the collector node's impedance by the booster's gain. The booster loop closes against
  the cascode's own gm/C, so a bare capacitor at the booster output leaves it poorly damped. The 38 kohm in series
  with the capacitor adds a zero near 10 MHz, which keeps the peaking under 0.5 dB.
- The w-pair current does not move the x bandwidth, as expected with x on the tails.
- A quiet track between the emitter tracks would turn the XP to XN coupling into capacitance to ground. It buys
  1.5 MHz at the same size, but in the quad it added more to ground than it removed, so the quad has narrow emitter
  tracks instead.
- Without cascodes the collectors sit on the load's VDD/2. That removes the collector pole, but it would put the
  quad's collector capacitance of every synapse onto the shared output line of a row, so we record the case and keep
  the cascodes.

The analysis lands within 2 % of every ngspice figure in the remedy table. Over the nine corners (`bandwidth`) the
regulated cascode gives 30.5 MHz to 52.6 MHz:

| Corner | Bandwidth, MHz | Peaking, dB |
|---|---|---|
| typ | 40.2 | 0.34 |
| slow_cold_low | 45.0 | 0.35 |
| slow_cold_high | 45.5 | 0.34 |
| slow_hot_low | 30.5 | 0.37 |
| slow_hot_high | 30.7 | 0.36 |
| fast_cold_low | 52.0 | 0.33 |
| fast_cold_high | 52.6 | 0.32 |
| fast_hot_low | 35.0 | 0.34 |
| fast_hot_high | 35.2 | 0.34 |

### Away from x = 0

The bandwidth row drives x about zero. At x = w = 0.8 (`damping`) one tail carries 18 uA and the other 2 uA, and the
slow tail carries half of the x signal. Scaled from the 40.0 MHz tail pole at 10 uA, the two tails' poles sit near
8 MHz and 72 MHz at slow_hot_low, and the mean of two such single poles falls by 3 dB at about 12 MHz:

| Corner | Bandwidth at x = w = 0.8, MHz | Peaking, dB |
|---|---|---|
| typ | 14.9 | 0.22 |
| slow_cold_low | 17.2 | 0.24 |
| slow_hot_low | 11.8 | 0.25 |
| fast_cold_low | 18.6 | 0.20 |
| fast_hot_low | 12.7 | 0.20 |

The high-supply corners agree with the low ones within 0.1 MHz. No row judges this, and the THD row's 100 kHz is far
below it. It is the price of the port roles, since with x on the pair the pair node carried little capacitance.
At the THD point the weakest collector carries 3.6 uA and the peaking stays at 0.25 dB or less, so the booster stays
damped.

### w-pair current

The pair current no longer sets the x bandwidth, so `medrin.analysis.sizing.choose` takes the least of 5, 10 and 20 uA that
keeps the quad's base current error within 1 % at every corner and the hand dynamic range 6 dB above the row at the
noise bench's worst point:

| I_W | Base current error, slow_hot_low | Dynamic range, hand | w node pole, slow_hot_low |
|---|---|---|---|
| 5 uA | 1.59 % | 70.17 dB | 27.8 MHz |
| 10 uA | 0.80 % | 71.93 dB | 54.8 MHz |
| 20 uA | 0.40 % | 73.18 dB | 106.8 MHz |

We chose 10 uA. The pair runs at the shunt's density, so its current leaves the collector window unchanged. Each uA
of I_W costs 2 uA of supply through the VB1 branch, and against the first sizing's 20 uA x pair the choice saves
20 uA, 97.1 uA to 77.1 uA at typ in the `op` table.

![Feasible region in N_u and tail wiring](sizing.png)

The plot comes from `python doc/sizing_plot.py`. It shades the offset limit and the region under the analytic
30 MHz contour at slow_hot_low against the tail wiring a unit, with the coupling counted twice and the collector
nets at their allowance, and marks the quad as extracted and with the route allowance.

## Mirror ratios at their spread

The bias mirror's and the booster tail mirror's ratios reach the rows through the booster tails (bandwidth and
peaking), through NB (the tails' current and headroom), through the VB1 source (its headroom and the quad's bases)
and through the REF branch (the collector window). The primitives note tables each output's ratio at the synapse's
drain voltages and its spread over 40 mismatch seeds. `python -m medrin.analysis.spread --workers 4` takes the
widest 3-sigma spread of each case from that Monte Carlo and runs the synapse at every corner with the case's
branches at both ends of it, the units of those branches made 1 - 3 sigma and 1 + 3 sigma times as wide. It gives,
for each figure, the most of its margin that either end takes at any corner:

| Case | 3 sigma | Figure | Nominal at the corner | At the spread | Limit | Margin lost | Corner, end |
|---|---|---|---|---|---|---|---|
| booster tails | 15.22% | bandwidth, MHz | 30.525 | 29.541 | 20 | 9.3% | slow_hot_low, low |
| booster tails | 15.22% | peaking, dB | 0.366 | 0.381 | 1 | 2.4% | slow_hot_low, high |
| booster tails | 15.22% | MTP margin, V | 0.259 | 0.253 | 0.2 | 10.3% | slow_hot_low, high |
| booster tails | 15.22% | MTN margin, V | 0.259 | 0.253 | 0.2 | 10.3% | slow_hot_low, high |
| booster tails | 15.22% | MOP margin, V | 0.640 | 0.635 | 0.2 | 1.1% | slow_cold_low, high |
| booster tails | 15.22% | MON margin, V | 0.640 | 0.635 | 0.2 | 1.1% | slow_cold_low, high |
| booster bias | 2.96% | bandwidth, MHz | 30.525 | 30.355 | 20 | 1.6% | slow_hot_low, low |
| booster bias | 2.96% | MTP margin, V | 0.259 | 0.257 | 0.2 | 3.7% | slow_hot_low, high |
| booster bias | 2.96% | MTN margin, V | 0.259 | 0.257 | 0.2 | 3.7% | slow_hot_low, high |
| VB1 source | 2.40% | quad VBC max, V | 0.240 | 0.244 | 0.35 | 4.0% | slow_cold_low, high |
| VB1 source | 2.40% | quad VCE min, V | 0.427 | 0.421 | 0.3 | 5.1% | slow_hot_low, high |
| VB1 source | 2.40% | MPV1 margin, V | 0.484 | 0.480 | 0.2 | 1.6% | slow_cold_low, high |
| collector reference | 2.59% | cascode margin, V | 0.135 | 0.123 | 0 | 8.9% | slow_cold_low, high |
| collector reference | 2.59% | quad VBC max, V | 0.240 | 0.252 | 0.35 | 10.9% | slow_cold_low, low |
| collector reference | 2.59% | quad VCE min, V | 0.427 | 0.415 | 0.3 | 9.9% | slow_hot_low, low |
| collector reference | 2.59% | MTP margin, V | 0.259 | 0.249 | 0.2 | 16.8% | slow_hot_low, low |
| collector reference | 2.59% | MTN margin, V | 0.259 | 0.249 | 0.2 | 16.8% | slow_hot_low, low |
| collector reference | 2.59% | MOP margin, V | 0.640 | 0.626 | 0.2 | 3.2% | slow_cold_low, high |
| collector reference | 2.59% | MON margin, V | 0.640 | 0.626 | 0.2 | 3.2% | slow_cold_low, high |

The other 29 figures of the cases lose less than 1% of their margin.

The margins are those of the bandwidth row with the route allowance, the 1 dB of peaking of the review, the 0.2 V
above saturation that every current source keeps, the cascode's window edge and the quad's lower window edges. No
figure loses a third of its margin, so no mirror is mended. The most is 16.8 % of the booster tails' headroom, where
a REF branch 2.6 % low lowers the tails' sources. The tails' own 15 % spread takes 9.3 % of the bandwidth margin and
2.4 % of the peaking margin.

`tests/test_spread.py` holds the widened tails against an ideal source of the same extra tail current at
slow_hot_low. The two readings of the bandwidth agree within 0.5 % at both ends, and each end moves the bandwidth
the way its current does.

## What the netlist from the cells moved

Against the netlist of b3e8334, the figures moved as follows, each in the run named above and in the datasheet.

- **Booster tails.** The tail mirror's 0.5 um fingers run 3.1 % low at typ and 5.0 % low at slow_cold_low against
  their diode, and their saturation margin rose by 11 mV to 25 mV (0.247 V to 0.259 V at slow_hot_low). The analysis,
  fitted again at that split, now puts the tails' margin 0.183 V at the slow hot corners, 76 mV under PSP's.
- **Bandwidth.** With the allowance it fell by up to 0.4 MHz, most at the cold corners, and by 0.1 MHz at
  slow_hot_low, 30.6 MHz to 30.5 MHz. Without the allowance the signoff run reads 0.4 MHz less at the slow cold
  corners and 0.3 MHz more at the fast hot ones. The drawn tails carry less current than the single fingers did
  when cold and more when hot, which slows or speeds the booster. The capacitor of two 11.5 um units and the
  resistor of two segments move the damping network by under 0.5 %.
- **Offset and THD over mismatch.** The seeds draw anew, as described under Offset. The worst thd_mismatch sample
  at typ is now -88.93 dB (seed 31) against -89.47 dB (seed 16), and the 10-seed rms offset of the degeneration
  table 0.661 % FS against 0.568 % FS. Both lie inside the spread of their samples.
- **Route allowance.** The analysis's tail-wiring room for 30 MHz at slow_hot_low rose from 0.444 fF to 0.450 fF a
  unit. The plan stays at 0.4 fF.
- **Unchanged within rounding.** Every node voltage (within 1 mV), the supply current (within 0.1 uA), the nonlinearity, the
  fitted k, the VCE rows, the noise and dynamic range, the THD at every corner (within 0.06 dB) and the sink study.

## Chosen point and margins

| Figure | Chosen point | Limit or plan | Margin |
|---|---|---|---|
| N_u | 88 | 86 for offset | 2 units |
| offset, 40 samples, worst corner | 1.73 % FS | 2 % FS | 0.27 % FS |
| offset, 300 samples, worst corner | 1.63 % FS | 2 % FS | 0.37 % FS |
| bandwidth at slow_hot_low, allowed wiring | 30.5 MHz | 30 MHz planned, 20 MHz row | 0.5 MHz on the plan |
| peaking at slow_hot_low | 0.37 dB | 1 dB in the review | 0.63 dB |
| supply current, worst dc sweep point | 77.2 uA | 250 uA | 172.8 uA |
| nonlinearity | 0.023 % FS | 1 % FS | 0.98 % FS |
| fitted k | 0.989 to 0.999 | 1 +- 0.05 | 0.039 |
| largest npn13G2 VCE, dc sweep | 0.773 V | 1.5 V | 0.73 V |
| area estimate | 21,500 um2 | 10,000 um2 stretch | unmet |

The row figures come from the whole `signoff run` at 96b998b, and the 300-sample offset from `signoff sim ... offset
--schematic --samples 300` at the same commit. The bandwidth is the `remedies` figure with the route allowance on
the schematic. The ac bench reads 30.5 MHz there too, and 60.0 MHz without the allowance (`python -m
medrin.analysis.study ac`). The largest VCE belongs to the diode-connected devices, whose VCE is their VBE. The thd, thd_mismatch and dynamic range
figures are in the datasheet.

The area is an estimate from the unit count (`medrin.analysis.sizing.area`). The quad with one ring of dummies takes
15,560 um2 at the hbt_quad pitch, and the w pair, shunt, mirror, boosters, capacitors and resistors take the rest.
Under this kit's mismatch model the quad alone needs 4 x 86 units, so the 10,000 um2 stretch row stays unmet, and
N_u is not cut.

## Special cases

- At x = w = 0 a quad unit carries about 57 nA, and its VBE runs from 0.48 V (fast_hot_high) to 0.67 V
  (slow_cold_low) in the `op` table. That is below the 0.65 V to 0.96 V over which the kit states its HBT model is
  fitted, so the quad's figures rest on the model's extrapolation. At x = w = 0.8 the least quad VCE is 0.344 V at
  slow_hot_low, also below the 0.4 V from which the fit starts.
- The resistors and capacitors are typical in every locked corner. REF scales with the rppd sheet, so a sheet
  15 % high would move REF up by about 70 mV, which the cold, low-supply corner's 0.135 V upper margin absorbs.
- A tail at zero current leaves its emitters floating, and at the hot corners ngspice's default solver met singular
  matrices and spent minutes in gmin stepping. The benches use KLU, 1 Tohm shunts, an abstol of 10 fA, a gmin of
  1 fS and a starting guess with the w pins at 1.33 V. In a dc run at slow_hot_high in the first sizing, the default
  abstol left single sweep points 120 nA off, which read as 0.6 % FS of nonlinearity. Without the gmin line, single
  mismatch samples of the offset and thd benches failed to converge in the new roles. With it, 236 runs of the four
  benches at the nine corners, with 120 offset and 80 thd mismatch samples, all converged.
