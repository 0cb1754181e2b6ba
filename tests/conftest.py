from pathlib import Path

import pytest
from kit_copy import kit_root

from clearswing.layout import Devices
from clearswing.rules import load_rules

DEVICES = Path(__file__).resolve().parent.parent / "build" / "devices"


@pytest.fixture(scope="module")
def rules():
    kit_root()
    return load_rules()


@pytest.fixture(scope="module")
def devices():
    return Devices(DEVICES)
