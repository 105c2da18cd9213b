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
     - Since finding 29 the logic searches at both bias levels and keeps a code for each. The logic bench covers both searches, en_sw rising after done, falling while tracking and toggling during the searches.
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

Review of the revision after the specification was built
--------------------------------------------------------

With every row of the specification met and both sign-off configurations passing, the plan was revised for the gate stress of the power stage, the loss budget, the modes of a radio (sleep, wake and bias changes) and the run time. The revision and the circuit were read against the specification by hand calculation, which gave findings 15 to 19. Finding 20 comes from the circuit's own record of the offset after a bias change. Every fix below is in the plan, and findings 18 and 20 and the sleep pulse of finding 17 are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Typical corner, tracking bias, envelope peak (vout 2.0 V, about 90 mA in the inductor at its valley), every rising edge of sw. Once the NMOS channel lets go, 90 mA pulls the 5 pF switch node from -0.15 V to -0.4 V in about 14 ps, while the PMOS turn-on chain moves by 100 to 150 ps over the corners. A late turn-on lets the body diode conduct again (vdd + 1.25 V or more across the PMOS oxide), and an early one overlaps the switches for about 150 ps at about 0.4 A, which costs 5 to 6 mW at 28.5 MHz, more than the 3.6 mW of diode loss it saves. Pre-biasing gp at vdd - abs(Vtp) removes only abs(Vtp) from the stress and leaves about 0.5 mA flowing in every NMOS phase.
     - breaks the gate-stress target, or costs 5 to 6 mW
     - The rising edge's dead time is closed-loop. A sampling capacitor reads whether gn had left before gp arrived on each rising edge and shares its charge with the control node of a current-starved stage ahead of the taper, which moves the PMOS turn-on by a few picoseconds an edge. It settles in about 15 edges with a few tens of picoseconds of overlap. The gate order is read rather than a dip of sw, because a dip that a latch can see is already the overstress (see the design note on the rising-edge handover). The falling edge starts the NMOS from the PMOS driver's first stage.
     - envelope bench (gate_excess_v, diode_rise_ns and rise_charge_nc, the supply charge of a rising edge) at every corner
   * - 16
     - Slow corner (-20 C) for the clamp and fast corner (85 C, 3.6 V) for the loss. One schottky_nbl1 cell of the kit (0.3 by 1 um, 1360 ohm in series, a parasitic PNP to the substrate) carries about 25 uA at 0.4 V when cold, so about 5000 cells would be needed to hold sw at -0.4 V with 100 mA. When hot they leak about 3.3 mA while sw is high (4.9 mW) and add about 6 pF to sw (1.1 mW).
     - the clamp fails, and costs about 6 mW at fast
     - The Schottky clamp is dropped from the plan. Findings 15 and 17 keep the body diode from conducting.
     - none needed
   * - 17
     - Any corner, en_sw or en falling while tracking at vout 2.0 V into 20 ohm (110 mA), which a radio does every frame. Both gates turn off together and the damper takes only about 7 mA, so the NMOS body diode carries the inductor current down at (vout + 1.25 V) / L for about 34 ns (60 ns at 10 ohm). For all that time gp sits at vdd and sw at -1.25 to -1.7 V, 25 to 45 times the diode time of one edge, and the envelope bench read the gate peaks only during the sine.
     - gate stress of vdd + 1.3 to 1.7 V once a frame, with no bench
     - Every stop of the switcher ends in the NMOS phase with the NMOS held on. After en falls the NMOS is held for a fixed time from an RC in the dead-time buffer, since the current decays without reversing (at most 76 ns). After en_sw falls the op-amp still holds vout, so the NMOS is released when its current reaches zero, sensed on sw, with a timer of about 250 ns as backstop. The damper closes with the stop, while the NMOS holds sw near vss, and so already damps the switch node at the release. The hold after en falls uses the same comparator until the sleep mode is built.
     - envelope bench (gate_excess_v) over the whole run, with en_sw falling at its end, at every corner. The sleep pulse after done that also covers the stop on en is not built yet.
   * - 18
     - (a) The clock stopped in sleep, as a system on chip does, or en low for less than two clock cycles. A synchroniser never sees en low, so sw_en rises with en while the bias and the comparator are still starting, and a comparator resting high holds the PMOS on and takes vout towards vdd with a 50 ns time constant. (b) en falling during the search. The remaining bits are decided by an unbiased comparator, and a wake without a search keeps that code.
     - the switcher starts before any bias exists, or a wrong trim code is kept
     - en is an asynchronous clear like rst_n. Its fall clears a ready flop and, while done is low, returns the search to its start. ready rises only after a synchronised wake count, and sw_en = done & ready & boost & en_sw & en.
     - not built yet. It is to be covered by the logic bench (the clock stopped across sleep, a one-cycle en pulse, en low at each search step, a reset pulse in sleep) and the envelope bench (wake_us).
   * - 19
     - The sum of the sign-off's simulation times against the 150-minute budget. Calibration costs about 8 s of simulation per microsecond. One measured envelope period, the sine 0.25 us after done and KLU take an envelope run from about 480 s to about 265 s, about 65 minutes over 18 runs. A separate sleep bench would add about 12 minutes, and a second search at start-up about 54 s in each of 45 whole-circuit runs (40 minutes), so the sum would stay at 170 to 210 minutes.
     - run time over its budget
     - Keep one search, with the trim DAC's reference scaled with gm1 (finding 20), fold the sleep pulse into the envelope run in place of the switching before the sine, and measure one envelope period. Each bench still runs its own simulations, so the model bench keeps its own transistor run.
     - the sum of the sign-off's simulation times and the CPU time of .ci/run, recorded for each clean-clone run. The clean-clone run of commit 9db104d, which stopped after its first configuration, used 154.0 minutes in 71 simulations and 157.7 minutes of CPU, with nothing else running (218 minutes in 56 simulations in the run of 592adb4, before this revision).
   * - 20
     - Any corner with an untrimmed offset near 6 mV, a search at tracking bias, then en_sw falling. The DAC current steps three times with the tail (finding 12) but gm1 only about 2.1 times, so one code's weight at the input differs by about 1.4 times between the bias levels, and the code found at tracking bias leaves about 1.7 mV at quiescent bias, over the specification's 1.5 mV.
     - offset over the specification's limit after a bias change
     - The trim DAC's reference steps with gm1 instead of the tail current, so one code holds within 5% at both bias levels at every corner.
     - Built otherwise, as finding 29 gives. The offset bench reads the offset at both bias levels at every corner and mismatch sample, and its quiescent read after en_sw falls has a row of the project's own (offset_bias_change).

