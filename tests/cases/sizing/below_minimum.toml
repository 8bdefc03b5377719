[memory]
w = {low = 0.4, high = 2, step = 0.4}
