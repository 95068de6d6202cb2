"""Decision delay of the slices at taps 1 and 15, 2 mV beyond each one's own trip point."""
from tutrix import slicebench as bench

TAPS = (1, 15)


def measure():
    folder = bench.folder()
    vdd = bench.corner_vdd()
    od = bench.OVERDRIVE
    deck = ["* tutrix slice decision delay at taps 1 and 15"]
    deck += bench.circuit(folder, list(TAPS), [0.0, -od, od, -od])
    deck += [".control", "set num_threads=1"] + bench.search_control(TAPS, vdd) + bench.timing_control(TAPS, vdd) + [".endc"]
    text = bench.run(folder, "resolve", deck)
    worst = 0.0
    for tap in TAPS:
        tap_volts, trip = bench.read_search(text, tap, vdd)
        rising, falling = bench.read_delays(text, tap, vdd)
        print(f"offset{tap}_mv = {(trip - tap_volts) * 1e3:.4f}")
        print(f"rise{tap}_ns = {rising:.4f}")
        print(f"fall{tap}_ns = {falling:.4f}")
        worst = max(worst, rising, falling)
    print(f"delay_ns = {worst:.4f}")


if __name__ == "__main__":
    bench.main(measure)
