# Gm that follows the supply (review B5) and the overdrive lever on the phase spread (B2)

The triode pair's gates sit at vss and its sources at vcm + V_DS, with vcm
0.45 V below vdd, so the pair's overdrive rises volt for volt with vdd. The
replica in lwt_bias copies that V_SG, so I1 rises with it while V_DS stays
where the replica holds it, and the quad's gm/I falls as I1 grows. This
note records the baseline, four bias-only attempts on that overdrive, and
the change that was kept: a clamp on vcm at a level proportional to
temperature (cells/lwt_bias.spice, "vcm clamp").

## How the figures were taken

- Cell figures come from plain ngspice on copies of the gm_ac deck
  (`signoff sim signoff/filter.toml gm_ac`), with lwt_bias swapped for the
  variant and vdd and temperature set by hand. The deck holds the extracted
  lwt_gm and the same cell built from its schematic blocks, each with its
  own lwt_bias and lwt_dac7, so the bias is the real one, not ideal
  currents. Gm is read at 100 kHz. The lag is read at each corner's own
  full-code cutoff, scaled from 36.2 MHz at tt by Gm and the MIM density as
  `make cell-budget` does. On the schematic these lags repeat the cell
  budget's 16.4 / 10.9 / 6.2 / 17.0 deg to 0.1 deg.
- Filter figures come from `signoff sim signoff/filter.toml BENCH`
  (extracted lwt_gm, schematic lwt_bias and lwt_dac7), and the supply
  crossings from `benches/crossings.py --extracted` on the gm_cell
  extraction.
- ngspice must run with `set ngbehavior=hsa` (as signoff does). Without it
  the schematic copy's phase at 20 MHz reads 0.75 deg less.

## Baseline (released lwt_bias)

Schematic cell, code 127 and code 0, three supplies:

| corner | vdd | I1 | V_DS | Gm, code 0 | Gm, code 127 |
|---|---|---|---|---|---|
| ss, -20 C, passives high | 1.62 V | 58.1 uA | 135 mV | 6.92 uS | 632 uS |
| | 1.80 V | 83.1 uA | 138 mV | 7.47 uS | 689 uS |
| | 1.98 V | 106.9 uA | 142 mV | 7.71 uS | 711 uS |
| tt, 27 C | 1.62 V | 77.4 uA | 152 mV | 6.61 uS | 632 uS |
| | 1.80 V | 103.6 uA | 157 mV | 6.79 uS | 650 uS |
| | 1.98 V | 128.9 uA | 164 mV | 6.83 uS | 653 uS |

From 1.62 to 1.98 V, Gm rises 11.4 % (code 0) and 12.6 % (code 127) at
ss, -20 C, and 3.3 % at tt. I1 rises 84 % and 67 %. The filter at ss,
-20 C, passives high (crossings, extracted) moves from 256 to 296 kHz at
code 0, and its full-code peaking grows from 1.35 to 3.21 dB, while the
full-code cutoff stays at 36.1 MHz.

The lag at each locked corner's own cutoff, code 127:

| | tt | slow_cold | slow_hot | fast_hot | spread |
|---|---|---|---|---|---|
| I1 | 103.6 uA | 58.1 uA | 73.6 uA | 153.8 uA | |
| lag, schematic | 16.4 deg | 10.8 deg | 6.2 deg | 17.1 deg | 10.9 deg |
| lag, extracted | 22.5 deg | 16.5 deg | 10.0 deg | 22.6 deg | 12.6 deg |

## Attempts

1. **Overdrive held at the 1.62 V value, ideal.** Both the pair's gates and
   the replica's gate were raised by max(0, vdd - 1.62 V) with behavioural
   sources (schematic copy only). I1 at ss, -20 C then moved only from 58 to
   65 uA, but V_DS rose from 135 to 150 mV and Gm fell 11 % over the
   supply, and the pair's gates would need a new cell pin. Not built.
