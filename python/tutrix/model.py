"""Model bench: block runs at this corner or sample, then the real-number model in Verilator."""
import os
import subprocess
import sys

import numpy as np

from tutrix import blocks, measure, ramp, sine
from tutrix import slicebench as bench
from tutrix.records import read_columns

MODEL = os.path.join("build", "model", "tutrix_model_bench")

DRAWS = 1000
YIELD_STEP = 0.001
SPREAD_COPIES = 4
DRAW_SEED = 20261225

# the power bench's sine, and a long coherent record near Nyquist for the SNDR row
# The power bench's 32 words hold 15 sine cycles, so a window one record later samples the same
# phases; READY is high there at every corner.
SINE_HZ = 93.75e6
SINE_WINDOW = (sine.WINDOW[0] + 160e-9, sine.WINDOW[1] + 160e-9)
SINE_CYCLES = 90
LONG_WORDS = 1024
LONG_HZ = 479 / LONG_WORDS * 200e6
LONG_CYCLES = LONG_WORDS + 40


def run_model(folder, params, run, out, *arguments):
    binary = os.path.abspath(MODEL)
    if not os.access(binary, os.X_OK):
        raise bench.BenchError(f"{MODEL} is not built; run make model")
    command = [binary, f"+params={params}", f"+run={run}", f"+out={out}", f"+vdd={bench.corner_vdd():g}"]
    done = subprocess.run(command + list(arguments), cwd=folder, capture_output=True, text=True, timeout=600)
    with open(os.path.join(folder, f"model_{run}.log"), "a") as log:
        log.write(" ".join(command + list(arguments)) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0 or "%Error" in done.stdout + done.stderr:
        raise bench.BenchError(f"the model's {run} run failed; see model_{run}.log")
    return os.path.join(folder, out)


def read_draws(path, draws):
    """Transition levels of each draw from its words on either side of every code change."""
    columns = read_columns(path, ("time", "draw", "vin", "code"), min_rows=2)
    levels = {}
    for draw in range(draws):
        rows = columns["draw"] == draw
        if not np.any(rows):
            raise measure.MeasurementError(f"draw {draw} has no words in the model's record")
        levels[draw] = measure.transition_levels(columns["vin"][rows], columns["code"][rows].astype(int))
    return levels


def dnl_worst(levels):
    if np.any(np.isnan(levels)):
        return float("inf")
    return float(np.max(np.abs(measure.dnl(levels, blocks.LSB))))


def write_draws(path, systematic, sigma, draws, seed):
    generator = np.random.default_rng(seed)
    with open(path, "w") as file:
        for draw in range(draws):
            offsets = [systematic[tap] + sigma * generator.standard_normal() for tap in blocks.TAPS]
            file.write(f"{draw} " + " ".join(f"{value:.7f}" for value in offsets) + "\n")


def spread_sigma(offsets):
    """Offset sigma of the mismatched slices about each tap's own mean, pooled over both taps."""
    residuals = []
    for tap in (1, bench.TAP_COUNT):
        values = np.array([value for name, value in offsets.items() if name.startswith(f"{tap}c")])
        if values.size < 2:
            raise measure.MeasurementError(f"fewer than two mismatched slices at tap {tap}")
        residuals.append(values - values.mean())
    pooled = np.concatenate(residuals)
    return float(np.sqrt(np.sum(pooled ** 2) / (pooled.size - len(residuals))))


def sine_figures(folder, params, vdd):
    """SNDR of the model and of an ideal quantizer, on the power bench's 32 words and on a long record."""
    path = run_model(folder, params, "sine", "sine.dat", f"+frequency={SINE_HZ:.10g}", f"+cycles={SINE_CYCLES}")
    columns = read_columns(path, sine.COLUMNS)
    found = dict(sine.sine_figures(columns, vdd, SINE_WINDOW))
    captures, deciding = ramp.word_edges(columns["time"], columns["clk"], vdd)
    window = (captures >= SINE_WINDOW[0]) & (captures <= SINE_WINDOW[1])
    ideal = ramp.ideal_code(measure.sample(columns["time"], columns["vin"], deciding[window]))
    ready = measure.crossings(columns["time"], columns["ready"], vdd / 2, rising=True)
    if ready.size == 0:
        raise measure.MeasurementError("READY never rises in the model's sine run")
    figures = [("sndr32_db", found["sine_sndr_db"]), ("ideal32_sndr_db", measure.sndr_db(ideal)),
               ("tap8_peak_mv", found["tap8_peak_mv"]), ("wake_ns", (ready[0] - 5.025e-9) * 1e9)]

    path = run_model(folder, params, "sine", "long.dat", f"+frequency={LONG_HZ:.10g}",
                     f"+cycles={LONG_CYCLES}", "+words")
    words = read_columns(path, ("time", "vin", "code"), min_rows=LONG_WORDS)
    codes, inputs = words["code"][-LONG_WORDS:], words["vin"][-LONG_WORDS:]
    figures += [("sndr_db", measure.sndr_db(codes)), ("ideal_sndr_db", measure.sndr_db(ramp.ideal_code(inputs)))]
    return figures


def measure_model():
    folder = bench.folder()
    vdd = bench.corner_vdd()
    samples = blocks.mismatch_on()
    results = blocks.simulate(folder, vdd, SPREAD_COPIES if samples else 0)
    params = os.path.join(folder, "params.txt")
    with open(params, "w") as file:
        file.write(blocks.parameters(results, vdd))

    ladder, gain, clock, bias = results["ladder"], results["gain"], results["clock"], results["bias"]
    systematic = ladder["offsets"]
    print(f"preamp_gain = {gain['gain']:.4f}")
    print(f"preamp_bw_mhz = {gain['bandwidth_hz'] * 1e-6:.2f}")
    print(f"systematic_worst_mv = {max(abs(value) for value in systematic.values()) * 1e3:.4f}")
    print(f"bypass_shift_mv = {(results['timing_bypass']['offset'] - results['timing_on']['offset']) * 1e3:.4f}")
    print(f"delay_weak_ns = {results['timing_on']['weak_ns']:.4f}")
    print(f"delay_bypass_weak_ns = {results['timing_bypass']['weak_ns']:.4f}")
    print(f"clkd_delay_ns = {clock['clkd_delay_ns']:.4f}")
    print(f"biasok_ns = {bias['biasok_ns']:.3f}")
    print(f"coupling_ff = {ladder['on'][1] * 1e15:.3f}")
    print(f"coupling_bypass_ff = {ladder['bypass'][1] * 1e15:.3f}")
    print(f"coupling_lag_ps = {ladder['on'][2] * 1e12:.1f}")
    print(f"ladder_fit_error_pct = {100 * max(ladder['on'][3], ladder['bypass'][3]):.2f}")
    for line in open(params):
        if line.startswith("power_"):
            name, _, value = line.split()
            print(f"{name} = {float(value):.4f}")

    for name, value in sine_figures(folder, params, vdd):
        print(f"{name} = {value:.4f}")

    # systematic offsets alone, then the mismatch draws
    draws_path = os.path.join(folder, "draws.txt")
    write_draws(draws_path, systematic, 0.0, 1, DRAW_SEED)
    levels = read_draws(run_model(folder, params, "yield", "nominal.dat", f"+draws={draws_path}",
                                  f"+step={YIELD_STEP:g}", "+step_ps=2500"), 1)[0]
    print(f"dnl_worst_lsb = {dnl_worst(levels):.4f}")
    print(f"inl_worst_lsb = {measure.worst_transition_lsb(levels, bench.VREFN, blocks.LSB):.4f}")
    if not samples:
        return
    sigma = spread_sigma(results["spread"])
    print(f"spread_mv = {sigma * 1e3:.4f}")
    try:
        seed = DRAW_SEED + int(os.environ["SIGNOFF_SEED"])
    except (KeyError, ValueError):
        raise bench.BenchError("SIGNOFF_SEED gives no sample number in a mismatch run")
    write_draws(draws_path, systematic, sigma, DRAWS, seed)
    levels = read_draws(run_model(folder, params, "yield", "yield.dat", f"+draws={draws_path}",
                                  f"+step={YIELD_STEP:g}", "+step_ps=2500"), DRAWS)
    worst = np.array([dnl_worst(levels[draw]) for draw in range(DRAWS)])
    print(f"dnl_yield_pct = {100 * np.mean(worst <= 0.5):.2f}")
    print(f"dnl_median_lsb = {float(np.median(worst)):.4f}")


if __name__ == "__main__":
    bench.main(measure_model)
