#!/usr/bin/env python3
"""Block runs at one corner, the real-number model built from them, and its figures."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

import stimulus  # noqa: E402
from hoimux import detector as trip_point, duty, eye, spectrum  # noqa: E402
from hoimux.waveform import WaveformError, load  # noqa: E402

BLOCK_DECKS = (
    ("tas", "benches/model/tas.sp"),
    ("output", "benches/model/output.sp"),
    ("filter", "benches/model/filter.sp"),
    ("trimbits", "benches/trimbits.sp"),
    ("detector", "benches/detector.sp"),
    ("decision", "benches/decision.sp"),
    ("clock", "benches/model/clock.sp"),
)
SPICE_MINUTES = 12
MODEL_SOURCES = ("model/hoimux_model.sv", "rtl/hoimux_cal_search.sv")
DECISION_DECK = "benches/decision.sp"

CLOCK_PERIOD = 50e-12
FULL_SCALE_EMF = 0.7
SIGNAL_BAND = 20e9
FILTER_BAND = 5e9

# Bench set-up shared with the whole-circuit testbenches
DAC_DELAY = 30e-12
CLOCK_OFFSET = 0.015
UNTRIMMED = (4.0e-9, 7.2e-9)
TRIMMED = (21.8e-9, 25.0e-9)
RELEASE = 4.225e-9

# Clock windows of the clock deck, start and end: offset 0, +15 mV, -15 mV at code 32, then codes 0 and 63
CLOCK_WINDOWS = ((0.6e-9, 1.2e-9), (1.2e-9, 1.8e-9), (1.8e-9, 2.4e-9), (2.4e-9, 3.3e-9), (3.3e-9, 4.2e-9))
MEASURED_PART = 0.2e-9
TRIM_STEP_AT = 2.41e-9

TONE_BIN = 3
IMAGE_TONE_BIN = 47
IMAGE_BIN = 17
HIGH_BIN = 59


class ModelError(RuntimeError):
    """A block run or a model run that can't give a figure."""


# Inputs of the decision deck's three cases, % of duty
DECISION_INPUTS_PCT = {"large": 1.5, "half_step": 0.05, "near_null": 0.005}

# Routed delays of the calibration logic, clock to trim and cmp to trim, in s
# The analog fast corner (85 C) takes the typical values, because the kit's fast Liberty corner
# (-40 C) is faster than the part at 85 C.
LOGIC_DELAYS = {
    "slow": (1.15e-9, 0.45e-9),
    "typical": (0.75e-9, 0.30e-9),
    "fast": (0.75e-9, 0.30e-9),
}


def logic_delays(vdd_cmos):
    """Clock-to-trim and cmp-to-trim delays of the routed logic at the corner of this logic supply."""
    if vdd_cmos < 1.17:
        return LOGIC_DELAYS["slow"]
    if vdd_cmos > 1.23:
        return LOGIC_DELAYS["fast"]
    return LOGIC_DELAYS["typical"]


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


# Measures that a deck may fail and then judges itself, as its bench's may_fail list says
MAY_FAIL = {"decision": ("cmp_mid", "cmp_end")}


def simulate(name, deck, folder, header, netlist):
    """Run one block deck with the corner's header and netlist; return its log text."""
    lines = (ROOT / deck).read_text().splitlines()
    run = folder / name
    run.mkdir(parents=True, exist_ok=True)
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {ROOT / 'spice' / 'hoimux.sp'}"]
    (run / "run.sp").write_text("\n".join(text + lines[1:]) + "\n")
    report(f"running {name}")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                                timeout=60 * SPICE_MINUTES)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {SPICE_MINUTES} minutes") from None
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        failed = re.match(r"error: measure\s+(\w+)\s", line.strip().lower())
        if failed and failed.group(1) in MAY_FAIL.get(name, ()):
            continue
        if line.lower().startswith("error") or "simulation(s) aborted" in line.lower():
            raise ModelError(f"{name}: {line.strip()}")
    return log


def printed(log, name, deck):
    """A figure that a deck printed as 'name = value'."""
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() == name:
            try:
                return float(parts[1])
            except ValueError:
                raise ModelError(f"{deck}: unreadable {name}: {line.strip()}") from None
    raise ModelError(f"{deck}: printed no {name}")


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise ModelError(f"{path}: missing")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path}: {error}") from None
    if data.shape[1] != columns or data.shape[0] < 3 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path}: expected {columns} finite columns")
    return data


