CELL = "cell"
