Vx x 0 0
