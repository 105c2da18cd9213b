Design review findings
======================

Before any circuit was drawn, the plan was checked by reading and hand calculation against the specification's rows. Each finding below came with a concrete failing case, and each was fixed in the plan before design. The last column names the run or test that shows whether the fix holds, and the results table of the README gives the figures that those runs printed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Typical corner, 20 ohm, 1.5 V. A class-AB stage at 1 mA per device with a 25 MHz crossover has 12 to 39 ohm of closed-loop output impedance at 20 MHz, so 40 mA of ripple current gives 86 to 150 mV rms at the output.
     - breaks tracking
     - Hysteresis of +-3 mA and a loop delay of 4 ns (6 ns slow) keep the op-amp current near 20 mA peak to peak at 30 to 50 MHz. The output stage is sized for +-25 mA at 1.2 mA quiescent, and capacitors across the upper feedback resistors raise the feedback factor above 20 MHz. Targets are 70 mS of gm2, 100 MHz crossover and 4 ohm at 40 MHz.
     - envelope bench (tracking_mv), op-amp output impedance and square-wave block benches
   * - 2
     - Fast corner, vout 1.0 V. The inductor slope of 2.6 mA/ns needs 56 to 81 V/us at the output gates, and a 150 uA tail into 9 pF gives 17 V/us.
     - breaks tracking
     - A 0.4 mA tail into about 3 pF gives at least 60 V/us. The quiescent budget rises to 2.5 mA.
     - square-wave block bench, envelope bench (tracking_mv)
   * - 3
     - Loop bench at 10 ohm and 1.5 V needs 150 mA, and the NMOS switch adds a DC path through the inductor. The op-amp saturates and the loop gain never crosses 0 dB.
     - phase margin never measured
     - The 10 ohm returns to a bench source at the output's DC level and a 1 uF bench capacitor blocks the inductor's DC path. The op-amp carries only its own current.
     - loop bench (phase_margin_deg)
   * - 4
     - Offset bench with no load. The unloaded second stage and the Miller capacitor hold the output gates still, and a 1 mV residual gives 0.7 mV at the comparator against 3 to 4 mV of comparator offset. A 20 ohm load gives 20 times more.
     - breaks offset
     - In calibration the Miller branch opens and the output is loaded with 100 ohm, so the residual integrates on the output gates with a read gain of at least 30 mV per mV under any PA load.
     - offset bench (offset_mv, unloaded), envelope bench (trim_code at 20 ohm)
   * - 5
     - Every corner. With the sense resistors returned to vss the comparator's inputs sit at 2 mV to 0.2 V while the cross-coupled load holds the pair's drains near 0.8 V, so the pair is in triode at its decision points.
     - risk to thresholds
     - Both sense resistors return to one node held about 0.9 V above vss.
     - comparator block bench, envelope bench (switching_mhz)
   * - 6
     - Fast corner, 3.6 V. The NMOS body diode pulls sw to -0.7 V in each dead time while the PMOS gate sits at vdd, so the gate sees up to 4.3 V against a 3.3 V rating.
     - reliability risk
     - The supply range stays. The envelope bench prints the peak gate-source and gate-drain voltages of both power devices, and the datasheet states the overstress.
     - envelope bench (vgs_p_peak_v, vgd_p_peak_v, vgs_n_peak_v, vgd_n_peak_v) at the fast corner
   * - 7
     - The efficiency sweep at 1.2 V mean puts inp at 0.35 V, and at 1.7 V mean vout peaks at 2.2 V, outside the first plan's op-amp ranges.
     - risk to the model's sweeps
     - The op-amp is specified for inputs of 0.35 to 1.1 V and outputs of 0.7 to 2.2 V, and the model's block runs cover the same span.
     - `make sweep-eff`, recorded in doc/sweep_eff.md (clean clone of commit 3702d3d). The transistor checks at 10 ohm and a 1.2 V mean (vout 0.7 to 1.7 V) and at 30 ohm and a 1.7 V mean (1.2 to 2.2 V) gave 63.2 and 68.9% at typ, 0.7 and 0.3 points above the model. The op-amp's block runs of the model's fit are at vout 1.5 V only.
   * - 8
     - Fifteen envelope runs, three model runs, fault runs and 24 offset runs at 5 to 12 minutes each take CI to 35 to 50 minutes on 8 cores.
     - risk to the 30-minute aim
     - The envelope timeline is cut to 11.5 us with two envelope periods measured, one slow-corner envelope run is timed against 3 minutes, and the planted circuit faults aim at the short rows.
     - CI duration and the timed slow-corner envelope run, both in the README (the slow run took 13.6 minutes against 3)

