# ------------------------------------------------------------------------------
# model_tables.py : synthetic analog models for the model tests
# ------------------------------------------------------------------------------
import numpy as np

from model.analog import Analog

# line of four cells: 250 ps + 100 ps a coarse code + 4.5 ps a fine code each,
# so one coarse step of the line is 400 ps and one fine step 18 ps
CELL_BASE = 250e-12
COARSE_STEP = 100e-12
FINE_STEP = 4.5e-12
LINE_EXTRA = 40e-12


def line_table(base=CELL_BASE, coarse_step=COARSE_STEP, fine_step=FINE_STEP):
    coarse = np.arange(10)[:, None]
    fine = np.arange(32)[None, :]
    return 4 * (base + coarse_step * coarse + fine_step * fine) + LINE_EXTRA


def analog(sign=1, offset=-2e-12, base=CELL_BASE, coarse_step=COARSE_STEP,
           fine_step=FINE_STEP, divider=370e-12):
    rise = line_table(base, coarse_step, fine_step)
    bounds = 4 * (base + coarse_step * np.arange(11)) + LINE_EXTRA + 10e-12
    return Analog(corner="synthetic", rise=rise, fall=rise * 1.02, tap_bounds=bounds,
                  detector_offset=offset, detector_sign=sign, divider_delay=divider,
                  divider_fall_delay=divider + 10e-12, early_delay=1.2e-9)
