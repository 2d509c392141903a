files = ["tiny.spice"]
vcm = 0.25
itune_unit = 0.1e-6
ibias = 5e-6
cload = 2e-12
fc_full_tt = 25e6
lag_design_deg = 20.0

[probes]
amp_out_v = "v(x1.g1)"
