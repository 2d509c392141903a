# lwt_lpf3: the ladder and its node capacitors

*The first cut.* This note is about the first-cut transconductor, which the
complementary cell replaced in cells/ in this release
(doc/notes/c-in-filter.md). The first cut's blocks and the scripts that
sized it are kept in git history only, last in commit e6b194d (for example
`git show e6b194d:sizing/candidates/first_cut/lwt_gm.spice`).

lwt_lpf3 is a doubly terminated third-order Butterworth ladder (C1 = 1,
L2 = 2, C3 = 1) made of eight identical lwt_gm cells. Two input cells work
in parallel for 0 dB at dc, as in Section III of "A Wide Tuning Range Gm-C
Filter for Multi-Mode CMOS Direct-Conversion Wireless Receivers" (Lo, Hung
and Ismail). Per side, the node equations are:

    C1 dV1/dt = Gm (2 Vin - V1 - V2)    cells Gin1, Gin2, Gs, G21
    C2 dV2/dt = Gm (V1 - V3)            cells G12, G32
    C3 dV3/dt = Gm (V2 - V3)            cells G23, GL

A minus sign is a crossed input pair. With an ideal cell, each node's whole
capacitance per side would be Cu (nodes 1 and 3) or 2 Cu (node 2), with
Cu = Gm/(2 pi fc). That capacitance is the node's MIM capacitor, the cells'
pins, 30 fF of estimated wire and, on node 3, the PGA's 1 pF.

## Node capacitors

The cell's Gm lags because of its core loop (doc/notes/core-loop-speed.md):
27 deg at 20 MHz (`signoff sim signoff/filter.toml core_loop --corner tt`,
phase_err_deg) and 42.9 deg at 30 MHz (sizing/ladder.py, commit e6b194d).
With that lag a terminating cell (Gs, GL) acts at its node as a negative
capacitance of about Gm tau, and the gyrator (G12/G21, G23/G32) gives the
inductor a negative series resistance. The values are therefore not Cu,
2 Cu and Cu. sizing/ladder.py measured one cell as a two-port and fitted
the three MIM capacitors, each with a series res_high_po lead resistor, so
that the full-code response is Butterworth up to 1.5 fc for a 28 MHz
target. The lead resistors' zeros give back part of the lag.

| node | MIM per side | lead resistor |
|---|---|---|
| 1 | 2.11 pF (32.2 x 32.2 um) | 1.19 kOhm (W=1 L=2.48) |
| 2 | 3.99 pF (44.3 x 44.3 um) | 1.64 kOhm (W=1 L=3.88) |
| 3 | 3.98 pF (44.3 x 44.3 um), besides the 1 pF PGA load | 0.94 kOhm (W=1 L=1.71) |

`python3 sizing/ladder.py` at commit e6b194d (tt, block runs on the
schematic and a linear model of the ladder) measured the cell at full code
as Gm 316.9 uS with 22.2 uS and 381 fF of output a side. It predicts fc
27.97 MHz with 18.8 dB of attenuation at twice the cutoff, and 0.226 MHz
with 19.8 dB at code 0. The signoff run of the whole filter read 27.6 MHz
and 0.22 MHz (schematic).

Each node is its own subcircuit (lwt_node1 to lwt_node3), so that the
cm_loop and core_loop benches load a cell with the same parts as the
ladder. Because the lag is fixed in time while fc scales with the code, the
compensation is exact at full code only, and the middle codes are
over-damped (datasheet, "Response at tt").
