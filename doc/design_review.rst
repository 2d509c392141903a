Design review table
===================

This table holds every finding of the reviews of lwt_lpf3, one row a
finding. R1-R9 come from the design review of the plan, M1-M4 (measured)
and R10-R14 (read) from the review of the first cut and of the plan's
revision, and cases 1 and 2 from the second review of the plan. A finding
is high where its failing case makes a locked row fail, medium where it
costs a project figure or CI time but no locked row, and low where no
figure moves. Where the redesign of lwt_gm answers a finding, the fix
column gives the plan's revision ("Revision after the first cut"), and the
status gives the figure of this release, whose filter is built from the
complementary cell (doc/notes/c-in-filter.md); N1-N4 are findings of the
release that built it, L1-L3 and N5-N8 of the release that drew it
(doc/notes/lwt_gm-layout.md), and B1-B5 and R15-R19 of the review of the
drawn cell, answered in this release, and N9 and N10 later findings on
the cm_loop bench and the datasheet. Since the drawn release, every filter row
is judged on the extracted cell; the statuses of the older rows quote the
schematic. The runs are named as follows:

- "signoff run" is ``signoff run signoff/filter.toml`` of this release,
  corners tt, slow_cold, slow_hot and fast_hot.
- "sim B" is ``signoff sim signoff/filter.toml B --corner C``.
- "review run" is a run of the first cut quoted by the review of the first
  cut (clean clone, including ss, 1.62 V, 85 C with passives high, the
  corner now locked as slow_hot).
- "cell budget run" is ``make cell-budget`` of this release
  (sizing/cell_budget.py), one lwt_gm of each candidate in
  sizing/candidates/ with ideal bias currents at the four locked corners;
  ``released`` is the cell of cells/. Its figures are in
  doc/notes/cell-candidates.md.
- "code sweep" is ``make code-sweep`` of this release, the ac bench at tt
  at codes 0, 1, 3, 7, 15, 31, 63, 64 and 127.
