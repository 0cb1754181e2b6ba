from clearswing.cells import names

print(" ".join(names()))
