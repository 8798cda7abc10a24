"""Block runs that give the model its parameters, in one deck so that every parameter comes from one die."""

import cmath
import math
from pathlib import Path

import numpy as np

from . import etf, model, noise
from .run import RunError, need, ngspice, values

TICK = model.TICK
PERIOD = model.PERIOD
EDGE = 1e-9
F_LOW = model.CLOCK / model.TICKS / 32768

# The integrator is held in reset up to tick 18 of the second period, with CH1 on the 45 degree
# reference as the controller holds it, because the currents that CH1 chops flow through the reset
# switch too. A reset of 18 ticks left the state with the thermopile's sine 3% off at ss_hot.
# The release starts the first window, which uses the 45 degree reference, and the second
# window uses 135 degrees.
RESET_PERIODS = 1
RELEASE_TICK = model.WINDOW_TICK + RESET_PERIODS * model.TICKS
WINDOWS = (45, 135)
SAMPLED_TICKS = len(WINDOWS) * model.TICKS

# The leak in operation: two more runs from the same release with CH1, CH2 and the strobe running
# as in a conversion, each with a differential charge put on the integrator over the first tick.
# Both levels have one sign, so that the comparator decides alike in both and its kickback, the
# currents and the chopper charges cancel in their difference, which only the leak moves. The
# difference is read at the ends of windows 0 and 2, two drive periods apart, over which every
# chopper edge of a conversion happens twice.
LEAK_WINDOWS = WINDOWS + (45,)
LEAK_LEVELS = (0.05, 0.25)
LEAK_FROM, LEAK_TO = 1, 3
NOMINAL_CAPACITANCE = 40e-12
# The difference moves by about 1e-4 of itself over the two periods, so the leak runs need a
# tighter tolerance than the other runs keep (ngspice's default reltol of 1e-3)
RELTOL = 1e-3
LEAK_RELTOL = 1e-5

# the CMFB holds the integrator's common mode at 0.47 VDDA; a die that keeps it within the
# window is a working die, and one beyond COMMON_MODE_LOST has no meaningful parameter at all
COMMON_MODE = 0.47
COMMON_MODE_WINDOW = 0.05
COMMON_MODE_LOST = 0.3
COMPARATOR_PAIR = ("m.xcmp.xminp.msky130_fd_pr__nfet_01v8_lvt", "m.xcmp.xminn.msky130_fd_pr__nfet_01v8_lvt")


def window_start(index):
    return (RELEASE_TICK + index * model.TICKS) * TICK


def stop_time():
    return window_start(len(WINDOWS)) + TICK


def leak_stop_time():
    return window_start(LEAK_TO) + TICK


def strobe_intervals(stop):
    """CMPCLK high over tick 16 of every period, as the controller strobes from the reset on."""
    return [((period * model.TICKS + model.STROBE_TICK) * TICK, (period * model.TICKS + model.STROBE_TICK + 1) * TICK)
            for period in range(int(stop / PERIOD) + 1)]


def leak_s(low, high):
    """Leak time constant from the two leak runs' integrator voltages at the ends of windows
    LEAK_FROM and LEAK_TO; low and high are (start, end) pairs of the runs' differential voltages."""
    start, end = high[0] - low[0], high[1] - low[1]
    wanted = LEAK_LEVELS[1] - LEAK_LEVELS[0]
    if not (0.5 * wanted < start < 2 * wanted) or not end > 0:
        raise RunError(f"the leak runs differ by {start * 1e3:.3f} mV and then {end * 1e3:.3f} mV, "
                       f"not by about {wanted * 1e3:.0f} mV")
    if end >= start:
        raise RunError(f"the integrator's difference grows from {start * 1e3:.4f} to {end * 1e3:.4f} mV "
                       "with the choppers running, which the model cannot hold as a leak")
    return (LEAK_TO - LEAK_FROM) * PERIOD / math.log(start / end)


