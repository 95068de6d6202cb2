* Tutrix preamplifier: input-referred noise from .noise at input common modes of 0.8, 1.1 and 1.4 V
vdd vdd 0 {vdd}
vpd pd 0 0
xbias vdd 0 pd vbn biasok tutrix_bias

* IN carries the small-signal source, REF sits at the common mode
vcm cm 0 dc 1.1
vin in cm dc 0 ac 1
xpre vdd 0 in cm vbn 0 outp outn tutrix_preamp

* the latch in its reset phase (CLK low) loads the outputs with its input devices
xlatch vdd 0 0 outp outn latchp latchn tutrix_latch

* The deck keeps the default solver, because KLU breaks .noise. The window is 1 kHz to 200 MHz,
* the noise bandwidth of a 2.5 ns evaluation phase, 1/(2 x 2.5 ns). Below 1 kHz the flicker
* noise moves as slowly as the offset. The wide figure takes the whole output noise to 10 GHz.
.control
set num_threads=1

* labels are the common mode in tenths of a volt
foreach label 08 11 14
  let level = $label / 10
  alter vcm dc = $&level

  ac dec 20 1k 10g
  let gain = mag(v(outp) - v(outn))
  meas ac gain_low find gain at=1k
  let gain_3db = gain_low / sqrt(2)
  meas ac bandwidth when gain=gain_3db fall=1
  let bandwidth_mhz = bandwidth / 1e6
  echo "gain_$label = $&gain_low"
  echo "bandwidth_mhz_$label = $&bandwidth_mhz"
  set gain_low = "$&gain_low"

  noise v(outp, outn) vin dec 20 1k 200meg 1
  let noise_window = 1e6 * onoise_total / $gain_low

  * share of the output noise power from the four load resistors, heads and bodies
  let load = onoise_total_r.xpre.xr1a.x0.rbody^2 + onoise_total_r.xpre.xr1a.x0.rhead^2
  let load = load + onoise_total_r.xpre.xr1b.x0.rbody^2 + onoise_total_r.xpre.xr1b.x0.rhead^2
  let load = load + onoise_total_r.xpre.xr2a.x0.rbody^2 + onoise_total_r.xpre.xr2a.x0.rhead^2
  let load = load + onoise_total_r.xpre.xr2b.x0.rbody^2 + onoise_total_r.xpre.xr2b.x0.rhead^2
  let load_pct = 100 * load / onoise_total^2
  echo "noise_uv_$label = $&noise_window"
  echo "load_noise_pct_$label = $&load_pct"

  noise v(outp, outn) vin dec 20 1k 10g
  let noise_wide = 1e6 * onoise_total / $gain_low
  echo "noise_wide_uv_$label = $&noise_wide"
  destroy all
end
.endc
.end