Review of the revision after the first circuit
----------------------------------------------

The first circuit worked at every corner but missed the tracking row, and its loop bench, run with the load removed, showed the idle op-amp close to oscillation. The revised plan (a tracking bias owned by the logic, an idle damper and an earlier NMOS turn-on) was checked the same way, by reading and hand calculation. The findings below changed the plan again before the revision was built.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - Switcher disabled, no PA load, vout 1.5 V. The idle inductor resonates with about 5 pF on sw near 70 MHz, and just below that the op-amp sees a large capacitor. The first circuit gave 27.6 deg at typ, 26.2 at slow and 22.0 at ss with bcs passives, which the loop bench's 10 ohm had hidden.
     - breaks phase margin
     - The damper, a transmission gate with about 450 ohm in series, joins sw to vout while the switcher is disabled. The loop bench adds the disabled cases at quiescent bias, unloaded and at 10 ohm, and the quiescent bench fits the inductor.
     - loop bench (phase_margin_deg, six disabled cases with the 27 others). On the schematic the disabled cases gave at least 75.2 deg at fast, 76.6 at typ and 76.4 at slow. In the sign-off run of the clean-clone CI, op-amp extracted, the worst of all 33 cases was 66.9 deg at typ, 67.7 at slow and 66.1 at fast.
   * - 10
     - Slow transistors with bcs passives have the smallest Miller capacitor with the slowest mirror poles. The first circuit gave 59.3 deg there at 10 ohm and 22.0 deg unloaded.
     - risk to phase margin
     - ss with bcs and ff with wcs join the crossings that are run before the corners close, on every block's shortest bench.
     - `make crossings`, recorded in doc/crossings.md with the loop bench included. The smallest phase margin there was 58.8 deg at ss with bcs passives (switcher disabled, unloaded, vout 2.0 V), and no figure missed its bound.
   * - 11
     - ff, 3.6 V, 85 C. A bias step alone (class AB three times, tail one and a half times) leaves the output impedance near 44 to 53 nH and the ripple near 51 to 55 mV, because gm2 grows slowly with current at +-10 mA and beyond.
     - breaks tracking
     - The tracking bias triples the class-AB current and the tail, the output devices are halved, and the NMOS gate's Miller current returns into the output-side cascode's source, so the output impedance no longer follows the Miller capacitor.
     - opamp_square at fast gave 33.6 mV rms against the 35 mV target (schematic). In the sign-off run the envelope bench gave 25.1, 21.3 and 30.2 mV of tracking error at typ, slow and fast with the op-amp extracted, and at most 30.7 mV over every envelope run.
   * - 12
     - An 8 mV offset trimmed at one bias leaves about 1.8 mV at the other, and a rise of en_sw after done would run the switcher on a code found at the other bias.
     - breaks the trim range, risks offset
     - The DAC cells step with the tail, and cal_sar registers en_sw as boost, changes it only between searches, searches at the bias that tracking uses, and searches again before it raises sw_en when en_sw rises after done.
     - logic bench (301 cases, 0 failures, 0 unknown outputs, with en_sw high from reset, rising after done, falling while tracking and toggling during a search); the envelope bench's offset_tracking_mv gave 0.08 to 1.15 mV over the nominal and mismatch runs of the sign-off run.
   * - 13
     - ff, 3.6 V, vout 0.7 V. The op-amp current must ramp at up to 2.9 mA/ns, so the output gates must move at 70 to 140 V/us, and a slewing first stage falls about 13 mA behind the inductor.
     - risk to tracking
     - The tail steps to three times at tracking bias, and the square-wave bench checks that each input device keeps at least 5% of the tail.
     - opamp_square at fast and vout 0.7 V gave a smallest share of 40% (schematic).
   * - 14
     - sw falls at about 19 V/ns with 100 mA into 5 pF, faster than any sense of sw can turn the NMOS on, so the body diode conducts on every falling edge near -1.4 V.
     - minor, wrong overstress figure
     - The NMOS turn-on follows the PMOS gate's threshold crossing after a short delay, with a sense of sw as a backstop.
     - power_loaded gave 0.32, 0.35 and 0.33 ns of diode conduction per falling edge at typ, slow and fast (0.89 to 0.96 ns before); in the sign-off run the envelope bench gave 0.23 to 0.38 ns per falling edge (diode_ns) and 0.90 to 1.14 ns per rising edge (diode_rise_ns).
