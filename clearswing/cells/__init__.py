import importlib

from clearswing import template

# Every drawn family, one generator module each. The Makefile, the build and the tests read this list.
FAMILIES = ("csw_buf", "csw_ls", "csw_mux4", "csw_bias")

# Families drawn as one cell under the family's own name
SINGLE = ("csw_bias",)

# Families without logic, judged by a bench of their own instead of characterisation
BENCHED = ("csw_bias",)


def names(logic=False):
    """Every cell of the drawn families, one for each tail current option, or only those with logic."""
    found = []
    for family in FAMILIES:
        if logic and family in BENCHED:
            continue
        found += [family] if family in SINGLE else [f"{family}_{option}" for option in template.OPTIONS]
    return found


def family(name):
    """The generator module and the option of one cell, None for a single cell."""
    if name in SINGLE:
        return importlib.import_module(f"{__name__}.{name}"), None
    prefix, _, option = name.rpartition("_")
    if prefix not in FAMILIES or prefix in SINGLE or not option.isdecimal() or int(option) not in template.OPTIONS:
        raise KeyError(f"unknown cell {name}")
    return importlib.import_module(f"{__name__}.{prefix}"), int(option)


def benched(name):
    """Whether a cell is judged by a bench of its own instead of characterisation."""
    module, _ = family(name)
    return module.__name__.rpartition(".")[2] in BENCHED
