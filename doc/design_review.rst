Design review table
===================

This table holds every finding of the reviews of lwt_lpf3, one row a
finding. R1-R9 come from the design review of the plan, M1-M4 (measured)
and R10-R14 (read) from the review of the first cut and of the plan's
revision, and cases 1 and 2 from the second review of the plan. A finding
is high where its failing case makes a locked row fail, medium where it
costs a project figure or CI time but no locked row, and low where no
figure moves. Where the redesign of lwt_gm answers a finding, the fix is
the one that the plan's revision ("Revision after the first cut") states,
and the status gives the first cut's figure until the redesign is run.
The redesign has been run as one-cell candidates only, and the filter of
this release is still the first cut. The runs are named as follows:

- "signoff run" is ``signoff run signoff/filter.toml`` of this release,
  corners tt, slow_cold, slow_hot and fast_hot.
- "sim B" is ``signoff sim signoff/filter.toml B --corner C``.
- "review run" is a run of the first cut quoted by the review of the first
  cut (clean clone, including ss, 1.62 V, 85 C with passives high, the
  corner now locked as slow_hot).
- "cell budget run" is ``make cell-budget`` of this release
  (sizing/cell_budget.py), one lwt_gm of each candidate in
  sizing/candidates/ with ideal bias currents at the four locked corners.
  Its figures are in doc/notes/cell-candidates.md.
- "code sweep" is ``make code-sweep`` of this release, the ac bench at tt
  at codes 0, 1, 3, 7, 15, 31, 63, 64 and 127.
- "crossings run" is ``make crossings``, the shortest benches at the 16
  crossings of ss or ff, 1.62 or 1.98 V, -20 or 85 C and passives high or
  low, outside CI.

