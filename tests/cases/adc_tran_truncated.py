#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# adc_tran_truncated.py  Writes a converter run cut off mid-line
# ----------------------------------------------------------------------------
"""Writes adc_tran_truncated.dat beside this file: the header adc_tran.dat has,
120 rows at 0.5 V, and a last row cut off after its third value."""

from pathlib import Path

COLUMNS = ["vin", "clk", "rst_n", "cal_done", "cal_err", "vdd", *(f"d{bit}" for bit in range(5)),
           *(f"trim{bit}" for bit in range(6)), "vsupply#branch", "xdut.vrail"]

rows = [" ".join(["time", *(name if "#" in name else f"v({name})" for name in COLUMNS)])]
rows += [" ".join([f"{index * 1e-10:.4g}", *["0.5"] * len(COLUMNS)]) for index in range(120)]
rows.append(" ".join([f"{120 * 1e-10:.4g}", "0.5", "0."]))
(Path(__file__).resolve().parent / "adc_tran_truncated.dat").write_text("\n".join(rows) + "\n")
