# Test records

Generated files, committed with their generators in this folder (the records themselves can carry no
comment line, since the reader rejects one):

| Generator | Writes |
|---|---|
| make_ramp_cases.py | ramp_clean.dat, ramp_glitch.dat, ramp_wake.dat, ramp_garbled.dat |
| make_bench_cases.py | wake_two.dat, mode_two.dat, taps_offset.dat, sine_ideal.dat |
| make_supply_cases.py | supply_steps.dat, supply_ramp.dat, ramp_low.dat |

Running a script here rewrites its files. All three were rerun into an empty folder on 2026-12-25 and
gave the committed files byte for byte. The small records under records/ are written by hand, one
case each, for the record reader's tests.
