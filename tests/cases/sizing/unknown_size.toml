[mirror]
w = {low = 12, high = 36, step = 2}
