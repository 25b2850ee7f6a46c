# ----------------------------------------------------------------------------
# array_dc.py  Regulator and array at DC: trim search and threshold sweeps
# ----------------------------------------------------------------------------
"""Runs the DC trim search and threshold sweeps through ngspice and prints the figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tiq.decoder import converter_decoder
from tiq.measure import (REFERENCE, UNITS, MeasureError, code_linearity, output_codes, output_steps, print_figures,
                         rising_crossing, sweep_events, units_out_of_order, widths_of_codes)

RAMP_START = 2e-6
RAMP = (0.20, 0.95, 75e-6)
NARROW = (0.50, 0.60, 10e-6)
SLOPE_SPAN = 4
TAPS = " ".join(f"t{k}" for k in range(1, UNITS + 1))

# The input is ramped at 10 mV/us rather than swept at DC. A DC sweep through a
# unit's flip needs gmin stepping at about 14 points, which made one sweep take
# 213 s. At this rate a comparator delay of 10 ns moves a transition by 0.1 mV.
# The ramp runs well past the input span, because at ff_hot the outer
# transitions lie beyond 0.35 and 0.75 V.
CIRCUIT = """\
.include "{header}"
.include "{netlist}"

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
.param trim=32
.param low={ramp_low} high={ramp_high} span={ramp_span}
vsupply    vdd         0  {{vdd}}
vreference vref_source 0  {reference}
rreference vref_source vref 100
ibias      ibias       0  10u
vinput     vh_source   0  pwl(0 {reference} 0.5u {reference} 0.6u {{low}} {start} {{low}} {{{start} + span}} {{high}})
rinput     vh_source   vh 100
{trim_sources}

* ---------------------------------------------------------------------------
* Regulator and array
* ---------------------------------------------------------------------------
xregulator vref ibias trim0 trim1 trim2 trim3 trim4 trim5 vrail vdd 0 regulator
xarray     vh vrail vdd 0 {taps} tiq_array

.option klu bypass=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
let half = {half}
"""

SEARCH = """\

* SAR over the trim code on unit 16, input at the reference
let code = 0
let bit = 32
let step = 0
while step < 6
  let trial = code + bit
  set value = "$&trial"
  alterparam trim = $value
  reset
  op
  echo "search: code $value t16 $&v(t16) vrail $&v(vrail)"
  if v(t16) > half
    let code = trial
  end
  let bit = bit / 2
  let step = step + 1
end
set found = "$&code"
echo "found_code = $found"
"""

RESET_SWEEP = """\

* Threshold ramp at the reset code
save vh_source vrail {taps}
alterparam trim = 32
reset
tran 10n {stop_full} 0 20n
wrdata sweep_32.dat vh_source vrail {taps}
"""

FOUND_SWEEP = """\

* Threshold ramp at the found code
save vh_source vrail {taps}
alterparam trim = $found
reset
tran 10n {stop_full} 0 20n
wrdata sweep_found.dat vh_source vrail {taps}
"""

SLOPES = """\

* Unit 16 against the rail, codes either side of the found one
save vh_source vrail t16
alterparam low = {narrow_low}
alterparam high = {narrow_high}
alterparam span = {narrow_span}
let lower = code - {slope_span}
let upper = code + {slope_span}
if lower < 0
  let lower = 0
end
if upper > 63
  let upper = 63
end
set lower = "$&lower"
set upper = "$&upper"
alterparam trim = $lower
reset
tran 10n {stop_narrow} 0 20n
wrdata slope_lower.dat vh_source vrail t16
alterparam trim = $upper
reset
tran 10n {stop_narrow} 0 20n
wrdata slope_upper.dat vh_source vrail t16
"""

END = """\
quit
.endc
.end
"""

TITLE = "* array_dc: trim search and threshold sweeps\n"

# A mismatch sample feeds only the rows taken over the samples, which read the
# search and the ramp at the found code, so a sample runs those two alone.
DECK = TITLE + CIRCUIT + SEARCH + RESET_SWEEP + FOUND_SWEEP + SLOPES + END
SAMPLE_DECK = TITLE + CIRCUIT + SEARCH + FOUND_SWEEP + END


FATAL = re.compile(r"(?im)^\s*(?:error|fatal)\b.*$|^.*(?:timestep too small|simulation\(s\) aborted).*$")


def run_deck(folder, name, text, fatal=FATAL):
    """Writes NAME.sp into folder, runs ngspice on it there and returns its log, kept as NAME.log."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    lines = fatal.findall(log)
    if done.returncode != 0 or lines:
        raise MeasureError(f"ngspice failed on {deck.name} (exit {done.returncode}): {lines[:2]}")
    return log


def trim_sources():
    return "\n".join(f"vtrim{bit}     trim{bit} 0 {{vdd*(floor(trim/{2 ** bit})-2*floor(trim/{2 ** (bit + 1)}))}}"
                     for bit in range(6))


