* divider: a resistor divider from vdd, at .param code
.param code=0
.include cells/lwt_gm.spice
.include cells/lwt_lpf3.spice

Vdd vdd 0 {vdd}
R1 vdd out {1k*(code+1)}
R2 out 0 1k

.control
op
let half_v = v(out)
echo "half_v = $&half_v"
print half_v > half.txt
.endc
.end