2. **vcm clamped at 1.16 V, ideal.** The same overdrive, taken from vcm
   instead of the gates, so the cell keeps its pins: vcm = min(vdd -
   0.45 V, 1.16 V), with the replica's gate raised by the same amount. The
   lag at the corners' own cutoffs became 11.8 / 10.8 / 6.2 / 10.3 deg
   (schematic), a 5.6 deg spread. Gm still fell 8 % from 1.62 to 1.98 V at
   ss, -20 C. The cause is that the tail's copies of the replica current
   (XMQ1 in lwt_bias, XB6 and XMT in the cell) gain about 4 % per 0.18 V
   as their V_DS grows. I1 then rises against the replica's, and V_DS with
   it. A cascode on XMQ1 and on its master XMBQ removed about a quarter of
   the fall, but it moved I1 by 3 % at every corner, and it was dropped.
3. **Clamp by a pfet from vcm with its gate at vss (W=8, L=4).** The
   clamp's current flows down the replica's gate string, so the replica's
   V_SG follows the pair's exactly. The pfet leaks at slow_hot, where vcm
   is lowest and the pfet's threshold too: vcm fell 44 mV there, Gm 3 %,
   and the filter's full-code cutoff at slow_hot went from 26.9 to
   19.6 MHz, with 15.0 dB at twice the cutoff (the core loop's shelf). An
   hvt device or a longer one leaked less but no longer clamped at tt. Not
   taken.
4. **Clamp by an amplifier on a resistor level (vcl 1.19 V at tt).** An
   nfet pair compares vcm with vcl and drives the clamp pfet's gate, which
   sits at vdd below the clamp, so nothing leaks. This build also fed the
   replica's gate string with 7 uA into ten segments, which moved slow_hot
   to 26.3 MHz and slow_cold's peaking to 1.13 dB; the kept change leaves
   that string as released. Filter, code 127, extracted:

   | | tt | slow_cold | slow_hot | fast_hot |
   |---|---|---|---|---|
   | fc | 36.5 MHz | 36.1 MHz | 26.3 MHz | 36.1 MHz |
   | peaking | 1.93 dB | 1.13 dB | 0 | 0.14 dB |
   | noise at 2 MHz | 63.2 nV/rtHz | - | - | 76.1 nV/rtHz |
   | IM3 | -37.4 dBc | -33.0 dBc | - | - |

   Peaking fell from 4.15 and 3.26 dB, and the cell's lag spread fell to
   6.6 deg (schematic) and 8.1 deg (extracted). But I1 at tt fell from
   104 to 86 uA and the noise at tt rose from 59.5 to 63.2 nV/rtHz, over
   the 60 of its row. A higher vcl trades them as follows (tt, code 127):

   | vcl at tt | peaking | noise |
   |---|---|---|
   | 1.19 V | 1.93 dB | 63.2 nV/rtHz |
   | 1.24 V | 2.61 dB | 61.9 nV/rtHz |
   | 1.28 V | 3.25 dB | 60.8 nV/rtHz |
   | none (vcm 1.343 V) | 4.15 dB | 59.5 nV/rtHz |

   The lever lowers the lag only by lowering I1, and the noise follows
   1/I1, so it cannot bring tt's peaking under 1 dB while the noise row
   holds. It was not taken. The amplifier's first build also failed at
   1.62 V, -20 C. Its pfet mirror (pfet_01v8, W=2, L=2) left the pair no
   headroom, and the clamp pulled vcm 9 mV low. lvt pfets (W=8, L=2) fixed
   it.

## Change kept: the clamp on a PTAT level

vcl now comes from a beta multiplier (n U_T ln 8 across two resistor
segments, copied into 41). It is 1.19 V at -20 C and 1.44 V at 27 C
(1.8 V), so the clamp acts only at cold above about 1.7 V. It is off at
all four locked corners, with vcl 74 mV above vcm at slow_cold, 92 mV at
tt, 148 mV at fast_hot and 397 mV at slow_hot. Their operating points and
Gm(jw) are those of the release to four digits (gm_ac copies), and so are
the filter's ac figures (signoff sim ac, below). The replica's gate moved
to rgc, three segments above rg that carry only the clamp's current.
Without clamp current rgc equals rg, so the released string and its
10 uA feed are unchanged.

Schematic cell (gm_ac copies), ss, -20 C, passives high:

| vdd | vcm | I1 | Gm, code 0 | Gm, code 127 | lag at own cutoff |
|---|---|---|---|---|---|
| 1.62 V | 1.115 V | 58.1 uA | 6.92 uS | 632 uS | 10.8 deg |
| 1.80 V | 1.230 V | 76.0 uA | 7.14 uS | 656 uS | 11.3 deg |
| 1.98 V | 1.266 V | 85.1 uA | 6.90 uS | 636 uS | 8.7 deg |

Gm stays within 3.9 % of its 1.62 V value (released: 12.6 %). At tt the
clamp acts only near 1.98 V, and Gm stays within 2.7 % (released 3.2 %). The
filter at ss, -20 C, passives high (crossings, extracted):

| vdd | fc, code 0 | fc, code 127 | 2 fc, code 127 | peaking, code 127 |
|---|---|---|---|---|
| 1.62 V | 256 kHz | 36.1 MHz | 40.5 dB | 1.35 dB |
| 1.98 V, released | 296 kHz | 36.1 MHz | 37.0 dB | 3.21 dB |
| 1.98 V, clamp | 262 kHz | 33.7 MHz | 34.0 dB | 0.44 dB |

The full-code cutoff falls with the peaking because the cell lags less
at the higher supply. B2, the spread over the locked corners, is not
changed by this clamp.

Three faults of the first builds were fixed on the way:
- The amplifier's pole MIM went to vss, so oc started at 0 V and the clamp
  held vcm at 0.81 V 1 us into the start-up bench (tt, code 127). To vdd,
  oc rises with the supply and vcm follows the release's waveform.
- The multiplier can rest at zero current. Without a start-up it did, and
  the clamp held vcm at 0.84 V (startup bench, tt, code 0). A kick from
  node k loaded that node and slowed the code-0 start-up from 5.0 to
  6.3 us. The multiplier now has its own weak pull-up against a copy of
  its diode, and settles in 5.0 us (code 0) and 1.77 us (code 127).
- Larger multiplier pfets (W=16, L=8) lowered vcl by 25 mV, and the
  string went from 40 to 41 segments to restore the margin at slow_cold.

Over 20 mismatch samples (lwt_bias with lwt_dac7 and its loads, op)
vcl stays 82 mV above vcm at tt on average (sigma 15 mV, least 54 mV)
and 64 mV at slow_cold (sigma 16 mV, least 35 mV), and the clamp is off
in every sample.

At tt the startup bench's decks (plain ngspice, extracted cell) settle in
5.01 us at code 0 and 1.77 us at code 127 (released bias, same decks:
5.05 and 1.76 us), and the supply current at code 127 is 5.918 mA against
5.909 mA. Ten mismatch samples at tt, code 127 (`signoff sim` startup
with `--samples 10`) settle in 1.73-1.81 us with vcm at 1.341-1.346 V.

Where the clamp acts, the crossings (extracted) read as follows, against
the released bias in parentheses:

| crossing | fc, code 0 | peak, code 127 | core loop, code 127 | CM loop, code 127 | noise |
|---|---|---|---|---|---|
| ss, 1.98 V, -20 C, high | 262 kHz (296) | 0.44 dB (3.21) | 49.5 deg (55.0) | 56.0 deg (56.2) | 57.7 (52.6) |
| ff, 1.98 V, -20 C, low | 364 kHz (413) | 8.8 dB (13.0) | 49.7 deg (56.4) | 53.1 deg (57.8) | 52.0 (47.9) |
| ss, 1.62 V, -20 C, low | 374 kHz (384) | 21.3 dB (23.0) | 54.4 deg (55.5) | 56.7 deg (57.2) | 54.6 (53.8) |

Noise is in nV/rtHz at 2 MHz. The clamp costs noise wherever it acts,
because it lowers I1, but it stays under 60 at these crossings. At ss,
1.62 V, -20 C with passives low the chain's drop is small enough that
the clamp already takes 25 mV of vcm.

When the clamp acts its loop has 24-33 dB of gain, crosses at
0.45-1.1 MHz and keeps 63-81 deg of phase margin with up to 4 pF more on
vcm (plain ngspice, loop broken at the clamp pfet's gate: ss and ff at
-20 C and 1.98 V, tt at 1.98 V).
