# lwt_bias: mirrors, vcm and the tune fan-out

*Partly the first cut.* The reference, the pfet and nfet units, the iunit
and itune lines and the start-up described here are in the released
lwt_bias. Its vcm (10 uA through 45 kOhm below vdd, 1.34 V at tt) and its
ibias pins (copies of a triode replica's current) replaced the 0.25 V vcm
string and the 5 uA ibias units described here (doc/notes/c-in-filter.md;
the first cut's block is in git history only, `git show
e6b194d:sizing/candidates/first_cut/lwt_bias.spice`).

lwt_bias derives every bias of the filter from iref (10 uA). Its outputs
are the DAC's 20 uA reference (iunit), the fan-out of the DAC's current to
the eight cells (itune1 to itune8, idac/4 each), their fixed 5 uA biases
(ibias1 to ibias8) and vcm. Every mirror is a low-voltage cascode mirror
whose cascode gate is tied to the mirror gate. The cascode is a wide,
short lvt device in weak inversion, so the mirror device keeps
V_DS = V_GS(mirror) - V_GS(cascode) in its diode and in every output alike,
at any current. That holds over the DAC's 128:1 range, because both V_GS
move by about n U_T ln 128, and it needs no bias branch, since everything
follows iref. Matched mirror devices are pfet_01v8 and nfet_01v8, because
the lvt devices' Vt mismatch is 1.6-1.9 times larger. Wells and bodies are
on the rails.

## Sizes

Every figure below comes from `python3 sizing/dac_bias.py` (operating
points of small test structures at tt, slow_cold and fast_hot on the kit's
models, schematic), quoted by its block name.

| device | size | figures |
|---|---|---|
| nfet unit, 2 uA | W=4 L=10 | IC 4-5.4, gm/Id at most 10.3 /V, sigma(I) 0.55% per unit [nfet unit] |
| nfet cascode | lvt, W/L 32 per unit | unit V_DS 0.23-0.28 V [nfet unit] |
| pfet unit, 5 uA | W=36 L=3 | IC 0.7-1.5, gm/Id at most 15.6 /V, sigma(I) 0.88% per unit, V_SG 1.21 V at slow_cold [pfet unit] |
| pfet cascode | lvt, W/L 20 per unit | unit V_SD 0.42-0.56 V [pfet unit] |
| itune unit, 0.1-12.8 uA | W=50 L=1 | IC 0.75-1.3 at full code, sigma(I) 1.43% a cell at full code and 1.72% at code 0 [itune unit] |
| itune cascode | lvt W=12.5 L=0.5 | unit V_SD 0.39-0.52 V, pin up to 1.13 V at slow_cold [itune cascode] |
| vcm resistor | res_high_po w=1.41, 4 x l=26.5 | 25.5 kOhm at 27 C, vcm 0.255 V (tt), 0.282 V (slow_cold), 0.227 V (fast_hot) [vcm] |

The nfet copy into vbp has its drain at vdd - V_SG(pfet unit), 0.41 V at
slow_cold, where it needs 0.27 V [headroom]. The vcm resistor's length
centres vcm in a 0.22-0.29 V window with the sheet's corners (+13.8%,
-14.8%) and its +0.51e-3/K coefficient. A 3.2 pF MIM (40 x 40 um) puts a
pole near 2 MHz on vcm. At ss, 85 C with the resistors high, which is the
slow_hot corner locked after this sizing, the script prints 0.300 V,
outside that window.

## iunit and the idac fan-out

iunit is four pfet units of vbp (20 uA), the ibias unit at 0.88% each, so no
extra diode line is needed. It charges the DAC's 16 pF gate line in
0.6-0.7 us with tau 93-104 ns [dac line], where the first cut's 0.2 uA
needed about 80 us. The full-scale sigma common to every cell (nfet 5:5,
pfet 2:4, DAC 50:128) is 0.85% [iunit]. The pin tops out at 1.12 V at
slow_cold against the DAC's 0.81 V.

The fan-out unit (W=50 L=1) runs near weak inversion at 12.8 uA, so the
diode's V_SG is 1.16 V at slow_cold and idac keeps 0.46 V for the DAC's
cascoded outputs, which need 0.30 V [itune unit, headroom]. The unit's area
is set by the idac line at code 0. Twelve gates and their cascodes, about
1.8 pF, settle on the 4-unit diode's gm at 0.4 uA with tau 217-225 ns, or
about 1 us to 1%. W=100 L=2 would take 3.4 us, and W=25 L=0.5 would give
3.4% a cell [idac line]. The spread between cells is random, a ladder
element error rather than an offset. The diode is 4 units rather than 2 for
the same line, because its gm doubles for a fifth more gate. The lvt
cascodes are small (6 um2), so they add little to the line, where the first
cut's W=50 L=1 cascodes were a fifth of it.

## Start-up

Every pfet gate line starts at V_SG = 0, because its gates ride up with
vdd, and it gets its V_SG only from the charge that its nfet side pulls
out. At code 0 the idac line (1.8 pF, 0.8 V) would wait 3-4 us for the
DAC's 0.4 uA, and the DAC's 16 pF gate line needs its 20 uA for 0.6 us.
The start-up section holds idac down and kicks iunit up until the DAC's
gate line is near its level, then lets go (doc/notes/bias-startup.md).

Node k is high ("not ready") until then. The pull-up is three long pfets
in series with their gates at vss. They conduct from the first few hundred
millivolts of vdd and carry 0.14-0.37 uA after. The detector is 5 DAC
units (W=5 L=14) on iunit, so k falls when the DAC's line reaches 7-26% of
a unit's current. At the final level the detector holds k below 0.1 V with
a 3.9-15 times margin over the pull-up [start-up]. The static cost is the
pull-up's 0.4 uA at most.

While k is high, a 14.5 uA sink (nfet W/L 3.2 on iref, 8 times the unit's
W/L at L=2.5) pulls idac down through a switch, so the idac line gets its
V_SG in about 0.1 us instead of 3-4 us. The sink limits itself, because the
4-unit diode takes the 14.5 uA. Meanwhile each itune output carries about
3.6 uA at code 0, and about 3.6 uA over its 12.8 uA at code 127. After k
falls the line comes back from the low side, where the diode's own excess
current returns it within tau ln 100 [start-up, idac line]. An nfet
follower from vdd, with its gate on k, charges iunit far faster than the
20 uA can, up to where the detector pulls k down. Once k is below 0.1 V,
the switch's gate sits on a grounded source and the follower's gate is
below its source (iunit, 0.73-0.81 V), so both are off.

The bias block and the DAC together draw 244 uA at full code, iref
included [supply].