def odd_fit(emf, current, limit=FULL_SCALE_EMF):
    """Linear, cubic and fifth-order coefficients of an odd transfer about its zero."""
    inside = np.abs(emf) <= limit + 1e-9
    centre = np.interp(0.0, emf, current)
    basis = np.column_stack((emf[inside], emf[inside] ** 3, emf[inside] ** 5))
    coefficients, *_ = np.linalg.lstsq(basis, current[inside] - centre, rcond=None)
    return coefficients


def single_pole(hz, response, top):
    """Time constant of one pole fitted to a response's phase below `top`."""
    ratio = response[0] / response
    use = (hz >= 1e9) & (hz <= top)
    if use.sum() < 3:
        raise ModelError("too few points to fit a pole")
    omega = 2 * np.pi * hz[use]
    return float(np.sum(ratio.imag[use] * omega) / np.sum(omega ** 2))


def real_poles(hz, response, top, count):
    """Real DC gain and `count` real pole time constants fitted to a response below `top`.

    Returns (gain, time constants largest first, worst error against the gain). The fit works on
    the logarithms of the time constants and starts from a few spreads, because poles of similar
    size leave shallow valleys.
    """
    use = hz <= top
    s_values = 2j * np.pi * hz[use]
    scale = abs(response[0]) * math.copysign(1.0, response[0].real)
    target = response[use] / scale

    def residual(values):
        fitted = np.full_like(s_values, values[0])
        for log_tau in values[1:]:
            fitted = fitted / (1 + s_values * np.exp(log_tau))
        error = fitted - target
        return np.concatenate((error.real, error.imag))

    best = None
    for spread in (1.0, 3.0, 10.0, 30.0):
        start = np.concatenate(([1.0], np.log(100e-12 * spread ** -np.linspace(0, 1, count))))
        fit = least_squares(residual, x0=start, xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if best is None or fit.cost < best.cost:
            best = fit
    if not best.success:
        raise ModelError(f"pole fit failed: {best.message}")
    taus = sorted(np.exp(best.x[1:]).tolist(), reverse=True)
    return float(best.x[0] * scale), taus, float(np.abs(best.fun).max() / abs(best.x[0]))


def signal_path(folder):
    """TAS gain, odd-order terms, bandwidth and the output transimpedance and pole."""
    tas_dc = table(folder / "tas" / "tas_dc.txt", 3)
    tas_ac = table(folder / "tas" / "tas_ac.txt", 5)
    path_dc = [table(folder / "output" / f"output_dc{k}.txt", 2) for k in (1, 2)]
    path_ac = [table(folder / "output" / f"output_ac{k}.txt", 3) for k in (1, 2)]

    tas1 = odd_fit(tas_dc[:, 0], tas_dc[:, 1])
    path1 = odd_fit(path_dc[0][:, 0], path_dc[0][:, 1])
    path2 = odd_fit(path_dc[1][:, 0], path_dc[1][:, 1])

    hz = tas_ac[:, 0]
    tas_response = tas_ac[:, 1] + 1j * tas_ac[:, 2]
    for k in (0, 1):
        if path_ac[k].shape[0] != hz.size or not np.allclose(path_ac[k][:, 0], hz):
            raise ModelError("the TAS and output sweeps have different frequencies")
    output_response = (path_ac[0][:, 1] + 1j * path_ac[0][:, 2]) / tas_response

    transimpedance = path1[0] / tas1[0]
    return {
        "tas1_transconductance_s": tas1[0],
        "tas2_transconductance_s": path2[0] / transimpedance,
        "tas_cubic_per_v2": path1[1] / path1[0],
        "tas_fifth_per_v4": path1[2] / path1[0],
        "tas_tau_s": single_pole(hz, tas_response, SIGNAL_BAND),
        "transimpedance_ohm": transimpedance,
        "output_tau_s": single_pole(hz, output_response, SIGNAL_BAND),
    }


def circular_mean(values, period):
    angles = 2 * np.pi * np.asarray(values) / period
    return (math.atan2(np.sin(angles).mean(), np.cos(angles).mean()) * period / (2 * np.pi)) % period


def clock(folder, trimbits_log):
    """Duty per window, chain delay, clock shape, skew and the trim DAC's time constant."""
    wave = load(folder / "clock" / "clock.txt", required=[
        "v(clkp)", "v(clkn)", "v(xdut.clk_selp)", "v(xdut.clk_seln)", "v(xdut.trimp)", "v(xdut.trimn)"])
    wave.covers(CLOCK_WINDOWS[0][0], CLOCK_WINDOWS[-1][1])
    time = wave.time
    selected = wave["v(xdut.clk_selp)"] - wave["v(xdut.clk_seln)"]
    rising, falling = duty.crossings(time, selected)

    # Read the duty at the end of each window
    duties = [duty.duty_pct(rising, falling, stop - MEASURED_PART, stop) for _, stop in CLOCK_WINDOWS]
    reset, plus, minus, code0, code63 = duties

    # Find the chain delay from the middle of each high phase, a quarter period after the crossing
    start, stop = CLOCK_WINDOWS[0][1] - 2 * MEASURED_PART, CLOCK_WINDOWS[0][1]
    centres = []
    for edge in rising[(rising >= start) & (rising < stop)]:
        after = falling[falling > edge]
        if after.size:
            centres.append((edge + after[0]) / 2 - CLOCK_PERIOD / 4)
    if len(centres) < 3:
        raise ModelError("too few clock periods in the first window")
    chain_delay = circular_mean(centres, CLOCK_PERIOD)

    # Fit the clock's amplitude and edge sharpness
    inside = (time >= start) & (time <= stop)
    shift = math.sin(math.pi * (reset / 100 - 0.5))
    phase = np.sin(2 * np.pi * (time[inside] - chain_delay) / CLOCK_PERIOD) + shift

    def residual(parameters):
        return parameters[0] * np.tanh(parameters[1] * phase) - selected[inside]

    fit = least_squares(residual, x0=[np.abs(selected[inside]).max(), 3.0], bounds=([0.01, 0.01], [30.0, 100.0]))
    amplitude, edge_gain = fit.x
    shape_error = np.sqrt(np.mean(fit.fun ** 2)) / amplitude

    # Pair the crossings of the two phases for the skew
    skews = []
    positive, negative = wave["v(xdut.clk_selp)"][inside], wave["v(xdut.clk_seln)"][inside]
    p_rise, p_fall = duty.crossings(time[inside], positive - positive.mean())
    n_rise, n_fall = duty.crossings(time[inside], negative - negative.mean())
    for own, other in ((p_rise, n_fall), (p_fall, n_rise)):
        for edge in own:
            nearest = other[np.argmin(np.abs(other - edge))] if other.size else None
            if nearest is not None and abs(nearest - edge) < CLOCK_PERIOD / 4:
                skews.append(edge - nearest)
    if len(skews) < 4:
        raise ModelError("too few paired crossings of the two clock phases")

    # Take the trim DAC's time constant from the code step 32 to 0, averaged over each clock period
    taps = wave["v(xdut.trimp)"] - wave["v(xdut.trimn)"]
    grid = np.arange(TRIM_STEP_AT - 0.2e-9, TRIM_STEP_AT + 0.88e-9, 0.5e-12)
    cumulative = np.interp(grid, time, np.concatenate(([0.0], np.cumsum(np.diff(time) * 0.5 * (taps[1:] + taps[:-1])))))
    lag = int(round(CLOCK_PERIOD / 0.5e-12))
    averaged = (cumulative[lag:] - cumulative[:-lag]) / CLOCK_PERIOD
    centre = grid[lag:] - CLOCK_PERIOD / 2
    before = averaged[centre < TRIM_STEP_AT - 0.02e-9].mean()
    final = averaged[centre > TRIM_STEP_AT + 0.7e-9].mean()
    progress = (averaged - before) / (final - before)
    later = centre[(centre > TRIM_STEP_AT) & (progress >= 1 - math.exp(-1))]
    if later.size == 0:
        raise ModelError("the trim taps never reach 63% of their step")
    trim_tau = max(later[0] - TRIM_STEP_AT, 1e-12)

    # Scale the trim DAC's bit weights to duty
    step = (code63 - code0) / 63
    parameters = {
        "chain_delay_s": chain_delay,
        "clock_amplitude_v": amplitude,
        "clock_edge_gain": edge_gain,
        "skew_s": float(np.mean(skews)),
        "duty_offset_m15_pct": minus,
        "duty_offset_0_pct": reset,
        "duty_offset_p15_pct": plus,
        "trim_tau_s": trim_tau,
    }
    for k in range(6):
        parameters[f"trim_weight{k}_pct"] = printed(trimbits_log, f"trim_bit{k}_weight_lsb", "trimbits") * step
    return parameters, {"duty_code0_pct": code0, "duty_code63_pct": code63, "clock_shape_error_pct": 100 * shape_error}


def comparator_sense(detector_log, threshold):
    """+1 when cmp rises with the clock duty, from the trip-point search of the detector deck.

    A level above `threshold` is a high decision, as the deck itself reads it.
    """
    pairs = []
    for line in detector_log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == "voff" and fields[2] == "cmp":
            pairs.append((float(fields[1]), float(fields[3])))
    if len(pairs) < 3:
        raise ModelError("detector: too few lines of its trip-point search")
    offsets, levels = np.array(pairs).T
    high = levels > threshold
    if high.all() or not high.any():
        raise ModelError("detector: cmp never changed in its trip-point search")
    return 1.0 if offsets[high].mean() > offsets[~high].mean() else -1.0


def decision_deck_missing():
    """Stop the model where the decision deck is absent; no decision time is ever assumed."""
    raise ModelError(f"{DECISION_DECK} is missing, and the model takes its decision time from no other source")


def decision_time(decision_log):
    """Decision time at half a trim step, its slope per e-fold of smaller input, and its floor.

    The latch regenerates from its input, so t = t_half + slope * ln(half step / input) for
    inputs below half a step, and a large input takes the large-input time. The times are cmp at
    vdd/2 in the later of the two directions, where the logic switches. The slope comes from the
    earlier direction, which the deck prints for both inputs even where it loses the later
    direction's near-null decision to the comparator's reset.
    """
    times = {case: printed(decision_log, f"decision_{case}_late_mid_ps", "decision") * 1e-12
             for case in DECISION_INPUTS_PCT}
    early = {case: printed(decision_log, f"decision_{case}_mid_ps", "decision") * 1e-12
             for case in ("half_step", "near_null")}
    if not 0 < times["large"] <= times["half_step"] < times["near_null"] or not early["half_step"] < early["near_null"]:
        raise ModelError("decision: the decision times do not grow as the input shrinks "
                         f"({', '.join(f'{case} {1e12 * value:.1f} ps' for case, value in times.items())})")
    ratio = DECISION_INPUTS_PCT["half_step"] / DECISION_INPUTS_PCT["near_null"]
    return {
        "decision_delay_s": times["half_step"],
        "decision_log_s": (early["near_null"] - early["half_step"]) / math.log(ratio),
        "decision_large_s": times["large"],
    }


def detector(folder, detector_log, vdd_cmos, corner):
    """Detector filter and preamplifier poles, gain and offset."""
    data = table(folder / "filter" / "filter_ac.txt", 3)
    response = data[:, 1] + 1j * data[:, 2]
    gain, (tau1, tau2, tau3), error = real_poles(data[:, 0], response, FILTER_BAND, 3)
    return {
        "filter_tau1_s": tau1,
        "filter_tau2_s": tau2,
        "preamp_tau_s": tau3,
        "detector_gain": comparator_sense(detector_log, vdd_cmos / 2) * abs(gain),
        "detector_offset_pct": trip_point.offset_pct(trip_point.trip_mv(detector_log), corner),
    }, {"filter_fit_error": error}


def write_stimulus(path, samples):
    """Both DACs' piecewise-linear sources, as the whole-circuit testbenches drive them."""
    period = 2 * spectrum.SLOT
    lines = []
    for dac, share, delay in ((1, samples[0::2], DAC_DELAY), (2, samples[1::2], DAC_DELAY + spectrum.SLOT)):
        for time, value in stimulus.points(share, period):
            lines.append(f"{dac} {time + delay:.6e} {value:.6f}")
    path.write_text("\n".join(lines) + "\n")


def compile_model(folder):
    binary = folder / "hoimux_model.vvp"
    report("compiling the model")
    result = subprocess.run(["iverilog", "-g2012", "-s", "hoimux_model", "-o", str(binary),
                             *[str(ROOT / source) for source in MODEL_SOURCES]],
                            capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, name, samples, offset):
    """One model run of 25.1 ns; returns its waveform."""
    stimulus_file = folder / f"{name}_stimulus.txt"
    wave_file = folder / f"{name}.txt"
    write_stimulus(stimulus_file, samples)
    report(f"running the model: {name}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={folder / 'parameters.txt'}",
                             f"+stimulus={stimulus_file}", f"+wave={wave_file}", f"+clock_offset={offset}"],
                            capture_output=True, text=True, timeout=600)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr or "$finish called" not in result.stdout:
        raise ModelError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    wave = load(wave_file, required=["v(out)", "v(clk)", "trim", "done"])
    wave.covers(UNTRIMMED[0], TRIMMED[1] + 2 * spectrum.SLOT)
    return wave


