"""The whole readout in ngspice: the analog top, the bench ETF and the controller through d_cosim."""

import re

from . import decode
from .model import STROBE_TICK, WINDOW_TICK
from .run import ROOT, RunError, need, ngspice, values

CLOCK = 6.12e6
TICKS = 72
PERIOD = TICKS / CLOCK
SHORT_WINDOWS = 128
GAP_PERIODS = 2
ENABLE_AT = 0.5e-6
COSIM = ROOT / "build" / "rotep_cosim.so"
CLOCK_FILE = ROOT / "build" / "controller_clock.txt"
# the clock file ends here, past the longest harness run (one conversion of 2 x 64 windows)
CLOCK_COVERS = 2e-3
CONTROLLER = ROOT / "rtl" / "rotep_ctrl.sv"

# tolerances that every harness tolerance is proven against, set after the harness's own
REFERENCE_OPTIONS = ".options reltol=1e-5 chgtol=1e-14"


def reset_periods(source=CONTROLLER):
    """The controller's RESET_PERIODS default, read from its source so that the two never differ."""
    found = re.findall(r"parameter\s+int\s+RESET_PERIODS\s*=\s*(\d+)", source.read_text())
    if len(found) != 1:
        raise RunError(f"{source} declares RESET_PERIODS {len(found)} times, not once")
    return int(found[0])


RESET_PERIODS = reset_periods()


def periods(windows=SHORT_WINDOWS):
    """Drive periods from the first reset to DONE: two halves, each after its own reset."""
    if windows % 2:
        raise RunError(f"{windows} windows do not split into two halves")
    return RESET_PERIODS + windows // 2 + GAP_PERIODS + windows // 2

DOUT = [f"d{bit}" for bit in range(15, -1, -1)]


# DONE rises two and a half ticks after the last period (controller manual)
DONE_TICKS = 2.5


def done_time(windows=SHORT_WINDOWS):
    """Nominal rise of DONE, on its tick."""
    return ENABLE_AT + periods(windows) * PERIOD + DONE_TICKS / CLOCK


def stop_time(windows=SHORT_WINDOWS):
    """A quarter period after DONE, where DOUT is read."""
    return done_time(windows) + 0.25 * PERIOD


# first window start after EN, two synchroniser edges and one wake-up edge later (controller manual)
FIRST_WINDOW = ENABLE_AT + 2.5 / CLOCK + RESET_PERIODS * PERIOD

# CHP is sampled 17.5 ticks into each window, where the 45 degree reference is high and the
# 135 degree one low, with 8 ticks of margin either way
SAMPLE_TICKS = 17.5


def expected_starts(windows=SHORT_WINDOWS):
    """Nominal start of every window of both halves, for placing the CHP samples."""
    half = windows // 2
    return [[FIRST_WINDOW + (offset + index) * PERIOD for index in range(half)]
            for offset in (0, half + GAP_PERIODS)]


# Time points forced after every comparator strobe (tick 16). The latch regenerates with a time
# constant near 0.2 ns, and its nodes hold a few fC, far below the charge tolerance, so without them
# the solver stepped over the decision and the comparator decided -3.7 mV as high.
STROBE_STEPS_NS = (0, 0.05, 0.1, 0.2, 0.3, 0.5, 0.75, 1, 1.5, 2, 3, 4, 6, 10)
# The points start 1.3 ns after the tick, where CMPCLK is halfway up its bridge's ramp (d_cosim's
# 1 ns delay, then 1 ns of ramp). A corner on the tick or on a bridge corner lands a few fs from
# that breakpoint, and such a pair made the solver take 7000 steps at one strobe.
STROBE_START_NS = 1.3


def strobe_times(windows=SHORT_WINDOWS):
    """Every comparator strobe from the first reset period to DONE."""
    first = FIRST_WINDOW - (WINDOW_TICK - STROBE_TICK) / CLOCK - RESET_PERIODS * PERIOD
    return [first + index * PERIOD for index in range(periods(windows) + 1)]


def strobe_grid(windows=SHORT_WINDOWS):
    """A PWL source on its own resistor whose corners put solver time points on every strobe."""
    corners = [(0.0, 0.0)]
    for strobe in strobe_times(windows):
        for index, step in enumerate(STROBE_STEPS_NS):
            corners.append((strobe + (STROBE_START_NS + step) * 1e-9, 1e-6 * (index % 2)))
    points = " ".join(f"{time:.12e} {level:g}" for time, level in corners)
    return ["* time points at every comparator decision (readout.STROBE_STEPS_NS)",
            f"vstrobes strobes 0 pwl({points})", "rstrobes strobes 0 1k"]


def half_measures(windows=SHORT_WINDOWS):
    lines = [".meas tran release_first when v(intrst_b)={vddd/2} fall=1",
             ".meas tran release_second when v(intrst_b)={vddd/2} fall=2"]
    for number, starts in enumerate(expected_starts(windows)):
        lines += [f".meas tran chp_{number}_{index} find v(chp_b) at={(start + SAMPLE_TICKS / CLOCK) * 1e6:.4f}u"
                  for index, start in enumerate(starts)]
    return lines


