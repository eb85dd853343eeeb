Design review
=============

This is our table of the design review of the synapse plan. Each finding in
that review, section Findings, has one row here. A row gives the case that
fails, its severity, the fix we adopted in the plan and the test or run that
covers it. So far the project holds the ``hbt_pair`` and ``hbt_quad``
primitives, the sg13_hv mirror, the rppd and cap_cmim arrays, the guard rings,
the sized synapse schematic built from those cells with its dc, offset, thd,
noise and ac benches, their pytest files, seven planted faults and a signoff
run of drc, lvs and pex on fifteen cells. The synapse rows run on its
schematic, as its layout is not drawn yet. Where the covering test belongs to a part we have not
built yet, the row says so and names the part. The runs named here are those of
the sizing note and the synapse datasheet, at commit 96b998b unless a row
names another.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **R1** The output mirror limits bandwidth
     - An hv pmos mirror that folds the two output currents puts its pole in
       the x path. The 20 um x 4 um mirror reached only 16.6 to 18.3 MHz at
       slow_hot_low before extraction, and a mirror small enough to be fast
       adds about 1.1 % FS of offset at 3 sigma.
     - High
     - The synapse now gives a differential current pair, and the neuron
       subtracts the two currents once per row. Bandwidth is planned at the
       slow and hot corners, which are the worst.
     - The ac bench, whose bandwidth row ``signoff run`` judges on the
       schematic at every corner. It reads 60.0 MHz at slow_hot_low and
       60.5 MHz at slow_hot_high, 40.0 and 40.5 MHz above the row. With the
       sizing study's route allowance, ``python -m medrin.analysis.study ac``
       gives 30.5 and 30.7 MHz, margins of 10.5 and
       10.7 MHz. Not yet built: the same bench after extraction.
   * - **R2** Offset sized with no margin
     - The quad alone sets the offset at x = w = 0, and the 30-seed probe read
       4 to 6 % below the analytic figure. A design sized to exactly 2 % with
       R_E = 2 kOhm and N_u = 27 gives 2.10 % FS for the quad, and a
       40-sample estimate is itself about 11 % uncertain.
     - High
     - The sizing study takes N_u from the analytic sigma at the hot corners
       with a factor of 1.18. The mirror is out of the signal path.
     - The offset bench: its 40-sample row in CI at typ, slow_hot_high and
       fast_hot_high, and ``signoff sim ... offset --schematic --samples 300``
       at those corners outside CI, set against the sizing figure in the
       sizing note. ``tests/test_sizing.py`` holds N_u = 85 failing the sizing
       rule and 86 passing it. ``tests/test_symmetry.py`` compares the
       quad-alone offset sigma over 40 seeds with the analytic figure.
   * - **R3** Offset sampled only at typical
     - The emitter resistance r_e grows with temperature, so degeneration
       removes less offset when hot. At 2 kOhm the per-unit 3 sigma rises from
       10.4 % to 10.9 % FS at 85 C, and a design sized at typical lands near
       2.1 % FS.
     - Medium
     - The locked offset row samples typ, slow_hot_high and fast_hot_high.
     - The offset bench at those three corners in CI. The synapse has no
       degeneration, so the offset no longer moves with temperature; the
       300-sample runs gave the same sigma at all three corners. Not yet run:
       the crossing corners outside CI.
   * - **R4** The VB1 follower needs a gate above the supply
     - With its body at the substrate, an hv nmos source follower needs a gate
       of 3.08 to 3.66 V at slow_cold_low, against a 2.97 V supply. In a
       stand-in chain the stack current fell to about a quarter, VB1 followed
       VDD and the w pins dropped to 0.35 V, while the ideal bench sinks hid
       this from every row.
     - High
     - VB1 now comes from an hv pmos current source into a shunt of three
       diode-connected npn13G2. The sympy headroom model includes body effect
       and VSD(sat), and keeps at least 0.2 V across every current source at
       slow_cold_low.
     - ``medrin.analysis.sizing``'s headroom and window model, and
       ``python -m medrin.analysis.study op``, which prints every source's margin over
       PSP's vdss, VB1 and the quad VBC and VCE at all nine corners. VB1
       moves by at most 2 mV between the supplies. ``python -m medrin.analysis.study
       sinks`` drives the inputs through hv nmos sinks at the edge of the
       compliance range: k falls to 0.970 at slow_hot_low, still inside the
       gate, and nonlinearity stays under 0.1 % FS. ``tests/test_study.py``
       compares the operating point with the analysis at slow_cold_low and
       runs the sink case there.
   * - **R5** The noise bench reads zero
     - ngspice ``.noise`` reports only a node voltage, and an output node held
       by a 1.65 V source has no noise. The dynamic-range row would then pass
       on a total of exactly zero with nothing measured.
     - High
     - Each output current is sensed by a 0 V source and a 1 V/A
       current-controlled voltage source, and ``.noise`` runs on the
       difference of those nodes. The post script fails on a total that is
       zero, negative or not finite.
     - The noise bench ``benches/noise.sp`` and its post script.
       ``tests/test_measure.py`` runs that deck with a 20 kOhm resistor from
       IOUTN to ground in place of the synapse and holds it within 1 % of
       0.9104 nA rms in 1 MHz at 27 C, and runs a deck that reads the held
       output nodes, which must fail. ``tests/test_spectrum.py`` fails a
       density that is zero, negative or not finite.
       ``tests/test_multiplier.py`` holds the synapse's noise at typ within
       5 % of the shot-noise estimate of ``medrin.analysis.sizing.output_noise``, at
       x = w = 0 and at the largest of the bench's nine points. The
       datasheet gives 3.598 nA against 3.580 nA at x = 1, w = 0, and
       0.9109 nA for the resistor on the kit.
   * - **R6** Input currents drawn the wrong way
     - XP, XN, WP and WN are npn emitters, so current leaves the block there.
       Driven as the old port table said, the output at x = w = 0.5 was
       0.32 uA in place of 5 uA, and the quad VCE fell to about 6 mV.
     - Medium
     - The port table now says that the driver sinks each input current to
       ground.
     - ``tests/test_multiplier.py``, whose case at x = w = 0.5 must give an
       output within 2 % of 5 uA at typ. Not yet built: the same case on the
       Verilog-A model from the views.
   * - **R7** Variants can trade away offset
     - The kit draws one mismatch sample per npn13G2 instance whatever its Nx,
       so fewer and larger instances raise the offset. Nine units of Nx = 3
       give 3.5 % FS where 27 units of Nx = 1 give 2.0 %, with the same
       nonlinearity and a slightly better pscore and area, and no variant ran
       Monte Carlo.
     - High
     - The enumerator rejects any split with fewer instances per matched
       device than N_u, and a variant ships only if it also meets the offset
       and bandwidth rows. The HBT primitives already draw each device as nx
       separate unit instances.
     - Not yet built: the variants enumerator, with a case that offers 17
       instances of Nx = 3 for a 51-unit device and must be rejected, and an
       offset column on every row of the variants table.
   * - **R8** A failed variant looks clean
     - ``signoff run --only`` ends PARTIAL with exit code 0, and the synapse's
       pending rows can cover a failing drc or lvs item. Parallel workers
       under one configuration name would also share and empty one report
       folder.
     - Medium
     - Each variant is judged item by item from ``report.json``. Any drc, lvs
       or pex item that is not a pass fails it, and so does a missing report
       or section. Each worker runs its own configuration named
       ``synapse-$variant`` with ``-j 1``.
     - In part by ``tests/faults/spacing_cut.patch``, which drc catches in the
       signoff run of the primitive cells. Not yet built: the variants runner,
       which must mark a variant copy carrying that patch as failed with its
       DRC item named, and fail a variant whose ``report.json`` was deleted.
   * - **R9** Area closes only below the offset unit count
     - A kit npn13G2 unit takes 42.3 um2, or 36.0 um2 with shared ring lines.
       At N_u = 51 the quad and its dummies alone take 9,580 to 11,250 um2
       against the 10,000 um2 budget, so area could only close by cutting N_u.
     - Medium, as area is a stretch row
     - The quad shares its substrate ring lines, and area goes into the
       feasibility plot. Area is recorded as an unmet stretch row rather than
       cutting N_u.
     - In part by ``hbt_pair`` and ``hbt_quad``, whose neighbouring units
       share ring lines carrying a contacted p+ substrate mesh, and by the
       signoff run of drc, lvs and pex on those cells at nx = 2 and nx = 16
       and on ``hbt_quad_nx88``.
       Not yet built: ``synapse.area_um2`` from signoff compared with the area
       the sizing study predicts.
   * - **R10** A variant takes minutes, not seconds
     - The THD transient alone took 15.5 s on one core without parasitics and
       about 30 s with a light RC stand-in, and Magic's resistance extraction
       takes minutes on large cells. A variant does not fit in 60 s and needs
       an estimated 2 to 3 minutes.
     - Medium
     - THD runs only on the few best variants by nonlinearity, with a fixed
       short record. The variants table records each stage's time, and the
       budget for one variant comes from a timed run.
     - The thd bench keeps a fixed record of one settling period and four
       recorded ones, with the largest step at 1/128 of a period.
       ``python -m medrin.analysis.study thd_step`` chose it, and the datasheet
       gives that table: at typ the step stands within 0.03 dB of a 1/512
       step at half its time. The bench times below give each corner.
       ``.ci/run`` on a clean clone of fbb4b51 took 4 min 41 s in all, with
       the signoff spec check, which now runs the ac bench, at 75 s. Not
       yet built: a one-variant run pinned to one core, with its stage times
       in the variants table.

