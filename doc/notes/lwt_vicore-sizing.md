# lwt_vicore: the feedback V-I core

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

Each side of lwt_vicore is a folded-cascode amplifier that forces the drain
X of its triode device (M13, M14, gates at vdd) to the cell input. The
triode current is then I1 = K V_X (Vov - V_X/2), with K = mu Cox W/L, and
the difference of the two sides follows the input without the square term.
The amplifier's output is the gate of M1 and M3 in lwt_mult, with
out = A (V_X - V_in) and X on the non-inverting input, so the loop closes
through M1 and its cascode back to X.

## Sizes

The figures in brackets come from `python3 sizing/gm_cell.py` at commit
e6b194d (tt, 27 C, schematic). The mismatch and pole figures are hand
estimates from the kit's matching constants and the devices' gm and
capacitance at the tt operating point.

- Triode pair, W/L 1.58 (W=4.75 L=3). It carries I1 = 98.2 uA at
  V_X = 0.25 V with g_t = 0.343 mS ([sizing: triode]), near I_t at full
  code. g_t with C_X sets the core loop's second pole, so the device is
  small (14 um2, about 60 fF of gate-drain load on X). Its mismatch reaches
  the input divided by about 4 (dI1/I1 = dVt/Vov, referred through g_t),
  about 0.3 mV.
- Input pair, pfet_01v8 rather than lvt for matching, gates at
  V_cm = 0.25 V. At W/L 200 and 30 uA each, gm_a is 0.458 mS
  ([sizing: loop]), which sets the core loop's crossover with the gate load
  of lwt_mult. 50 um2 a device gives the pair a sigma(dVt) of 1.2 mV,
  referred to the input 1:1. The X-side gate, about 0.2 pF, is most of C_X,
  and with g_t it puts the loop's second pole near 180 MHz.
- Fold sinks, 60 uA each (12 times the 5 uA diode): 30 uA for the pair and
  30 uA for the cascode branch. At 110 um2 their mismatch, referred to the
  input by gm_n/gm_p (about 1.4), is near 0.6 mV.
- nfet cascodes, 30 uA. About 0.5 mS against about 0.25 pF on the fold node
  gives a pole near 290 MHz.
- Load mirror. The X signal reaches the output through it, so its pole is
  in the core loop. Short, narrow devices (W/L 16) put it near 300 MHz.
  Their mismatch, referred by gm_p/gm_in (about 0.3), adds about 1 mV.
- Output range, from about 0.25 V to vdd - 0.35 V. M1's gate sits at
  0.625 V at tt, 0.193 V at slow_cold and 1.029 V at fast_hot (signoff run,
  core_loop, schematic).
- Local bias. ibias (5 uA) feeds an nfet diode at IC about 2 (W/L 2.3),
  which the fold sinks copy 12 times, and a pfet diode at IC about 1
  (W/L 33), which the tails copy 12 times. The cascode gates come from
  narrow diodes: vcn from an nfet diode of W/L 0.6 (IC about 8) and vcp
  from a pfet diode of W/L 1 (IC about 33).

## Levels at the operating point

The cascode gates give the fold sinks and the load mirror less room than
the first cut intended (0.15 V and 0.3 V). An operating-point run made for
this note (one lwt_gm in the held-cell fixture of sizing/spice.py at commit
e6b194d, inputs and outputs held at 0.25 V, 12.8 uA into itune, tt,
schematic) read:

| device | current | V_DS or V_SD | vdsat |
|---|---|---|---|
| fold sink XS1 | 54.3 uA | 0.108 V | 0.131 V |
| load mirror XP1 | 26.4 uA | 0.127 V | 0.246 V |
| input device XI1 | 27.9 uA | 1.13 V | 0.079 V |

vcn sits 0.15 V above the sinks' V_GS, but the nfet cascode's own V_GS
(0.725 V) is 0.04 V above theirs (0.683 V), and vcp leaves the mirror only
V_SG(vcp diode) - V_SG(cascode) = 1.254 - 1.127 V. Both devices therefore
work at the edge of triode. The core loop benches include this, and the
effect on the amplifiers' gain was not measured separately.
