# Slice layout: the quad's dummies landed beside their marks

## Cause
The layout script places each generated device by reading its cell back from the .mag file that Magic writes, to find the cell's extent and contacts. Magic writes a cell in lambda (0.01 um) when all its coordinates are even, and in internal units (0.005 um, with a `magscale 1 2` line) otherwise. The script read every file as internal units. The 5/0.8 um dummies were written in lambda, so the script saw them at half their size and placed each 0.35 um right of and 1.47 um above its mark. Magic's DRC then found the left dummy's diffusion 0.18 um from the first M1 half (diff/tap.3 asks for 0.27 um), with mcon and metal1 spacing errors beside it.

## Fix
The script scales what it reads by the ratio of the cell's width in Magic to its width in the file, so both forms put the device on its mark.

## Run
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tutrix_slice.tcl`, then Magic's drc(full) style on the top cell, which gave 10 errors before the fix and none after.
