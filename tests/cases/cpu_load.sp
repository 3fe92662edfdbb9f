CPU load for the cpu_seconds test
r1 a 0 1k
c1 a 0 1p
v1 a 0 sin(0 1 1g)
.control
tran 10f 20n
shell sh benches/cpu_seconds.sh
.endc
.end
