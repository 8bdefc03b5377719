[memory]
w = {low = 36, high = 12, step = 2}
