"""Offsets of the slices at both ends of the ladder: one bisection on both inputs, one ngspice process per sample."""
import sys

from tutrix import slicebench as bench

# tap 1 sits at the bottom of the common-mode range and tap 15 at the top; each slice has its own draw
TAPS = (1, 15)


def measure(bypass=False):
    folder = bench.folder()
    vdd = bench.corner_vdd()
    # the latch alone has several times the spread, so the search spans more at the same step
    search = {"span": 0.08, "steps": 11} if bypass else {}
    mode = ", preamplifiers bypassed" if bypass else ""
    deck = [f"* tutrix slice offsets at taps 1 and 15{mode}"] + bench.circuit(folder, list(TAPS), [0.0], bypass)
    deck += [".control", "set num_threads=1"] + bench.search_control(list(TAPS), vdd, **search) + [".endc"]
    text = bench.run(folder, "offset", deck)
    for tap in TAPS:
        tap_volts, trip = bench.read_search(text, tap, vdd, **search)
        suffix = "" if tap == 1 else str(tap)
        print(f"tap{suffix}_v = {tap_volts:.6f}")
        print(f"trip{suffix}_v = {trip:.6f}")
        print(f"offset{suffix}_mv = {(trip - tap_volts) * 1e3:.4f}")


if __name__ == "__main__":
    bench.main(lambda: measure(bypass="--bypass" in sys.argv[1:]))
