[decoding
v27_mv = 500.0