Found in the benches
--------------------

The benches found two cases that no row of the specification judged when
they were found. Their severities are our own.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **M1** Mismatch puts a second harmonic past the thd row
     - The thd row runs without mismatch. With x on the diode pair, 7 of 40
       mismatch samples at typ stood past -40 dB and the worst read
       -32.2 dB (seed 39, commit 1b74dc4). The second harmonic was 0.468
       times the record's mean output in every sample.
     - High
     - x drives the quad tails (R19), and thd_mismatch became a binding
       row (R22). Over the same 40 seeds the worst sample now reads
       -88.87 dB at typ and -85.13 dB at slow_hot_low, none past the row.
     - The thd_mismatch row, ``python -m medrin.analysis.study thd_mismatch`` and
       ``mismatch_parts``, whose tables are in the datasheet, and
       seed 39 in ``tests/test_multiplier.py``, which now meets -40 dB with
       its second harmonic under -60 dB.
   * - **M2** The x bandwidth falls away from x = 0
     - With x on the tails, at x = w = 0.8 one tail carries 18 uA and the
       other 2 uA, and the slow tail carries half of the x signal. At
       slow_hot_low the x bandwidth there is 11.8 MHz against 30.5 MHz at
       x = 0, under the 20 MHz bandwidth row, which drives x about zero.
     - Low, as no row judges it and the THD row's 100 kHz lies far below
     - None. The datasheet gives the large-signal bandwidth beside the
       row's figure. A hand estimate of the two tail poles, near 8 MHz and
       72 MHz, puts the mean response 3 dB down at about 12 MHz.
     - ``python -m medrin.analysis.study damping``, whose table is in the sizing
       note, and the ac bench's case at x = w = 0.8, which prints
       ``bandwidth_large_mhz`` at every corner. With the route allowance it
       reads 11.9 MHz at the slow hot corners (``python -m medrin.analysis.study ac``
       at 19706bf), and 29.3 MHz on the schematic at slow_hot_low.

