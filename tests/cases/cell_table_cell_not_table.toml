cell = [1, 2]
