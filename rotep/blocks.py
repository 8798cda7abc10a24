"""Block runs that give the model its parameters, in one deck so that every parameter comes from one die."""

import cmath
import math
from pathlib import Path

import numpy as np

from . import model, noise
from .run import RunError, need, ngspice, values

TICK = model.TICK
PERIOD = model.PERIOD
EDGE = 1e-9
F_LOW = model.CLOCK / model.TICKS / 32768

# window starts of the transient: the integrator is released at the first, which uses the 45
# degree reference, and the second uses 135 degrees
RELEASE_TICK = 18
WINDOWS = (45, 135)
SAMPLED_TICKS = len(WINDOWS) * model.TICKS
# the CMFB holds the integrator's common mode at 0.47 VDDA
COMMON_MODE = 0.47
COMMON_MODE_RANGE = 0.3
COMPARATOR_PAIR = ("m.xcmp.xminp.msky130_fd_pr__nfet_01v8_lvt", "m.xcmp.xminn.msky130_fd_pr__nfet_01v8_lvt")


def window_start(index):
    return (RELEASE_TICK + index * model.TICKS) * TICK


def stop_time():
    return window_start(len(WINDOWS)) + TICK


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
    for index, reference in enumerate(WINDOWS):
        start, stop = model.CH1_HIGH[reference]
        base = window_start(index) - RELEASE_TICK * TICK
        intervals.append((base + start * TICK, base + stop * TICK))
    return intervals


def edges():
    """CHP's rising and falling edges of the first window, at the middle of each 1 ns transition."""
    rise, fall = chopper_intervals()[0]
    return rise + EDGE / 2, fall + EDGE / 2


