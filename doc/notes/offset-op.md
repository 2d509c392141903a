# The offset bench's operating point on the extracted filter

## Failure

With the drawn lwt_gm in all eight places, the offset bench (then a dc
sweep of -0.5, 0, +0.5 mV at the input and a 200 ns hold check) gave no
valid figure in most mismatch samples: at tt, 20 of 30 runs at code 0 and
13 of 30 at code 127 ended with op_converged = 0
(`signoff sim signoff/filter.toml offset --corner tt`, before this change).
The bench alone took about 33 minutes of that run.

Two faults were found in those runs:

- The operating points were not equilibria. Every analysis of such a run
  fell through ngspice's whole search (Newton, dynamic and true gmin
  stepping, source stepping) to its transient fallback, 10 us in 100 ns
  steps. At code 0 that transient ends before the filter has settled
  (sample 1: the output drifted 2.3 mV in the next 200 ns). At code 127 the
  100 ns step is coarse against the 37 MHz cutoff, and the end point is off
  by millivolts.
- The gain taken from the difference of the sweep's points was wrong in
  runs that passed the hold check: -42, -1.7 and -0.05 at code 0 (samples
  9, 10 and 2), where the filter's dc gain is 0.9. Only the first point
  was checked for equilibrium; the others came from their own unsettled
  transients, and a 1 mV step does not survive millivolt errors.

## Cause

ngspice's Newton iteration does not converge on this filter even from a
converged solution: a dc sweep step of 1 uV from the solution of one
lwt_gm cell (schematic, with lwt_bias and lwt_dac7) runs to its iteration
limit and falls back to gmin stepping, while a trivial circuit converges
at once. Looser or tighter tolerances (reltol 1e-2 to 1e-6, abstol,
vntol), gmin, rshunt, bypass off, the sparse solver in place of KLU, and
3000 iterations did not change this. Substitutions in the one-cell deck
narrowed it to the core amplifiers' cascode gate line vcn: with vcn from
an ideal source, from a resistor to vdd, or from a pfet with its gate on
vss, Newton converges from the neighbouring solution; with vcn from any
copy of the pfet line (vpb, or a second line from ibias) it does not,
though in dc no current flows between vcn and the loop. The same change
in the extracted filter (XB7's gate on vss) did not make the whole
filter's Newton search converge at code 0, so the circuit was left as it
is and the bench was changed.

## Fix

The bench now finds its operating point by a transient alone (`optran 0 0
0 50n 50u 0`: no Newton, gmin or source stepping; 50 us in steps of at
most 50 ns), which settles at both end codes. It takes vod and the
equilibrium check from one 200 ns transient, and the gain from a 10 Hz ac
run about the same operating point (small signal, so a state error of a
millivolt does not move it). Each run makes two searches in place of four.

Checked on saved runs of the old bench (extracted, tt):

| run | old bench | new bench |
|---|---|---|
| code 0, sample 11 (old search converged) | vod -4.411716 mV, gain 0.988 | vod -4.411715 mV, gain 0.988 |
| code 127, sample 5 (old search converged) | vod -1.090391 mV, gain 0.687 (from the sweep) | vod -1.089984 mV, gain 0.997 |
| code 0, sample 1 (old: drifted) | op_converged 0 | vod -2.013431 mV, held to 7e-8 mV |
| code 127, sample 3 (old: drifted) | op_converged 0, vod 229.5 mV | vod -6.499800 mV, held |

A step of 200 ns in the transient left code 127 unsettled (sample 5:
drift 4.3 mV); 100 ns drifted 0.02 mV there; 50 ns holds to 4e-4 mV. Run
times with four runs at once: 47-61 s a run.

## A large-signal oscillation at full code

In 5 of 30 mismatch samples at code 127, tt (samples 1, 8, 12, 18 and 30
of `signoff sim signoff/filter.toml offset --corner tt`, extracted), the
transient from rest did not settle: it ends in a sustained differential
oscillation. In sample 1 the output swings ±0.27 V and node 2 ±0.8 V at
17.5 MHz for the whole of a 3 us run. The same sample's equilibrium, found
by gmin stepping (vod -1.647 mV), is stable: a 5 mV, 20 ns input pulse
dies away to 1 uV within 2 us. So those samples have a stable
equilibrium and a stable limit cycle besides it, which a large disturbance
(here a start from rest with the supply on at once) can reach. The
nominal filter's power-up in the startup bench reaches the equilibrium at
every corner; no bench yet drives the mismatch samples with a supply ramp
or a large input at full code. Cause not found: the ladder peaks 3.9 dB at
code 127, tt, so it is lightly damped there, and at ±0.8 V node 2 drives
the cells far past their linear range. Not fixed; recorded as review row N8.

The bench's second try (ngspice's Newton and gmin search before the same
transient) finds the equilibrium in such a sample (sample 1: vod -1.647 mV,
gain 0.916, held to 2e-8 mV), so the offset figure counts it. Such a run
takes about 9 minutes, most of it in the 50 us transient of the
oscillation.

The other order (the Newton and gmin search with the 50 us fallback
first, the transient from rest second) was tried on four saved samples:
the same offsets (code 0 samples 1 and 3: -2.013 and -10.70 mV), but code 0
runs took 144-153 s in place of about 50 s, and code 127 sample 8 was not
held after the first try, so the order above was kept.

Figures of this bench, `signoff sim signoff/filter.toml offset --corner tt`
(extracted): sigma 6.46 mV at code 0 (30 of 30 valid) and 4.60 mV at code
127 (27 of 30; three of the oscillating samples stopped before their end),
against 5 mV. The schematic read 4.05 / 2.91 mV with the old bench.
