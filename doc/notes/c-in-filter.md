# The complementary cell in the filter

The complementary cell (candidate C of doc/notes/cell-candidates.md)
replaced the first cut in cells/ in this release. This note records the
failures met while it went into the filter, each with its cause and fix,
and the figures that decided each change. The filter figures are from
signoff runs of the schematic: single benches with `signoff sim
signoff/filter.toml BENCH --corner C`, or plain ngspice decks of the im3
and ac benches on the same cells where a figure needed finer points. The
first cut is kept in git history only, last in commit e6b194d
(sizing/candidates/first_cut).

What the filter took from the cell-level candidate, unchanged:
- the nfet quad and its cascodes;
- the lvt pfet triode pair with a current-source tail from the triode
  replica of lwt_bias;
- the nfet core amplifiers with their fixed bias share;
- the cross-coupled feed-forward capacitors;
- vcm 0.45 V below vdd (1.34 V at tt).

## Ports of the blocks

lwt_vicore and lwt_mult gained the pins vbp and vcas. The cell's pfet line
and its cascode gate are made once in the cell and shared, so the
core_loop bench, which builds the cell from its blocks, names them too.

## CMFB squeezed at slow_cold

- Failure: at slow_cold (1.62 V, vcm 1.11 V) the CMFB-driven source pair
  and its diode, as regular pfets, needed more V_SG than the 0.5 V above the
  common mode. The CMFB ran out of range there.
- Fix: the diode XD2 and the pair XSC1/XSC2 are pfet_01v8_lvt.
- The sense pairs stay regular nfets.

## IM3 of -11 dBc: the core's linear range

- Failure: with the first integrated cell (triode pair W/L 13, V_DS 0.11 V
  at tt), the im3 bench read -6 to -11 dBc at tt.
- What the runs showed (plain ngspice decks of the im3 bench):
  - The filter's gain was 1 at 5-30 mV per tone and a side.
  - At 40 mV a comb of spurs grew at 14-27 MHz.
  - At 50 mV the output swung 0.65 V differential with the gain near 3.5.
- Cause: loop gains of one core side, read with the other side closed and
  a dc differential input, at tt and full code. They were 26 MHz with 71 deg
  at 0 V, and 10 MHz at +0.2 V. At 0.3 V there was no crossing left. Each
  side's current moves by g_t times its input. At 0.11 V of V_DS, a 0.2 V
  differential input took two thirds of I1 from one side, together with
  that side's quad gm and its loop bandwidth.
- Fix: the triode pair went to W/L 9.3 (V_DS 0.16 V at tt, 0.14-0.20 V
  over the corners). The quad's tail went to 19 x the itune diode
  (228 uA), which restores Gm (Gm is about I_t/V_DS).
- Result: IM3 went to -44 dBc at tt (plain deck). The signoff run below
  reads -39.6 to -50.3 dBc over the four corners.

## The core loop at slow_cold

The core loop's common-mode margin at slow_cold, full code, was the row
that moved most with each change:

| change | margin (deg) | crossing (MHz) |
|---|---|---|
| first integrated cell | 33.2 | 34 |
| amplifier tails cut from 3.9 to 2.67 x the itune diode | 40.5 | - |
| common-mode R-C branch from 1.5 to 1.0 kOhm | 49.3 | 24 |

- The amplifier tail cut saved 0.4 mA in all.
- The triode pair at W/L 9.3 then raised the differential loop gain by its
  lower g_t, and the differential margin fell to 39.3 deg.
- The gate capacitors, from 2.3 to 3.2 pF, gave it back: 46.7 deg at
  slow_cold, full code, in the signoff run.

## The ladder's shape against the feed-forward capacitors

- The ladder's peaking depends strongly on the cell's phase at the cutoff,
  and the feed-forward capacitors set that phase.
- With these node capacitors, the peaking at tt and full code was:

| feed-forward capacitors | peaking at tt, full code (dB) |
|---|---|
| 22 um | 20 |
| 25.5 um | 4.0 |
| 27 um | 1.4 |

- At 27 um the cell leads at slow_hot, and the slow_hot cutoff fell to
  17-18 MHz.
- 25.5 um keeps slow_hot at 20.9 MHz and atten_2fc at 17.2 dB, for 4.0 dB
  of peaking at tt and 4.2 dB at fast_hot.
- The node capacitors are those that sizing/ladder_corners.py chose for
  the 27 um cell (4.79, 0.83 and 4.09 pF a side).
- Its choice for the 25.5 um cell (1.89, 2.10 and 4.26 pF) left slow_hot at
  19.1 MHz in the filter's ac run. The ladder model misses the filter by
  5-12 % in cutoff; for these capacitors it predicts 23.4 MHz at slow_hot
  against the 20.9 MHz measured.

## Supply current

- With the amplifier tail and fold sources cut and the quad's tail raised,
  the startup bench reads 5.84 mA at tt, code 127, against 6.
- The same bench prints 4.51, 5.13 and 7.27 mA at slow_cold, slow_hot and
  fast_hot. The row is judged at tt.
- Most of the rise at fast_hot is the replica bias: I1 is 155 uA there
  against 104 at tt.
- 0.16 mA is left at tt. That is what keeps the noise rows open (the
  corner-closure note).

## Bench loads

- The dac bench's models of a cell's itune and ibias lines, and the
  diodes of the core_loop and cm_loop benches, are now the released
  cell's devices.
- The dac bench probes the ibias sources of the released lwt_bias
  (XMPB1..8).
- The core_loop bench puts the cell on node 1 with three more cells'
  outputs and two cells' inputs, as in the ladder.

## Left open

- The operating point of the ac, im3, noise and cm_loop benches converges
  only by ngspice's fallback (gmin stepping after dynamic gmin fails).
  signoff notes it in every run. The runs' nodes sit where expected (vcm
  1.343 V, outputs 1.33-1.37 V at tt), but no node set has been tried.
- At slow_cold the quad's tail keeps 0.13 V of V_DS at full code, against
  the 0.2 V of the headroom budget (R9). The quad's gates sit at 0.79 V.
  No row fails there: core loop 46.7 deg, IM3 -39.6 dBc.
