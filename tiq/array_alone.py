# ----------------------------------------------------------------------------
# array_alone.py  Output codes of the array on a fixed rail
# ----------------------------------------------------------------------------
"""Reads the slow ramp that benches/array_alone.sp writes and prints the linearity of the decoded codes."""

import os
import sys
from pathlib import Path

import numpy as np

from tiq import array_dc
from tiq.decoder import converter_decoder
from tiq.measure import UNITS, MeasureError, print_figures, units_out_of_order

WAVEFORMS = "array_alone.dat"
RAMP_START = 2e-6
NAMES = ["vh", *(f"t{k}" for k in range(1, UNITS + 1))]


def figures(folder, half, decode=None):
    decode = decode or converter_decoder().codes
    table = array_dc.read_table(Path(folder) / WAVEFORMS, NAMES)
    keep = table["time"] > RAMP_START
    if np.count_nonzero(keep) < 100:
        raise MeasureError("the ramp holds too few points")
    ramp = {name: values[keep] for name, values in table.items()}
    decoded = array_dc.output_linearity(ramp, half, decode)
    return {
        "dnl_lsb": decoded["dnl_lsb"],
        "missing_codes": decoded["missing_codes"],
        "narrowest_code_lsb": decoded["narrowest_code_lsb"],
        "units_out_of_order": units_out_of_order(array_dc.transitions(ramp, half)),
        "sweep_resolution_mv": decoded["resolution_v"] * 1e3,
        "endpoint_lsb_mv": decoded["lsb_v"] * 1e3,
        "inl_lsb": decoded["inl_lsb"],
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: array_alone post needs SIGNOFF_DIR and SIGNOFF_VDD ({error})")
        return 1
    try:
        result = figures(folder, half)
    except MeasureError as error:
        print(f"error: array_alone post: {error}")
        return 1
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
