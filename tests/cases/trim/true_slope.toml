[decoding]
v27_mv = 500.0
slope_mv_per_c = true
c1 = -0.5
c2 = 0.0
