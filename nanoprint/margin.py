"""Screened reads: the margin a read moves the trim code by, and which enrolled bits a die keeps."""

import math

from nanoprint.sar import FULL_SCALE

# BUDGET
# Each term is the worst figure the design holds at every corner: the residual moves by up to one step between
# two trims (the largest step's limit), a kept bit's difference drifts with at most the cell drift row's sigma,
# and a use-time read carries the .noise estimate with the bitlines (ff_hot, the largest).
LARGEST_STEP_MV = 1.0
DRIFT_SIGMA_MV = 0.7
DRIFT_SIGMAS = 3
NOISE_MV = 0.52
NOISE_SIGMAS = 4
# worst single step of 40 seeds, ff_hot, extracted core (clean-clone CI run of 2026-12-25 on commit a4e7eda)
SMALLEST_STEP_MV = 0.558
DIFFERENCE_SIGMA_MV = 12.2  # least over the processes, cell drift table


def margin_mv():
    return LARGEST_STEP_MV + DRIFT_SIGMAS * DRIFT_SIGMA_MV + NOISE_SIGMAS * NOISE_MV


def margin_steps():
    """M: the budget's margin in the smallest step."""
    return math.ceil(margin_mv() / SMALLEST_STEP_MV - 1e-9)


def masked_share(steps=None, step_mv=LARGEST_STEP_MV, sigma_mv=DIFFERENCE_SIGMA_MV):
    """Share of bits within the margin of their flip point, about 0.8 x margin / sigma for a normal spread."""
    steps = margin_steps() if steps is None else steps
    return math.erf(steps * step_mv / (sigma_mv * math.sqrt(2)))


MARGIN_STEPS = margin_steps()


# CODES

def signed(sign, magnitude):
    """Sign 1 raises the flip point by a step for each unit of magnitude."""
    return magnitude if sign else -magnitude


def moved(sign, magnitude, direction, steps=MARGIN_STEPS):
    """The code of a margin read, up (+1) or down (-1), held at full scale, and whether it clipped."""
    code = signed(sign, magnitude) + direction * steps
    clipped = abs(code) > FULL_SCALE
    code = max(-FULL_SCALE, min(FULL_SCALE, code))
    return int(code > 0 or (code == 0 and sign)), abs(code), clipped


def kept(plain, up, down, up_clipped, down_clipped):
    """Bits that hold with the flip point moved toward the other sign: up for a 1, down for a 0."""
    return [bool(bit == 1 and up_bit == 1 and not up_clipped) or bool(bit == 0 and down_bit == 0 and not down_clipped)
            for bit, up_bit, down_bit in zip(plain, up, down)]
