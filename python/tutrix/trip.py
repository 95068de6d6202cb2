"""Trip point of the supply detector: bisection on VDD with the reference, ladder, divider and slice."""
import re

from tutrix import slicebench as bench

DETECTOR_TAP = 8
LOWEST = 1.48
HIGHEST = 1.64
STEPS = 8
TIME_STEP = 50e-12

# One decision a probe, read 2 ns after the edge. Earlier decisions leave kickback on the divider
# and the tap, but two or three of them before the read moved the trip by less than 0.3 mV.
SAMPLE = bench.FIRST_EDGE + 2e-9
STOP = SAMPLE + 0.25e-9

# Q swings to a supply of at least LOWEST, so half of that splits its levels at any probe
Q_THRESHOLD = LOWEST / 2


def circuit(folder):
    lines = bench.includes(folder)

    # supply, references and power-down
    lines += ["vdd vdd 0 dc {vdd}",
              f"vrefn refn_source 0 dc {bench.VREFN:g}", "rrefn refn_source vrefn 2",
              f"vrefp refp_source 0 dc {bench.VREFP:g}", "rrefp refp_source vrefp 2",
              "vpd pd 0 dc 0", "xpdb pd 0 0 vdd vdd pdb sky130_fd_sc_hd__inv_2"]

    # reference and clock
    lines += ["xbias vdd 0 pd vbn biasok tutrix_bias",
              f"vclk clk_source 0 pulse({clock_pulse('{vdd}')})",
              "xck1 clk_source 0 0 vdd vdd clk_mid sky130_fd_sc_hd__inv_2",
              "xck2 clk_mid 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2"]

    # ladder behind the reference switch, with the core's decoupling and tap line
    lines.append("xrefsw vdd 0 vrefp tap16 pd tutrix_refswitch")
    nodes = ["vrefn"] + [f"tap{k}" for k in range(1, bench.TAP_COUNT + 2)]
    lines += [f"xseg{k} {nodes[k - 1]} {nodes[k]} 0 tutrix_segment" for k in range(1, bench.TAP_COUNT + 2)]
    lines += [f"xdecouple tap{DETECTOR_TAP} 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22",
              f"rtapd tap{DETECTOR_TAP} tapd 19.2", "ctapd tapd 0 16f"]

    # detector
    lines += ["xdiv vdd 0 pdb vdiv tutrix_divider", "cvdiv vdiv 0 3f",
              "xdetect vdd 0 vdiv tapd tapd vbn pd pdb clk q tutrix_slice",
              "xreg 0 q vdd 0 0 vdd vdd reg sky130_fd_sc_hd__dfrtp_1"]
    return lines


def clock_pulse(high):
    return f"0 {high} {bench.FIRST_EDGE - 50e-12:.4g} 50p 50p {bench.PERIOD / 2 - 50e-12:.4g} {bench.PERIOD:.4g}"


def supply(code):
    return LOWEST + code * (HIGHEST - LOWEST) / 2 ** STEPS


def search_control():
    """Bisection on VDD, one short transient a probe, in one ngspice process.

    The bracket is kept as integer codes in shell variables, as in the slice's offset search."""
    unit = (HIGHEST - LOWEST) / 2 ** STEPS
    probe = [f"tran {TIME_STEP:.3g} {STOP:.4g} 0 {TIME_STEP:.3g}",
             f"meas tran q find v(q) at={SAMPLE:.4g}"]

    # the clock source follows the probed supply, as the clock pin would
    def apply(code):
        return (f"let supply = {LOWEST} + {code} * {unit!r}\n"
                f"alter vdd dc = $&supply\n"
                f"alter @vclk[pulse] = [ {clock_pulse('$&supply')} ]")

    lines = [apply(2 ** (STEPS - 1)), "op",
             "let ratio = v(vdiv) / v(vdd)", "echo ratio = $&ratio",
             f"let tap = v(tap{DETECTOR_TAP})", "echo tap = $&tap",
             "destroy all", "set low = 0", f"set high = {2 ** STEPS}"]
    for end in ("low", "high"):
        lines += [apply(f"${end}")] + probe + [f"echo bracket_{end} ${end} $&q", "destroy all"]
    lines += ["let step = 0", f"while step < {STEPS}",
              "  let mid = ($low + $high) / 2", "  set mid = \"$&mid\""]
    lines += ["  " + line for line in apply("$mid").splitlines()]
    lines += ["  " + line for line in probe]
    lines += ["  echo probe $&step $mid $&q",
              f"  if q > {Q_THRESHOLD:.4g}", "    set high = $mid", "  else", "    set low = $mid", "  end",
              "  destroy all", "  let step = step + 1", "end"]
    return lines


NUMBER = bench.NUMBER


def read_trip(text):
    """VDD at the middle of the last bracket, checking the search step by step."""
    ends = {}
    for end in ("low", "high"):
        match = re.findall(rf"(?m)^bracket_{end} ({NUMBER}) ({NUMBER})\s*$", text)
        if len(match) != 1:
            raise bench.BenchError(f"the log has no bracket_{end} line")
        ends[end] = tuple(map(float, match[0]))
    found = re.findall(rf"(?m)^probe ({NUMBER}) ({NUMBER}) ({NUMBER})\s*$", text)
    probes = [tuple(map(float, match)) for match in found]
    return supply(bench.trip_code(ends["low"], ends["high"], probes, Q_THRESHOLD, STEPS, f"{LOWEST} to {HIGHEST} V"))


def measure():
    folder = bench.folder()
    bench.corner_vdd()
    deck = ["* tutrix supply detector trip point"] + circuit(folder)
    deck += [".control", "set num_threads=1"] + search_control() + [".endc"]
    text = bench.run(folder, "trip", deck)
    ratio = bench.read_value(text, "ratio")
    tap = bench.read_value(text, "tap")
    trip = read_trip(text)
    print(f"ratio = {ratio:.6f}")
    print(f"tap_v = {tap:.6f}")
    print(f"trip_v = {trip:.6f}")
    print(f"offset_mv = {(trip * ratio - tap) * 1e3:.4f}")


if __name__ == "__main__":
    bench.main(measure)