def deck(env, folder, test=False, code=18, noise=None, windows=SHORT_WINDOWS, reference=False):
    """A transient deck of one conversion; DOUT is read at the end, after exactly one DONE.

    With reference set, the reference tolerances follow the harness and replace its own.
    """
    for built in (COSIM, CLOCK_FILE):
        if not built.is_file():
            raise RunError(f"{built} is missing: run 'make cosim' first")
    if not 0 <= code <= 71:
        raise RunError(f"test code {code} lies outside 0 to 71")
    harness = (ROOT / "benches" / "harness.spice").read_text().replace("$ROOT", str(ROOT))
    stop, start = stop_time(windows), ENABLE_AT + RESET_PERIODS * PERIOD
    if stop > CLOCK_COVERS:
        raise RunError(f"the run ends at {stop * 1e3:.3f} ms, after the clock file's {CLOCK_COVERS * 1e3:g} ms")
    lines = [f"* rotep conversion at {env['corner']}, {'test code ' + str(code) if test else 'ETF'}",
             f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT}/spice/rotep_analog.spice", f".include {ROOT}/benches/etf.spice",
             f".include {ROOT}/benches/controller_ports.spice", "",
             harness, *([REFERENCE_OPTIONS] if reference else []), f".param en_at={ENABLE_AT} test={int(test)} code={code} long=0", "",
             *(thermopile_at_rest() if test else etf_with_noise(noise)), "",
             *strobe_grid(windows), "",
             "* only the vectors that the measures read",
             ".save v(done_b) v(intrst_b) v(chp_b) v(xdut.outp) v(xdut.outn) "
             + " ".join(f"v({name}_b)" for name in DOUT),
             f".tran 10n {stop * 1e6:.3f}u 0 {2e9 / CLOCK:.0f}n",
             ".meas tran done_time when v(done_b)={vddd/2} rise=1",
             ".meas tran done_last when v(done_b)={vddd/2} rise=last",
             *(f".meas tran {name} find v({name}_b) at={stop * 1e6 - 0.1:.3f}u" for name in DOUT),
             f".meas tran outp_peak max v(xdut.outp) from={start * 1e6:.3f}u to={stop * 1e6:.3f}u",
             f".meas tran outn_peak max v(xdut.outn) from={start * 1e6:.3f}u to={stop * 1e6:.3f}u",
             *half_measures(windows),
             ".end", ""]
    return "\n".join(lines)


def etf_with_noise(noise):
    return ["* ETF with its thermopile noise, then the readout's own noise referred to the input",
            *(noise or ["vreadoutnoise etf_out etfp 0"]),
            "xetf heat_a etf_out etfn rotep_etf vheat={vddd}"]


def thermopile_at_rest():
    """Test mode stops the heater, so the ETF is its thermopile resistance alone; the bench ETF's
    correlator would only add breakpoints."""
    return ["* thermopile with the heater stopped", "rthermopile etfp etfn 15k"]


def count(found, vddd, windows=SHORT_WINDOWS):
    """DOUT after the run, checked against one DONE and the window count."""
    need(found, ["done_time"], "conversion")
    if abs(need(found, ["done_last"], "conversion")[0] - found["done_time"]) > PERIOD:
        raise RunError("DONE rose twice in one conversion run")
    # DONE leaves d_cosim and its bridge about 1.5 ns after its tick; a tick gained or lost anywhere
    # in the run moves it by a whole tick
    expected = done_time(windows)
    if abs(found["done_time"] - expected) > 0.5 / CLOCK:
        raise RunError(f"DONE came at {found['done_time'] * 1e6:.4f} us, not within half a tick of "
                       f"{expected * 1e6:.4f} us")
    bits = need(found, DOUT, "DOUT")
    return decode.word([decode.level(volts, vddd) for volts in bits])


def halves(found, vddd, windows=SHORT_WINDOWS):
    """Each half's count of 45 degree windows, from CHP in every window, and each half's start.

    The counts must add up to DOUT, and each half must start where the controller manual puts it.
    """
    half = windows // 2
    starts = []
    for number, name in enumerate(("release_first", "release_second")):
        # INTRST's bridge edge crosses mid-rail half its 1 ns rise after the clock edge
        start = need(found, [name], "integrator release")[0] - 0.5e-9
        expected = expected_starts(windows)[number][0]
        if abs(start - expected) > 2 / CLOCK:
            raise RunError(f"half {number + 1} started at {start * 1e6:.3f} us, not near {expected * 1e6:.3f} us")
        starts.append([start + index * PERIOD for index in range(half)])
    counts = []
    for number in range(2):
        levels = need(found, [f"chp_{number}_{index}" for index in range(half)], "CHP samples")
        counts.append(sum(decode.level(volts, vddd) for volts in levels))
    total = count(found, vddd, windows)
    if sum(counts) != total:
        raise RunError(f"the halves count {counts[0]} + {counts[1]} windows of 45 degrees, but DOUT is {total}")
    return counts, starts


def phase(found, vddd, test=False, windows=SHORT_WINDOWS):
    mu = decode.density(count(found, vddd, windows), windows)
    return (decode.square_phase_deg if test else decode.sine_phase_deg)(mu), mu


def simulate(env, folder, name, **options):
    return values(ngspice(deck(env, folder, **options), folder, name))
