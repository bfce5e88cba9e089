[tiny_inverter]
p_w = 1.0
n_w = 0.5
