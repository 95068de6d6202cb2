Design review
=============

The plan was read against the specification's rows before any circuit was drawn, in two rounds. Each
finding below is a concrete failing case worked by hand through the plan. The fix is what the plan and
the circuits now do, and the last column names the bench, test or run that shows it. Where that
bench or test is not built yet, the entry says so and the item stands in ``signoff/pending``.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ramp climbs from PD falling, so READY rises near 0.85 V and no word with READY high carries
       code 0. Transition 1 is never seen.
     - breaks every ramp row
     - VIN waits at 0.78 V until 200 ns after PD falls. The measurement keeps READY-high words and
       fails when the first of them is not code 0.
     - ``ramp`` bench; ``tests/test_ramp.py`` has a ramp that starts inside the wake-up window and
       must fail
   * - R2
     - Bubble correction and the encoder on half a cycle miss setup at ss (2.69 ns against 2.5 ns less
       derate), so a 7 to 8 step reads 15 for a word.
     - breaks flow_setup
     - Every back-end flip-flop runs on the rising edge of CLKD, so the encoder has a full cycle.
     - pending: the flow and its slack rows are not built yet
   * - R3
     - A decision that takes the full 2.2 ns reaches a register sampling at 2.5 ns with 0.3 ns to go.
     - breaks flow_setup, costs SNDR
     - CLKD is CLK inverted and delayed by 0.5 to 1.5 ns, so T is sampled about 3.3 ns after the
       evaluation edge.
     - ``resolve`` bench (both polarities, taps 1 and 15); ``clock`` bench prints the CLKD delay at
       each corner, held by the project's row ``clock_delay``
   * - R4
     - BYP toggling during wake-up restarts a short MODE count and raises READY before the reference
       has settled.
     - READY high with codes invalid
     - A wake-done flag, set once by the WAKE count and cleared only by reset. READY is wake-done and
       mode-done.
     - pending: the logic bench is not built yet; the ``wake`` bench toggles BYP after wake-up only
   * - R5
     - With one comparator still wrong at a mid-code input, majority correction hides the bubble, so
       a wake bench reading D alone passes.
     - wake_valid blind
     - The ``wake`` bench probes the raw thermometer and counts READY-high words whose thermometer
       differs from the settled one.
     - ``wake`` bench
   * - R6
     - With PD high from the start, each NAND SR latch sits balanced near mid-rail and draws tens of
       uA at ff.
     - breaks powerdown_current
     - The QB-side gate of the SR latch is a NAND3 with PDB, so Q = 0 in power-down.
     - ``pd`` bench, PD high from the first instant
   * - R7
     - A supply ramp with PD low leaves the back-end flip-flops arbitrary and READY can rise before
       anything is biased.
     - READY high with codes invalid
     - BIASOK, a mirrored copy of the reference current against a weak pull-up, joins PD in the
       back end's asynchronous reset.
     - ``wake`` bench starts with a supply ramp with PD low; ``startup`` bench
   * - R8
     - One shared load header leaves both loads joined in bypass, about 15 kohm from VIN to every tap,
       and transition 1 lands about 1.1 LSB low.
     - breaks bypass_codes
     - Each load has its own header.
     - ``bypass`` bench prints ``tap_error_mv``
   * - R9
     - Five whole-converter ramps and sequential offset searches take 60 to 80 minutes on two cores.
     - CI time
     - The ramps run in parallel under signoff, and planted faults aim at short benches.
     - CI time in the README

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A near-Nyquist sine slews the inputs of the large preamplifier pairs, and their gate
       capacitance pushes charge into the ladder taps. With fixed taps in the model, no row sees it.
     - SNDR near Nyquist
     - The case held: tap 8 moved 113 mV and 32 words gave 20.8 dB. Each tap now carries 1 pF of MIM,
       which holds tap 8 within 11 mV.
     - ``power`` bench drives the sine on transistors, held by the project's rows ``tap_kickback``
       and ``sine_sndr_transistors`` (stretch); the model's tap coupling is pending with the model
   * - S2
     - The macro has no output clock, and D changes 3.6 to 6 ns after the rising CLK edge, so a user
       capturing on the rising edge can take a half-changed word.
     - wrong words with READY high
     - D and READY are captured on the falling CLK edge, as the datasheet says.
     - ``ramp`` bench prints setup and hold of D and READY to that edge at every corner, held by the
       project's rows ``output_setup`` and ``output_hold``
   * - S3
     - During a slow supply ramp with PD low, BIASOK rises near 1.2 V and READY follows while VDD is
       still below the converter's range.
     - READY high with codes invalid
     - A supply-level detector in the back end's reset.
     - pending: the detector and a slow-ramp case are not built yet
   * - S4
     - BIASOK can rise early while the reference is still settling, and a PD pulse of a few ns may
       not clear BIASOK before VBN restarts from ground.
     - READY high with codes invalid
     - PD forces BIASOK low at once (a NOR with PD), and the reference must settle within 55 ns of
       BIASOK rising.
     - ``startup`` bench, held by the project's rows ``bias_settle_after_ok`` and
       ``bias_pd_pulse``
   * - S5
     - After BYP falls at ss, the fifteen tails and headers switch together and disturb VBN, and no
       bench checks READY after a BYP change away from typical.
     - READY high with codes invalid
     - The case held in another form. Leaving bypass dipped VBN, which pulled BIASOK low and reset
       the back end, so READY stayed low for a whole wake-up. The BIASOK pull-down is now long and
       ignores the dip. The ``wake`` bench toggles BYP both ways at every corner and counts wrong
       READY-high words; MODE = 8 is set from ss, where entering bypass takes 7 words to recover.
     - ``wake`` bench at every corner, held by the rows ``wake_valid`` and the project's
       ``mode_margin`` (at least 2 READY-low words after the last wrong one)
