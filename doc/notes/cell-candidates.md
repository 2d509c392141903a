# Transconductor candidates

Four cells were compared on the cell budgets before the filter was
rebuilt. Candidate C was chosen. Its noise, offset, IM3 and loop margins met
or approached the cell budgets, while its excess phase and Gm still moved
over the corners. C then went into the filter with the changes of
doc/notes/c-in-filter.md, and it is the released cell in cells/.
sizing/candidates/released points at cells/ (figures at the end of this
note). The four candidates as they were judged here, with C at its last
cell-level iteration, are kept in git history only. Commit e6b194d is the
last that holds their folders (sizing/candidates/first_cut, amp_change,
constant_sum and complementary), and you can read a file of it with, for
example, `git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`.

The candidates' figures below came from `make cell-budget` as it then was
(sizing/cell_budget.py on each sizing/candidates/*/candidate.toml). Each is
one cell on the schematic in ngspice with ideal bias currents, inputs and
outputs held on the candidate's vcm. Noise is input-referred at 2 MHz and
full code. Offset is the sigma of 20 fixed mismatch seeds at tt. IM3 is
computed from the fitted a3/a1 for two tones of 0.1 V peak. The lag is the
phase of Gm(jw) at each corner's own full-code cutoff against its phase at
100 kHz. That cutoff is scaled from the candidate's tt cutoff (fc_full_tt
of its candidate.toml) by the cell's full-code Gm at the corner over its
Gm at tt, and by the typical MIM density over the corner's (2.00 fF/um2
against 1.78 when low and 2.23 when high).

## The candidates

| candidate | what changes |
|---|---|
| first_cut | the first cut (released before this one): pfet quad of 600 um2 a device, triode pair at V_X = vcm = 0.25 V, folded-cascode core amplifiers |
| amp_change (A) | the first cut with simple pfet-pair core amplifiers (nfet mirror load, 40 uA tail, wells at vdd) |
| constant_sum (B) | pfet quad of 1000 um2, triode pair with a tail current source, ladder common mode 0.45 V, lvt core amplifier pairs, sinks in strong inversion |
| complementary (C) | nfet quad of 200 um2 (a third of the mismatch slope), lvt pfet triode pair with a tail from a triode replica in lwt_bias, ladder common mode vdd - 0.45 V, nfet core amplifiers biased from I_t, an R-C branch on the triode tail node, and cross-coupled capacitors from each input to the other side's quad gates |

## Figures, tt / slow_cold / slow_hot / fast_hot

| figure | first_cut | A | B | C |
|---|---|---|---|---|
| noise, nV/rtHz (one cell) | 55 / 55 / 68 / 53 | 56 / 55 / 68 / 56 | 50 / 52 / 66 / 51 | 35 / 39 / 46 / 38 |
| offset sigma at tt, codes 0 and 127, mV (one cell) | 4.7, 4.8 | 5.2, 5.1 | 4.0, 3.3 | 3.0, 2.2 |
| IM3, dBc | -49 / -50 / -49 / -50 | -49 / -54 / -49 / -53 | -63 / -59 / -57 / -68 | -72 / -55 / -58 / -54 |
| Gm at code 127, uS | 310 / 279 / 266 / 360 | 311 / 281 / 268 / 349 | 380 / 327 / 262 / 397 | 748 / 603 / 551 / 748 |
| lag at fc_full, deg | 38 / 39 / 29 / 64 | 39 / 37 / 30 / 58 | 85 / 67 / 45 / 105 | 12 / -2 / 1 / 20 |
| least core-loop margin, differential, deg | 41 | 53 | 43 | 57 |
| least core-loop margin, common mode, deg | 70 | 79 | -33 | 51 |
| cell current at code 127, uA | 690 / 710 / 637 / 653 | 536 / 550 / 482 / 510 | 727 / 731 / 709 / 723 | 569 / 466 / 549 / 679 |

The C column is the iteration of commit ec5d7d3. sizing/candidates/complementary
of commit e6b194d holds C's last cell-level iteration: the amplifier-held
replica bias, and no resistive share in the triode tail. With the same
command it reads:
- noise 30.5 / 31.3 / 38.4 / 33.3 nV/rtHz;
- IM3 -64.5 / -50.9 / -54.5 / -56.3 dBc;
- Gm 922 / 818 / 725 / 857 uS at code 127;
- lag 17.1 / 6.7 / 8.8 / 19.4 deg at fc_full;
- offset 2.98 and 2.41 mV;
- every core-loop margin 51.4 deg or more;
- cell current 579 / 452 / 545 / 720 uA at code 127.

That iteration went into the filter, and the filter then asked for the
changes of doc/notes/c-in-filter.md.

The filter's input noise is about 1.6 times one cell's (87.5 nV/rtHz
against 55 for the first cut at tt), so the filter's 60 nV/rtHz needs a
cell at about 37 and the plan's 51 at tt a cell at about 32.

## What each candidate showed

A keeps the first cut's noise, because the output sinks at 0.25 V carry
44 % of it, and its lag still does not follow fc over the corners. It
saves 154 uA a cell and raises the core loop's margins.

B moves the ladder's common mode to 0.45 V, which lets the sinks run in
strong inversion, and removes the square term from the quad's divisor
(IM3 -57 to -68 dBc). Its tail current source leaves the X nodes with no
DC path in common mode, so the core's common-mode loop is two integrators
(margin -33 to -7 deg). Its 1000 um2 pfet quad loads the core amplifiers so
heavily that the differential crossover is 18-23 MHz, which gives 45-105
deg of lag at the cutoff.

C answers both. The nfet quad needs a third of the area for the same offset,
so the core loop crosses at 50-70 MHz with 200 um2 devices. The R-C branch
on the tail node gives the X nodes a conductance in common mode only, and a
small resistive share of the tail gives the loop a DC path at code 0. The
cross-coupled capacitors (1.5 pF MIM) put the quad's gate signal in place
at high frequency, which cancels most of the core loop's lag. Noise falls
to 35-46 nV/rtHz, offset to 3.0 and 2.2 mV and IM3 to -54 dBc or better,
with every core-loop margin at 50 deg or more.

## Why C was not put in the filter at first

This section is the record of the cell-level judgement. The filter-level
work that followed is in doc/notes/c-in-filter.md.

The capacitors cancel the lag only where gm1/g_t, the quad's gm over the
triode's conductance, has its tt value. In C it moves from 2.5 at fast_hot
to 4.6 at slow_cold, because the triode's V_DS does not follow U_T. Over
the corners the lag therefore spreads from -2 to +20 deg, and Gm from 551
to 748 uS. `python3 sizing/ladder_corners.py --cells
sizing/candidates/complementary --fc-min 22e6 --fc-max 32e6 --peak-max 3
--shape-max 3` (the folder is in git history only, commit e6b194d) sized
the node capacitors from C's measured two-port at the four corners against
the rows with margin. Its best set (0.87, 6.64 and 5.33 pF a side,
evaluated again with `--caps 0.873 6.642 5.333`) left slow_cold at 15 MHz
and 14.6 dB at twice the cutoff, and fast_hot with 5.8 dB of peaking. These
figures come from the model of the ladder with the measured cell, not from
a filter run. A filter built from it would lose rows that the first cut
meets at slow_cold, so it was not built.

The next step is in the bias, not the cell. A replica finger of the triode
device must be held by an amplifier at a V_DS proportional to temperature,
with the triode pair's own V_SG, and its current must set the triode tail.
The replica in C's lwt_bias.spice, a beta multiplier whose resistor is a
triode device, did not track. Its pair left weak inversion at some corners,
its narrow replica did not match the wide triode fingers, and the resistive
tail share added current that does not follow the replica.

The second replica, C's lwt_bias.spice as of commit e6b194d, holds one 2 um
finger of the triode device with an amplifier, at the triode pair's V_SG.
The amplifier's inputs are two nfet followers at current densities 64
apart, so the loop holds the replica's V_SD at n U_T ln 64. One cell with
this bias block (ngspice operating point, schematic, C's other files as
committed) read these figures:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| replica V_SD, V | 0.139 | 0.119 | 0.167 | 0.165 |
| cell's triode V_DS, V | 0.137 | 0.135 | 0.175 | 0.157 |
| gm1/g_t | 3.28 | 4.01 | 4.01 | 2.63 |
| Gm at code 127, uS | 667 | 581 | 495 | 799 |

The replica now follows temperature as intended. The cell does not yet
follow the replica. Its resistive tail share and the triode's smaller
overdrive at slow_cold lift V_DS there, and at fast_hot the larger tail
current moves the quad toward moderate inversion. That is where the next
attempt starts. An earlier version of this block took its reference from
three segments of the vcm chain. It held the replica within 6-10 mV but
carried the resistor's corner, so Gm fell by a quarter at the slow corners.

## Failures met while building C, with their fixes

- The core's common-mode loop had no DC path with a current-source tail and
  crossed as two integrators. The fix is an R-C branch on the tail node for
  full code and a small resistive share of the tail for code 0.
- At code 0 and fast_hot the amplifiers' fold nodes fell onto the input
  pair (V_DS 27 mV), because the pfet cascode gate was fixed while the
  cascodes' current fell 128 times. The cascode gate now comes from a diode
  stack fed by a copy of I_t.
- With a fixed share of current in the amplifier tail larger than the fixed
  share in each fold source, the cell had a second operating point at code 0
  (X at vdd, quad gates near vss). Each fold source must carry at least the
  whole tail current.
- A resistor from the tail node to a reference tap of the vcm divider took
  the cells' current into the divider and moved vcm by 60 mV for one cell.
  That reference was dropped.

## The released cell

One cell of cells/ as released (the circuit of commit 6bb76b6), from
`make cell-budget` (`python3 sizing/cell_budget.py
sizing/candidates/released/candidate.toml`, schematic, ngspice, ideal bias
currents at the levels that cells/lwt_bias gives in the dac bench of the
signoff run):

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| noise at 2 MHz, nV/rtHz | 41.0 | 41.9 | 54.3 | 43.9 |
| IM3, 2 x 0.1 V peak, dBc | -70.0 | -53.5 | -61.6 | -64.3 |
| Gm at code 0 / 127, uS | 6.77 / 649 | 6.93 / 634 | 5.21 / 509 | 6.08 / 586 |
| full-code cutoff, scaled from 36.2 MHz at tt, MHz | 36.2 | 31.7 | 25.5 | 36.7 |
| lag of Gm at that cutoff, deg | 16.5 | 11.3 | 6.3 | 17.1 |
| core loop margin dm / cm, code 0, deg | 72.6 / 50.5 | 74.9 / 48.6 | 74.2 / 42.8 | 68.1 / 53.8 |
| core loop margin dm / cm, code 127, deg | 59.9 / 60.8 | 56.9 / 57.1 | 56.2 / 59.8 | 58.0 / 61.3 |
| triode V_DS, code 127, V | 0.157 | 0.135 | 0.189 | 0.193 |
| fold over tail, each core amplifier, code 0 | 1.190 | 1.208 | 1.194 | 1.181 |
| fold over tail, each core amplifier, code 127 | 1.201 | 1.205 | 1.203 | 1.192 |
| cell supply current, code 0 / 127, uA | 289 / 687 | 159 / 539 | 201 / 594 | 438 / 851 |

Offset at tt: sigma 2.99 mV at code 0 and 2.51 at code 127 over 20 seeds
(3.07 and 2.55 summed from the devices). The quad's four devices lead at
both codes (1.00 mV each), then the CMFB-driven source XSC1 at code 0
(0.90 mV). These loop margins are the cell's on the budget's ideal 4.8 pF
load; the filter's core_loop bench, with the cell on node 1 among its
neighbours, reads 45.6 deg at slow_hot, code 0, where this load gives
42.8.

The scaled cutoff is not the filter's own; the filter's cutoffs are in
the README's results table.

### Fold margin of the core amplifiers

Each side of lwt_vicore_amp must carry, in its fold sources XS and XSF,
more than the amplifier's whole tail XT plus XTF. Otherwise a large input
that steers the whole tail to one side empties that side's fold node, and
a cell with this fault had a second operating point at code 0 (see
"Failures met while building C" above). The budget reads each device's
[id] at the held cell's operating point at both end codes. The device
names are in the candidate's [fold] table, and a name that the netlist
lacks stops the budget before any run. The two amplifiers read alike, and
each one's smaller side is given.

The margin is negative at every corner and at both end codes. At code 0
the fixed shares decide it. At tt, with 6.52 uA into ibias, XSF carries
14.1 uA (2.16 times ibias) and XTF 19.1 uA (2.93 times), where the
netlist's comments give 3 and 2 times. Both are L = 2 devices that copy
L = 1 diodes (XB5 and XB0), and at unequal L the copy does not follow
W/L. A test structure run for this note (tt, schematic, the diode with an
L = 2 copy and an L = 1 copy of equal W/L) read 2.90 against 2.03 times
for the nfet tail share and 2.20 against 2.90 times for the pfet fold
share. At code 127 the code-scaled shares add 24.7 uA to each fold and
33.6 uA to the tail, so the margin falls to -13.8 uA. The fix belongs in
cells/lwt_vicore.spice: fixed shares at the diodes' L, and code-scaled
fold sources above the code-scaled tail, so that the margin is positive at
every corner and code.
