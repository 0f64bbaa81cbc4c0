[decoding]
v27_mv = 500.0
slope_mv_per_c = -2.0
c1 = -0.5
c2 = 0.0
