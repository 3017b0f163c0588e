resistance = 100.0
capacitance = 5e-12
bias_ma = [0.5, 2.0]
