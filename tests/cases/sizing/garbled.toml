bias_current_ua = {low = 24, high = 34, step = 0.5
