* silent: runs and prints no figure
Vdd vdd 0 {vdd}
R1 vdd 0 1k

.control
op
.endc
.end
