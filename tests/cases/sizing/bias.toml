bias_current_ua = {low = 30, high = 31.5, step = 0.5}
