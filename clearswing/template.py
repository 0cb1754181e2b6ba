from dataclasses import dataclass

# SITE AND RAILS
SITE_NAME = "CswSite"
SITE_WIDTH = 0.48
SITE_HEIGHT = 30.24
RAIL_WIDTH = 2.00

# VBN TRACK
VBN_WIDTH = 0.30
VBN_Y = 15.12

# DEVICE TIERS
TIERS = ("tail", "level1", "level2", "level3")
TIER_PITCH = 6.30
NPN_PITCH = 5.60

# SIGNAL PINS
PIN_TRACK_OFFSET = 0.24
PIN_TRACK_PITCH = 0.48
PIN_WIDTH = 0.20
PIN_MIN_LENGTH = 1.26

# SUPPLY AND SWING
VCC = 3.3
VCC_RANGE = (3.135, 3.465)
SWING = 0.250
RE_DROP = 0.100
HEAD_DROP = 0.650


@dataclass(frozen=True)
class Option:
    tail_ua: int
    load_ohm: float
    tail_nx: int

    @property
    def tail_a(self):
        return self.tail_ua * 1e-6

    @property
    def emitter_ohm(self):
        return RE_DROP / self.tail_a

    @property
    def head_ohm(self):
        return HEAD_DROP / self.tail_a


OPTIONS = {
    50: Option(50, 5000.0, 1),
    100: Option(100, 2500.0, 2),
    200: Option(200, 1250.0, 4),
}


def pin_track_x(k):
    return round(PIN_TRACK_OFFSET + PIN_TRACK_PITCH * k, 4)


def tier_index(name):
    return TIERS.index(name)

# LOAD AND EMITTER RESISTORS
RPPD_WIDTH = 0.50
BIAS_SEGMENT = 25.50  # longest rppd body in the bias cell's resistor strip

# DRAWING CLEARANCES
OVERLAP = 0.05
INPUT_DROP = 0.60
OUTPUT_RISE = 0.50
RESISTOR_INSET = 0.60
CLEARANCE = 0.30

# CHARACTERISATION
CHARACTERISE_SLEWS = (0.01, 0.02, 0.04, 0.12, 0.36)
CHARACTERISE_LOADS = (2, 4, 8, 24, 72)
REFERENCE_SLEW = 0.04
REFERENCE_LOAD = 8
CHARACTERISE_OPTIONS = "klu method=gear reltol=1e-3"
# The starting points are solved with ngspice's own sparse solver. From 0 V, KLU found the matrix singular on
# some input states with the bias cell as the fixture.
STARTING_OPTIONS = "method=gear reltol=1e-3"
CHARACTERISE_STEP = 1e-12
CHARACTERISE_MAX_STEP = 10e-12
STEPS_PER_RAMP = 20
STEPS_PER_EDGE = 50
SETTLE_TAUS = 6
SETTLE_FLOOR = 0.5e-9
SELF_LOAD = 15e-15

# LINEAR BIAS MODEL
# The characteriser feeds VBN from a linear model of the extracted bias cell, fitted to its output impedance
# from 1 MHz to 1 THz. VBN moves a few millivolts in a transient, where the cell is linear.
BIAS_MODEL_SWEEP = (1e6, 1e12, 40)
BIAS_MODEL_PAIRS = 6
BIAS_MODEL_ERROR = 0.01

# OPERATING POINTS OF THE BIAS CELL
# The operating points keep ngspice's default reltol. With the 1e-4 of the transients, gmin stepping met a
# self-heating NaN at typ 125 C 3.135 V and csw_buf_200 on two cells had no solution. With 1e-3 every load
# solved at 33 supply and temperature points of both corners, and no printed value moved by more than 2e-8.
OP_OPTIONS = "reltol=1e-3"
