"""Offset of the slice at tap 1: bisection on VIN against the real ladder, one ngspice process per sample."""
from tutrix import slicebench as bench

TAP = 1


def measure():
    folder = bench.folder()
    vdd = bench.corner_vdd()
    deck = ["* tutrix slice offset at tap 1"] + bench.circuit(folder, [TAP], [0.0])
    deck += [".control", "set num_threads=1"] + bench.search_control([TAP], vdd) + [".endc"]
    text = bench.run(folder, "offset", deck)
    tap_volts, trip = bench.read_search(text, TAP, vdd)
    print(f"tap_v = {tap_volts:.6f}")
    print(f"trip_v = {trip:.6f}")
    print(f"offset_mv = {(trip - tap_volts) * 1e3:.4f}")


if __name__ == "__main__":
    bench.main(measure)
