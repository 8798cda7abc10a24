import math
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rotep import etf, fourier, johnson

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 1 / etf.F_DRIVE
EDGE = 1e-9
DELAY = 1e-6
SETTLE = 20


def test_phase_known_answers():
    for temp_c, degrees in ((-40, 63.29), (27, 79.45), (70, 89.62), (125, 102.45)):
        assert etf.phase_deg(temp_c) == pytest.approx(degrees, abs=0.006)


def test_amplitude_follows_attenuation():
    assert etf.amplitude(27) == pytest.approx(200e-6, rel=1e-12)
    assert etf.amplitude(-40) == pytest.approx(265.1e-6, rel=1e-3)
    assert etf.amplitude(125) == pytest.approx(133.9e-6, rel=1e-3)
    assert etf.amplitude(27, power=2e-3) == pytest.approx(400e-6, rel=1e-12)


def test_diffusivity_falls_with_temperature():
    assert etf.diffusivity(27) == pytest.approx(0.8e-4, rel=1e-12)
    assert etf.diffusivity(125) == pytest.approx(0.8e-4 * (300.15 / 398.15) ** 1.8, rel=1e-12)


def test_nonphysical_inputs_raise():
    with pytest.raises(ValueError, match="not a physical temperature"):
        etf.phase_deg(-300)
    with pytest.raises(ValueError, match="heater power"):
        etf.amplitude(27, power=-1e-3)


def simulate(folder, temp_c, noisefile=None, stop=SETTLE + 8, step="20n"):
    """Bench ETF driven by an 85 kHz square wave; returns time and v(etfp) - v(etfn)."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    noise = (f'.model johnson filesource(file="{noisefile}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 '
             'timerelative=false amplstep=false)\nanoise %vd([etfp etfout]) johnson' if noisefile else "vnoise etfp etfout 0")
    high = PERIOD / 2 - EDGE
    deck = f"""bench etf at {temp_c} degC
.include {ROOT / 'benches' / 'etf.spice'}
.temp {temp_c}
vheat heat 0 pulse(0 1.8 {DELAY} {EDGE} {EDGE} {high} {PERIOD})
xetf heat etfout etfn rotep_etf
{noise}
rreturn etfn 0 1meg
.control
tran 10n {DELAY + (stop + 1) * PERIOD} 0 {step}
wrdata {folder / 'etf.txt'} v(etfp)-v(etfn) v(xetf.drive) v(xetf.peak)
.endc
.end
"""
    (folder / "etf.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    done = subprocess.run(["ngspice", "-b", "etf.sp"], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "error" not in done.stdout.lower(), done.stdout
    data = np.loadtxt(folder / "etf.txt")
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_bench_etf_matches_formulas(tmp_path, temp_c):
    time, volts, _, _ = simulate(tmp_path, temp_c)

    # the drive's fundamental is centred half an edge after its delay
    origin = DELAY + EDGE / 2
    amplitude, lag = fourier.fundamental(time - origin, volts, etf.F_DRIVE, SETTLE * PERIOD, 8)

    assert lag == pytest.approx(etf.phase_deg(temp_c), abs=0.02)
    assert amplitude == pytest.approx(etf.amplitude(temp_c), rel=0.005)


def test_drive_phase_holds_at_a_long_time_step(tmp_path):
    # a resonator integrated at 327 ns would lag by about 1 degree, so the model must not depend on the step
    time, _, drive, peak = simulate(tmp_path, 27, stop=6, step="327n")
    settled = time > DELAY + 2 * PERIOD
    origin = 2 * math.pi * etf.F_DRIVE * (DELAY + EDGE / 2)
    assert np.max(np.abs(drive[settled] - origin)) < math.radians(0.005)
    assert np.max(np.abs(peak[settled] / 2e-3 - 1)) < 1e-3


def test_bench_etf_adds_its_noise_file(tmp_path):
    noisefile = johnson.write_pwl(tmp_path / "noise.pwl", 1e-6, 2e6, 200e-6, seed=3)
    quiet_time, quiet, _, _ = simulate(tmp_path, 27, stop=16)
    time, noisy, _, _ = simulate(tmp_path, 27, noisefile=noisefile, stop=16)
    _, expected = johnson.samples(1e-6, 2e6, 200e-6, seed=3)

    # the solver need not land on every PWL corner, so compare by regression
    at = np.arange(10, 700) * 0.25e-6
    added = np.interp(at, time, noisy) - np.interp(at, quiet_time, quiet)
    drawn = expected[10:700]
    slope = np.dot(added, drawn) / np.dot(drawn, drawn)
    assert slope == pytest.approx(1.0, abs=0.03)
    assert np.std(added - drawn) < 0.2 * np.std(drawn)
