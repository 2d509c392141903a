# The state left by a blocker at tt

In the released cell, after the 0.25 V, 5 MHz burst of the overload
bench, the filter at tt (code 127, extracted lwt_gm in all eight places)
stays in a state with a 753 mV residue until the next burst. This note records what that state is
and what was tried against it.

## The state is a limit cycle

The first reading of the state was a DC equilibrium with the outputs 0.36 V
either side of vcm. It is not. A copy of the overload run (`signoff sim
signoff/filter.toml overload --corner tt --samples 0`, residue 752.68 mV,
run folder /work/runs/latch/base) was run with plain ngspice up to 4.8 us,
with the nodes of all eight cells saved. After the burst the ladder
oscillates at 13.2 MHz with no sign of decay:

| node | differential swing, 3.6-4.6 us |
|---|---|
| node 1 (n1p - n1n) | 1.24 V peak to peak |
| node 2 (n2p - n2n) | 1.73 V peak to peak |
| node 3 (outp - outn) | 1.47 V peak to peak |

The residue window samples this oscillation, and its 0.36 V a side is the
amplitude of the output swing. The common mode of every node stays within
0.14 V of vcm, and the CMFB sense tails (ta, tb) and the bias lines of
every cell (vtn, vcp, vcn, vpf, vbp, vcas) stay at their rest values, so
no bias or CMFB loop takes part. The two input cells (Gin1, Gin2) are at
rest. The six cells of the ladder's loops (Gs, G21, G12, G32, G23, GL) all
take part in the same way.

## Mechanism: the core loops wind up and slew

In every ladder cell the input swing (1.2-1.7 V peak to peak) is far beyond
the core's linear range, which is the triode pair's V_DS of about 0.16 V.
When an input rises above the triode tail node t (1.45-1.48 V), its side of
the triode pair carries no current, the X node cannot follow, and the core
amplifier has a persistent error of 0.34-0.47 V. Its input pair is then
switched fully (the amplifier tail node ts swings 0.30-0.91 V), and it
drives its quad gate down to 0.78 V against 0.94 V at rest, and up to
1.01 V on the other side.

When the input turns, each gate has to come back across this whole range
at the amplifier's full tail current. In cell GL the gate difference g1 - g2
ramps from -0.245 V to +0.241 V in 36 ns (13.5 V/us), a straight line over
half of each period, and the output current of the cell changes sign only
when that ramp crosses zero. Nothing bounds the ramp but the next reversal
of the input, so its zero crossing comes about a quarter period after the
input's, whatever the tail current: the cell acts as a slewing integrator
with close to 90 deg of extra lag, and the ladder, which already peaks
4.15 dB at tt, sustains the cycle. This is the windup of the core loop's
integrator while the loop is open.

