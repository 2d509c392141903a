* lwt_gm wide-tuning transconductor

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn x1 x2 g1 g2 ibias itune vbp vcas vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vcas vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
XCF1 inn g1 sky130_fd_pr__cap_mim_m3_1 W=27 L=27
XCF2 inp g2 sky130_fd_pr__cap_mim_m3_1 W=27 L=27
.ends lwt_gm
