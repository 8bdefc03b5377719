[memory]
w = {low = 12, high = 36, step = 2}

[capacitor]
w = {low = 10, high = 19, step = 3}
