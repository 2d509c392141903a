* lwt_gm: one wide-tuning transconductor with its CMFB (the drawn block).
*
* Ports
*   inp inn     differential input (gates only)
*   outp outn   differential output current: i(outp) - i(outn) sourced
*               into the load = Gm (v(inp) - v(inn)), Gm = F I_t/V_cm
*   cmsp cmsn   CMFB sense inputs (tie to outp/outn; apart only in the
*               cm_loop bench, which breaks them)
*   vcm         common-mode reference, 0.25 V (gates only)
*   itune       current INTO the pin: I_t/8 = (code+1) x 0.1 uA
*   ibias       current INTO the pin: 5 uA
*   vdd vss     supply
*
* Blocks: lwt_vicore (triode pair and core amplifiers), lwt_mult (quad,
* M17, tail, I_t lines), lwt_cmfb (sinks and common-mode feedback).

* The block files are listed together as the cell's schematic in
* signoff/filter.toml; a plain ngspice deck includes all four.

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn x1 x2 g1 g2 ibias vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
.ends lwt_gm
