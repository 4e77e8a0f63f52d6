probe
R1 a 0 1k
V1 a 0 {vdd}
.control
tran 1n 10n
echo "x = 1"
.endc
.end
