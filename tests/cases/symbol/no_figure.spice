divider that prints no vsen_mv
V1 a 0 3.3
R1 a b 1k
R2 b 0 1k
.control
set num_threads=1
op
print v(b)
.endc
.end
