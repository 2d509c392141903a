* broken: a device with no model
Vdd vdd 0 {vdd}
M1 vdd vdd 0 0 nomodel W=1 L=1

.control
op
echo "half_v = 0.5"
.endc
.end