def deck(env, with_noise=True):
    supply = float(env.get("vddd", env["vdd"]))
    stop = stop_time()
    periods = range(int(stop / PERIOD) + 1)
    ch2 = [(period * PERIOD, period * PERIOD + 36 * TICK) for period in periods]
    release = window_start(0)
    rise, fall = edges()
    half = supply / 2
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
        "* no strobes: a strobe on a balanced integrator doubled the CPU time of the transient",
        "vcmpclk cmpclk 0 0",
        "vpd pd 0 0",
        "vtsel tsel 0 0",
        "vtsq tsq 0 0",
        "",
        "* thermopile at rest, with its 15 kOhm",
        "vsig sig etfn dc 0 ac 0",
        "rs sig etfp 15k",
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
        "* the hold, through a noiseless resistor and a current-sensing source. The transient opens it.",
        "rhold outp hold 1m noisy=0",
        "vhold hold outn dc 0 ac 0",
        "hsense sense 0 vhold 1",
        "",
        ".control",
        "set filetype=ascii",
        "* an operating point by a short transient is 3 times faster here than gmin stepping",
        "optran 0 0 0 100n 10u 0",
        "",
        "* signal path at f_drive, CH1 and CH2 crossed as at t = 0",
        "alter @vsig[acmag] = 1",
        f"ac lin 1 {1 / PERIOD:.6g} {1 / PERIOD:.6g}",
        "let signal_real = real(i(vhold))",
        "let signal_imag = imag(i(vhold))",
        "let input_real = real(v(inp) - v(inn))",
        "let input_imag = imag(v(inp) - v(inn))",
        *(f"let vth_{side} = @{name}[vth]" for side, name in zip(("p", "n"), COMPARATOR_PAIR)),
        *(f'echo "{name} = $&{name}"' for name in
          ("signal_real", "signal_imag", "input_real", "input_imag", "vth_p", "vth_n")),
        "",
        "* integrator admittance at 1 Hz",
        "alter @vsig[acmag] = 0",
        "alter @vhold[acmag] = 1",
        "ac lin 1 1 1",
        "let hold_real = real(i(vhold))",
        "let hold_imag = imag(i(vhold))",
        'echo "hold_real = $&hold_real"',
        'echo "hold_imag = $&hold_imag"',
        "alter @vhold[acmag] = 0",
        "",
    ]
    if with_noise:
        lines += [
            "* input noise, chopped devices at f_drive and unchopped ones at f_drive/32768",
            "alter @vsig[acmag] = 1",
            f"noise v(sense) vsig lin 2 {F_LOW:.6g} {1 / PERIOD:.6g} 1",
            "setplot previous",
            "write noise.raw all",
            "destroy all",
            "",
        ]
    lines += [
        "* DC current and CH1 residue with the integrator free after its reset",
        "alter rhold = 1e15",
        "alter vresetoff dc = 0",
        f"tran 10n {stop:.7e} 0 {2 * TICK:.4e}",
        "let xdiff = v(outp) - v(outn)",
        "let common = (v(outp) + v(outn)) / 2",
        f"meas tran common_v find common at={window_start(0):.7e}",
        *(f"meas tran x{tick} find xdiff at={window_start(0) + tick * TICK:.7e}" for tick in range(SAMPLED_TICKS + 1)),
        f"meas tran c1_rise when v(c1)={half} rise=1 from={rise - EDGE:.7e}",
        f"meas tran c1b_fall when v(c1b)={half} fall=1 from={rise - EDGE:.7e}",
        f"meas tran c1_fall when v(c1)={half} fall=1 from={fall - EDGE:.7e}",
        f"meas tran c1b_rise when v(c1b)={half} rise=1 from={fall - EDGE:.7e}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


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
    absolute = (RELEASE_TICK + np.arange(SAMPLED_TICKS)) % model.TICKS
    ch2 = np.where(absolute < 36, 1.0, -1.0)
    edges = np.zeros(SAMPLED_TICKS, dtype=bool)
    edges[0] = True
    for states in (ch1, ch2):
        changed = np.flatnonzero(np.diff(states)) + 1
        edges[changed] = True
        edges[np.minimum(changed + 1, SAMPLED_TICKS - 1)] = True
    return ch1, ch2, edges


def integrator_currents(samples, capacitance):
    """Unchopped DC current, CH1- and CH2-chopped currents, and the state right after release.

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
    start = samples[1] - (dc + chopped_ch1 * ch1[0] + chopped_ch2 * ch2[0]) * TICK / capacitance
    return dc, chopped_ch1, chopped_ch2, start


def parameters(found, supply, noise_points=None, core=None):
    """Model parameters from the printed values of one block run (and its noise points)."""
    common = need(found, ["common_v"], "integrator common mode")[0]
    if abs(common - COMMON_MODE * supply) > COMMON_MODE_RANGE:
        raise RunError(f"the integrator's common mode sits at {common:.3f} V against {COMMON_MODE * supply:.3f} V, "
                       "so the CMFB has lost it and no parameter of this die means anything")
    names = ["signal_real", "signal_imag", "input_real", "input_imag", "hold_real", "hold_imag",
             "vth_p", "vth_n", "c1_rise", "c1b_fall", "c1_fall", "c1b_rise"]
    (signal_real, signal_imag, input_real, input_imag, hold_real, hold_imag,
     vth_p, vth_n, c1_rise, c1b_fall, c1_fall, c1b_rise) = need(found, names, "block run")
    samples = need(found, [f"x{tick}" for tick in range(SAMPLED_TICKS + 1)], "integrator samples")

    # CH1 is crossed in the small-signal runs, so the straight transadmittance has the other sign
    transadmittance = -complex(signal_real, signal_imag)
    if transadmittance.real <= 0:
        raise RunError(f"the signal path's transadmittance {transadmittance} S has no positive real part")
    admittance = -complex(hold_real, hold_imag)
    capacitance = admittance.imag / (2 * math.pi)
    if capacitance <= 0:
        raise RunError(f"integrator admittance {admittance} S at 1 Hz is not capacitive")
    leak_s = capacitance / admittance.real if admittance.real > 0 else math.inf

    rise, fall = edges()
    ch1_delay = (c1_rise + c1b_fall - 2 * rise + c1_fall + c1b_rise - 2 * fall) / 4
    front_lag = -math.degrees(cmath.phase(transadmittance))

    dc, chopped_ch1, chopped_ch2, start = integrator_currents(samples, capacitance)
    window = [capacitance * (samples[(index + 1) * model.TICKS] - (start if index == 0 else samples[index * model.TICKS]))
              / PERIOD for index in range(len(WINDOWS))]
    dc_45, dc_135 = (window[WINDOWS.index(reference)] for reference in model.REFERENCES)

    density = 0.0
    if noise_points is not None:
        try:
            _, figure = noise.refer(noise_points[1], noise_points[0], core)
        except noise.NoiseError as error:
            raise RunError(f"block noise: {error}") from None
        density = figure * 1e-9

    extras = {
        "common_mode_v": common,
        "input_lag_deg": -math.degrees(cmath.phase(complex(input_real, input_imag))),
        "front_lag_deg": front_lag,
        "ch1_delay_ns": ch1_delay * 1e9,
        "ch1_skew_ns": max(abs(c1_rise - c1b_fall), abs(c1_fall - c1b_rise)) * 1e9,
        "unchopped_na": dc * 1e9,
        "residue_45_fc": (dc_45 - dc) * PERIOD * 1e15,
        "residue_135_fc": (dc_135 - dc) * PERIOD * 1e15,
    }
    return model.Parameters(
        transconductance=abs(transadmittance),
        lag_deg=front_lag - 360 * ch1_delay / PERIOD,
        capacitance=capacitance,
        leak_s=leak_s,
        dc_45=dc_45,
        dc_135=dc_135,
        chopped_ch1=chopped_ch1,
        chopped_ch2=chopped_ch2,
        comparator_offset=vth_p - vth_n,
        reset_voltage=start,
        noise_density=density,
    ), extras


def measure(env, folder, with_noise=True):
    log = ngspice(deck(env, with_noise), folder, "blocks")
    points = read_noise(Path(folder) / "noise.raw") if with_noise else None
    try:
        core = noise.core_nets(env["netlist"]) if with_noise else None
    except noise.NoiseError as error:
        raise RunError(f"block noise: {error}") from None
    return parameters(values(log), env["vdd"], points, core)
