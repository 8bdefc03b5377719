[memory]
w = {low = 12, high = 36}
