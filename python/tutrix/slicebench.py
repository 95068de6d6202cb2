"""Decks and readings shared by the slice's offset and resolve benches."""
import os
import re
import subprocess
import sys

TAP_COUNT = 15
VREFN = 0.8
VREFP = 1.4
PERIOD = 5e-9
FIRST_EDGE = 0.5e-9
SEARCH_SPAN = 0.02
SEARCH_STEPS = 9
OVERDRIVE = 2e-3
KIT_CELLS = ("sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__dfrtp_1")

# VBN from the bias block; False puts a bench current into a 2/0.5 um diode in its place.
USE_BIAS_CELL = True


class BenchError(Exception):
    pass


def kit_cells(names=KIT_CELLS):
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = open(path).read()
    found = []
    for name in names:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends\b[^\n]*", text)
        if not match:
            raise BenchError(f"{name} is not in the kit's standard cells")
        found.append(match.group(0))
    return "\n\n".join(found) + "\n"


def ladder(taps):
    """Sixteen segments, the slices at these taps carrying their own."""
    lines = ["vrefn refn_source 0 dc %g" % VREFN, "rrefn refn_source tap0 5",
             "vrefp refp_source 0 dc %g" % VREFP, "rrefp refp_source tap16 5"]
    for tap in range(1, TAP_COUNT + 2):
        if tap not in taps:
            lines.append(f"xseg{tap} tap{tap - 1} tap{tap} 0 tutrix_segment")
    return lines


def bias():
    if USE_BIAS_CELL:
        return ["vpd pd 0 dc 0", "xbias vdd 0 pd vbn biasok tutrix_bias"]
    return ["* stand-in for the bias block: 10 uA into the diode that tutrix_bias will hold",
            "ibias vdd vbn dc 10u",
            "xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
            "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1"]


def clock():
    """Pulse source with 50 ps edges, buffered by two kit inverters as in the clock tree."""
    high = PERIOD / 2 - 50e-12
    return [f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 50e-12:.4g} 50p 50p {high:.4g} {PERIOD:.4g})",
            "xck1 clk_source 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2",
            "xck2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2"]


def slice_lines(tap, steps, bypass=False):
    """One slice with its own input source, 100 ohm, and the register input on Q.

    The input is a settable level plus a fixed step pattern (volts per clock cycle)."""
    lines = [f"vlevel{tap} level{tap} 0 dc {(VREFN + tap * (VREFP - VREFN) / 16):.6f}"]
    points = ["0 0"]
    for cycle, volts in enumerate(steps):
        edge = FIRST_EDGE + (cycle - 1) * PERIOD + PERIOD / 2
        if cycle:
            points.append(f"{edge:.4g} {steps[cycle - 1]:.4g} {edge + 50e-12:.4g} {volts:.4g}")
    lines.append(f"vstep{tap} step{tap} level{tap} pwl({' '.join(points)})")
    lines.append(f"rin{tap} step{tap} vin{tap} 100")
    byp = "vdd" if bypass else "0"
    lines.append(f"xslice{tap} vdd 0 vin{tap} tap{tap - 1} tap{tap} vbn {byp} vdd clk q{tap} tutrix_slice")
    lines.append(f"xreg{tap} 0 q{tap} vdd 0 0 vdd vdd reg{tap} sky130_fd_sc_hd__dfrtp_1")
    return lines


def includes(folder, mismatch=True):
    """Header, cells and the kit cells written into the run folder. Without mismatch, the switch is
    turned off after the header, so a mismatch sample's deck can hold its slices at their mean."""
    kit = os.path.join(folder, "kit_cells.spice")
    with open(kit, "w") as file:
        file.write(kit_cells())
    lines = [".include " + os.path.abspath(os.environ["SIGNOFF_HEADER"])]
    if not mismatch:
        lines.append(".param MC_MM_SWITCH=0")
    return lines + [".include " + os.path.abspath(os.environ["SIGNOFF_NETLIST"]), ".include " + kit, ""]


