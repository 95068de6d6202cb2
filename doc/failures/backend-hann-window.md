# Measurement: SNDR with a Hann window read 6 dB low

## Cause
The first SNDR function offered a Hann window with the signal taken as the peak bin and two bins either side. For a tone 0.37 bin off the grid, the Hann window's leakage beyond those bins is only about 34 dB down, so a sine with a third harmonic at -40 dBc measured 33.6 dB instead of 40 dB.

## Fix
The function now offers a rectangular window for coherent records and the four-term Blackman-Harris window, whose signal power is summed over four bins either side. The same non-coherent record then gives 40.0 dB within 0.2 dB, and the Hann window is refused with an error.

## Run
`python3 -m pytest -q tests/test_measure.py`, case `test_sndr_windowed_harmonic[hann]`, which failed with 33.63 dB against 40 dB.
