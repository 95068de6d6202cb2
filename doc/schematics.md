# Leaf schematics

The eight leaf cells are xschem schematics (file format 1.2) drawn by hand with the kit's symbols, and
the SPICE levels above them use their netlists. Each sheet shows the circuit the way it is usually
drawn. VDD runs across the top and VSS across the bottom, and every stack is drawn from its supply down.
Inputs come in from the left and outputs leave on the right, except in the latch, which is drawn
symmetric with INN and OUTP on the left. Port pins sit at the sheet edges and wires join the devices.
Net labels appear at ports, device bodies, supply rails and the few internal nets that the design names
(TAIL, BYPB, NG, VP, VPC, SENSE, GATE, PDB, QB). Where a size has a reason, it is written beside the
device.

| Cell | Sheet |
|---|---|
| tutrix_preamp | headers M5 and M6 on top, the split poly loads below them, the lvt pair M1 and M2 above the tail M3 and its switch M4, with the bypass transmission gates M7 to M10 and the BYPB inverter beside |
| tutrix_latch | precharge M7 and M8 and equalization M12 on top, the cross-coupled inverters M9 with M5 and M10 with M6, the linear-region inputs below them and the clocked tail M11 at the bottom |
| tutrix_postamp | one row from INN through two inverters into the NAND2 that drives Q, one row from INP through two inverters into the NAND3 that drives QB, with Q and QB crossing by label |
| tutrix_segment | one res_high_po_2p85 between HI and LO |
| tutrix_refswitch | the PDB inverter, the gate driver M3 and M4, and the switch M5 from VREFP to TOP |
| tutrix_bias | the beta multiplier with its cascoded mirror on top, the core M3, M28 and M4 below it and R1 at the bottom, the cascode bias to its left and the VBN branch to its right; below them PDB, the start-up and VBN boost, the current detector and the BIASOK NOR |
| tutrix_clock | the CLK gate and the latch clock buffer to CLKL on one row, and the PD inverter, the CLKD delay, the NOR with PD and the CLKD buffer on the next |
| tutrix_divider | the 17 units as one string from VDD down to the power-down switch M1, with OUT after the fifth |

The order of the pin symbols in a file sets the order of the .subckt ports, and the SPICE levels
connect the leaves by position, so a port symbol is never moved within the file. The latch keeps the
name TAIL because the datasheet's latch-region bench saves that node. The planted reference switch
fault changes the label at the gate driver's input from PDB to PD.

tests/test_schematics.py netlists every leaf with xschem and checks its port order, the junction areas
of each MOSFET against the kit template for its W and nf, that resistors use the drawn widths, and that
no net reaches a single pin (a pin left off its wire). To see a sheet as a reader will:

    xschem -q -x --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc --svg --plotfile /tmp/tutrix_bias.svg xschem/tutrix_bias.sch

## Check against the typed-out netlists

Before this drawing, the leaves were typed out by scripts as a grid of devices with a label on every
pin (commit 7bed741). On 2026-12-25 every leaf was netlisted with `make netlists` before and after the
redraw, and the two netlists of each cell were compared. The .subckt lines were equal, and so were the
instance names, models and parameters. Nets that xschem now names net1, net2 and so on were mapped
onto the earlier names pin by pin through the instance names, and every mapping had to be one-to-one.
Every cell matched, with its devices in the same order as before, so ngspice numbers the nodes as it
did.

| Cell | Devices | Earlier internal nets now unnamed | Result |
|---|---|---|---|
| tutrix_preamp | 16 | HEADN, HEADP, MIDN, MIDP, TAIL, SINK | match |
| tutrix_latch | 12 | SN, SP | match |
| tutrix_postamp | 18 | RN1, RB, SN1, SB, X1, X2, X3 | match |
| tutrix_segment | 1 | none | match |
| tutrix_refswitch | 5 | none | match |
| tutrix_bias | 32 | A1, A2, A5, A27, B4, NR, KICK, NORMID | match |
| tutrix_clock | 24 | CLKB, L1, L2, D1, D2, D3, D4, NANDMID, NORMID | match |
| tutrix_divider | 18 | U1 to U4, L1 to L11, FOOT | match |

The same day, after the redraw, `make layout` and `signoff run signoff/slice.toml` ended SIGNOFF PASS
(DRC, LVS of the drawn slice against its schematic, extraction, and a decision delay of 0.811 ns on
the extracted slice). `signoff sim signoff/tutrix.toml clock --corner tt` and
`signoff sim signoff/tutrix.toml startup --corner tt` printed the same figures before and after the
redraw, all from the schematic, for example a CLKD delay of 0.79261 ns, a start-up settling time of
64.5 ns, BIASOK at 23.83 ns and a reference current of 9.959 uA. The rewritten fault patch applied
with `git apply --check` to a copy of the tree, and the patched netlist drives the gates of M3 and M4
from PD. The fault was not run through signoff.
