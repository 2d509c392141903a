* lwt_gm wide-tuning transconductor

.subckt lwt_gm inp inn outp outn cmsp cmsn vcm itune ibias vdd vss
Xcore inp inn x1 x2 g1 g2 ibias itune vbp vcas vdd vss lwt_vicore
Xmult g1 g2 x1 x2 outp outn itune vbp vcas vdd vss lwt_mult
Xcmfb outp outn cmsp cmsn vcm itune vbp vdd vss lwt_cmfb
* feed-forward capacitors, 1.3 pF MIM, each input to the opposite quad gate
* The input step reaches the quad gates at once instead of through the core
* loop, which cancels most of the cell's lag at the cutoff. The ladder's
* peaking at full code, tt, is 20 dB at 22 um, 4.0 dB at 25.5 um and 1.4 dB
* at 27 um (same node capacitors), and 27 um left the slow_hot cutoff at
* 17-18 MHz; so this size is set with the node capacitors
* (doc/notes/c-in-filter.md).
XCF1 inn g1 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
XCF2 inp g2 sky130_fd_pr__cap_mim_m3_1 W=25.5 L=25.5
.ends lwt_gm