def pulses(intervals, high, stop):
    """PWL corners of pulses with EDGE transitions; each interval is (rise, fall) at the start of its edges."""
    points = [(0.0, 0.0)]
    for rise, fall in intervals:
        corners = [(rise, 0.0), (rise + EDGE, high), (fall, high), (fall + EDGE, 0.0)]
        points += [corner for corner in corners if points[-1][0] < corner[0] < stop]
    points.append((stop, points[-1][1]))
    return " ".join(f"{time:.7e} {level:.4g}" for time, level in points)


def chopper_intervals():
    intervals = []
    for period, reference in enumerate((45,) * RESET_PERIODS + LEAK_WINDOWS):
        start, stop = model.CH1_HIGH[reference]
        intervals.append(((period * model.TICKS + start) * TICK, (period * model.TICKS + stop) * TICK))
    return intervals


def edges():
    """CHP's rising and falling edges of the first window, at the middle of each 1 ns transition."""
    rise, fall = chopper_intervals()[RESET_PERIODS]
    return rise + EDGE / 2, fall + EDGE / 2


def suffix(temp_c):
    """A temperature as part of a name: -40 becomes m40."""
    text = f"{temp_c:g}".replace(".", "p")
    return "m" + text[1:] if text.startswith("-") else text


def deck(env, temperatures, noise_temperatures=()):
    """Block runs at every temperature in one ngspice process, which draws the die's mismatch once."""
    supply = float(env.get("vddd", env["vdd"]))
    stop = leak_stop_time()
    periods = range(int(stop / PERIOD) + 1)
    ch2 = [(period * PERIOD, period * PERIOD + 36 * TICK) for period in periods]
    release = window_start(0)
    lines = [
        f"* rotep model block runs at {env['corner']}",
        f".include {env['header']}",
        f".include {env['netlist']}",
        "",
        "vsupply vdda 0 {vdd}",
        "",
        "* controller outputs with 1 ns edges through 100 ohm, CH1 on the 45 then the 135 degree reference",
        f"vchp chp_s 0 pwl({pulses(chopper_intervals(), supply, stop)})",
        f"vch2p ch2p_s 0 pwl({pulses(ch2, supply, stop)})",
        "* the reset is held off in the small-signal runs by a series source that the transient zeroes",
        f"vintrst intrst_s resetoff pwl(0 {supply} {release:.7e} {supply} {release + EDGE:.7e} 0)",
        f"vresetoff resetoff 0 dc {-supply}",
        "rchp chp_s chp 100",
        "rch2p ch2p_s ch2p 100",
        "rintrst intrst_s intrst 100",
        "* strobes only in the leak runs, whose integrator is far from balance: a strobe on a balanced",
        "* integrator doubled the CPU time of the transient",
        f"vstrobe strobe 0 pwl({pulses(strobe_intervals(stop), supply, stop)})",
        "ecmpclk cmpclk 0 strobe 0 0",
        "vpd pd 0 0",
        "vtsel tsel 0 0",
        "vtsq tsq 0 0",
        "",
        "* thermopile with its 15 kOhm, and the ETF's sine (t = 0 at the heater's rising edge), which",
        "* only the reset run switches on",
        "vsig sig etfs dc 0 ac 0",
        "eetf etfs etfn etf 0 0",
        f"vetf etf 0 sin(0 0 {1 / PERIOD:.6g})",
        "rs sig etfp 15k",
        "",
        "* a differential current into OUTP and out of OUTN over the first tick after the release,",
        "* which only the leak runs switch on",
        f"vcharge charge 0 pwl({pulses([(release, release + TICK - EDGE)], 1, stop)})",
        "gcharge outn outp charge 0 0",
        "",
        "xdrv vdda 0 pd chp ch2p intrst cmpclk tsel tsq pdx pdb c1 c1b c2 c2b rst rstb ck ts tsb sq sqb rotep_drivers",
        "xbias vdda 0 pdx pdb vcmi vbp vbn vbns rotep_bias",
        "xin vdda 0 etfp etfn inp inn vcmi ts tsb sq sqb rotep_input",
        "xcore vdda 0 inp inn outp outn c1 c1b c2 c2b pdx pdb vbp vbn vbns vcmfb rotep_core",
        "xcmfb vdda 0 outp outn pdx pdb vbp vbn vcmfb rotep_cmfb",
        "xint vdda 0 outp outn rst rstb rotep_integrator",
        "xcmp vdda 0 outp outn ck cmp rotep_comparator",
        "ccmp cmp 0 5f",
        "",
        "* The small-signal runs hold the integrator at zero through 1 mOhm and read the current into",
        "* the hold, through a noiseless resistor and a current-sensing source. The transients open it.",
        "rhold outp hold 1m noisy=0",
        "vhold hold outn dc 0 ac 0",
        "hsense sense 0 vhold 1",
        "",
        ".control",
        "set filetype=ascii",
        "* an operating point by a short transient is 3 times faster here than gmin stepping",
        "optran 0 0 0 100n 10u 0",
    ]
    for temp_c in temperatures:
        lines += [""] + runs_at(temp_c, supply, temp_c in noise_temperatures)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def runs_at(temp_c, supply, with_noise):
    """The control lines of one temperature; every printed name ends in the temperature's suffix."""
    tail = "_" + suffix(temp_c)
    release = window_start(0)
    rise, fall = edges()
    half = supply / 2
    lines = [
        f"* block runs at {temp_c:g} degC, with the integrator held and the reset off",
        f"option temp={temp_c:g}",
        f"alter @vetf[sin] = [ 0 {etf.amplitude(temp_c):.6e} {1 / PERIOD:.6g} 0 0 {-etf.phase_deg(temp_c):.6f} ]",
        "alter eetf gain = 0",
        "alter rhold = 1e-3",
        f"alter vresetoff dc = {-supply}",
        "",
        "* signal path at f_drive, CH1 and CH2 crossed as at t = 0",
        "alter @vsig[acmag] = 1",
        f"ac lin 1 {1 / PERIOD:.6g} {1 / PERIOD:.6g}",
        f"let signal_real{tail} = real(i(vhold))",
        f"let signal_imag{tail} = imag(i(vhold))",
        f"let input_real{tail} = real(v(inp) - v(inn))",
        f"let input_imag{tail} = imag(v(inp) - v(inn))",
        *(f"let vth_{side}{tail} = @{name}[vth]" for side, name in zip(("p", "n"), COMPARATOR_PAIR)),
        *(f'echo "{name}{tail} = $&{name}{tail}"' for name in
          ("signal_real", "signal_imag", "input_real", "input_imag", "vth_p", "vth_n")),
        "",
        "* integrator admittance at 1 Hz",
        "alter @vsig[acmag] = 0",
        "alter @vhold[acmag] = 1",
        "ac lin 1 1 1",
        f"let hold_real{tail} = real(i(vhold))",
        f"let hold_imag{tail} = imag(i(vhold))",
        f'echo "hold_real{tail} = $&hold_real{tail}"',
        f'echo "hold_imag{tail} = $&hold_imag{tail}"',
        "alter @vhold[acmag] = 0",
        "",
    ]
    if with_noise:
        lines += [
            "* input noise, chopped devices at f_drive and unchopped ones at f_drive/32768",
            "alter @vsig[acmag] = 1",
            f"noise v(sense) vsig lin 2 {F_LOW:.6g} {1 / PERIOD:.6g} 1",
            "setplot previous",
            f"write {noise_file(temp_c)} all",
            "alter @vsig[acmag] = 0",
            "",
        ]
    lines += [
        "* DC current and CH1 residue with the integrator free after its reset, thermopile at rest",
        "alter rhold = 1e15",
        "alter vresetoff dc = 0",
        f"tran 10n {stop_time():.7e} 0 {2 * TICK:.4e}",
        "let xdiff = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        f"meas tran common_v{tail} find common at={release:.7e}",
        *(f"meas tran x{tick}{tail} find xdiff at={release + tick * TICK:.7e}" for tick in range(SAMPLED_TICKS + 1)),
        f"meas tran c1_rise{tail} when v(c1)={half} rise=1 from={rise - EDGE:.7e}",
        f"meas tran c1b_fall{tail} when v(c1b)={half} fall=1 from={rise - EDGE:.7e}",
        f"meas tran c1_fall{tail} when v(c1)={half} fall=1 from={fall - EDGE:.7e}",
        f"meas tran c1b_rise{tail} when v(c1b)={half} rise=1 from={fall - EDGE:.7e}",
        "",
        "* reset state with the thermopile's signal flowing through the reset switch, heater in normal polarity",
        "alter eetf gain = 1",
        f"tran 10n {release + 2 * TICK:.7e} 0 {2 * TICK:.4e}",
        "let xsignal = v(outp) - v(outn)",
        f"meas tran x1_signal{tail} find xsignal at={release + TICK:.7e}",
        "",
        "* leak in operation: CH1, CH2 and the strobe running, thermopile at rest, two charges",
        "alter eetf gain = 0",
        "alter ecmpclk gain = 1",
        f"option reltol={LEAK_RELTOL:g}",
    ]
    for name, level in zip(("low", "high"), LEAK_LEVELS):
        lines += [
            f"alter gcharge gain = {level * NOMINAL_CAPACITANCE / TICK:.6e}",
            f"tran 10n {leak_stop_time():.7e} 0 {2 * TICK:.4e}",
            "let xleak = v(outp) - v(outn)",
            *(f"meas tran leak_{name}_{index}{tail} find xleak at={window_start(index):.7e}"
              for index in (LEAK_FROM, LEAK_TO)),
        ]
    lines += [
        "alter ecmpclk gain = 0",
        "alter gcharge gain = 0",
        f"option reltol={RELTOL:g}",
        "destroy all",
    ]
    return lines


