# Reference settled in about 270 ns instead of 100 ns

## Cause

The first cut of the reference was a beta multiplier with a long-L lvt PMOS mirror (W = 16 um, L = 4 um, three devices). Its start-up kick pulled VP to ground until a sensor on NG released it. The current overshot to about twice its final value, and the loop then came back with a time constant of about 50 ns, because its gain is close to one near the operating point and the mirror put about 0.5 pF on VP. The long L was there for supply rejection. With L = 1 um and no cascodes the current moved by about 20% per volt, which failed the supply-ramp case.

Most of the remaining start-up time went into VBN. The 15 preamplifier tails and the monitor put about 1.3 pF on it, and 10 uA needs close to 100 ns to charge that to 0.75 V.

## Fix

The reference is now a short-L core with cascodes, a bounded start-up current and a boost for VBN.

| Part | Devices | Size (W/L in um) |
|---|---|---|
| NMOS pair, ratio 4 | M3, M4 | 2/1, 8/1 (2 fingers) |
| NMOS cascode on M4, gate at NG | M28 | 8/0.5 lvt |
| PMOS mirror | M1, M2, M5 | 4/1 lvt |
| PMOS cascodes | M21, M22, M25 | 4/0.5 lvt |
| Cascode bias VPC | M23, M24 | 0.5/1 lvt, 2/1 |
| Resistor | R1 | res_high_po 1/29 |
| Injector into NG | M9 | 0.42/0.5 |
| VBN boost, mirror copy and switch | M27, M29 | 16/1 lvt, 1/0.15 |
| Power-down switch for M9 and M27 | M10 | 4/0.5 |

The core runs in weak inversion, so it is fast at small area, but its current then follows any change in the mirror ratio closely. The PMOS cascodes and the NMOS cascode M28 keep the drains of M1, M2 and M4 still while VDD ramps. With the PMOS cascodes alone the current still moved by 2.6% for a 10% supply step at ss, mostly through the drain of M4. Adding M28 and narrowing the VPC bias device brought that to 0.8%.

While BIASOK is low after PD falls, M9 pushes a bounded current into NG and M29 connects M27, a fourfold copy of the core current, to VBN. Both stop when BIASOK rises. Because the boost is a copy of the core current, BIASOK still needs a running core and cannot be raised by the start-up circuit alone. BIASOK is low in power-down, so M10 disables M9 and M27 while PD is high.

## Attempts

Figures are settle_ns, biasok_ns and settle_after_ok_ns of the startup bench. The limits are 100, 50 and 55 ns.

| # | Change | tt | ss | ff | Result |
|---|---|---|---|---|---|
| 1 | first cut, long-L mirror, kick pulls VP to ground | 273 / 39 / 234 | not rerun | not rerun | overshoot and slow return |
| 2 | short-L cascoded core, injection and boost ended by BIASOK | 61 / 20 / 41 | 71 / 33 / 37 | 53 / 13 / 39 | met, adopted |
| 3 | as 2, injector 0.42/1 ended by a core-current sensor (M30 4/1 lvt on VP against a 0.42/20 pull-down) | 66 / 32 / 34 | operating point failed | 64 / 22 / 42 | slower than 2 |
| 4 | as 2, mirror 8/2 and cascode bias 1/1 for the hot low-supply ramp, boost 16/1 | 90 / 27 / 63 | 95 / 43 / 52 | 84 / 18 / 66 | settle after BIASOK over 55 ns |

In attempt 1 the kick had to end on a slow node, and the 50 ns time constant of the mirror left the current 2% away for about 250 ns. Its earlier runs gave 263 to 278 ns of settling and 227 to 234 ns after BIASOK over the three corners, and BIASOK at 50.7 ns at ss. Only tt was run again here.

Attempt 2 reaches BIASOK in 13 to 33 ns and settles in 53 to 71 ns. The tail current overshoots by about 50% while BIASOK rises, and most of settle_after_ok is the decay of that overshoot through the VBN diode.

Attempt 3 ended the injection as soon as the core carried a quarter of its current. The core no longer overshot, but the boost then charged VBN with less current, and VPC relaxed over about 30 ns after BIASOK. A first sizing of the sensor (M30 1/1, pull-down 0.42/10) left the injector partly on, which raised the reference to 14 uA at tt and held the ramp case outside 2% for 890 ns.

Attempt 4 was aimed at the supply ramp at ff, 1.62 V and 125 C (see the note on that case). The longer mirror put about twice the gate area on VP and stretched the return after the boost overshoot past 55 ns. With the boost also at L = 2 um (W = 32 um) the PD case took 92 to 108 ns.

## Run

`signoff sim signoff/tutrix.toml startup --corner tt -j 1`, and the same at ss and ff, in build/signoff/tutrix.sim.startup/.
