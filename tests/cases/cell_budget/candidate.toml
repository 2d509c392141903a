files = ["tiny.spice"]
vcm = 0.25
itune_unit = 0.1e-6
ibias = 5e-6
cload = 2e-12
fc_full_tt = 25e6
lag_design_deg = 20.0

[fold]
amplifiers = ["x1.xcore.xa1", "x1.xcore.xa2"]
sides = [["xi"], ["xl"]]
tail = ["xb"]

[probes]
amp_out_v = "v(x1.g1)"
