* resistive divider whose upper resistor moves with temperature, for the operating-point steps
V1 top 0 1
R1 top mid 1k tc1=0.01
R2 mid 0 1k
.control
tran 1n 10n
quit
.endc
.end
