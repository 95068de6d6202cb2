"""Small-signal loop gain of the reference's beta multiplier at its operating point."""
import math
import os
import re

from tutrix import slicebench as bench

CELL = "tutrix_bias"
BROKEN = "tutrix_bias_loop"

# XM1 mirrors VP into the NG diode. With BIASOK high the kick device is off, so XM1's gate is the
# loop's only way back from VP to NG, and breaking it there leaves every other device as it was.
DEVICE = "XM1"
NODE = "VP"
INJECTED = "VPX"

# The inductor carries the DC operating point across the break and the capacitor brings in the AC
# source. Both are sized so that the break is open, and the injection a short, from 1 Hz up.
BREAK_HENRY = 1e9
INJECT_FARAD = 1.0
LOW_FREQUENCY = 1e3

# the copy must hold the cell's own operating point; ngspice echoes six digits
SAME_CURRENT = 1e-3
ECHO_DIGITS = 1e-5

NUMBER = bench.NUMBER


def subcircuit(netlist, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if not match:
        raise bench.BenchError(f"{name} is not in the netlist")
    return match.group(0)


def break_loop(cell):
    """The bias cell renamed, with XM1's gate on a port of its own and VP brought out."""
    joined = re.sub(r"\n\+", " ", cell)
    lines = joined.splitlines()
    header = lines[0].split()
    if len(header) < 3 or header[0].lower() != ".subckt" or header[1].lower() != CELL:
        raise bench.BenchError(f"the netlist does not begin with the .subckt line of {CELL}")
    ports = [port.upper() for port in header[2:]]
    if NODE in ports or INJECTED in ports:
        raise bench.BenchError(f"{CELL} already has a port named {NODE} or {INJECTED}")

    broken = [" ".join([".subckt", BROKEN] + header[2:] + [NODE, INJECTED])]
    found = 0
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0].upper() == DEVICE:
            if len(fields) < 6 or fields[2].upper() != NODE:
                raise bench.BenchError(f"{DEVICE} of {CELL} has no gate on {NODE}: {line.strip()}")
            fields[2] = INJECTED
            line = " ".join(fields)
            found += 1
        elif fields and fields[0].lower() == ".ends":
            line = f".ends {BROKEN}"
        broken.append(line)
    if found != 1:
        raise bench.BenchError(f"{CELL} holds {found} devices named {DEVICE}, not one")
    if not broken[-1].startswith(".ends"):
        raise bench.BenchError(f"{CELL} has no .ends line")
    return "\n".join(broken) + "\n"


def deck(folder, copy):
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    lines = ["* tutrix reference loop gain, broken for AC at the gate of XM1",
             f".include {header}", f".include {netlist}", f".include {copy}", ""]

    # the cell as drawn, for its operating point
    lines += ["vintact vdd_intact 0 dc {vdd}", "vpdintact pd_intact 0 dc 0",
              "xintact vdd_intact 0 pd_intact vbn_intact ok_intact tutrix_bias"]

    # the copy, its loop broken
    lines += ["vdd vdd 0 dc {vdd}", "vpd pd 0 dc 0",
              f"xbias vdd 0 pd vbn biasok vp vpx {BROKEN}",
              f"lbreak vp vpx {BREAK_HENRY:g}", f"cinject vpx inject {INJECT_FARAD:g}",
              "vinject inject 0 dc 0 ac 1"]

    diode = "@m.{}.xm6.msky130_fd_pr__nfet_01v8[id]"
    lines += [".control", "set num_threads=1", "op",
              f"let iref = {diode.format('xbias')}", f"let iref_intact = {diode.format('xintact')}",
              "let supply = v(vdd)", "let ok = v(biasok)",
              "echo operating $&iref $&iref_intact $&ok $&supply",
              "ac dec 20 1 10g",
              f"let loop = v({NODE.lower()}) / v({INJECTED.lower()})",
              "let loop_re = real(loop)", "let loop_im = imag(loop)", "let loop_mag = mag(loop)",
              f"meas ac low_re find loop_re at={LOW_FREQUENCY:g}",
              f"meas ac low_im find loop_im at={LOW_FREQUENCY:g}",
              "meas ac peak max loop_mag",
              "echo loop $&low_re $&low_im $&peak", ".endc"]
    return lines


def read_line(text, name, count):
    found = re.findall(rf"(?m)^{name}((?:\s+{NUMBER}){{{count}}})\s*$", text)
    if len(found) != 1:
        raise bench.BenchError(f"the log gives no single {name} line of {count} numbers")
    return [float(value) for value in found[0].split()]


def operating_point(text):
    """Current of the copy's VBN diode in A, after checking that it is running and matches the cell."""
    current, intact, ok, supply = read_line(text, "operating", 4)
    if not supply > 0:
        raise bench.BenchError(f"the supply reads {supply:g} V")
    if ok < 0.9 * supply:
        raise bench.BenchError(f"BIASOK is at {ok:.3g} V of {supply:.3g} V, so the reference is not running")
    if not current > 0 or not intact > 0:
        raise bench.BenchError(f"the reference carries {current:.3g} A ({intact:.3g} A in the cell)")
    if abs(current - intact) > SAME_CURRENT * intact:
        raise bench.BenchError(f"the broken copy carries {current:.4g} A against the cell's {intact:.4g} A")
    return current


def loop_gain(text):
    """(real part at LOW_FREQUENCY, its phase in degrees, greatest magnitude over the sweep)."""
    real, imaginary, peak = read_line(text, "loop", 3)
    magnitude = math.hypot(real, imaginary)
    if not peak >= magnitude * (1 - ECHO_DIGITS):
        raise bench.BenchError(f"the sweep's greatest loop gain {peak:.4g} is below its low-frequency {magnitude:.4g}")
    return real, math.degrees(math.atan2(imaginary, real)), peak


def measure():
    folder = bench.folder()
    bench.corner_vdd()
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    copy = os.path.join(folder, BROKEN + ".spice")
    with open(copy, "w") as file:
        file.write(break_loop(subcircuit(netlist, CELL)))
    text = bench.run(folder, "bias_loop", deck(folder, copy))
    current = operating_point(text)
    gain, phase, peak = loop_gain(text)
    print(f"diode_ua = {current * 1e6:.4f}")
    print(f"loop_gain = {gain:.4f}")
    print(f"loop_phase_deg = {round(phase, 2) + 0.0:.2f}")
    print(f"loop_peak = {peak:.4f}")


if __name__ == "__main__":
    bench.main(measure)