Bench times
-----------

The thd and noise benches on the schematic, one ngspice thread a run, from
``python -m medrin.analysis.study thd --workers 1`` and ``python -m medrin.analysis.study noise
--workers 1`` at commit 7b6aea6. The noise bench runs its nine points in one
deck on the default solver, since ngspice refuses ``.noise`` under KLU, and
is slowest at 85 C, where its operating points need gmin stepping.

.. list-table::
   :header-rows: 1

   * - Corner
     - thd, s
     - noise, s
   * - typ
     - 1.9
     - 7.3
   * - slow_cold_low
     - 1.9
     - 7.6
   * - slow_cold_high
     - 2.0
     - 7.5
   * - slow_hot_low
     - 2.4
     - 18.6
   * - slow_hot_high
     - 2.4
     - 15.0
   * - fast_cold_low
     - 2.0
     - 9.2
   * - fast_cold_high
     - 2.0
     - 7.4
   * - fast_hot_low
     - 2.8
     - 10.4
   * - fast_hot_high
     - 2.4
     - 13.5

Cases from the second review
----------------------------

A second review of the plan raised two cases, both in benches that are not
yet built. It gave no severities, so the ones below are our own. Each rule
stands in the pending row of the bench that will check it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **Case 1** No row checks the multiplier gain
     - Emitter degeneration lowers the offset in % FS only by lowering the
       gain k by the same factor. With R_E = 2 kOhm and r_e = 5.2 kOhm, k is
       0.72 and drifts from 0.69 to 0.76 over temperature, and swapped outputs
       with k = -1 would pass every row as well.
     - High
     - The dc bench fails unless the fitted k, in units of 2 I_X, lies within
       5 % of +1 at every corner.
     - ``benches/dc_post.py``, which fails outside 1 +- 0.05, with its
       just-past cases in ``tests/test_measure.py``, the R11 cases below and
       the ``swapped_outputs`` fault.
   * - **Case 2** PSRR is undefined at a balance point
     - At x = 0 or w = 0 the supply ripple cancels in IOUTN - IOUTP, so the
       run can read a perfect figure. The ratio is also amperes over volts
       and has no defined value in dB.
     - Medium
     - The ac bench runs the VDD case at x = w = 80 % of full scale, with the
       loads following VDD/2. PSRR is
       :math:`20 \log_{10} \frac{i_{fs} / V_{DD}}{|d(I_{OUTN} - I_{OUTP}) / dV_{DD}|}`.
     - ``benches/ac.sp`` and ``benches/ac_post.py``, whose psrr stretch row
       reads 42.8 dB at slow_hot_high, its worst corner. R15 below gives the
       checks behind the figure.

