# ---------------------------------------------------------------------------
# test_rppd_noise.py  Thermal noise of the rppd resistor model
# ---------------------------------------------------------------------------

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from jabot.measure import read_wrdata  # noqa: E402

BOLTZMANN   = 1.380649e-23
TEMPERATURE = 27.0
BIAS_A      = 1e-6
CHECK_HZ    = 1e6

# The r3_cmc model of rppd carries flicker noise (kfn, afn, bfn) that grows with
# the DC current. At 1 uA the corner lies below 1 kHz, so 1 MHz is pure thermal.
DECK = f"""\
* rppd thermal noise
.lib cornerRES.lib res_typ

I1 0 a dc {BIAS_A} ac 1
XR1 a 0 0 rppd w=1e-6 l=76.65e-6 b=0 m=1

.option num_threads=1
.temp {TEMPERATURE}

.control
op
wrdata op.dat v(a)
noise v(a) I1 dec 10 10k 10meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""


def test_rppd_output_noise_is_thermal(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    assert spiceinit.is_file(), f"{spiceinit} is missing"

    shutil.copy(spiceinit, tmp_path / ".spiceinit")
    (tmp_path / "rppd_noise.cir").write_text(DECK)
    run = subprocess.run([ngspice, "-b", "rppd_noise.cir"], cwd=tmp_path,
                         env=dict(os.environ, PDK="ihp-sg13g2"),
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    _, (v_bias,) = read_wrdata(tmp_path / "op.dat")
    resistance = v_bias[0] / BIAS_A
    assert 15e3 < resistance < 25e3

    freq, (density,) = read_wrdata(tmp_path / "noise.dat")
    nearest = int(np.argmin(np.abs(freq - CHECK_HZ)))
    assert abs(freq[nearest] / CHECK_HZ - 1) < 1e-3
    expected = math.sqrt(4 * BOLTZMANN * (TEMPERATURE + 273.15) * resistance)
    assert abs(density[nearest] / expected - 1) < 0.05
