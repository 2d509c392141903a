# Drawing lwt_gm

The transconductor is drawn by `layout/lwt_gm.py` (with the device
functions of `layout/devices.py`) into `build/layout/lwt_gm.gds`; `make
layout` builds it, and signoff's `gm_cell` configuration judges it (KLayout
and Magic DRC, Magic extraction and netgen LVS, the cm_loop row on the
extracted cell). The filter's configuration simulates the extracted cell in
all eight places. This note records what went wrong on the way and how it
was mended.

## Floorplan

Every device is a finger row: gates contacted above the diffusion, each
gate and each source or drain column taken on met1 to its net's met2 bus
above or below the row, a tap column between and beside the diffusions.
Rows are stacked, and each bus runs right to its net's met3 track; vdd and
vss are 3 um met3 rails beside the tracks, and the four MIM capacitors of
the cell stand in a column right of the rails, beside the quad and the
amplifiers whose nets they carry. The matched groups:

- the quad M1-M4: four diffusions in one row, pair 1 (M1, M2 on s1) at the
  ends and pair 2 (M3, M4 on s2) in the middle, each diffusion A B B A
  about its source, with a dummy finger at each end, so that every
  device's centroid is the row's centre;
- the triode pair M13/M14: one lvt diffusion, A B B A about t, dummies at
  the ends, in an nwell tied to t;
- each core amplifier's input pair: A B B A A B B A about the tail node,
  dummies at the ends; the fold sources and the fixed shares A B B A;
- the quad cascodes MC1 MC3 MC4 MC2, the output sink pair MC3/MC4 in the
  middle; the CMFB output sources A B B A (fixed) and A B B A A B B A
  (driven); the two sense pairs either side of their tails.

Each signal pair has a quiet track between its halves (cmsp, vcm, cmsn
between outp and outn; tc between inp and inn), and the quad's gate tracks
(g1, g2) stand at the far end of the track bundle from the outputs.

## Failures and fixes

1. Latch-up spacing (Magic LU.2, LU.3). The MOS capacitor's fingers were
   85 um tall with taps only at the row's ends, and a row's tap columns
   were as tall as its shortest diffusion. The capacitor is now four
   diffusions with a tap between each two, and each tap column is as tall
   as the taller of its neighbours.
2. Shorted dummies that LVS did not drop. Dummy fingers drawn with their
   gate on vss and both columns on the source net counted as devices. Each
   dummy now has its gate on its columns' net.
3. The first drawing moved the cutoff. Its devices were split into
   narrower fingers than the schematic's `nf` (the quad 16 fingers of
   25 um for 8 of 50 um, the triode pair 4 of 3.5 um for 2 of 7 um, and
   others). The extracted filter's ac run at tt read 262 kHz at code 0
   and 26.9 MHz at code 127 (`signoff sim signoff/filter.toml ac --corner
   tt`, extracted), against 352 kHz and 36.2 MHz on the schematic. The
   schematic with the drawing's finger counts read 324 kHz and 32.8 MHz
   (same bench, `--schematic`), so a third of the loss was the model's
   finger-width bins and the rest was pin capacitance. Every device is now
   drawn with the schematic's finger width. Where the drawing's split was
   wanted (the MOS capacitor, four fingers, and the CMFB reference halves,
   two fingers of 10 um beside the sense fingers), the schematic now says
   so (`nf=4`, `nf=2`).
4. Pin capacitance. The first drawing ran every port's track the cell's
   full height and put outp beside outn and inn beside g1: outp carried
   179 fF (28 fF of it to outn) and inn 97 fF to g1 against 61 fF from inp
   to g2. The rows were reordered so that each net's rows sit together and
   each track stops at its last row, and a quiet track now separates the
   halves of each pair. The extracted pins are then 127 fF at outp (30 fF
   to outn), 19 fF at cmsp, and 103 fF at inp, of which 60 fF is to g2
   over the feed-forward capacitor (Magic's extraction of the cell,
   `make pin-caps`).