Later findings
--------------

The review's later findings R11 to R18 came from a second reading of the plan,
from schematic probes and from a look at the landed quad layout. R14 is
answered by the quad layout, and R11 to R13 and R16 to R18 by the sizing study
and the dc and offset benches. R15 is answered by the ac bench.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **R14** Wiring couples each base unequally to the two collectors
     - In the first ``hbt_quad_nx16`` each device's collector, base and
       emitter tracks ran side by side over the whole array. B1 coupled
       47.5 fF to C1 and 1.5 fF to C2, while the per-net totals matched
       within 0.2 % and hid it.
     - High
     - Odd columns swap the two collectors and the two emitters, the right
       half reverses each column's order, each base bus lies between the two
       buses of the other kind, and the inner and outer buses change places
       halfway along. The symmetry report tables the coupling of each base
       to both collectors and both emitters.
     - ``make symmetry``, which fails past 5 % on ``hbt_quad`` at nx = 2, 16
       and 88 and is a ``[[fault]]`` entry with the planted
       ``tests/faults/side_by_side.patch``. ``tests/test_layout.py`` checks
       the equal track lengths beside each base, and ``tests/test_symmetry.py``
       the coupling sums and the limit. The figures are in the primitives
       document.
   * - **R11** Quad bases above the collectors lose the gain
     - With the bases 0.5 V above the collectors the base current doubled and
       k fell to 0.55 to 0.92 in the plan's probe, while no row checked k.
     - High
     - VB1 sits at three VBE, the collector at a reference inside the window,
       and the dc post fails unless k lies within 5 % of +1.
     - ``tests/test_multiplier.py``: a netlist copy with swapped outputs and
       one with VB1 lifted by 0.5 V (quad VBC about 0.65 V, k = 0.78) both
       fail the post on k. Listed miss: with VB1 lifted by 0.35 V, which puts
       the bases 0.5 V above the collectors, this design keeps k = 0.990 and
       the post passes, so that case is an expected failure in the file. The
       ``swapped_outputs`` fault runs ``make gain`` on a patched build.
   * - **R12** Degeneration buys no offset
     - With R_E in the quad and the w pair degenerated to match, gain and
       offset fall by the same factor.
     - High
     - No degeneration. N_u = 88 from 2 % / 1.233, and the k rule of R11.
     - ``python -m medrin.analysis.study degeneration`` with R_E = 2 kOhm at typ: the
       small-signal gain falls by 0.726 and the rms offset over ten seeds by
       0.726, against r_e/(r_e + R_E) = 0.721. Listed miss: the k fitted over
       +-0.8 falls by only 0.832, 15 % off the factor, because the
       degenerated surface bends over the larger tails.
   * - **R13** The unit count takes the bandwidth to the limit
     - At N_u = 80 with 3.4 fF of wiring per unit the plan's probe gave
       21.4 MHz at slow_hot_low.
     - High
     - A regulated cascode with a lead-compensated booster. With x on the
       quad tails (R19) the tail pole joins the x path, and the quad's narrow
       emitter tracks and the route allowance of R21 keep it above 30 MHz.
     - ``python -m medrin.analysis.study remedies``: seven cases at slow_hot_low with
       the allowed wiring, each beside its analytic figure. The chosen
       point gives 30.5 MHz with 0.37 dB of peaking. ``tests/test_study.py``
       compares the ngspice and analytic bandwidth there. The ac bench with
       the allowance (``python -m medrin.analysis.study ac``) gives
       30.5 MHz at slow_hot_low and 30.7 MHz at slow_hot_high, 10.5 and
       10.7 MHz above the row, and ``tests/test_multiplier.py`` holds it
       within 1 % of the study's deck at typ. Not yet built: the ac bench
       after extraction.
   * - **R15** PSRR can read a balance point
     - At x = 0 or w = 0 the supply ripple cancels in IOUTN - IOUTP, and a
       ratio of amperes to volts has no value in dB.
     - Medium
     - The ac bench's supply case runs at x = w = 0.8 with the loads
       following VDD/2, and gives PSRR as 20 log10 of (i_fs / VDD) over
       abs(d(IOUTN - IOUTP) / dVDD) at 1 MHz.
     - ``tests/test_multiplier.py`` runs the same case at x = 0, which must
       read at least 6 dB higher than the bench's point, and plants 100 kOhm
       from VDD to the load on IOUTN, which reads 1.64 dB against 1.67 dB by
       hand. The psrr stretch row reads 42.8 to 46.4 dB over the corners in
       ``signoff run``.
   * - **R16** A regulated cascode can saturate the quad
     - A booster that holds the collector at its own VGS left the quad 8 to
       28 mV of VCE.
     - High
     - The booster compares the collector with REF, an rppd drop above a
       diode, which stays inside the window at all nine corners.
     - ``python -m medrin.analysis.study op`` and ``op_full_scale`` (quad VCE at
       least 0.344 V, VBC at most 0.276 V, k from 0.989 to 0.999 in the dc
       bench), and ``python -m medrin.analysis.study damping``, which gives at most
       0.24 dB of peaking at x = w = 0.8, where the weaker collector carries
       3.6 uA.
   * - **R17** The 40-sample margin left out the mean
     - A design at N_u = 80 fails about 9 % of 40-seed sets.
     - Medium
     - N_u from 2 % / 1.233, giving 86, and 88 chosen. Seeds are never chosen.
     - The offset row in CI, and the 300-sample runs of R2 against the
       analytic sigma.
   * - **R18** VB1 moves by 0.47 V over the corners
     - With the three-VBE shunt VB1 runs from 1.79 V to 2.26 V, and the quad
       runs below the VBE range of the kit's HBT model fit.
     - Medium
     - The budget is stated as VBC, VCE and window limits, the bandwidth is
       judged with the real bias chain, and the sizing note names the model
       range.
     - ``python -m medrin.analysis.study op``, which prints VB1 (1.745 V to 2.225 V),
       every quad VBC and VCE and each source's margin at all nine corners,
       and the remedy and bandwidth tables, which run with the real bias
       chain.