Review of the built handover and stop
-------------------------------------

The circuit with the closed-loop handover and the stop in the NMOS phase was then read against the plan on its own sign-off run, from a clean clone of commit 4fc1563. The readings covered the waveforms of the 10 ohm and 2 MHz envelope runs, a stop at a low output level, the run time of every simulation and the design notes, and gave findings 21 to 23. A second reading of the revised plan, aimed at failures at the limits, on errors and at changes of mode, gave findings 24 to 28. Every fix below is in the plan, and no requirement was eased. The last column names the run that covers each finding, or the part still to come that will.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 30 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - Any corner, en_sw falling with vout below about 1.8 V. The zero-current comparator trips about 5 mV early to cover the 3 ns of the latch and the NMOS driver, a lead that suits the test envelope's stop at 2.0 V, where the inductor current falls at about 2 V/uH. At a lower vout the current falls more slowly, as vout / L, and the NMOS lets go while current still flows, which the body diode then carries. The sign-off's own waveforms show a release at +3.2 mA at slow into 10 ohm (vout 0.75 V, sw at -0.51 V, 0.50 V of gate excess) and at +5 mA at fast with the 2 MHz envelope (vout 1.14 V, sw at -0.41 V, 0.41 V). A stop at vout 0.83 V into 15 ohm at typ reached 0.98 V another way. en_sw fell 0.5 ns into a short PMOS phase, the comparator, biased only from the start of the hold, took the still-high sw for zero current, and the gn-high condition was already met from the NMOS-heavy cycles before (duty about 0.25). The NMOS let go at 52 mA 2 ns after it came on, and the body diode freewheeled for 29.7 ns with sw down to -0.98 V and gp at vdd. The gate-stress row saw none of this, because the test envelope always stops at its 2.0 V peak.
     - 0.41 to 0.98 V of gate excess and up to 30 ns of body-diode freewheel once a frame, at every stop below the envelope's peak
     - Every stop keeps the gate row's 0.4 V at any output level from 0.8 to 2.1 V, into 10 to 30 ohm, and from either phase. The comparator decides only after it has settled in the hold with the NMOS on, whatever the phase and duty before the stop.
     - The stop bench (row stop_gate_stress) stops the switcher 3 ns into an NMOS phase and 0.5 ns into a PMOS phase at 0.8, 1.2, 1.6 and 2.1 V into 10 and 30 ohm, and the rows gate_stress_10ohm and gate_stress_2mhz hold the envelope runs at 10 ohm and 2 MHz to 0.4 V. The comparator now counts gn only from the hold's start, a replica of the NMOS gives it a lead of vout / L, and a snubber closes from its decision (the design note on the stop released with current flowing below the 2.0 V stop). In the sign-off run of a clean clone of commit 17bfd8e the stop bench gave 0.32, 0.24 and 0.37 V at typ, slow and fast, the 10 ohm runs 0.32, 0.29 and 0.34 V and the 2 MHz runs 0.16, 0.15 and 0.18 V, and the crossing record of commit a8cb1b7 gives the stop bench 0.24 to 0.37 V over the eight corners and crossings.
   * - 22
     - The clean-clone ``.ci/run`` of commit 4fc1563 on the 8-core machine took 42.6 minutes and 244.6 minutes of CPU, up from 205 minutes, and its 74 simulations added up to 241 minutes. The envelope's 15 runs took 122 minutes, the offset bench's 24 runs 61 minutes (put down to a 2 ns step limit, which in fact loosened the step from the 1 ns print step), the model's three corners 44 minutes with its block runs in series and a power fit 40 periods long, and the loop bench with a fault 14 minutes. Limited to two cores, the same commit passed in 147.8 minutes with 278.3 minutes of CPU, and the planned modes and drawn cells add more.
     - on a two-core machine CI runs past its 120-minute limit, so nothing lands
     - The CPU time of ``.ci/run`` is held to 170 minutes on the 8-core machine before any bench or cell is added. The causes that the step limit and the long fit covered up are mended, and benches leave out idle blocks where a figure does not move. Each bench still runs its own simulations, with no cache.
     - the CPU time of each clean-clone ``.ci/run``, recorded in the README's results with the machine's load and the sum of the sign-off's simulation times. The run of commit 6f3d1ba took 105.7 minutes of CPU and 101.2 minutes of simulation in 74 runs, with both configurations at SIGNOFF PASS.
   * - 23
     - The model's design sweep found that a class-AB current of 0.6 times today's gains about 1.1 points at every corner, and on transistors at typ it gained 0.58 points with at least 58.7 degrees of phase margin. The point was taken back because the planted halved bias-diode fault then drew 2.65 mA, under the quiescent row's 3 mA, so the row no longer caught it.
     - the design is held back for the sake of a test
     - The better class-AB point is kept, subject to finding 28, and the op-amp's fault is planted anew as another slip that a designer could make, caught by a short row and still moving a figure of the model.
     - The class-AB point of 0.6 is kept (XM3 at 4.8 um, commit eb51701), and the envelope bench gained 0.75 to 0.80 points at typ, slow and fast. The op-amp's fault is now a narrowed switch in the cascode Miller branch, which the phase-margin row catches at typ, slow and fast and which moves the model's crossover parameters (Averaged model, section "The fault that moves the model").
   * - 24
     - en falling while tracking at vout 2.2 V into 10 ohm (220 mA). The bias collapses and nothing holds vout, so with the NMOS held the current decays with a time constant of about 76 ns (1 uH over 10 + 1.571 + 1.62 ohm) and never crosses zero. The backstop of about 250 ns then lets the NMOS go with current still flowing, which the body diode takes with gp at vdd, and a lead that follows vout / L shrinks as vout collapses. A block deck of the dead-time buffer, power stage, damper and inductor into 10 ohm, with nothing else on vout (1.57 V and 157 mA at typ), released the NMOS 207 ns after en fell with 11.6 mA still flowing. sw fell to -0.68 V, and the gate excess was 0.68, 0.73 and 0.62 V at typ, slow and fast.
     - 0.62 to 0.73 V of gate excess at a stop with vout unsupported
     - The hold lasts until the current has decayed to about 1 mA, the current that the damper takes with sw above -0.4 V (about 0.41 us at the shortest time constant). The stop bench includes stops with vout left to the load alone.
     - The stop bench's cases at 2.2 V into 10 ohm and 1.5 V into 20 ohm leave vout to the load from the stop on. The comparator's static trip now sits about 2 mA late and its lead vanishes with vout, so it waits, and the backstop, now 0.5 us at fast_cold to 1.4 us at slow_hot, ends the hold with under 0.3 mA flowing (the design note on the stop released with current flowing below the 2.0 V stop). In the runs that made the crossing record of commit a8cb1b7 those four cases end at the backstop with at most 0.30 mA flowing at every corner and crossing, and the stop bench's worst case there is the NMOS's own drop at about 230 mA at the start of the 2.2 V stop (0.37 V at fast).
   * - 25
     - In the crossing record the envelope runs on nominal devices track with 4.20 mV of input offset at slow_hot (ss, 3.0 V, 85 C, vout 5.72 mV below env), 2.90 mV at fast_hot_low and 2.15 mV at fast_cold, against 0.22, 0.82 and 0.18 mV at typ, slow and fast. Neither a row nor the record's misses holds the figure. opamp_cal's balance point moves as well, to +1.60 to +2.80 mV at slow_hot and -2.78 to -2.98 mV at fast_cold. The trim is not the cause. At slow_hot with the load at 1 Mohm the same deck lands on the same code (29) and tracks with 0.11 mV, and the offset bench there trims to 0.70 mV on nominal devices and to 0.18 and 0.34 mV at mismatch samples 1 and 4. The error comes with the load current that the op-amp carries while the switcher runs, against the op-amp's DC gain at that crossing.
     - 4.2 mV of offset while tracking into 20 ohm at slow_hot on nominal devices, over the specification's 1.5 mV inside the specified range
     - The tracking loop's DC error is found and mended in the circuit. The offset while tracking gets a row of its own on the envelope bench's runs, and the crossing record bounds it, the DC error and the offset bench's figures, with every miss listed.
     - Still to come. An offset_tracking row on the envelope bench, and bounds on it in the crossing record. Neither is built yet.
   * - 26
     - The envelope run at fast_cold (ff, 3.6 V, -20 C) stops at its 2.0 V peak into 20 ohm with 0.53 V of gate excess, 4.13 V from the PMOS gate to its drain, against 0.18 V at fast. A stop bench run only at typ, slow and fast would not see it, and the crossings were only required to run to their end.
     - a measured miss of the gate limit can close without being listed
     - The stop bench runs at the crossings as well, and the gate rows are held at every crossing, with their misses listed.
     - ``make crossings`` runs the stop bench with the other benches, and the crossing record holds its gate_excess_v and the envelope bench's to 0.4 V at every crossing and lists each miss. The record of commit a8cb1b7 lists no gate miss: the envelope bench's gate excess is 0.12 to 0.22 V over the eight corners and crossings (0.12 V at fast_cold), and the stop bench's 0.24 to 0.37 V.
   * - 27
     - Slow corner, 20 ohm. en_sw falls at the 2.0 V peak, and the op-amp alone must then carry 100 mA against its limit of 76 to 77 mA at slow. vout sags while env keeps moving and inp - inn reaches about 0.2 V, where a residual of 1.5 mV cannot be read.
     - the planned offset after en_sw falls cannot be measured in the envelope run
     - The offset bench, unloaded and with env at DC, holds en_sw high from reset and lowers it before done. The bias changes only between searches, so the search runs at tracking bias and the offset is read after it at quiescent bias, with the switcher never started. The offset row then reads the offset after a bias change, and the envelope bench drops the figure.
     - The offset bench holds en_sw high from before reset, lowers it after done and raises it again, and offset_mv is the worst of the reads at tracking bias, at quiescent bias and at tracking bias again.
   * - 28
     - The loop bench's smallest margin is 58.8 degrees at slow_bcs (switcher disabled, no load, vout 2.0 V). At typ the class-AB point of 0.6 took the smallest margin from 66.9 to 58.7 degrees, and the same shift leaves about 50.6 degrees at slow_bcs, while the design sweep's opamp_zout gives 54.8 degrees at slow for the point. A copy of commit 4fc1563 with the bias cell's XM3 at 4.8 um gave 49.6 degrees in the idle unloaded cases at slow_bcs, 58.9 at slow and 59.7 at typ.
     - 49.6 degrees at slow_bcs, under the specification's 50
     - The point of 0.6 is kept only with at least 55 degrees in every loop case at every corner and crossing. Otherwise the class-AB current goes to 0.8 times today's (57.9 degrees at slow in the sweep, 0.5 to 0.6 points gained).
     - The loop bench at each corner and crossing (``make sim BENCH=loop``) gave 49.6 degrees at slow_bcs and 54.7 at fast_hot_low with the Miller capacitor at 4 pF, and at least 59.3 degrees in every case with it at 5 pF, the point kept. The crossing record of commit a8cb1b7 holds every loop case to 55 degrees at every corner and crossing, and its smallest margin is 59.1 degrees at slow_bcs.
   * - 29
     - ss, 3.0 V, 85 C. The code found at tracking bias left up to 2.29 mV at quiescent bias after en_sw fell.
     - offset over the specification's 1.5 mV
     - A search and a code at each bias level.
     - offset bench and crossing record
