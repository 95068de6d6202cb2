# Slice: the offset search lost its bracket between steps

## Cause
The bisection runs in one ngspice process, one transient per step. We first kept the bracket in vectors, but `destroy all` between transients removed the plot that held them. We then kept it in shell variables, and `$&vector` writes only six significant digits, so after seven steps the probed level (for example 1.36155 V) no longer matched the bracket's middle (1.361545 V) and the bench's step check refused the log.

## Fix
The bracket is now held as integer codes from 0 to 1024, which a variable holds exactly. Each step sets the input source to the tap voltage less 40 mV plus the code times 78.125 uV, and the measurement recomputes every level from the same codes.

## Run
The resolve bench at tt, run by hand with the kit's tt section, stopped with "search step 6 probed 1.36155 V, not the bracket's middle 1.361545 V".