5. The ladder's node capacitors. The pins of the cells on a ladder node add
   to its MIM: 0.74, 0.41 and 0.41 pF a side at nodes 1, 2 and 3, half of
   node 2 (`make pin-caps`, `sizing/pin_caps.py` on the extracted cell).
   Taking them off each node's MIM did not restore the schematic's
   response, because the extracted cell's Gm(jw) itself moves at full code
   (gm_ac: 0.7-1.5 dB more peaking up to 200 MHz). The attempts below are
   the ac bench at code 127 on the extracted filter (`signoff sim
   signoff/filter.toml ac --corner C --at code=127`), read as fc / gain at
   2 fc below dc / peaking, at tt, slow_cold, slow_hot and fast_hot.

   | attempt | tt | slow_cold | slow_hot | fast_hot |
   |---|---|---|---|---|
   | schematic (the release before) | 36.2 MHz / 28.8 dB / 4.0 dB | 30.7 / 21.4 / 0 | 20.9 / 17.2 / 0 | 36.1 / 28.8 / 4.2 |
   | a. node MIMs less the pins (44.4, 13.9, 42.4 um) | 41.6 / 42.5 / 6.9 | 45.0 / 50.2 / 13.0 | 19.2 / 2.6 / 0 | 39.0 / 35.7 / 5.5 |
   | b. node MIMs as before the drawing (48.6, 20.2, 44.9 um) | 36.7 / 37.6 / 3.9 | 42.8 / 50.6 / 2.0 | 17.4 / 7.7 / 0 | 34.6 / 30.9 / 3.8 |
   | c. as b, feed-forward capacitors 26.3 um for 25.5 | 35.3 / 34.0 / 2.1 | 25.4 / 15.3 / 0.6 | 15.7 / 9.3 / 0 | 33.3 / 28.4 / 2.4 |
   | d. nodes 1 and 3 less their pins, node 2 as before, 26.3 um | 37.5 / 36.4 / 2.3 | 44.5 / 49.6 / 3.2 | 16.3 / 7.9 / 0 | 35.0 / 29.8 / 2.6 |
   | e. as a, 26.3 um | 40.4 / 39.9 / 3.6 | 45.4 / 49.5 / 8.6 | 16.8 / 6.1 / 0 | 37.4 / 32.6 / 3.4 |

   Attempt a ran with the whole filter (`signoff run`, stopped after its
   ac, im3 and noise benches); there IM3 at slow_cold read -32.2 dBc. The
   feed-forward capacitors were sized against the gate capacitors (review
   L3 adds about 6 % to each), and a larger feed-forward lowers the peaking
   at tt and the cutoff at slow_hot together. No attempt reaches 20 MHz
   with 15 dB at twice the cutoff at slow_hot, where the response keeps a
   shelf above the cutoff. The release keeps b, the ladder and feed-forward
   capacitors as they were before the drawing: it has the highest slow_hot
   cutoff of the attempts without 6 dB or more of peaking. fc_full and
   atten_2fc at slow_hot stay listed in signoff/pending.

## Left as extracted

- Magic reports, besides each MIM device, the met4-to-met3 overlap over
  its plates: 180 fF from g1 to vss with the 3.2 pF gate capacitor and
  60 fF from inn to g1 with the 1.3 pF feed-forward capacitor, about 6 %
  of each. These stay in the extraction that signoff simulates.
- Every finger is a device in the extracted netlist (177 in the cell,
  against 75 elements in the schematic), and the filter's operating point still
  needs gmin stepping (review N2), so an extracted run of the whole filter
  takes 50-130 s where the schematic's took about 10 s. The KLU solver
  (signoff's `[spice] options`) takes about a third off. A transient
  operating point, with gmin and source stepping switched off, took
  another half off but landed on a wrong state at code 0 (slow_hot: dc
  gain -65 dB), so it is not used (review N5).