def noise_file(temp_c):
    return f"noise_{suffix(temp_c)}.raw"


def by_temperature(found, temperatures):
    """The printed values of each temperature, under their names without its suffix."""
    runs = {}
    for temp_c in temperatures:
        tail = "_" + suffix(temp_c)
        runs[temp_c] = {name[:-len(tail)]: value for name, value in found.items() if name.endswith(tail)}
    return runs


def read_noise(path):
    """Both points of a two-frequency noise run, lowest frequency first."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from None
    names, numbers, section = [], [], None
    for line in lines:
        if line.startswith("Variables:"):
            section = "names"
        elif line.startswith("Values:"):
            section = "values"
        elif section == "names" and len(line.split()) >= 2:
            names.append(line.split()[1])
        elif section == "values" and line.split():
            try:
                numbers.append(float(line.split()[-1]))
            except ValueError:
                raise RunError(f"{path}: bad value line {line!r}") from None
    if not names or len(numbers) != 2 * len(names) or names[0] != "frequency":
        raise RunError(f"{path}: {len(names)} names and {len(numbers)} values, not two points")
    points = [dict(zip(names, numbers[start:start + len(names)])) for start in (0, len(names))]
    points.sort(key=lambda point: point["frequency"])
    return points


def chopper_states():
    """CH1 and CH2 as +-1 on each sampled tick, and the ticks that hold an edge or follow one."""
    ch1 = np.concatenate([model.chopper(reference) for reference in WINDOWS])
    absolute = (model.WINDOW_TICK + np.arange(SAMPLED_TICKS)) % model.TICKS
    ch2 = np.where(absolute < 36, 1.0, -1.0)
    edges = np.zeros(SAMPLED_TICKS, dtype=bool)
    edges[0] = True
    for states in (ch1, ch2):
        changed = np.flatnonzero(np.diff(states)) + 1
        edges[changed] = True
        edges[np.minimum(changed + 1, SAMPLED_TICKS - 1)] = True
    return ch1, ch2, edges


def integrator_currents(samples, capacitance):
    """Unchopped DC current and the CH1- and CH2-chopped currents.

    The currents are fitted to the integrator's steps over the ticks without a chopper edge, so
    that the charge injected at the edges stays out of them.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.shape != (SAMPLED_TICKS + 1,):
        raise RunError(f"{samples.size} integrator samples, not {SAMPLED_TICKS + 1}")
    ch1, ch2, edges = chopper_states()
    steps = np.diff(samples) * capacitance / TICK
    design = np.column_stack([np.ones(SAMPLED_TICKS), ch1, ch2])
    (dc, chopped_ch1, chopped_ch2), *_ = np.linalg.lstsq(design[~edges], steps[~edges], rcond=None)
    return dc, chopped_ch1, chopped_ch2