Two things shorten that delay: a bound on the gate excursion (the ramp then
reaches the bound early and waits there, and crosses zero soon after the
input turns) and a larger share of the gate capacitance on the
feed-forward MIM, through which the input moves the gate at once. A
smaller gate MIM raises that share, which is why the state disappears
below 43 um (doc/notes/butterworth-ladder.md, section "Overload at tt
against the gate MIM"). More tail current does not help (see below),
because the ramp still runs until the input turns. Review finding N8 (a
17.5 MHz oscillation of some mismatch samples started from rest) is likely
a state of the same kind, but it was not rerun here.

## Attempts

Each attempt below is a plain ngspice run of a copy of the tt overload run
(extracted lwt_gm, code 127) with the extracted cell edited, stopped at
5 us, so that only the residue after the first burst (window 3.6-4.6 us)
is read. The ac figures come from copies of `signoff sim
signoff/filter.toml ac --at code=127` runs edited the same way. Run
folders are under /work/runs/latch/exp.

| attempt | residue after burst 1, tt | fc at code 127, slow_hot | peaking at code 127, tt | run |
|---|---|---|---|---|
| released cell | 752.68 mV (signoff sim) | 26.9 MHz (signoff sim) | 4.15 dB (signoff sim) | base, ac_base_sh, ac_base_tt |
| ideal clamps holding each quad gate within 60 mV of its rest level (0.936 V) | 0.00001 mV | | | e1_clamp06 |
| ideal clamp holding each quad gate above 0.856 V (80 mV below rest) | 0.00001 mV | | | e2_floor08 |
| ideal clamp holding each quad gate above 0.816 V (120 mV below rest) | 0.00001 mV | | | e4_floor12 |
| nfet mirror cascodes XQ1, XQ2 as nfet_01v8_lvt | 749 mV | | | e3_xq_lvt |
| feed-forward MIM 25.5 to 26.5 um | 0.0001 mV | 18.3 MHz (11.3 dB at 2 fc) | 2.32 dB | e5_cf265, ac_slow_hot_cf265, ac_tt_cf265 |
| feed-forward MIM 25.5 to 26 um | 0.00002 mV | 20.7 MHz (17.8 dB at 2 fc) | | e7_cf26, ac_slow_hot_cf26 |
| amplifier tails and folds 1.2 times larger (fold still 1.2 times the tail) | 840 mV | | | e6_tail120 |
| transistor clamp on each quad gate (below) | 0.00001 mV | 20.9 MHz (19.1 dB at 2 fc) | | e8_clamp_mos, ac_slow_hot_clamp |
| comparator clamp on each quad gate (below) | 752.2 mV | 26.6 MHz (31.6 dB at 2 fc) | | e9_active, e9b_active, ac_slow_hot_active |
| comparator clamp, ideal 0.826 V reference, tail 5 I_u, load 10 uA (below) | 0.00002 mV | 26.6 MHz (31.6 dB at 2 fc) | | e10_active_fixedref, ac_slow_hot_active2 |
| the same with tail 2 I_u and load 4 uA | 0.00001 mV | | | e11_active_small |
| the same with the reference from a diode on s1 behind 1.9 pF (below) | 0.00001 mV | 26.6 MHz (31.6 dB at 2 fc) | | e12_active_filtref, ac_slow_hot_active4 |

The ideal clamps are behavioural current sources (5 mA/V beyond the
clamp level) added to the extracted cell, not a circuit. They show that
the cycle needs the gate excursion: holding the gates above a level
120 mV under rest, which still leaves the linear range its swing, is
enough to remove it. The lvt cascodes do not raise the excursion's lower
end, because the ramp is not stopped by the output stage. It turns at each
reversal of the input, and its length is set by the cycle itself.

A larger feed-forward MIM lets the input move the quad gates directly and
removes the cycle, but the same lag that the cycle feeds on holds the
slow_hot response up. The slow_hot response of the released filter droops
early (-1.0 dB at 14 MHz) and holds a shelf at -2.2 to -2.8 dB from 20 to
26 MHz, which is where its 26.9 MHz cutoff comes from. With 26.5 um the
shelf falls to -3.4 to -4.2 dB and the cutoff to 18.3 MHz. Any change that
takes lag out of the cell (a larger feed-forward MIM, a smaller gate MIM)
trades the tt overload row against fc_full at slow_hot in this way.

The larger amplifier (tail and folds scaled by 1.2 in the extraction, 6.15
mA of supply at tt against 5.91 mA) keeps the cycle with a larger residue,
as the windup picture predicts: a faster ramp still runs until the input
turns.

The transistor clamp was tried to see whether the ideal clamp can be built
without touching the small-signal cell. Each cell got five devices: an
nfet diode at about an eleventh of the quad's current density on the
quad's common source s1 (sized to sit about 80 mV under the quad gates'
rest level), a second nfet diode above it, both fed with 1 uA
from a pfet on vpb, and one nfet follower (W/L 40) from vdd to each quad
gate with its gate on the top of that stack. It removes the cycle at tt,
but as sized it draws 14 uA a cell (6.02 mA of supply at tt, against the
6 mA row) and it loads the quad gates enough at slow_hot to take the
cutoff from 26.9 to 20.9 MHz. It was not drawn.

## The 26 um feed-forward MIM, not released

