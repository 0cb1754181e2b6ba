import importlib

from clearswing import template

# Every drawn family, one generator module each. The Makefile, the build and the tests read this list.
FAMILIES = ("csw_buf", "csw_ls")


def names():
    """Every cell of the drawn families, one for each tail current option."""
    return [f"{family}_{option}" for family in FAMILIES for option in template.OPTIONS]


def family(name):
    """The generator module and the option of one cell."""
    prefix, _, option = name.rpartition("_")
    if prefix not in FAMILIES or not option.isdecimal() or int(option) not in template.OPTIONS:
        raise KeyError(f"unknown cell {name}")
    return importlib.import_module(f"{__name__}.{prefix}"), int(option)
