# Review table: findings of the plan's design review

Each finding (R1-R9) of the design review of the plan, with the test or run
here that shows it closed, or why it is open. "signoff run" is
`signoff run signoff/filter.toml` of this release (schematic, the three
locked corners); "sim B" is `signoff sim signoff/filter.toml B` (all
corners unless a corner is named). Figures come from the schematic.

| finding | status | test or run, and figures |
|---|---|---|
| R1 Gm law; fc at full code at slow_cold | closed at the three corners | Quad M1-M4 one W/L, I1 = 100 uA, I_t = 92 uA at full code (the tail reads 184 uA, its mirror sees 0.26 V against its diode's 0.9 V). make gm-sweep (tt): Gm/(F I_t/V_cm) 0.97 at code 127, 0.98 at 64, 1.38 at 0 (M3/M4 in deep weak inversion at code 0). signoff run (ac): fc 21.6 MHz at slow_cold code 127 (>= 20), 0.31 MHz at fast_hot code 0 (<= 0.65). The plan's 23 MHz at slow_cold is not reached (21.6). |
| R2 offset budget | open | signoff run (offset, 30 samples, tt): sigma 5.87 mV (code 0), 5.94 mV (code 127) against 5. The quad is 600 um2 a device, not 1500, for the core loop's speed (docs/notes/core-loop-speed.md); sizing/gm_cell.py: the quad alone gives 2.4 mV per cell. Pending (signoff/pending). |
| R3 noise counted one pair | open | signoff run (noise): 87.5 (tt), 87.4 (slow_cold), 90.8 (fast_hot) nV/rtHz against 60. The bench's log lists the top sources: output sinks (CMFB-driven and fixed) about 40 % of the power, the quad about 22 %, the amplifiers' fold sinks about 18 % (first run of the bench). Pending. |
| R4 node 1 carries four CMFB loops; small CMFB sinks | closed at the three corners | benches/cm_loop.sp builds each node from lwt_gm cells with its capacitor and driven inputs, breaks all its sense inputs together and prints the smallest margin. signoff run: 48.6 deg worst (tt, code 0), 72-87 deg at code 127. The fixed sinks are 0.4 I_t (second review, case 1), the CMFB-driven ones the rest (docs/notes/cm-loop.md). |
| R5 core loop as integrator phase | open | sim core_loop: margin (smaller of differential and common mode, both loops open) 47.3-60.6 deg over the corners; the cell's Gm lags 27 deg (tt), 34.5 (slow_cold), 33.4 (fast_hot) at 20 MHz against the plan's 2 deg. The ladder's capacitors and lead resistors are sized from the measured cell to absorb the lag at tt (sizing/ladder.py): function mask 0.98 dB (tt), 0.75 dB (slow_cold), -0.40 dB (fast_hot). Pending for the corners (docs/notes/core-loop-speed.md). |
| R6 the model must carry Gm(jw) | not built | The Verilog-A model is the model issue's; signoff/pending lists model_fc and the model. |
| R7 offset bench time | closed | benches/offset.sp takes the figure from the operating point and prints op_converged (1 only if the op converged and a 200 ns transient from it does not move the outputs). CI prints each bench's time (.ci/bench_times.py); signoff run's spec check took 155 s on 8 cores. |
| R8 function mask tone at 150 MHz | closed in the bench | benches/function.sp uses tones at 1, 10 and 150 MHz; fc at fast_hot code 127 is 31.2 MHz (signoff run). The function row misses at fast_hot for R5's reason. |
| R9 amplifier output and tail V_SD at the corners | open at fast_hot | sim core_loop prints tail_vsd_v and amp_out_v: slow_cold 0.387 V and 0.193 V, fast_hot 0.172 V and 1.029 V, tt 0.257 V and 0.625 V. The folded-cascode output reaches both ends; the tail's 0.172 V at fast_hot is under the plan's 0.2 V (M17's drop shrinks at ff, 85 C). |

Second review of the plan (a person's reading, nothing simulated):

| case | result | run |
|---|---|---|
| 1 fixed sinks can hold the ladder dead at 0 V | did not show in these circuits; the fixed share is 0.4 I_t anyway | docs/notes/startup-deadlock.md: this design and a plan-like variant (0.75 I_t fixed sinks, no injection) both start from ladder nodes at 0 V with iref on, at tt and at slow_cold; benches/startup.sp starts from all nodes at 0 V (uic) |
| 2 opening one core loop overstates the margin | held; fixed in the bench | doc/design_review.rst: one loop open read 68.6 deg, both open 53.9 deg (tt, code 127); core_loop prints the smaller of differential and common mode; project row core_loop_pm_cm |

Noticed while building, not changed here:

- vcm tracks res_high_po by design (plan, V_cm budget): 0.255 / 0.282 /
  0.227 V at tt / slow_cold / fast_hot (benches/dac.sp); at the crossings of
  resistor corner and temperature that the locked corners do not pair, it
  reached 0.211 V (ss, -20 C, resistors low) and 0.302 V (ff, 85 C,
  resistors high) in a run of lwt_bias alone. Both end with the crossings
  run of the next issue.
- The kit's mismatch slope for pfet_01v8_lvt reads 10.89 mV um in its
  model files; the plan and the review quote 13.9. No matched device here is
  lvt.
- At the ss corner the kit's models stop ngspice ("Pclm is not positive")
  for some narrow long devices (nfet W=0.42 L=20, pfet W=1 L=20 and W=1
  L=10); none is used.
- `signoff sim` runs the points of `--at` and `--samples` in parallel, and
  two `signoff sim` of one bench at once share a build folder.
