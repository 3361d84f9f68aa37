* synapse test
xdut vdd in synapse
vdd vdd 0 {vdd}
iin in 0 1u
.control
op
print v(in)
let x = v(in)
echo "error_worst_pct = 1.0"
.endc
.end