def circuit(folder, taps, steps, bypass=False):
    lines = includes(folder) + ["vdd vdd 0 dc {vdd}"]
    lines += ladder(taps) + bias() + clock()
    for tap in taps:
        lines += slice_lines(tap, steps, bypass)
    return lines


def search_control(taps, vdd, sample=FIRST_EDGE + 0.45 * PERIOD, stop=FIRST_EDGE + 0.5 * PERIOD,
                   span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Bisection on every slice's level at once, one clock cycle a step, in one ngspice process.

    The bracket is kept as integer codes in shell variables: vectors go with the plot that destroy
    removes, and a variable holds a number to six digits only."""
    unit = 2 * span / 2 ** steps
    lines = ["op"]
    for tap in taps:
        lines += [f"let tap{tap} = v(tap{tap})", f"echo tap{tap} = $&tap{tap}", f"set base{tap} = \"$&tap{tap}\"",
                  f"set low{tap} = 0", f"set high{tap} = {2 ** steps}"]
    lines.append("destroy all")

    def apply(tap, code):
        return f"alter vlevel{tap} dc = $base{tap} - {span} + {code} * {unit!r}"

    for end in ("low", "high"):
        lines += [apply(tap, f"${end}{tap}") for tap in taps]
        lines.append(f"tran 10p {stop:.4g} 0 20p")
        for tap in taps:
            lines += [f"meas tran q{tap} find v(q{tap}) at={sample:.4g}", f"echo bracket_{end}{tap} ${end}{tap} $&q{tap}"]
        lines.append("destroy all")
    lines += ["let step = 0", f"while step < {steps}"]
    for tap in taps:
        lines += [f"  let mid{tap} = ($low{tap} + $high{tap}) / 2", f"  set mid{tap} = \"$&mid{tap}\"",
                  "  " + apply(tap, f"$mid{tap}")]
    lines.append(f"  tran 10p {stop:.4g} 0 20p")
    for tap in taps:
        lines += [f"  meas tran q{tap} find v(q{tap}) at={sample:.4g}",
                  f"  echo probe{tap} $&step $mid{tap} $&q{tap}",
                  f"  if q{tap} > {vdd / 2:.4g}", f"    set high{tap} = $mid{tap}", "  else",
                  f"    set low{tap} = $mid{tap}", "  end"]
    lines += ["  destroy all", "  let step = step + 1", "end"]
    return lines


def level(tap_volts, code, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    return tap_volts - span + code * 2 * span / 2 ** steps


def run(folder, name, deck_lines, timeout=600):
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as file:
        file.write("\n".join(deck_lines) + "\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as file:
        file.write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {log}")
    for line in done.stdout.splitlines():
        if re.match(r"\s*(Error|error:|Fatal)|.*(Timestep too small|simulation\(s\) aborted)", line):
            raise BenchError(f"ngspice: {line.strip()}; see {log}")
    return done.stdout


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_value(text, name):
    found = re.findall(rf"(?m)^{name} = ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log gives no single {name}")
    return float(found[0])


def read_search(text, tap, vdd, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Tap voltage and trip point of one slice from its search log, checking every step."""
    found = re.findall(rf"(?m)^tap{tap} = ({NUMBER})\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the log gives no single tap{tap} voltage")
    tap_volts = float(found[0])
    ends = []
    for end in ("low", "high"):
        match = re.findall(rf"(?m)^bracket_{end}{tap} ({NUMBER}) ({NUMBER})\s*$", text)
        if len(match) != 1:
            raise BenchError(f"the log has no bracket_{end} line for tap {tap}")
        ends.append(tuple(map(float, match[0])))
    probes = [tuple(map(float, match)) for match in re.findall(rf"(?m)^probe{tap} ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)]
    code = trip_code(*ends, probes, vdd / 2, steps, f"the search's {2e3 * span:g} mV")
    return tap_volts, level(tap_volts, code, span, steps)


def trip_code(low, high, probes, threshold, steps, searched):
    """Middle of the last bracket, in search codes. low and high are (code, Q) at the ends, probes
    (step, code, Q); Q above threshold is a high decision, and searched names the range in errors."""
    (low_code, low_q), (high_code, high_q) = low, high
    if (low_code, high_code) != (0, 2 ** steps):
        raise BenchError(f"the search began from codes {low_code:g} and {high_code:g}")
    if not low_q < threshold < high_q:
        raise BenchError(f"the trip point is outside {searched} (Q {low_q:.3g} and {high_q:.3g} V)")
    if len(probes) != steps:
        raise BenchError(f"the search took {len(probes)} steps, not {steps}")
    for expected, (step, code, q) in enumerate(probes):
        middle = (low_code + high_code) / 2
        if step != expected or code != middle:
            raise BenchError(f"search step {expected} probed code {code:g}, not the bracket's middle {middle:g}")
        if q > threshold:
            high_code = code
        else:
            low_code = code
    return (low_code + high_code) / 2


def corner_vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set; run through signoff")


def folder():
    try:
        path = os.environ["SIGNOFF_DIR"]
    except KeyError:
        raise BenchError("SIGNOFF_DIR is not set; run through signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ.get(name, "")):
            raise BenchError(f"{name} names no file")
    return os.path.abspath(path)


def main(body):
    from tutrix.measure import MeasurementError
    from tutrix.records import RecordError
    try:
        body()
    except (BenchError, MeasurementError, RecordError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def at_trip(tap, span=SEARCH_SPAN, steps=SEARCH_STEPS):
    """Control line that sets a slice's level to the middle of its last bracket."""
    return f"alter vlevel{tap} dc = $base{tap} - {span} + ($low{tap} + $high{tap}) / 2 * {2 * span / 2 ** steps!r}"


def timing_control(taps, vdd):
    """With each level at its trip point, cycles 2 to 4 step the input by -, +, - overdrive.

    Cycle 3 gives Q rising and cycle 4 Q falling, each after the opposite decision."""
    stop = FIRST_EDGE + 3.5 * PERIOD
    lines = []
    for tap in taps:
        lines.append(at_trip(tap))
    lines.append(f"tran 10p {stop:.4g}")
    half = vdd / 2
    for tap in taps:
        for cycle in (3, 4):
            start = FIRST_EDGE + (cycle - 1) * PERIOD
            end = start + PERIOD / 2
            lines += [f"meas tran clk{tap}_{cycle} when v(clk)={half:.4g} rise={cycle}",
                      f"meas tran q{tap}_{cycle} when v(q{tap})={half:.4g} cross=last from={start:.4g} to={end:.4g}",
                      f"meas tran end{tap}_{cycle} find v(q{tap}) at={end:.4g}",
                      f"echo cycle{tap} {cycle} $&clk{tap}_{cycle} $&q{tap}_{cycle} $&end{tap}_{cycle}"]
    return lines


def read_delays(text, tap, vdd):
    """Clock-to-Q delays in ns of one slice, (rising, falling), checking that Q ended on the right side."""
    delays = []
    for cycle, rising in ((3, True), (4, False)):
        match = re.findall(rf"(?m)^cycle{tap} {cycle} ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
        if len(match) != 1:
            raise BenchError(f"the log has no timing of cycle {cycle} at tap {tap}")
        delays.append(clock_to_q(*map(float, match[0]), rising, vdd))
    return tuple(delays)


def clock_to_q(clock_time, q_time, q_end, rising, vdd):
    if (q_end > 0.9 * vdd) != rising or (q_end < 0.1 * vdd) == rising:
        raise BenchError(f"Q ended at {q_end:.3g} V, which is not a {'high' if rising else 'low'} decision")
    delay = q_time - clock_time
    if not 0 < delay < PERIOD / 2:
        raise BenchError(f"Q crossed {delay * 1e9:.3g} ns after the clock edge, outside the evaluation phase")
    return delay * 1e9