Port roles and the synapse layout
---------------------------------

The review of the port roles and the synapse layout raised R19 to R23. R19
and R22 are answered by the new roles and the binding row, R21 in part by the
quad's narrow emitter tracks and the sizing study's wiring allowance, and R23
by the datasheet. R20 is answered for the quads by their own extracted netlists
and waits for the synapse layout for the rest. The runs named here
are those of the sizing note and the datasheet, at the commit they name.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **R19** With x on the pair, mismatch gives a second harmonic
     - A VBE mismatch theta shifts the pair's tanh argument, and
       tanh(atanh(x) + theta) is about x + theta (1 - x^2). Over 40 mismatch
       samples at typ 7 stood past -40 dB, the worst at -32.2 dB (M1).
     - High
     - x drives the quad tails and w the diode pair, so the output is
       I_XP T1(w) - I_XN T2(w), a straight line in the x currents for any
       mismatch sample.
     - The thd_mismatch row (R22). ``python -m medrin.analysis.study thd_mismatch``
       at typ and slow_hot_low and ``mismatch_parts``, whose tables are in
       the datasheet. ``tests/test_multiplier.py`` runs seed 39 at typ,
       which must now meet -40 dB, and holds the second harmonic of that
       sample under -60 dB.
   * - **R20** Post-extraction DC figures cannot see the layout
     - signoff extracts the synapse with capacitance only, so a tail bus that
       feeds one device through 15 ohm more than its partner reaches no
       figure, while it takes the whole systematic offset allowance.
     - High
     - Sign off on our own extracted netlist with a klayout.pex lead resistor
       from each unit's emitter, base and collector to its net.
     - For the quads: ``make extract`` writes their own extracted netlists,
       on which signoff signs them off, and ``make symmetry`` fails on a
       systematic offset past 0.05 % FS. The planted fault ``long_lead``
       must make it fail. Tests in ``tests/test_leads.py``: two units worked
       by hand resistor by resistor, a deleted Via1 that raises one unit's
       lead and the offset by the hand figures, unequal leads in both orders,
       the limit from either side, and a missing unit terminal, an unknown
       unit and garbled netlists, which must fail. Not yet built: the synapse
       layout and its own extracted netlist, and a second entry of the long
       lead that must fail the offset row, which comes with the layout. The
       pending row ``medrin:symmetry:emitter_resistance`` names the tool's
       limit.
   * - **R21** The tail pole costs more bandwidth than the no-wiring probe
     - The x path runs through the tail node, whose pole is
       I_X / (2 pi n V_T C_tail). With the wiring of the first
       ``hbt_quad_nx88``, 625 fF a tail of which 195 fF from E1 to E2 counts
       twice, the analysis gave 30.0 MHz at slow_hot_low with no room for
       routes.
     - Medium
     - The quad's emitter tracks are half as wide and 0.9 um apart, which
       takes the effective tail capacitance from 819 fF to 657 fF. The sizing
       study plans routes of 0.4 fF a unit on each collector and tail net,
       where 0.450 fF reaches 30 MHz.
     - ``python -m medrin.analysis.study remedies`` and ``bandwidth`` with that
       allowance: 30.5 MHz and 0.37 dB at slow_hot_low.
       ``tests/test_sizing.py`` holds the analysis within 5 % of it and
       checks the route allowance. The tail wiring table of ``make
       symmetry`` and its sums in ``tests/test_symmetry.py``. Not yet built:
       the synapse layout's check of its nets against the allowance, and the
       ac bench after extraction at slow_hot_low and slow_hot_high.
   * - **R22** THD over mismatch was a must that nothing gated
     - As a stretch row, thd_mismatch gated nothing, so x back on the pair
       would still reach SIGNOFF PASS.
     - Medium
     - thd_mismatch is a binding row of the lock, every one of 40 seeds at
       typ within -40 dB.
     - The row in every CI run of ``signoff run``, which stands in
       ``signoff/pending`` until the synapse layout exists.
       The whole ``signoff run`` meets it on the schematic, the worst of the
       40 samples at -88.93 dB.
   * - **R23** The quad runs below the model's VCE range too
     - At the trough of the THD record at 85 C a quad VCE falls below the
       0.4 V from which the kit fits its HBT model.
     - Low
     - The datasheet's model-range caveat names the quad's VCE as well
       as its VBE. The collector sits at REF, inside its window.
     - The thd post's ``quad_vce_min_v``, tabled at every corner by
       ``python -m medrin.analysis.study thd``, and ``tests/test_multiplier.py``,
       which holds it within 5 mV of the dc point at the trough at typ.
       ``python -m medrin.analysis.study op_full_scale`` gives the quad VBC at full
       scale.