The feed-forward MIMs XCF1 and XCF2 of lwt_gm were taken from 25.5 um to
26 um (1.32 to 1.37 pF), with the drawing following. This is the smallest
step of the feed-forward MIM that removed the cycle in the attempts above,
and on its own it kept the slow_hot cutoff above 20 MHz. It removes the state from the
nominal filter at tt, but not from most mismatch samples (next section). The filter figures below are from
the drawn cell, extracted in all eight places (lwt_bias, lwt_dac7 and the
ladder's capacitors schematic), code 127, with the released cell's figures
in parentheses:

| figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| overload residue, worst of three bursts, mV | 0.0000257 (752.68) | 0.00024 (0.0002) | 0.00021 (0.0002) | 0.00012 (0.00003) |
| fc, MHz | 36.3 (36.8) | 35.8 (36.1) | 21.0 (26.9) | 36.6 (37.3) |
| gain at 2 fc below dc, dB | 38.6 (39.9) | 39.4 (40.5) | 18.8 (32.2) | 38.9 (40.5) |
| peaking, dB | 3.20 (4.15) | 0.44 (1.35) | 0 (0) | 2.53 (3.26) |

The runs are `signoff sim signoff/filter.toml overload --corner tt
--samples 0` (/work/runs/latch/cf26_ov_tt), the same at slow_hot
(/work/runs/latch/cf26_ov_sh) and at slow_cold and fast_hot
(/work/runs/latch/cf26_ov_other), and `signoff sim signoff/filter.toml ac
--corner tt,slow_cold,slow_hot,fast_hot --at code=127`
(/work/runs/latch/cf26_ac). The released figures are from
/work/runs/latch/base, /work/runs/latch/ac_base_sh and the README's table.
At slow_hot signoff reports the overload row as not measured, because the
residue is so small that it doubts the unit; the figure is printed by the
bench.

Other rows on the new drawing (extracted, signoff sim at the four corners,
run folders cf26_ac0, cf26_core, cf26_im3 and cf26_noise under
/work/runs/latch) moved little from the released figures:

| row | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| fc at code 0, kHz | 281 (286) | 252 (256) | 186 (189) | 281 (285) |
| gain at 2 fc below dc, code 0, dB | 18.3 (18.3) | 18.0 (18.0) | 17.7 (17.7) | 18.4 (18.4) |
| peaking at code 0, dB | 0.07 (0.07) | 0.04 (0.04) | 0.02 (0.02) | 0.07 (0.07) |
| core loop margin, worst code, deg (schematic blocks) | 52.5 (52.5) | 50.6 (50.6) | 45.8 (45.8) | 54.2 (54.2) |
| IM3, dBc | -38.0 (-38.0) | -32.8 (-33.0) | -35.6 (-35.7) | -46.2 (-46.3) |
| noise at 2 MHz, nV/rtHz | 59.5 (59.5) | 60.6 (60.6) | 78.9 (78.9) | 65.7 (65.7) |

`signoff run signoff/gm_cell.toml` on the new drawing ends in SIGNOFF PASS
(DRC, LVS, extraction, cm_loop_pm 51.1 deg at its worst corner, the
planted LVS fault caught).

The price is the slow_hot cutoff: 21.0 MHz meets the 20 MHz row but no
longer the 25 MHz stretch row, and the slow_hot response loses its shelf
(18.8 dB at twice the cutoff). The peaking at tt, slow_cold and fast_hot
falls. `make pin-caps` on the new drawing asks for a node 2 MIM of 49.6 um
instead of 49.2 um (the cell's input pin is 1.21 pF), which was not
changed.

Merged with the release's other changes (the CMFB-driven sources at
L = 3, doc/notes/offset-code0.md, and the node MIMs that `make pin-caps`
then gives, 14.7 / 49.9 um), the 26 um cell read 20.2 MHz at slow_hot,
code 127 (`signoff sim signoff/filter.toml ac --corner slow_hot --at
code=127`), 1 % above the row and on the edge where 26.5 um fell to
18.3 MHz. The release keeps 25.5 um (26.7 MHz at slow_hot, 4.16 dB of
peaking at tt in the same runs), so the overload and overload_mc rows stay
on the pending list with the mechanism above and the clamp below as the
way on.

## Mismatch

The feed-forward MIM does not remove the cycle from the mismatch samples.
`signoff sim signoff/filter.toml overload --corner tt --samples 10 -j 2`
on the new drawing (/work/runs/latch/cf26_ov_mc) still misses overload_mc:
8 of 10 samples over 1 mV, worst 815 mV (sample 8), against 8 of 10 and
834 mV for the released cell. Samples 4 and 6 stay in the cycle after all
three bursts. The 26 um step only just moves the nominal cell out of the
cycle, and 26.5 um, which gives more margin, takes the slow_hot cutoff
below 20 MHz.

A bound on the gate excursion does not depend on that margin. The ideal
clamp that holds each quad gate above 0.816 V (120 mV below rest), added to
the extracted cell of samples 6 and 8 of that run, leaves residues of
0.0023 mV and 0.0009 mV after the worst burst (runs mc6_floor12 and
mc8_floor12 under /work/runs/latch/exp, full 12.9 us bench, same seeds).
The robust fix is therefore a clamp on the quad gates that is off at rest,
as an anti-windup for the core loop, and not the feed-forward MIM.

A single device cannot be that clamp. To leave the core amplifier its gain
(its output resistance is several megohms), the clamp must carry well under
0.1 uA at rest, and it must carry a good part of the 39 uA tail 120 mV
lower. That is more than two decades in 120 mV, steeper than any MOS in
weak inversion (about 85 mV a decade here), which is why the five-device
clamp above loaded the gates. It needs gain: for example a comparator on
each gate against a replica of the gate's rest level, which switches a
current source into the gate.

One such clamp was tried on the released cell (run e9_active). Each cell
got a reference diode at a nineteenth of the quad's current density on s1
(113 mV under the gates' rest level at slow_hot), fed with 1 uA from vpb,
and on each gate an nfet pair (the gate against the reference) on a tail
of one I_u from vtn, a 2 uA pfet load on vpb and a pfet injector (W/L 40)
from vdd to the gate, switched by the pair. It stays off at rest (its
injector gate 13 mV under vdd at slow_hot), draws 83 uA for the eight
cells (5.99 mA of supply at tt) and leaves the slow_hot cutoff at 26.6 MHz,
but it does not remove the cycle (752.2 mV). The saved waveforms
(e9b_active) show two faults. The reference sits on s1, which follows the
gates' common mode in the cycle (0.74-0.93 V), so it moves with the gate
it should hold. And the pair's 1.7 uA of net current slews the injector's
gate too slowly: 100 mV below the reference, the injector gate has come
down only to 1.59 V within the 38 ns half period. A working clamp needs a
reference of its own (a replica of M17 and a quad device, away from the
signal) and a faster comparator, whose current the supply row (5.91 mA of
6 mA at tt) barely leaves room for.

Both faults were then checked apart. With the reference replaced by an
ideal 0.826 V source in each cell (about 110 mV under the gates' rest
level) and the comparator tail raised to 5 I_u with a 10 uA load, the
clamp removes the cycle at tt (run e10_active_fixedref) and leaves the
slow_hot cutoff at 26.6 MHz (ac_slow_hot_active2), against 26.9 MHz
without it, so it does not take lag out of the small-signal cell. It costs
330 uA of supply for the eight cells (6.24 mA at tt). A tail of 2 I_u with
a 4 uA load still removes the cycle (e11_active_small) at 6.05 mA, still
46 uA over the supply row. The clamp is the change recommended for the
overload rows, once it has a reference that holds still and the supply
can pay for its comparators.

A reference that holds still was then built in the extraction (run
e12_active_filtref): an nfet diode (W/L 72) on s1 at a nineteenth of the
quad's density, fed with 0.5 uA from a pfet on vpb, with a 1.9 pF MIM from
its gate to vss. The diode's 70 kOhm and the MIM put a pole near 1 MHz, so
the reference keeps the mean of s1 and not its 13 MHz swing. With the
2 I_u comparators this clamp removes the cycle at tt (0.00001 mV), leaves
the slow_hot cutoff at 26.6 MHz (ac_slow_hot_active4) and draws 6.06 mA
at tt, 59 uA over the supply row. Per cell it is 13 devices and one MIM
(diode, its source, the MIM, and on each gate a pair, a tail, a load and
an injector). It was not drawn, not run at the other corners, at code 0
or through a supply ramp.

The same clamp was run on eight mismatch seeds at tt (the released cell
with the clamp added to its extraction, full 12.9 us bench, runs
mc1_clamp to mc10_clamp). The clamp's own devices take mismatch draws too,
so a seed here is not the same sample as the seed of the same number
without the clamp. Seven seeds (1, 3, 5, 6, 7, 8, 10) stay at or under
0.0024 mV after every burst. Seed 4 recovers from the 0.25 V burst but is
left in the cycle by the 0.45 V, 5 MHz burst (689 mV, then 773 mV after
the 60 MHz burst). Its saved waveforms (mc4_clamp_probe) show the reference
in place (0.812 V against gates at 0.892 V at rest in that sample) but a
comparator too weak to finish the job: in the cycle the gate of cell GL
reaches 0.76 V, 50 mV under the reference, while the injector's gate comes
down only to 1.40 V.

With the reference diode narrowed to W/L 42 (a clamp level about 80 mV
under rest instead of about 110 mV, same 2 I_u comparators), seed 4
recovers after all three bursts (0.00065 mV, mc4_clamp08). This tighter
clamp leaves the slow_hot cutoff at 26.6 MHz (ac_slow_hot_active5) and the
IM3 at tt at -37.9 dBc (im3_tt_active5, against -38.0 dBc without it),
and the nominal filter at tt recovers after all three bursts (0.00001 mV,
ov_tt_active5) with 6.06 mA of supply. At slow_cold the IM3 reads
-32.7 dBc (im3_sc_active5) against -33.0 dBc for the released filter; the
row was already missed there. The IM3 runs are copies of this branch's
IM3 runs with the feed-forward MIM set back to 25.5 um in the extraction.

## Recommendation

The overload rows need an anti-windup clamp on the quad gates, not a
change of the small-signal cell. The clamp of runs mc4_clamp08 and
ov_tt_active5 (per cell: a reference diode W/L 42 on s1 with 0.5 uA from
vpb and a 1.9 pF MIM on its gate, and on each gate an nfet pair on 2 I_u
from vtn, a 4 uA pfet load on vpb and a pfet injector W/L 40) is the
starting point. Before it can be drawn, it must find 59 uA in the supply
budget at tt, and it must be run at every corner and at code 0 (its
comparator tails follow the code through vtn), with the full overload_mc
sample set and through the start-up bench.