def first_slot(rising, window):
    """First edge of the slot grid locked to the clock's rising crossings inside a record."""
    start, stop = window
    origin = spectrum.grid_origin(rising[(rising >= start) & (rising <= stop)])
    return origin + np.ceil((start - origin) / spectrum.SLOT) * spectrum.SLOT


def record(wave, window, tone_bin, rising):
    """Slot samples of one record at the best output delay: (delay, sinad_db, samples)."""
    return spectrum.best_delay(wave.time, wave["v(out)"], first_slot(rising, window), window[0], tone_bin)


def measure_tone(wave, tone_bin, suffix):
    figures = {}
    rising, falling = duty.crossings(wave.time, wave["v(clk)"])
    for label, window in (("_uncal", UNTRIMMED), ("", TRIMMED)):
        _, sinad, samples = record(wave, window, tone_bin, rising)
        figures[f"enob_{suffix}{label}"] = spectrum.enob(sinad)
        figures[f"swing_{suffix}{label}_mvppd"] = 2e3 * spectrum.amplitude(samples, tone_bin)
        figures[f"duty_{suffix}{label}_signed_pct"] = duty.duty_pct(rising, falling, *window) - 50.0
    figures[f"trim_code_{suffix}"] = int(round(np.interp(TRIMMED[1], wave.time, wave["trim"])))
    figures[f"cal_done_{suffix}"] = int(np.interp(TRIMMED[0], wave.time, wave["done"]) > 0.5)
    return figures


