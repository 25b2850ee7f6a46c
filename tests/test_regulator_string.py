# ----------------------------------------------------------------------------
# test_regulator_string.py  Lumped string runs against the units they stand for
# ----------------------------------------------------------------------------
"""The regulator's string ends are runs of 8 and 64 units, each simulated as one lumped unit. These tests run ngspice
on the kit's typical models and compare each lumped run with the same number of separate units in series."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
MODELS = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
          "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
          "continuous/models_resistors.spice", "continuous/models_capacitors.spice"]

DECK = """* lumped runs against separate units
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{includes}
.include "{regulator}"

* Separate units in series, built from the string's own unit and taps
.subckt units8 a b vss
xs a n1 n2 n3 n4 n5 n6 n7 b vss regulator_string8
.ends units8
.subckt units64 a b vss
x0 a n1 vss units8
x1 n1 n2 vss units8
x2 n2 n3 vss units8
x3 n3 n4 vss units8
x4 n4 n5 vss units8
x5 n5 n6 vss units8
x6 n6 n7 vss units8
x7 n7 b vss units8
.ends units64

vu64 u64 0 dc 1 ac 1
xu64 u64 z64 0 units64
vz64 z64 0 dc 0 ac 1
vl64 l64 0 dc 1 ac 1
xl64 l64 y64 0 regulator_run64
vy64 y64 0 dc 0 ac 1
vu8  u8  0 dc 1 ac 1
xu8  u8  z8  0 units8
vz8  z8  0 dc 0 ac 1
vl8  l8  0 dc 1 ac 1
xl8  l8  y8  0 regulator_run8
vy8  y8  0 dc 0 ac 1

.control
foreach temp -40 27 125
  set temp = $temp
  op
  let ratio64 = i(vz64)/i(vy64)
  let ratio8 = i(vz8)/i(vy8)
  echo "resistance $temp $&ratio64 $&ratio8"
end
* Both ends at the same AC level: the current is the run's capacitance to substrate
set temp = 27
ac lin 1 1k 1k
let cap64 = abs(i(vu64) + i(vz64))/abs(i(vl64) + i(vy64))
let cap8 = abs(i(vu8) + i(vz8))/abs(i(vl8) + i(vy8))
echo "capacitance $&cap64 $&cap8"
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def log(tmp_path_factory):
    if not shutil.which("ngspice") or not KIT.is_dir():
        pytest.fail("these tests need ngspice and the sky130A kit under $PDK_ROOT")
    folder = tmp_path_factory.mktemp("string")
    includes = "\n".join(f'.include "{KIT / name}"' for name in MODELS)
    (folder / "deck.sp").write_text(DECK.format(includes=includes, regulator=ROOT / "spice" / "regulator.spice"))
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout


def test_lumped_runs_keep_their_resistance(log):
    rows = re.findall(r"(?m)^resistance (\S+) (\S+) (\S+)\s*$", log)
    assert [row[0] for row in rows] == ["-40", "27", "125"]
    for _, ratio64, ratio8 in rows:
        assert float(ratio64) == pytest.approx(1.0, abs=1e-9)
        assert float(ratio8) == pytest.approx(1.0, abs=1e-9)


def test_lumped_runs_keep_their_capacitance(log):
    found = re.findall(r"(?m)^capacitance (\S+) (\S+)\s*$", log)
    assert len(found) == 1
    cap64, cap8 = map(float, found[0])
    # Separate units over the lumped run: the two shorted units hold N units' capacitance and the lumped unit
    # itself adds 1/N of one unit's
    assert cap64 == pytest.approx(64 / (64 + 1 / 64), rel=1e-4)
    assert cap8 == pytest.approx(8 / (8 + 1 / 8), rel=1e-4)
