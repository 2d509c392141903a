"""One lwt_gm's Gm at codes 0, 64 and 127 against the law F I_t / V_cm (R1).

Run: python3 sizing/gm_sweep.py   (make gm-sweep)

The cell at the typical corner, its itune pin fed (code + 1) x 0.1 uA and
its ibias pin 5 uA by test sources, inputs and outputs held at
V_cm = 0.25 V. Gm is the differential output current per differential
input volt from a +-1 mV dc step. The law's terms come from the same
operating point: I_t is half the quad's tail current, F = (Vov - V_cm) /
(Vov - V_cm/2) with Vov = V_GS - V_th of the triode device M13 (gate at
vdd, source at vss). At full code I1 = I_t and the quad's inversion levels
match, so Gm/(F I_t/V_cm) should be near 1 there; at code 0 M3/M4 are in
deep weak inversion while M1/M2 stay at IC about 0.3, and the ratio rises
by 1/g(IC1) (Section "How the cell works" of the plan). Figures come from
the schematic.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

V_CM = 0.25


def point(code):
    itune = (code + 1) * 0.1e-6
    body = spice.cells("lwt_vicore", "lwt_mult", "lwt_cmfb", "lwt_gm", folder=spice.FIRST_CUT) + spice.held_cell(itune, V_CM) + """.control
op
let d0 = i(vop) - i(von)
let tail = @m.x1.xmult.xmt.msky130_fd_pr__pfet_01v8[id]
let vth = @m.x1.xcore.xm13.msky130_fd_pr__nfet_01v8[vth]
echo "d0 = $&d0"
echo "tail = $&tail"
echo "vth = $&vth"
alter vip dc=0.5m
alter vin dc=-0.5m
op
let d1 = i(vop) - i(von)
echo "d1 = $&d1"
.endc
"""
    out, _ = spice.run(f"gm sweep code {code}", body)
    val = spice.figures(out, ["d0", "d1", "tail", "vth"], f"gm_sweep: code {code}")
    gm = (val["d1"] - val["d0"]) / 1e-3
    i_t = abs(val["tail"]) / 2
    vov = 1.8 - val["vth"]
    f = (vov - V_CM) / (vov - V_CM / 2)
    law = f * i_t / V_CM
    return gm, i_t, f, law


def main():
    print("code  Gm (uS)   I_t (uA)  F      F I_t/V_cm (uS)  Gm / law")
    for code in (0, 64, 127):
        gm, i_t, f, law = point(code)
        print(f"{code:4d}  {gm * 1e6:8.3f}  {i_t * 1e6:8.3f}  {f:.3f}  {law * 1e6:14.3f}  {gm / law:8.3f}")


if __name__ == "__main__":
    main()