def measure_image(wave):
    """Image at 5.3125 GHz below the 14.6875 GHz tone, before and after the calibration."""
    figures = {}
    rising, _ = duty.crossings(wave.time, wave["v(clk)"])
    for label, window in (("_uncal", UNTRIMMED), ("", TRIMMED)):
        _, _, samples = record(wave, window, IMAGE_TONE_BIN, rising)
        figures[f"image_rejection{label}_db"] = spectrum.rejection_db(samples, IMAGE_TONE_BIN, IMAGE_BIN)
    figures["trim_code_14g"] = int(round(np.interp(TRIMMED[1], wave.time, wave["trim"])))
    return figures


def pam4_levels():
    symbols = eye.gray_symbols(eye.prbs7(2 * spectrum.POINTS))
    ideal = 2 * symbols / 3 - 1
    levels = 2 ** 8
    return symbols, stimulus.FULL_SCALE * ((np.round((ideal + 1) / 2 * (levels - 1)) / (levels - 1)) * 2 - 1)


def best_eye(wave, symbols, polarity):
    """Eyes of the trimmed record, turned by the path's polarity so that symbol 3 is the highest level.

    Returns (open count, phase, first slot edge, heights).
    """
    rising, _ = duty.crossings(wave.time, wave["v(clk)"])
    first = first_slot(rising, TRIMMED)
    count, phase, _, heights = eye.best_eyes(wave.time, polarity * wave["v(out)"], symbols, first, spectrum.SLOT,
                                             phases=np.arange(25) * 1e-12, shifts=range(symbols.size))
    return count, phase, first, heights


