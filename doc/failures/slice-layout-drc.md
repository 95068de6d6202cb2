# Slice layout: DRC errors while the slice was drawn

## Cause
Each stage of the drawing was checked with Magic's drc(full) style before the next was added. The errors found, all in wiring drawn by the script:

| Rule | Where | Cause |
|---|---|---|
| met1.2, metal1 spacing | BYP vias on the bypass gates' contacts | the via helper grew the extra metal along y instead of x, to within 0.095 um of the drain contact above |
| diff/tap.10, n-well overlap of n-tap | both ends of the supply tap | the tap's diffusion ran to 0.08 um of the well's edge |
| met1.2, metal1 spacing | bypass inverter's drain bar | the bar passed 0.115 um from the p device's drain contact |
| met1.6, metal1 area | unused lower gate contacts of the latch's quad | a lone contact carries 0.067 um2 of metal1, under the 0.083 um2 minimum |
| met3.2, metal3 spacing | SB and Q via stacks in the post-amplifier's channel | tracks 0.6 um apart leave 0.27 um between the stacks' metal3 |
| met2.2, metal2 spacing | jog from the latch tail's drain | a 0.1 um notch between the via's metal and the jog |
| met1.2, metal1 spacing | HI port | the label's metal1 patch sat 0.07 um from the segment's end contact |

## Fix
The via helper grows the metal along the axis it is given. The supply tap starts 0.4 um inside the well. The inverter's drain bar moved 0.075 um out. The quad's devices are drawn with their upper gate contacts only, and the dummies' sources run down to the rail instead of their lower gates. The post-amplifier's tracks are 0.75 um apart where the metal3 stacks sit. The tail's jog is as tall as the via's metal. HI is labelled on the REF line's metal2. Magic's and KLayout's DRC then found nothing.

## Run
`magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tutrix_slice.tcl` and Magic's drc(full) style after each stage, then `signoff run signoff/slice.toml`.