- "crossings run" is ``make crossings``, the shortest benches at the 16
  crossings of ss or ff, 1.62 or 1.98 V, -20 or 85 C and passives high or
  low, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 12 24 7 22 20 15

   * - finding
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - status
   * - R1 Gm law, fc_full at slow_cold
     - Code 127 at slow_cold reads about 14-17 MHz against 20 MHz (18-21
       MHz at tt). The quad divides by the triode pair's sum (F about
       0.8), M3/M4 at IC 1 scale Gm by about 0.67, and RC corners take
       0.815.
     - high
     - M1-M4 one W/L with I1 = I_t at full code (built with I1 100 uA,
       I_t 92 uA, tail 184 uA). Cu from the block-measured Gm
       (sizing/ladder.py).
     - signoff run, ac, rows fc_full and fc_code0 at every corner.
       ``make gm-sweep`` for Gm at codes 0, 64 and 127 against
       F I_t/V_cm.
     - Met at every corner: fc 36.2, 30.7, 20.9 and 36.1 MHz at code 127
       and 233-358 kHz at code 0 (signoff run). The released cell's Gm is
       649 uS at code 127 and 6.8 uS at code 0, which is 1.33 times its
       linear share (tt, cell budget run). make gm-sweep sweeps the first
       cut.
   * - R2 offset budget
     - Code 0 at tt gives 6.6-11 mV against a sigma of 5 mV with the kit's
       slopes (pfet_01v8 5.86 mV um, nfet_01v8 3.36) and the sinks and
       amplifiers counted.
     - high
     - Constant-sum triode pair, so V_X falls toward 0.17-0.2 V and the
       quad's offset with it. Ladder common mode raised and no CMFB
       injection current through the sinks, so the sinks run at
       gm/I <= 6. Amplifier inputs pfet_01v8. Budget 2.8 mV a cell,
       4 mV for the filter.
     - signoff run, offset, row offset (30 samples, codes 0 and 127, tt).
       Once at slow_cold outside CI. The cell budget run's offset by
       source.
     - Met: 4.05 and 2.91 mV at codes 0 and 127 (signoff run). One
       released cell reads 2.99 and 2.51 mV over 20 seeds, with the quad
       first at both codes and a CMFB-driven source next at code 0 (cell
       budget run).
   * - R3 noise budget counted one pair
     - Code 127 gives about 55-62 nV/rtHz at tt and 58-70 at slow_cold
       against 60, because M3/M4's shot noise equals M1/M2's at full code
       and F divides every Gm-referred term.
     - high
     - Constant-sum triode pair (at a given Gm the cell's noise power
       scales with V_X). Ladder common mode raised, so the output sinks
       run at gm/I <= 6. Amplifier current in its input pair, so the fold
       sinks leave. Budget 36 nV/rtHz a cell, 51 for the filter at tt and
       60 at slow_hot.
     - signoff run, noise, row noise at every corner. The bench's post
       script (benches/post/noise_top.py) lists the top sources. The cell
       budget run's noise by source.
     - open: 59.8, 59.6, 77.8 and 67.1 nV/rtHz at tt, slow_cold, slow_hot
       and fast_hot (signoff run), met at tt and slow_cold. One released
       cell reads 41.0-54.3, the quad 56-60 % of its power (cell budget
       run).
   * - R4 four CMFB loops on node 1, large CMFB sinks
     - A one-cell bench reading 60 deg leaves 23 deg at node 1, and
       offset-sized sink gates (1-4 pF) put a pole below crossover
       (10-20 deg).
     - high
     - A fixed pair outside the loop and a CMFB-driven pair for the rest
       (doc/notes/cm-loop.md); in the complementary cell, fixed sources at
       0.56 I_t and the driven pair at 2.72 times D2 (N9).
     - signoff run, cm_loop, row cm_loop_pm at both end codes. The bench
       builds each node from lwt_gm cells with its capacitor and driven
       inputs, breaks all its sense inputs together and prints the
       smallest margin.
     - Met at the four locked corners (N9). This is under the
       revision's 60 deg at node 1.
   * - R5 core loop budgeted as bandwidth, not integrator phase
     - Code 127 at slow_cold with a pole at 4 fc gives 14 deg per
       integrator, +3.5 dB at fc and +1 dB at 10 MHz, so the function mask
       fails and fc moves 30 %. Offset-sized gate loads put the loop's
       margin at 27-50 deg.
     - high
     - No lead resistor. Amplifier current in its input pair, following
       I_t from a bias whose gm tracks the cell's Gm, so the lag tracks
       fc and the node capacitors assume one normalised lag at every code
       and corner.
     - signoff run, core_loop, rows core_loop_pm and core_loop_pm_cm
       (``phase_err_deg`` printed). Rows function and function_tt. The
       code sweep. The cell budget run (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md), which prints
       each candidate's lag at its own fc_full and its loop margins at the
       four corners.
     - open in part: core loop margins 46.7 deg or more (signoff run). Gm
       lags 17-19 deg at 20 MHz over the corners (core_loop,
       phase_err_deg), and the cell lags 16.5, 11.3, 6.3 and 17.1 deg at
       each corner's own cutoff (cell budget run). The function mask reads
       -0.27 dB at slow_hot, where the ladder is over-damped (signoff
       run).
   * - R6 model without Gm(jw)
     - At code 127 the excess-phase pole is fixed while fc scales with
       the code, so an ideal-Gm model reads 25-30 % off against the 5 %
       row.
     - high
     - The model carries Gm(jw) as a fitted pole (or pole-zero) on an
       internal node with ddt, and the pin capacitances, from block runs
       at the bench's corner.
     - Model bench, row model_fc, code 127 at every corner.
     - Met: 1.28, 3.33, 2.10 and 1.36 % at tt, slow_cold, slow_hot and
       fast_hot (model bench, extracted cell, signoff run).
   * - R7 offset bench time
     - 60 samples of a 400-700 MOS filter settling at code 0 in transient
       would take 45-110 minutes of CI.
     - medium
     - Offset from the operating point. The deck prints ``op_converged``,
       which is 1 only if the operating point converged and a 200 ns
       transient from it does not move the outputs. Function and startup
       use the shortest tstop and the largest tmax their tones allow.
     - .ci/run prints each bench's time (.ci/bench_times.py). The offset
       bench's ``op_converged``.
     - Closed. The spec check of the first cut's signoff run at three
       corners took 155 s on 8 cores, and this release's spec check at
       four corners took 1,927 s (clean-clone CI of commit 6bb76b6's
       tree); the whole CI is on signoff/pending as ci_time.
   * - R8 function mask tone at 100 MHz
     - At fast_hot, with RC spread 1.5 times and a slow_cold design for 23
       MHz, fc near 40 MHz leaves under 4 dB of the 20 dB mask at 100 MHz.
     - high
     - The stopband tone is 150 MHz (fc up to 69 MHz), and fc_full at
       fast_hot is budgeted at 60 MHz or less.
     - signoff run, function, rows function and function_tt (tones at 1,
       10 and 150 MHz).
     - Closed in the bench. fc_full at fast_hot is 36.1 MHz, and the
       150 MHz tone is 60.8 dB down there (signoff run). The function row
       misses at slow_hot only (-0.27 dB), for R5's reason.
   * - R9 amplifier output and tail V_SD at the corners
     - The quad's gate sits at 0.75 V (slow_cold) to 1.35 V (fast_hot),
       beyond the output of a one-stage pfet-input amplifier.
     - high
     - Amplifier current in its input pair, with its output reaching the
       quad's gates at every corner. M17's gate from a replica, to hold
       the quad's gates where the amplifier can reach them.
     - sim core_loop at slow_cold, slow_hot and fast_hot, code 127, which
       prints ``tail_vds_v`` (at least 0.2 V) and ``amp_out_v``.
     - open at slow_cold: the quad's nfet tail keeps 0.29, 0.13, 0.31 and
       0.52 V at tt, slow_cold, slow_hot and fast_hot, and the amplifier
       output sits at 0.94, 0.79, 0.93 and 1.16 V (code 127, signoff run,
       core_loop). No row fails at slow_cold (core loop 46.7 deg, IM3
       -39.6 dBc).
   * - M1 lead-resistor compensation breaks at slow and hot
     - At slow_hot, code 127, fc is 11.8 MHz with 7.6 dB at twice the
       cutoff and a shelf from -9 dB at 20 MHz to -11 dB at 40 MHz, noise
       is 114 nV/rtHz and the core loop margin 38.8 deg at code 0. At ff,
       1.62 V, -20 C, passives low, the response peaks 5 dB at 20 MHz.
       The leads' RC zeros (24-63 MHz) move against Gm.
     - high
     - No lead resistor, and the lag tracks fc. Slow_hot is a locked
       corner.
     - signoff run, every row at slow_hot. The crossings run. The cell
       budget run (``make cell-budget``, sizing/cell_budget.py,
       doc/notes/cell-candidates.md) for the candidates' lag and Gm at the
       four corners.
     - Closed: no lead resistor. At slow_hot, code 127, fc is 20.9 MHz
       with 17.2 dB at twice the cutoff, and the core loop margin is
       53.4 deg at code 0 (signoff run). The noise (77.8 nV/rtHz) and the
       mask (-0.27 dB) at slow_hot stay open under R3 and R5.
   * - M2 noise set by the sinks, not the quad
     - At tt, code 127, the noise is 87.5 nV/rtHz, with the output sinks
       44 % of the power, the quad 20 % and the amplifiers' fold sinks
       17 %. R3's budget counted the quad alone.
     - high
     - Ladder common mode raised and no CMFB injection current through
       the sinks. Amplifier current in its input pair. Constant-sum
       triode pair, so V_X falls toward 0.17-0.2 V.
     - signoff run, noise, with the per-source list at every corner. The
       cell budget run's noise by source (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - open: 59.8 nV/rtHz at tt and 77.8 at slow_hot (signoff run). The
       sinks are no longer the largest source, because the quad carries
       58-72 % of one cell's noise power (cell budget run).
   * - M3 the offset sigma moves with the seed
     - Another fixed seed read 7.42 and 7.51 mV against CI's 5.87 and 5.94
       mV (codes 0 and 127, 30 samples, tt). A 30-sample sigma spreads
       about 25 % either way between seeds.
     - high
     - Design the filter for 4 mV (2.8 mV a cell).
     - signoff run, offset, row offset. The cell budget run's offset by
       source and over 20 seeds (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - Met with CI's seed: 4.05 and 2.91 mV (signoff run). One cell over
       20 seeds reads 2.99 and 2.51 mV (cell budget run). No other seed
       has been run on the released filter.
   * - M4 pre-distorted node capacitors over-damp the middle codes
     - At code 64, tt, fc is 9.2 MHz where the cells' Gm alone (164 uS,
       make gm-sweep) would put about 14 MHz, with 16.0 dB at twice the
       cutoff. The locked rows judge the end codes only.
     - medium
     - The lag scales with 1/fc over the codes, because the amplifier
       current follows I_t.
     - The code sweep (``make code-sweep``: fc and the attenuation at
       twice the cutoff at nine codes from 0 to 127, tt). The cell budget
       run's Gm at codes 0, 64 and 127 (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - Closed: 18.8 MHz and 28.0 dB at code 64, and 25.4-28.8 dB at every
       code (code sweep, tt). The peaking rises with the code instead, from
       0.38 dB at code 0 to 4.0 dB at code 127.
   * - R10 pfet_01v8 pair at an input common mode of 0.45-0.6 V
     - At 1.62 V, -20 C, ss, the pair needs V_SG of about 1.0 V (tt) plus
       0.08 V (cold) plus the ss shift. With V_N at 0.45 V and 0.1 V of
       swing its tail would sit at 1.63 V.
     - high
     - Ladder common mode raised only to near 0.3 V with pfet_01v8 pairs
       (or lvt pairs sized for offset). M17's gate from a replica, to
       place the quad's gates.
     - sim core_loop at slow_cold and slow_hot, which prints
       ``tail_vds_v`` and ``amp_out_v``. The cell budget run
       (``make cell-budget``, sizing/cell_budget.py,
       doc/notes/cell-candidates.md) for each candidate's tail V_SD and
       amplifier output at the four corners.
     - Closed by the complementary cell: nfet amplifier pairs at
       V_N = vdd - 0.45 V (vcm 1.115 V at slow_cold, signoff run, dac), and
       amplifier output 0.79 V at slow_cold and 0.93 V at slow_hot
       (signoff run, core_loop).
   * - R11 raised triode source costs IM3
     - With V_X at 0.15 V and V_N at 0.6 V (ss, -20 C), Vov is 0.47 V and
       one cell reads about -33.6 dBc against -45.
     - high
     - Constant-sum triode pair. A tail holds the pair's sum current, so
       the quad divides by a constant and the square term leaves.
     - signoff run, im3, row im3 at every corner. The cell budget run's
       a3/a1 at the four corners (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - Met: -47.0, -39.6, -41.5 and -50.3 dBc (signoff run). The
       constant-sum triode pair is built, and its V_DS sets the core's
       linear range (N1).
   * - R12 a 10 deg lag and a 50 deg margin collide at -20 C
     - Cold, the loop's f_u near 150-160 MHz meets the X pole g_t/C_X at
       130-165 MHz, which leaves 39-48 deg.
     - high
     - I1 = k I_t with the triode pair and M1/M2 k times wider, so g_t
       rises k times. Amplifier current in its input pair, biased from a
       reference whose gm tracks.
     - signoff run, core_loop, row core_loop_pm at slow_cold. The
       crossings run. The cell budget run's loop margins and crossovers at
       the four corners (``make cell-budget``, sizing/cell_budget.py,
       doc/notes/cell-candidates.md).
     - Met: 52.4 and 46.7 deg at slow_cold, codes 0 and 127, and 53.4
       and 48.5 deg at slow_hot (signoff run).
   * - R13 a lag window at 20 MHz does not hold the Butterworth shape
     - The node capacitors are pre-distorted for one normalised lag while
       fc_full moves 1.5 times over the corners. A residual of -6.7 deg
       at -20 C moves the -3 dB point to 19 MHz with 15.7 dB at twice the
       cutoff.
     - high
     - The lag tracks fc. The amplifier current follows I_t with f_u/fc
       held over temperature, and the residual stays within 4 deg either
       way at each corner's own fc_full.
     - core_loop prints the residual at each corner (the redesigned
       bench's figure). The cell budget run's lag and residual at each
       corner's own fc_full (``make cell-budget``, sizing/cell_budget.py,
       doc/notes/cell-candidates.md).
     - open in part: the cell lags 8.3, 2.4, -0.6 and 9.9 deg at each
       corner's own fc_full (cell budget run), a residual of -7.1 to +3.4
       deg against the 6.5 deg that the node capacitors assume. fc_full
       and atten_2fc hold at every corner, and the mask at slow_hot does
       not (R5).
   * - R14 pfet follower as the level shift
     - A pfet_01v8 follower shifts about 1 V and an lvt follower moves
       0.2 V over temperature. Two 20 um2 lvt followers add 3.4 mV of
       offset a cell against the cell's 2.8 mV.
     - high
     - The follower is dropped from the revision.
     - None needed.
     - Closed: no follower in either cell.
   * - Second review, case 1: fixed sinks hold the ladder dead at 0 V
     - With fixed sinks at 0.75 I_t, the ladder nodes at 0 V and iref on,
       node 1 gets 2 I_t a side from the input cells while its four cells'
       fixed sinks take 3 I_t, so the node would stay at tens of
       millivolts.
     - high
     - None needed, because the case did not show. In the complementary
       cell the fixed devices are sources, which pull a node at 0 V up,
       and they carry 0.56 I_t (N9).
     - signoff run, startup, row startup (benches/startup.sp starts from
       every node at 0 V with uic). The runs of
       doc/notes/startup-deadlock.md.
     - Held. The first cut and a plan-like variant (fixed sinks at 0.75
       I_t, no injection) both started at tt and at ss, 1.62 V, -20 C,
       passives high (doc/notes/startup-deadlock.md). In the signoff run
       the released filter settles within 15.2 us at the four locked
       corners (slow_cold, code 0).
   * - Second review, case 2: opening one core loop overstates the margin
     - The two core loops of a cell share the quad's source and tail
       nodes. With one loop open the margin read 68.6 deg at code 127 and
       66.8 deg at code 0, with both open (differential) 53.9 and 47.3 deg
       (tt, benches/core_loop.sp netlist).
     - high
     - The core loop bench opens both loops, injects differentially and
       then in common mode, and prints the smaller margin as
       ``core_loop.pm_deg``.
     - signoff run, core_loop, locked row core_loop_pm and project row
       core_loop_pm_cm (the common-mode margin on its own).
     - Held and closed in the bench. Common mode reads 60.8 and 57.7 deg
       at codes 127 and 0 at tt, and 51.0 deg at worst (slow_cold, code
       127) (signoff run).
   * - N1 the core's linear range
     - With the triode pair at W/L 13 (V_DS 0.11 V), the filter's IM3
       read -6 to -11 dBc at tt. The loop of the side that carries less
       current lost two thirds of its bandwidth at a 0.2 V differential
       input.
     - high
     - Triode pair at W/L 9.3 (V_DS 0.16 V at tt), with the quad's tail
       raised to hold Gm (doc/notes/c-in-filter.md).
     - signoff run, im3, row im3 at every corner.
     - Met: -39.6 dBc at worst (slow_cold). The wider V_DS costs Gm per
       unit of I_t, which keeps R3 open.
   * - N2 operating points only by ngspice's fallback
     - The ac, im3, noise and cm_loop benches converge their operating
       point only after dynamic gmin stepping fails (signoff notes it in
       every run). A node may be left where the fallback put it.
     - medium
     - None yet. The nodes sit where expected (vcm 1.343 V, outputs
       1.33-1.37 V at tt), and the startup bench, which starts from 0 V,
       reaches the same levels. A node set on vcm and the ladder nodes is
       the next step.
     - signoff run, its notes. The startup bench's outp_end, outn_end
       and vcm_end.
     - open
   * - N3 supply current at fast_hot
     - The startup bench reads 7.27 mA at fast_hot, code 127, against
       5.84 mA at tt, because the replica bias raises I1 to 155 uA a side
       there. The row is judged at tt only.
     - low
     - None: the specification states the supply current at tt and 1.8 V.
     - signoff run, startup (idd_ma at every corner).
     - Noted.
   * - N4 under-damped ladder, cold with passives low
     - At the crossings of -20 C with resistors and MIM low, the
       full-code response peaks 13-22 dB at 45-48 MHz (ss and ff, 1.62
       and 1.98 V). The low MIM shrinks the node capacitors while the cold
       cell lags least at its cutoff.
     - medium (no locked corner pairs cold with passives low)
     - None yet. The feed-forward capacitors and the node capacitors must
       be sized together for the phase spread over temperature as well as
       the MIM corner.
     - crossings run (doc/notes/crossings.md), extracted cell
     - open: 28.7 / 24.0 dB at ss / ff, 1.62 V, -20 C, passives low, and
       8.7 / 9.2 dB at 1.98 V (crossings run of this release, extracted
       cell); on signoff/pending as crossings_peaking
   * - L1 drawn fingers narrower than the schematic's
     - The first drawing split the quad, the triode pair, the tails and
       others into more, narrower fingers than the schematic's nf. The
       extracted filter read 262 kHz and 26.9 MHz at tt (ac), against
       352 kHz and 36.2 MHz on the schematic; the schematic with the
       drawing's finger counts read 324 kHz and 32.8 MHz.
     - high (fc_full at slow_hot)
     - Every device drawn with the schematic's finger width; the schematic's
       nf follows the drawing where the split was wanted (XCC nf=4, XA2 and
       XB2 nf=2). LVS merges parallel fingers, so it could not see this.
     - sim ac (extracted), doc/notes/lwt_gm-layout.md
     - fixed
   * - L2 pin capacitance of the drawn cell
     - Ports ran the cell's full height with the pair halves side by side:
       outp 179 fF (28 fF to outn), inn 97 fF to g1 against 61 fF from inp
       to g2. Node 2 (0.83 pF a side) carries two outputs and two inputs.
     - high (the cutoff at every code)
     - Rows reordered and tracks shortened, a quiet track between pair
       halves; the ladder's node MIMs less the pins of the cells on each
       node (sizing/pin_caps.py: 165 fF an output, 38 fF an input).
     - make pin-caps, signoff run (extracted)
     - fixed
   * - L3 MIM overlap in Magic's extraction
     - Besides each MIM device, the extraction holds the met4-to-met3
       overlap over its plates: 180 fF g1 to vss beside the 3.2 pF gate
       capacitor, 60 fF inn to g1 beside the 1.3 pF feed-forward one.
     - low
     - None: it is signoff's extraction, and about 6 % of each capacitor.
       gm_ac_phase and gm_ac_peak hold the extracted cell's Gm(jw) to the
       schematic's.
     - gm_ac (rows gm_ac_phase, gm_ac_peak)
     - noted
   * - N5 operating point by ngspice's fallback
     - ngspice's Newton search does not converge on the filter (one
       lwt_gm with its bias does not converge from a 1 uV step of its own
       solution); gmin stepping finds the operating point in nominal runs,
       but on the extracted filter most mismatch samples fell through to
       the default transient fallback (10 us in 100 ns steps), which ends
       unsettled at code 0 and off by millivolts at code 127. With gmin
       and source stepping off, that short fallback also read a wrong
       state at code 0, slow_hot (dc gain -65 dB).
     - high (offset: 20 of 30 samples at code 0 gave no figure)
     - The offset bench finds its operating point by a transient of 50 us
       in steps of at most 50 ns, first with no Newton search and, where
       that is not held for 200 ns, again with Newton and gmin search ahead
       of the transient (doc/notes/offset-op.md). The other benches keep
       ngspice's default search, which converges by gmin stepping in
       their nominal runs; the search itself is not mended.
     - sim offset (extracted, tt, 60 runs), doc/notes/offset-op.md
     - fixed in the offset bench; open for the circuit
   * - N6 core_loop's excess phase leaves out the feed-forward
     - core_loop's phase_err_deg (17-19 deg at 20 MHz) is taken on a cell
       built from the three block files without lwt_gm's two feed-forward
       capacitors. The whole cell lags 4.1 deg at tt and leads 1.1 deg at
       slow_hot (gm_ac, schematic, code 127).
     - low
     - The datasheet and README quote gm_ac for the cell's phase;
       core_loop's figure is the core alone.
     - gm_ac
     - fixed in the docs
   * - N7 offset gain from sweep differences
     - The offset bench took the gain from the difference of two dc
       points 1 mV apart, each from its own operating point search; only
       the middle point was checked for equilibrium. Runs that passed the
       check read gains of -42, -1.7 and -0.05 (extracted, code 0), where
       the filter's dc gain is 0.9, and their offsets counted.
     - high (offset figure)
     - Gain from a 10 Hz ac run about the checked operating point; vod
       and the hold check from one transient.
     - sim offset (extracted, tt), doc/notes/offset-op.md
     - fixed
   * - N8 large-signal oscillation at full code with mismatch
     - In 5 of 30 mismatch samples at code 127, tt (extracted), a start
       from rest with the supply on at once ends in a sustained 17.5 MHz
       differential oscillation (output ±0.27 V, node 2 ±0.8 V). The
       equilibrium of the same sample is stable to a small pulse, so the
       oscillation is a second, large-signal state.
     - high (a blocker or a supply step could start it)
     - None yet: cause not found (the ladder peaks 3.9 dB at code 127, tt).
       The offset bench reaches the equilibrium by a second try and counts
       it; no bench drives mismatch samples with a large input or a supply
       ramp at full code.
     - sim offset (extracted, tt), doc/notes/offset-op.md; rows
       startup_mc, overload and overload_mc
     - From rest: closed by B3's fold (startup_mc, 30 of 30 samples
       settle, signoff run of this release). After a blocker: open at tt
       (R18).
   * - B1 the ladder is not Butterworth
     - Node totals 7.7 / 3.4 / 7.6 pF a side against the prototype's 1 : 2
       : 1 gave a Q 2.1 pair and a real pole at 0.43 of it (25.5 dB at 2 fc
       at code 0, a shelf at slow_hot, 3.9 dB of peaking at tt).
     - high
     - Node totals at Cu, 2 Cu, Cu with the drawn cell's pins, wire and the
       PGA counted; node 3 has no MIM (sizing/ladder_prototype.py,
       doc/notes/butterworth-ladder.md).
     - make pin-caps (Q 0.988-1.027 from the capacitors and ideal cells at
       every corner and code); signoff run, ac; project row peaking.
     - Fixed in the ladder: at code 0 18.1-18.8 dB at 2 fc and at most 0.11
       dB of peaking at every corner (signoff run of this release). It cost
       IM3 at slow_cold (-33.5 dBc against -35, listed, nine attempts).
   * - B2 the cell's phase spreads over the corners
     - The released cell lagged 8.3 / 2.4 / -0.6 / 9.9 deg at the tt /
       slow_cold / slow_hot / fast_hot cutoffs.
     - high
     - Gate MIM 40 to 44 um re-centres the doublet so that slow_hot no
       longer shows the core loop's pair; quad widening and a fixed I1 were
       tried and not taken (doc/notes/butterworth-ladder.md).
     - gm_ac (extracted phase at 20 MHz); make cell-budget (lag at each
       corner's cutoff).
     - Open: extracted Gm lags 9.1 / 5.7 / 4.6 / 9.0 deg at 20 MHz (signoff
       run of this release); the cell budget's lag at each corner's own
       cutoff spreads 6.3-17.1 deg against +-3. Peaking 4.19 dB at tt, 3.38
       dB at fast_hot.
   * - B3 the amplifier's tail exceeds its fold
     - The whole tail 52.6 uA against a fold of 38.8 uA at code 127, tt
       (19.4 against 14.3 at code 0); a large input collapsed a fold node.
     - high
     - Amplifier currents as finger counts of one unit: fold 12, tail 10,
       so each fold carries 1.2 times the whole tail at every code and
       corner (doc/notes/core-amp-fold.md).
     - make cell-budget (fold over tail 1.18-1.21 at both end codes, four
       corners); rows startup_mc and overload.
     - Fixed in the cell: startup_mc met (30 of 30 samples settle in
       2.04-2.16 us). The overload row still misses at tt (807 mV) with the
       44 um gate MIM: see R18.
   * - B4 vcn is fixed while the code moves the mirror current
     - XP1's V_DS 0.187 V against V_DS(sat) 0.150 V at code 127, tt; Newton
       does not converge on one cell.
     - medium
     - vcn from a stack fed by one unit finger, at the mirror cascodes'
       density, so it follows the code (doc/notes/core-amp-fold.md).
     - One-cell operating point at both end codes and four corners (XP1
       margin 90-272 mV); Newton-alone scratch runs.
     - Fixed for the mirror. Newton alone still does not converge on one
       cell or on the filter: see R19.
   * - B5 Gm follows the supply
     - 1.62 to 1.98 V moved fc 314 to 362 kHz and 30.7 to 35.7 MHz (ss, -20
       C, passives high).
     - medium
     - A clamp on vcm in lwt_bias, on a level that rises with temperature,
       so that the triode overdrive stops following vdd above about 1.7 V
       at cold; it acts at none of the locked corners, and the replica's
       gate moves with it (doc/notes/supply-overdrive.md). An overdrive
       held at tt as well narrowed the phase spread but raised the noise at
       tt to 63.2 nV/rtHz, and was not kept.
     - plain ngspice on the gm_ac decks at 1.62 / 1.8 / 1.98 V
       (doc/notes/supply-overdrive.md).
     - Met at cold: Gm at code 127 within 3.9 % over 1.62-1.98 V at ss,
       -20 C (632 / 656 / 636 uS, schematic cell; was +12.6 %).
   * - N9 cm_loop's single injection read high
     - Node 1, code 0, fast_hot: 44.8 deg by double injection.
     - high
     - Double injection; fixed sources 0.56 I_t, driven pair 2.72 times
       D2 (doc/notes/cm-loop-code0.md).
     - signoff run, cm_loop.
     - Met, 51.9 deg worst.
   * - N10 datasheet figures a release old
     - Characterisation table, stretch sentence and supply current quoted
       the previous release.
     - low
     - Table replaced by a pointer to the README's; model defaults
       labelled placeholders.
     - README table, clean-clone CI.
     - Fixed.
   * - R15 node totals at 1 : 2 : 1, Q 1.0 +- 0.05, peaking
     - As B1.
     - high
     - As B1.
     - make pin-caps; project row peaking (at most 1 dB, both end codes,
       every corner).
     - Q met from the capacitors (0.988-1.027). Peaking met at code 0 and
       at slow_hot; missed at tt (4.19), fast_hot (3.38), slow_cold (1.80).
       Crossings: crossings_peaking on signoff/pending.
   * - R16 Gm at slow_hot against node 3's minimum
     - Node 3 cannot be smaller than the PGA and four pins (3.88 pF a side
       at tt).
     - high
     - Node 3 without a MIM; the cell keeps 584 uS at slow_hot
       (ladder_prototype, 20 MHz).
     - signoff run, fc_full.
     - Met: fc at code 127 is 25.9 MHz at slow_hot, 31.4 dB at 2 fc
       (signoff run of this release).
   * - R17 the cell's phase at each corner's cutoff within +-3 deg
     - As B2.
     - high
     - As B2.
     - gm_ac, make cell-budget.
     - Open (as B2).
   * - R18 no second state
     - The filter latched or oscillated after a blocker burst, and 5 of 30
       mismatch samples at code 127 oscillated from rest.
     - high
     - B3's fold. Rows startup_mc (30 samples) and overload / overload_mc
       (three bursts up to 0.45 V a side at 5 and 60 MHz, residue 2-3 us
       after each at most 1 mV: the PGA and ADC must see the channel again
       within a few microseconds, and 1 mV is a fifth of the offset they
       already take).
     - signoff run, startup_mc, overload, overload_mc.
     - startup_mc met. overload met at slow_cold, slow_hot, fast_hot; at tt
       the 0.25 V, 5 MHz burst leaves the filter latched (807 mV) until the
       next burst, and 7 of 10 samples miss. The state is a 13 MHz limit
       cycle: the core loops wind up and slew the quad gates
       (doc/notes/overload-latch.md). A 40 or 42 um gate MIM or a 26 um
       feed-forward MIM recovers the nominal filter at tt but leaves slow_hot
       at or near 20 MHz; ideal gate clamps remove it. Open: an anti-windup
       clamp on the quad gates needs about 59 uA at tt.
   * - R19 operating points by Newton, CI within 30 minutes
     - Every filter bench's operating point fell back to gmin stepping or
       ngspice's transient; CI spent 7142 of 9568 bench seconds in offset.
     - medium
     - None found: Newton alone fails on lwt_bias with lwt_dac7 alone, on
       one cell and on the filter, with or without the B4 change, and on the
       filter node sets and more gmin steps do not help
       (doc/notes/core-amp-fold.md). The
       smallest failing deck is one pfet cascode mirror (lvt cascode on the
       mirror gate) into a resistor, which converges from a node set or by
       gmin stepping to the same solution; the benches keep gmin
       stepping.
     - signoff run notes; scratch runs with gminsteps=0 srcsteps=0.
     - Open. Only the offset bench still needs ngspice's transient
       fallback; the clean-clone CI of commit 6bb76b6's tree took 38
       minutes and 14,645 bench seconds (offset 4,630, overload 3,276).

Noticed while building
----------------------

These were noticed while the filter was built and were not changed.

- The released vcm is vdd less 10 uA through 45 kOhm of res_high_po:
  1.343 / 1.115 / 1.088 / 1.574 V at tt / slow_cold / slow_hot / fast_hot
  (benches/dac.sp, signoff run). It follows both the supply and the
  resistor corner. The crossings run (doc/notes/crossings.md) takes it to
  the 16 crossings. The first cut's vcm (0.25 V from a resistor to vss) was
  0.255-0.297 V.
- The kit's mismatch slope for pfet_01v8_lvt reads 10.89 mV um in its
  model files; the plan and the review quote 13.9. The triode pair M13/M14 is the one
  matched lvt pair.
- At the ss corner the kit's models stop ngspice ("Pclm is not positive")
  for some narrow long devices (nfet W=0.42 L=20, pfet W=1 L=20 and W=1
  L=10); none is used.
- ``signoff sim`` runs the points of ``--at`` and ``--samples`` in parallel,
  and two ``signoff sim`` of one bench at once share a build folder.