def released(sample, currents, capacitance, signal=0.0):
    """x right after the release, from x one tick later less that tick's charge.

    currents are the DC, CH1-chopped and CH2-chopped currents, and signal is the thermopile's
    charge over the tick, which the model adds itself.
    """
    ch1, ch2, _ = chopper_states()
    dc, chopped_ch1, chopped_ch2 = currents
    return sample - ((dc + chopped_ch1 * ch1[0] + chopped_ch2 * ch2[0]) * TICK + signal) / capacitance


def signal_charge(transconductance, lag_deg, temp_c):
    """Charge of the ETF's sine over the first tick of window 0 in the first half, as the model adds it."""
    ticks = model.sine_ticks(etf.amplitude(temp_c), etf.phase_deg(temp_c) + lag_deg)
    return transconductance * model.chopper(WINDOWS[0])[0] * ticks[0]


def common_mode_misses(commons, supply, window=COMMON_MODE_WINDOW):
    """The temperatures at which the integrator's common mode lies outside its window."""
    if not commons:
        raise RunError("no common mode to judge")
    target = COMMON_MODE * supply
    misses = {}
    for temp_c, common in commons.items():
        if common is None or not math.isfinite(common):
            raise RunError(f"no integrator common mode at {temp_c:g} degC")
        if abs(common - target) > window:
            misses[temp_c] = common
    return misses


