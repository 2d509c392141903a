* lwt_gm wide-tuning transconductor

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss

* V-I core, multiplier, CMFB
Xcore inp inn x1 x2 g1 g2 ibias vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
.ends lwt_gm