def read_table(path, names):
    """{name: array} from a wrdata file with one scale column."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3 or [word.lower() for word in lines[0][1:]] != [name.lower() for name in names]:
        raise MeasureError(f"{path.name}: the header is not the expected {names[:3]} ...")
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path.name}: a line does not parse ({error})") from None
    return dict(zip(["time", *(name.lower() for name in names)], table.T))


def ramp_part(table):
    """The rising part of a threshold ramp, with the input as its scale."""
    keep = table["time"] > RAMP_START
    if np.count_nonzero(keep) < 100:
        raise MeasureError("the threshold ramp holds too few points")
    part = {name: values[keep] for name, values in table.items()}
    part["vh"] = part.pop("vh_source")
    return part


def transitions(table, half):
    return np.array([rising_crossing(table["vh"], table[f"t{k}"], half) for k in range(1, UNITS + 1)])


def rail_at(table, value):
    return float(np.interp(value, table["vh"], table["vrail"]))


def output_linearity(table, half, decode):
    """Linearity of the codes that the decoder outputs over a threshold ramp, and the ramp's resolution."""
    sweep = table["vh"]
    waves = np.array([table[f"t{k}"] for k in range(1, UNITS + 1)])
    initial, events = sweep_events(sweep, waves, half)
    resolution = float(np.max(np.diff(sweep)))
    codes = output_codes(initial, events, decode)
    widths = widths_of_codes(float(sweep[0]), float(sweep[-1]), events, codes)
    return code_linearity(widths, float(sweep[0]), resolution) | output_steps(codes) | {"resolution_v": resolution}


def figures(folder, half, log, decode=None, sample=False):
    """Figures of one run. A sample run has no reset-code ramp and no slope runs, and prints no figure of theirs."""
    decode = decode or converter_decoder().codes
    found = re.findall(r"(?m)^found_code = (\d+)\s*$", log)
    if len(found) != 1:
        raise MeasureError("the search printed no found code")
    code = int(found[0])
    names = ["vh_source", "vrail", *TAPS.split()]
    after = ramp_part(read_table(folder / "sweep_found.dat", names))
    levels_after = transitions(after, half)
    calibrated = output_linearity(after, half, decode)

    # A search that ends at either end of the trim has no calibrated code, so
    # its sample is not free of missing codes whatever its transfer.
    pinned = int(code in (0, 63))
    result = {
        "found_code": code,
        "search_pinned": pinned,
        "t16_found_v": levels_after[15],
        "vrail_found_v": rail_at(after, REFERENCE),
        "dnl_lsb": calibrated["dnl_lsb"],
        "inl_lsb": calibrated["inl_lsb"],
        "missing_codes": calibrated["missing_codes"],
        "no_missing": int(calibrated["no_missing"] and not pinned),
        "narrowest_code_lsb": calibrated["narrowest_code_lsb"],
        "largest_jump_codes": calibrated["largest_jump_codes"],
        "falling_steps": calibrated["falling_steps"],
        "units_out_of_order": units_out_of_order(levels_after),
        "sweep_resolution_mv": calibrated["resolution_v"] * 1e3,
        "endpoint_lsb_mv": calibrated["lsb_v"] * 1e3,
        "offset_after_lsb": calibrated["offset_lsb"],
        "gain_error_after_lsb": calibrated["gain_error_lsb"],
    }
    if not sample:
        before = ramp_part(read_table(folder / "sweep_32.dat", names))
        lower = ramp_part(read_table(folder / "slope_lower.dat", ["vh_source", "vrail", "t16"]))
        upper = ramp_part(read_table(folder / "slope_upper.dat", ["vh_source", "vrail", "t16"]))
        levels_before, plain = transitions(before, half), output_linearity(before, half, decode)
        edge_lower = rising_crossing(lower["vh"], lower["t16"], half)
        edge_upper = rising_crossing(upper["vh"], upper["t16"], half)
        rail_lower, rail_upper = rail_at(lower, REFERENCE), rail_at(upper, REFERENCE)
        slope = (edge_upper - edge_lower) / (rail_upper - rail_lower) if rail_upper != rail_lower else math.nan
        result |= {
            "t16_code32_v": levels_before[15],
            "vrail_code32_v": rail_at(before, REFERENCE),
            "s16": slope,
            "offset_before_lsb": plain["offset_lsb"],
            "gain_error_before_lsb": plain["gain_error_lsb"],
            "dnl_before_lsb": plain["dnl_lsb"],
        }
    for k, level in enumerate(levels_after, start=1):
        result[f"tk{k:02d}_v"] = level
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        half = 0.5 * float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: array_dc needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})")
        return 1
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    deck = (SAMPLE_DECK if sample else DECK).format(
        header=header, netlist=netlist, reference=REFERENCE, trim_sources=trim_sources(), taps=TAPS, half=half,
        start=RAMP_START, ramp_low=RAMP[0], ramp_high=RAMP[1], ramp_span=RAMP[2], stop_full=RAMP_START + RAMP[2],
        stop_narrow=RAMP_START + NARROW[2], narrow_low=NARROW[0], narrow_high=NARROW[1], narrow_span=NARROW[2],
        slope_span=SLOPE_SPAN)
    try:
        log = run_deck(folder, "array_dc", deck)
        result = figures(folder, half, log, sample=sample)
    except MeasureError as error:
        print(f"error: array_dc: {error}")
        return 1
    if sample:
        print("note: a mismatch sample runs the search and the ramp at the found code only, as no row reads the reset "
              "code's ramp or the slope runs over the samples")
    print_figures(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
