[memory]
w = {low = 12, high = 12.012, step = 0.004}
