import sys

from clearswing.cells import names

print(" ".join(names(logic=sys.argv[1:] == ["logic"])))