Every figure is from the schematic.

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
     - Met at tt, slow_cold and fast_hot. fc 21.6 MHz at slow_cold, code
       127, and 0.31 MHz at fast_hot, code 0 (signoff run). Gm/(F I_t/V_cm)
       0.97, 0.98 and 1.38 at codes 127, 64 and 0 (make gm-sweep, tt). The
       plan's 23 MHz at slow_cold is not reached. At slow_hot, code 127, fc
       is 11.8 MHz (signoff run), which is under M1.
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
     - open, first cut: 5.87 and 5.94 mV at codes 0 and 127 (signoff run)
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
     - open, first cut: 87.5 nV/rtHz at tt, 87.4 at slow_cold, 114 at
       slow_hot and 90.8 at fast_hot (signoff run)
   * - R4 four CMFB loops on node 1, large CMFB sinks
     - A one-cell bench reading 60 deg leaves 23 deg at node 1, and
       offset-sized sink gates (1-4 pF) put a pole below crossover
       (10-20 deg).
     - high
     - A fixed sink pair at 0.4 I_t and a CMFB-driven pair for the rest.
       CMFB pair tails at 32 uA and CMFB sinks at L = 2
       (doc/notes/cm-loop.md).
     - signoff run, cm_loop, row cm_loop_pm at both end codes. The bench
       builds each node from lwt_gm cells with its capacitor and driven
       inputs, breaks all its sense inputs together and prints the
       smallest margin.
     - Met at the four locked corners, 47.8 deg worst (slow_hot, code 0)
       and 72.4-86.6 deg at code 127 (signoff run). This is under the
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
     - open, first cut: Gm lags 27, 34.5, 25.6 and 33.4 deg at 20 MHz (tt,
       slow_cold, slow_hot, fast_hot) against the plan's 2 deg, and the
       function mask reads -0.40 dB at fast_hot and -1.08 dB at slow_hot
       (signoff run)
   * - R6 model without Gm(jw)
     - At code 127 the excess-phase pole is fixed while fc scales with
       the code, so an ideal-Gm model reads 25-30 % off against the 5 %
       row.
     - high
     - The model carries Gm(jw) as a fitted pole (or pole-zero) on an
       internal node with ddt, and the pin capacitances, from block runs
       at the bench's corner.
     - Model bench, row model_fc, code 127 at every corner.
     - Not built. The model belongs to the model issue and signoff/pending
       lists model_fc.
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
       corners took 155 s on 8 cores, and this release's signoff run at
       four corners took 443 s.
   * - R8 function mask tone at 100 MHz
     - At fast_hot, with RC spread 1.5 times and a slow_cold design for 23
       MHz, fc near 40 MHz leaves under 4 dB of the 20 dB mask at 100 MHz.
     - high
     - The stopband tone is 150 MHz (fc up to 69 MHz), and fc_full at
       fast_hot is budgeted at 60 MHz or less.
     - signoff run, function, rows function and function_tt (tones at 1,
       10 and 150 MHz).
     - Closed in the bench. fc_full at fast_hot is 31.2 MHz (signoff run).
       The function row misses at fast_hot (-0.40 dB) for R5's reason, and
       at slow_hot (-1.08 dB), where fc_full is 11.8 MHz (M1) and the gain
       falls 2.1 dB from 1 to 10 MHz (signoff run).
   * - R9 amplifier output and tail V_SD at the corners
     - The quad's gate sits at 0.75 V (slow_cold) to 1.35 V (fast_hot),
       beyond the output of a one-stage pfet-input amplifier.
     - high
     - Amplifier current in its input pair, with its output reaching the
       quad's gates at every corner. M17's gate from a replica, to hold
       the quad's gates where the amplifier can reach them.
     - sim core_loop at slow_cold, slow_hot and fast_hot, code 127, which
       prints ``tail_vsd_v`` (at least 0.2 V) and ``amp_out_v``.
     - open, first cut: tail V_SD 0.172 V at fast_hot (0.257 V at tt,
       0.387 V at slow_cold, 0.255 V at slow_hot), amplifier output
       0.193 V at slow_cold, 0.547 V at slow_hot and 1.029 V at fast_hot
       (code 127, signoff run, core_loop)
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
     - open, first cut: at slow_hot, fc 11.8 MHz and 7.6 dB at twice the
       cutoff at code 127, noise 114 nV/rtHz, core loop margin 38.8 deg at
       code 0 and function mask -1.08 dB (signoff run)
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
     - open, first cut: 87.5 nV/rtHz at tt and 114 at slow_hot (signoff
       run), sinks 44 % of the power (review run)
   * - M3 the offset sigma moves with the seed
     - Another fixed seed read 7.42 and 7.51 mV against CI's 5.87 and 5.94
       mV (codes 0 and 127, 30 samples, tt). A 30-sample sigma spreads
       about 25 % either way between seeds.
     - high
     - Design the filter for 4 mV (2.8 mV a cell).
     - signoff run, offset, row offset. The cell budget run's offset by
       source and over 20 seeds (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - open, first cut: 5.87 and 5.94 mV with CI's seed (signoff run), 7.42
       and 7.51 mV with another seed (review run)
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
     - open, first cut: 9.15 MHz and 15.99 dB at code 64 (code sweep, tt)
   * - R10 pfet_01v8 pair at an input common mode of 0.45-0.6 V
     - At 1.62 V, -20 C, ss, the pair needs V_SG of about 1.0 V (tt) plus
       0.08 V (cold) plus the ss shift. With V_N at 0.45 V and 0.1 V of
       swing its tail would sit at 1.63 V.
     - high
     - Ladder common mode raised only to near 0.3 V with pfet_01v8 pairs
       (or lvt pairs sized for offset). M17's gate from a replica, to
       place the quad's gates.
     - sim core_loop at slow_cold and slow_hot, which prints
       ``tail_vsd_v`` and ``amp_out_v``. The cell budget run
       (``make cell-budget``, sizing/cell_budget.py,
       doc/notes/cell-candidates.md) for each candidate's tail V_SD and
       amplifier output at the four corners.
     - open, first cut: V_N 0.25 V (vcm 0.282 V at slow_cold and 0.297 V at
       slow_hot, signoff run, dac), amplifier output 0.193 V at slow_cold
       and 0.547 V at slow_hot (signoff run, core_loop)
   * - R11 raised triode source costs IM3
     - With V_X at 0.15 V and V_N at 0.6 V (ss, -20 C), Vov is 0.47 V and
       one cell reads about -33.6 dBc against -45.
     - high
     - Constant-sum triode pair. A tail holds the pair's sum current, so
       the quad divides by a constant and the square term leaves.
     - signoff run, im3, row im3 at every corner. The cell budget run's
       a3/a1 at the four corners (``make cell-budget``,
       sizing/cell_budget.py, doc/notes/cell-candidates.md).
     - open, first cut: -39.0 dBc at tt, -32.5 at slow_cold, -44.7 at
       slow_hot and -29.5 at fast_hot (signoff run)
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
     - open, first cut: at code 0, 47.3 deg at tt, 51.8 at slow_cold and
       38.8 at slow_hot (signoff run)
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
     - open, first cut: the lag is fixed in time, 27, 34.5, 25.6 and 33.4
       deg at 20 MHz (tt, slow_cold, slow_hot, fast_hot, signoff run)
   * - R14 pfet follower as the level shift
     - A pfet_01v8 follower shifts about 1 V and an lvt follower moves
       0.2 V over temperature. Two 20 um2 lvt followers add 3.4 mV of
       offset a cell against the cell's 2.8 mV.
     - high
     - The follower is dropped from the revision.
     - None needed.
     - open, first cut: no follower in the cell
   * - Second review, case 1: fixed sinks hold the ladder dead at 0 V
     - With fixed sinks at 0.75 I_t, the ladder nodes at 0 V and iref on,
       node 1 gets 2 I_t a side from the input cells while its four cells'
       fixed sinks take 3 I_t, so the node would stay at tens of
       millivolts.
     - high
     - None needed, because the case did not show. The fixed share is
       0.4 I_t all the same.
     - signoff run, startup, row startup (benches/startup.sp starts from
       every node at 0 V with uic). The runs of
       doc/notes/startup-deadlock.md.
     - Held. This design and a plan-like variant (fixed sinks at 0.75 I_t,
       no injection) both start at tt and at ss, 1.62 V, -20 C,
       passives high (doc/notes/startup-deadlock.md). In the signoff run
       the filter settles within 19.2 us at the four locked corners
       (12.7 us at slow_hot, code 0).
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
     - Held and closed in the bench. Common mode reads 79.4 and 82.8 deg
       at codes 127 and 0 at tt, and 77.2 and 80.4 deg at slow_hot
       (signoff run).

Noticed while building
----------------------

These were noticed while the first cut was built and were not changed
there.

- vcm tracks res_high_po by design (plan, V_cm budget): 0.255 / 0.282 /
  0.297 / 0.227 V at tt / slow_cold / slow_hot / fast_hot (benches/dac.sp,
  signoff run); at the crossings of resistor corner and temperature that
  the locked corners do not pair, it reached 0.211 V (ss, -20 C, resistors
  low) and 0.302 V (ff, 85 C, resistors high) in a run of lwt_bias alone.
  Both end with the crossings run of the next issue.
- The kit's mismatch slope for pfet_01v8_lvt reads 10.89 mV um in its
  model files; the plan and the review quote 13.9. No matched device here is
  lvt.
- At the ss corner the kit's models stop ngspice ("Pclm is not positive")
  for some narrow long devices (nfet W=0.42 L=20, pfet W=1 L=20 and W=1
  L=10); none is used.
- ``signoff sim`` runs the points of ``--at`` and ``--samples`` in parallel,
  and two ``signoff sim`` of one bench at once share a build folder.
