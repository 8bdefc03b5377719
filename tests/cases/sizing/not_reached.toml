[memory]
w = {low = 12, high = 35, step = 2}
