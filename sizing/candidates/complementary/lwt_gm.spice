* lwt_gm transconductor

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn x1 x2 g1 g2 ibias itune vbp vcas vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vcas vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
.ends lwt_gm