def check_common_mode(commons, supply, window=COMMON_MODE_WINDOW):
    misses = common_mode_misses(commons, supply, window)
    if misses:
        where = ", ".join(f"{common:.3f} V at {temp_c:g} degC" for temp_c, common in sorted(misses.items()))
        raise RunError(f"the integrator's common mode sits at {where}, more than {window * 1e3:.0f} mV from "
                       f"{COMMON_MODE * supply:.3f} V, so this die fails")


def parameters(found, supply, temp_c, noise_points=None, core=None):
    """Model parameters at temp_c from the printed values of one block run (and its noise points)."""
    check_common_mode({temp_c: need(found, ["common_v"], "integrator common mode")[0]}, supply, COMMON_MODE_LOST)
    names = ["signal_real", "signal_imag", "input_real", "input_imag", "hold_real", "hold_imag",
             "vth_p", "vth_n", "c1_rise", "c1b_fall", "c1_fall", "c1b_rise"]
    (signal_real, signal_imag, input_real, input_imag, hold_real, hold_imag,
     vth_p, vth_n, c1_rise, c1b_fall, c1_fall, c1b_rise) = need(found, names, "block run")
    samples = need(found, [f"x{tick}" for tick in range(SAMPLED_TICKS + 1)], "integrator samples")
    after_signal = need(found, ["x1_signal"], "reset run with the thermopile's signal")[0]

    # CH1 is crossed in the small-signal runs, so the straight transadmittance has the other sign
    transadmittance = -complex(signal_real, signal_imag)
    if transadmittance.real <= 0:
        raise RunError(f"the signal path's transadmittance {transadmittance} S has no positive real part")
    admittance = -complex(hold_real, hold_imag)
    capacitance = admittance.imag / (2 * math.pi)
    if capacitance <= 0:
        raise RunError(f"integrator admittance {admittance} S at 1 Hz is not capacitive")
    static_leak_s = capacitance / admittance.real if admittance.real > 0 else math.inf
    runs = need(found, [f"leak_{name}_{index}" for name in ("low", "high") for index in (LEAK_FROM, LEAK_TO)], "leak runs")
    operating_leak_s = leak_s(runs[:2], runs[2:])

    rise, fall = edges()
    ch1_delay = (c1_rise + c1b_fall - 2 * rise + c1_fall + c1b_rise - 2 * fall) / 4
    front_lag = -math.degrees(cmath.phase(transadmittance))
    input_lag = -math.degrees(cmath.phase(complex(input_real, input_imag)))
    lag = front_lag - 360 * ch1_delay / PERIOD

    currents = integrator_currents(samples, capacitance)
    dc, chopped_ch1, chopped_ch2 = currents
    start = released(samples[1], currents, capacitance)
    window = [capacitance * (samples[(index + 1) * model.TICKS] - (start if index == 0 else samples[index * model.TICKS]))
              / PERIOD for index in range(len(WINDOWS))]
    dc_45, dc_135 = (window[WINDOWS.index(reference)] for reference in model.REFERENCES)

    # The reset run differs from the DC run only by the thermopile's sine, which goes on after the
    # release as in a conversion, so its charge over the first tick comes off with the currents'.
    # The inverted heater's state is the mirror image about the state at rest, because the
    # reset network is linear at these levels (18 dice and temperatures agreed within 0.7 uV).
    with_signal = released(after_signal, currents, capacitance, signal_charge(abs(transadmittance), lag, temp_c))

    density = 0.0
    if noise_points is not None:
        try:
            _, figure = noise.refer(noise_points[1], noise_points[0], core)
        except noise.NoiseError as error:
            raise RunError(f"block noise: {error}") from None
        density = figure * 1e-9

    extras = {
        "common_mode_v": found["common_v"],
        "input_lag_deg": input_lag,
        "front_lag_deg": front_lag,
        "lag_beyond_pole_deg": front_lag - input_lag,
        "ch1_delay_ns": ch1_delay * 1e9,
        "ch1_skew_ns": max(abs(c1_rise - c1b_fall), abs(c1_fall - c1b_rise)) * 1e9,
        "unchopped_na": dc * 1e9,
        "residue_45_fc": (dc_45 - dc) * PERIOD * 1e15,
        "residue_135_fc": (dc_135 - dc) * PERIOD * 1e15,
        "reset_at_rest_mv": start * 1e3,
        "static_leak_ms": static_leak_s * 1e3,
    }
    return model.Parameters(
        transconductance=abs(transadmittance),
        lag_deg=lag,
        capacitance=capacitance,
        leak_s=operating_leak_s,
        dc_45=dc_45,
        dc_135=dc_135,
        chopped_ch1=chopped_ch1,
        chopped_ch2=chopped_ch2,
        comparator_offset=vth_p - vth_n,
        reset_voltage=with_signal,
        reset_voltage_inverted=2 * start - with_signal,
        noise_density=density,
    ), extras


def run(env, folder, temperatures, noise_temperatures=()):
    """Block runs of one die at each temperature: its printed values and its noise points, if any."""
    log = ngspice(deck(env, temperatures, noise_temperatures), folder, "blocks")
    runs = by_temperature(values(log), temperatures)
    return {temp_c: (runs[temp_c], read_noise(Path(folder) / noise_file(temp_c)) if temp_c in noise_temperatures else None)
            for temp_c in temperatures}


def core_of(env, with_noise):
    try:
        return noise.core_nets(env["netlist"]) if with_noise else None
    except noise.NoiseError as error:
        raise RunError(f"block noise: {error}") from None


def measure(env, folder, with_noise=True):
    """Parameters at the run's own temperature."""
    temp_c = env["temp"]
    found, points = run(env, folder, [temp_c], [temp_c] if with_noise else ())[temp_c]
    return parameters(found, env["vdd"], temp_c, points, core_of(env, with_noise))