def measure_eye(wave, symbols, polarity):
    count, phase, _, heights = best_eye(wave, symbols, polarity)
    return {"pam4_eyes_open": count, "pam4_eye_min_mv": 1e3 * heights.min(), "pam4_phase_ps": phase * 1e12}


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd_cmos = float(os.environ["SIGNOFF_VDD_CMOS"])
        corner = os.environ["SIGNOFF_CORNER"]
    except (KeyError, ValueError) as error:
        sys.exit("model.py: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_TEMP, SIGNOFF_VDD_CMOS and "
                 f"SIGNOFF_CORNER ({error})")
    folder.mkdir(parents=True, exist_ok=True)
    report(f"corner {corner} in {folder}")

    try:
        if not (ROOT / DECISION_DECK).is_file():
            decision_deck_missing()
        logs = {name: simulate(name, deck, folder, header, netlist) for name, deck in BLOCK_DECKS}

        # Fit the block parameters
        parameters = signal_path(folder)
        clock_parameters, extra = clock(folder, logs["trimbits"])
        parameters.update(clock_parameters)
        detector_parameters, detector_extra = detector(folder, logs["detector"], vdd_cmos, corner)
        parameters.update(detector_parameters)
        parameters.update(decision_time(logs["decision"]))
        parameters["clock_to_trim_s"], parameters["cmp_to_trim_s"] = logic_delays(vdd_cmos)
        parameters["temperature_c"] = temperature
        extra.update(detector_extra)
        (folder / "parameters.txt").write_text("".join(f"{name} {value:.9e}\n" for name, value in parameters.items()))

        # Run the model: full-scale tones at 937.5 MHz, 14.6875 GHz and 18.4375 GHz (bin 59, the first
        # coherent bin above 18 GHz) and a PAM-4 pattern, +15 mV clock offset
        binary = compile_model(folder)
        figures = {}
        tone = stimulus.FULL_SCALE * stimulus.codes(TONE_BIN)
        figures.update(measure_tone(run_model(binary, folder, "tone", tone, CLOCK_OFFSET), TONE_BIN, "937m"))
        image = stimulus.FULL_SCALE * stimulus.codes(IMAGE_TONE_BIN)
        figures.update(measure_image(run_model(binary, folder, "image", image, CLOCK_OFFSET)))
        high = stimulus.FULL_SCALE * stimulus.codes(HIGH_BIN)
        figures.update(measure_tone(run_model(binary, folder, "high", high, CLOCK_OFFSET), HIGH_BIN, "18g"))
        symbols, levels = pam4_levels()
        polarity = math.copysign(1.0, parameters["transimpedance_ohm"])
        figures.update(measure_eye(run_model(binary, folder, "pam4", levels, CLOCK_OFFSET), symbols, polarity))
    except (ModelError, WaveformError, trip_point.DetectorError, subprocess.TimeoutExpired) as error:
        sys.exit(f"model.py: {error}")

    # Print the parameters in readable units, then the model's figures
    readable = {
        "tas_transconductance_ms": 1e3 * parameters["tas1_transconductance_s"],
        "tas_mismatch_pct": 100 * (parameters["tas2_transconductance_s"] / parameters["tas1_transconductance_s"] - 1),
        "tas_cubic_pct": 100 * parameters["tas_cubic_per_v2"] * (FULL_SCALE_EMF ** 2),
        "tas_pole_ghz": 1e-9 / (2 * np.pi * parameters["tas_tau_s"]),
        "transimpedance_ohm": parameters["transimpedance_ohm"],
        "output_pole_ghz": 1e-9 / (2 * np.pi * parameters["output_tau_s"]),
        "chain_delay_ps": 1e12 * parameters["chain_delay_s"],
        "clock_amplitude_mv": 1e3 * parameters["clock_amplitude_v"],
        "clock_edge_gain": parameters["clock_edge_gain"],
        "clock_shape_error_pct": extra["clock_shape_error_pct"],
        "skew_fs": 1e15 * parameters["skew_s"],
        "duty_reset_pct": parameters["duty_offset_0_pct"],
        "duty_reset_p15_pct": parameters["duty_offset_p15_pct"],
        "duty_reset_m15_pct": parameters["duty_offset_m15_pct"],
        "duty_step_pct": (extra["duty_code63_pct"] - extra["duty_code0_pct"]) / 63,
        "trim_tau_ps": 1e12 * parameters["trim_tau_s"],
        "filter_pole1_ghz": 1e-9 / (2 * np.pi * parameters["filter_tau1_s"]),
        "filter_pole2_ghz": 1e-9 / (2 * np.pi * parameters["filter_tau2_s"]),
        "preamp_pole_ghz": 1e-9 / (2 * np.pi * parameters["preamp_tau_s"]),
        "filter_fit_error_pct": 100 * extra["filter_fit_error"],
        "detector_gain": parameters["detector_gain"],
        "detector_offset_pct": parameters["detector_offset_pct"],
        "decision_half_step_ps": 1e12 * parameters["decision_delay_s"],
        "decision_log_ps": 1e12 * parameters["decision_log_s"],
        "decision_large_ps": 1e12 * parameters["decision_large_s"],
        "clock_to_trim_ps": 1e12 * parameters["clock_to_trim_s"],
        "cmp_to_trim_ps": 1e12 * parameters["cmp_to_trim_s"],
    }
    for name, value in {**readable, **figures}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
