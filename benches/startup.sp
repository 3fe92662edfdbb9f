Bias start-up
.param dummy=1
vd vd 0 {vdd}
r1 vd 0 1k
.control
op
let x = v(vd)
echo "x = $&x"
.endc
.end