The schematic and the cells
---------------------------

The review of the synapse netlist against the signed-off cells raised R24 and
R25. Both are answered on the schematic. The runs named here are those of the
sizing note and the primitives note, at the commit they name.

.. list-table::
   :header-rows: 1
   :widths: 16 30 8 26 20

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - **R24** The synapse simulates transistors that the layout does not
       draw
     - The netlist wrote the bias mirror as single 4 um fingers and the
       booster tail mirror as one 10 um finger with 2 um outputs, while
       hv_pmos_mirror_r2_6_2_1_f2 and hv_nmos_mirror_r5_1_1_f4_w2 draw 2 um
       and 0.5 um fingers. LVS compares total width after merging, so it
       passes either way.
     - High
     - The synapse netlist instantiates the quad, the w pair, both mirrors
       and the rppd and cap_cmim arrays by the subcircuits that their own
       generators write, each a cell of ``signoff/synapse.toml``. The
       shunt, the reference diode, the booster pairs and loads and the
       cascodes keep lines of their own with the finger split the layout
       will draw. The sizing table and the analysis's device fits follow
       the drawn split.
     - ``tests/test_consistency.py``: the flattened netlist against the
       listed cells' subcircuits and a typed list of the other devices,
       device by device, and copies with one finger width changed, one
       finger count changed, one device on a wrong net and the old tail
       mirror, each of which must fail naming the device.
       ``tests/test_multiplier.py`` holds the primitives on their nets,
       every instantiated subcircuit listed in the configuration, and the
       degeneration case drawing the primitives' mismatch samples. The
       whole ``signoff run`` meets every row on the new schematic.
   * - **R25** The mirror ratios are tabled at one drain voltage and
       without mismatch
     - At the synapse's drain voltages the NB branch runs about 0.5 % high
       and the booster tails about 3 % low, and the tails' unit ratio has a
       sigma near 5 %. Neither reached a row of the synapse, so a weak
       mirror would go unseen.
     - ``make matching`` tables each output ratio of the synapse's mirrors
       at the operating point's drain voltages at typ, slow_cold_low and
       fast_hot_high, and its spread over 40 fixed seeds beside the
       Pelgrom estimate. ``python -m medrin.analysis.spread`` runs the
       bandwidth, peaking, headroom and window figures with each mirror
       case at the two ends of its 3-sigma spread, at every corner. No
       figure loses a third of its margin, so no mirror is mended.
     - ``tests/test_mirror_ratios.py``: the branch currents from IBIAS, the
       worst branch in both orders of error, a Monte Carlo with a failed,
       missing or garbled run, which must fail, and the simulated sigma of
       TP against the hand Pelgrom figure, with a sigma twice the hand
       figure caught. ``tests/test_spread.py``: the branch scaling, the
       margin lost in both senses and at its edge, the end that loses most
       in both orders, the widest branch of a case in both orders, and the
       widened tails against an ideal source of the same tail current at
       slow_hot_low.
