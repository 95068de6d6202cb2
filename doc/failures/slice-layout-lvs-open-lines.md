# Slice layout: first LVS found the bypass gates and one load open

## Cause
The first complete drawing passed DRC, but `signoff extract` found 33 nets in the layout against 30 in the schematic. VIN and HI each lacked one nfet_01v8_lvt and one pfet_01v8_lvt source or drain, and PRE_P and PRE_N were split. The IN and REF lines had been drawn from the left edge to the pair's gate vias only, so they stopped short of the metal3 drops to the bypass gates at x = 18.67 and 16.87 um. The quad's OUTP line started at the first M2 half's drain (x = 11.885 um), 0.57 um short of the metal3 drop from the R2B load's end.

## Fix
The three lines now run on to their drops. LVS matches 47 devices and the 10 ports, with the four dummies dropped as shorted.

## Run
`make layout` and `signoff extract signoff/slice.toml`.
