import os
import shutil
from pathlib import Path

from clearswing.rules import SOURCES

KIT = "ihp-sg13g2"


def kit_root():
    root = os.environ.get("PDK_ROOT")
    assert root, f"PDK_ROOT is not set; these tests read the kit under $PDK_ROOT/{KIT}"
    assert (Path(root) / KIT).is_dir(), f"no kit {KIT} under {root}"
    return Path(root)


def copy_kit(destination):
    for relative in SOURCES.values():
        target = destination / KIT / relative
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit_root() / KIT / relative, target)
    return destination
