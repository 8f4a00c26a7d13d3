Design review table
===================

Each finding of the design reviews of the receiver's plan, with the failing case, its
severity, the fix in the project (or the reason there is none yet) and the test or run that
covers it. Where the part that would show a fix does not exist yet, the entry names its row of
``signoff/pending``. A serious finding breaks a binding row or a check when it is left alone; a
minor one costs time or clarity.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Two opposite diodes on one node fed through R_B sit I_b·R_B below VB, so a 200 mV
       carrier never crosses the threshold.
     - serious
     - A balanced complementary pair: ``XMDN`` onto DETP, ``XMDP`` onto DETN, both followers
       (no plate current); a replica pair, its gates v_thr over and under VB, gives REFP and
       REFN; the comparator sums (DETP − REFP) and (REFN − DETN) at Z.
     - signoff ``lvs``; ``tests/test_proof.py::test_detector_step_and_sign`` and its planted
       polarity swap; signoff ``spec`` decode_200mv at the sf and fs corners
   * - R2
     - PRBS7 opens with six zeros, so a receiver that holds WAKE low is credited early.
     - serious
     - The start-up bench sends 1010 from EN's edge. ``cuasize.measure`` credits the receiver
       only at a correctly received one-bit after which every bit is valid, and times it from
       EN's crossing of half the supply to WAKE's rise for that bit; a receiver that never
       becomes valid prints no t_start_ns, which fails the row.
     - ``tests/test_measure_startup.py`` (readiness inside a run of zeros, a glitch after the
       first valid bit, 999 and 1001 ns, a dead and a stuck WAKE); signoff ``spec`` startup at
       all 11 corners (430.6 to 814.6 ns, the worst at ss_m40, in the CI of f15f55e); the ``enable_device_open`` fault in signoff
       ``faults``
   * - R3
     - A plate amplitude read against VB, or set by a small-signal calibration, lands on the
       wrong side of 200 mV; a calibration can undo a plate fault.
     - serious
     - plate_mv is half of each carrier cycle's peak-to-peak at RX over settled one-bits, each
       peak refined by the sinusoid of the carrier's frequency through it and its neighbours
       (exact for a steady carrier at any step under half a period), with no reference to VB. The decode bench sets its drive by
       three carrier-on lead-ins read the same way, aiming at 0.99 · vpk, and bounds the drive to
       1.5 times the sizing's prediction. The bench reads only RX and WAKE.
     - ``tests/test_measure.py`` (plates at 199.9 and 200.1 mV, and 549.9 and 550.1 mV, at
       steady 0.4 ns and uneven steps up to 0.5 ns); ``tests/test_decode_bench.py``
       (the deck's reading against plate_mv); signoff ``spec`` rows plate_200mv and plate_max;
       the ``bias_res_shorted`` fault in signoff ``faults``
   * - R4
     - The clamped nodes recover at the bleed current, over 1 µs at ss_m40.
     - serious
     - Each clamp holds its node on the side its follower recovers fast; the pMOS half is
       released by a delayed EN2, Z by a second delay; VB comes from a mirror at twice the
       reference; t_su carries the clamp and delay terms.
     - ``tests/test_proof.py::test_startup`` at tt_27;
       ``tests/test_startup_supply.py::test_start_up_against_the_equation`` (617.1 ns from
       signoff's extracted run at tt_27 against t_su of 666.6 ns); signoff ``spec`` startup at
       ss_m40, 814.6 ns, in the same run as R2. With the resistors at temperature the own run at
       ss_m40 gives 815.5 ns (``doc/budget.md``)
   * - R5
     - A DC point at EN low reads leakage even with the power-down switch bypassed.
     - serious
     - The supply bench is one transient from the power-down operating point: EN rises, 1 µs of
       1010, 0.5 µs without carrier, EN falls. i_active is the larger mean of the two enabled
       windows, from the enable edge; i_pd is the mean over the last 300 ns of 1 µs after EN
       falls. That window is not settled: the comparator's pMOS mirror nodes still rise toward
       their rest, so i_pd (28.9 nA at tt_27) reads far above the 0.33 nA of the schematic's
       operating point with EN low, and bounds it from above.
     - the ``pd_switch_bypassed`` fault in signoff ``faults`` (2743 nA at tt_27); signoff
       ``spec`` i_active (51.9 to 82.6 µA, the worst at ff_85) and i_pd (16.3 to 45.1 nA, the
       worst at sf_85) in the same run as R2; ``tests/test_startup_supply.py`` (i_active against
       the equation at tt_27, the operating point against a hand sum of the leakage, and the
       bench's i_pd against that sum, an expected miss)
   * - R6
     - Sizing that runs a simulator breaks its budget; the device data had no source.
     - serious
     - ``cuasize size`` runs no simulator; ``cuasize characterise`` writes the committed
       ``cuasize/data/devices.json``. The trnoise source is sized by a step of its own:
       ``make noise`` extracts the layout, ``cuasize noise`` runs the noise bench at every
       corner and writes ``build/scrfi_rx/noise.json``, and the decode bench is rendered again
       with the largest input-referred noise.
     - ``tests/test_devices.py`` (committed data against a fresh extraction at tt_27);
       ``tests/test_noise.py::test_trnoise_of_rc_against_kt_over_c`` (the source's output
       against kT/C through 10 kΩ and 1 pF); ``tests/test_noise.py::test_trnoise_of_detector_against_noise_at_tt_27``,
       an expected miss: the followers rectify the noise that the source puts on the plate
   * - R7
     - signoff runs mismatch samples at the typical corner only, so the threshold plus 3σ at
       85 °C is never simulated.
     - serious
     - The threshold bench holds the carrier at each step of a bisection and reads the plate
       where WAKE first rises. threshold_mc takes 30 samples at tt_27 in every CI run, the
       stretch row threshold_corners every corner without mismatch, and ``make mc`` 300 samples
       at tt_27 and at the two corners of greatest threshold, chosen from threshold_corners.
     - signoff ``spec`` threshold_mc (198.4 mV in CI of b9e9e0a) and threshold_corners
       (97.1 to 142.4 mV); ``doc/mc.md`` from ``make mc`` of b9e9e0a: mean plus 3σ 192.6 mV at
       tt_27, 223.8 mV at ff_85 and 210.4 mV at fs_85, yields of 99.7, 97.3 and 99.7 %
   * - R8
     - A met row is re-added to the open list and CI stays green.
     - serious
     - ``cuasize/pending.py`` reads the history of ``signoff/pending``; a removed row, or an
       item of it, that comes back fails; a shallow clone fails.
     - ``tests/test_pending.py``
   * - R9
     - A fault with no build judges the unpatched circuit; a dead WAKE crashes the measure.
     - serious
     - Each fault rebuilds what its patch touches (``make netlist layout`` or ``make layout``).
       ``cuasize.measure`` reads a WAKE without edges as a valid waveform whose every one-bit
       (or zero-bit) is wrong, and exits non-zero only on a missing, garbled or truncated file.
     - ``tests/test_measure.py`` (stuck low and stuck high, missing, extra and late edges, bad
       files); the decode faults in signoff ``faults``; the other faults: pending
       ``unbuilt:faults:*``
   * - R10
     - The shield rule fails at RX's via landings, so every correct layout fails.
     - serious
     - RX runs on met2 between VSS met2 tracks over a VSS met1 shield and leaves it only at its
       columns down to XRB, XMDN and XMDP. ``make layout-rules`` leaves out a window around each
       via1 landing on RX, reaching 0.225 µm past the cut (RX's met1 around the cut, via.5a, and
       met1 spacing, m1.2); outside it, RX's met2 must lie over VSS met1 by 0.085 µm (via.5a).
     - ``tests/test_layout_rules.py`` (the built layout, a case with a landing, the shield at the
       window's edge and one grid step outside it); the ``shield_missing`` and
       ``guard_ring_missing`` faults in signoff ``faults``
   * - R11
     - The committed LEF carries a generated-file line that Magic's lacks.
     - serious
     - ``make layout`` prepends the same line to the built LEF; ``cuasize views`` writes the
       symbol and the Verilog model with their generated-file lines, in the build and in views/
       alike.
     - signoff ``rebuilt`` in CI (the LEF, the symbol and the Verilog model)
   * - R12
     - The kit's fully-on nfet_g5v0d10v5 gives negative thermal noise, so trnoise is undersized.
     - serious
     - The noise bench writes every spectrum in V²/Hz (``set sqrnoise``; as densities a
       negative generator reads NaN). Each negative channel noise is replaced by 4kT·g_ds
       through the transfer of a 1 PΩ sense resistor across the same drain and source, and
       counted as noise_replaced; a NaN, or a negative generator of another kind, fails.
     - ``tests/test_noise.py::test_negative_channel_noise_is_replaced_and_counted`` and
       ``::test_nan_noise_fails``; signoff ``spec`` noise_det at every corner, whose post log
       names each replacement (three at every corner on the extracted layout)
   * - R13
     - Some 170 runs at the prototype's length put CI over 60 minutes on two cores.
     - serious
     - Shorter benches; the coarsest time step that changes no figure; proof tests at tt_27
       only; CI timed by stage.
     - ``doc/budget.md``; ``tests/test_proof.py::test_time_step``
   * - MIM plate
     - A MIM's top plate is reached from met4.
     - minor
     - Routing uses met1 to met4.
     - signoff ``drc`` and ``lvs``

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - case 1
     - A rail-to-rail driver puts 0.55 V on the plate; at the plan's bleed the step takes
       longer than a bit to fall and a single zero between ones is lost.
     - serious
     - The largest plate amplitude is read from the binding row decode_max. The followers'
       drains are clamped v_clamp beyond their rest, so the 550 mV step falls from about the
       clamp, not from some 300 mV a half; the sizing predicts WAKE's fall at 550 mV, with the
       comparator and buffer, and holds it under half a bit and the DCD under dcd_max.
     - ``tests/test_proof.py::test_single_zero_at_vpk_max`` at the slowest corner;
       ``tests/test_sizing.py`` (both amplitudes from the limits file, the DCD just past and
       inside its limit); ``tests/test_delays.py`` (the predicted delays against the extracted
       runs at tt_27 and ss_m40); signoff ``spec`` rows decode_max, plate_max and dcd_max at
       every corner
   * - V1
     - 96 decode runs at 0.25 ns take some 91 CPU-minutes, CI near 65 minutes on two cores.
     - serious
     - Peaks are read by interpolation; the step is chosen again by the time-step test; each run
       starts from the operating point, saves only the nets it reads, and calibrates with alter
       so the circuit is loaded twice, not five times.
     - ``tests/test_decode_bench.py`` (the step against 0.05 ns); ``doc/budget.md``
   * - V2
     - Under enable_device_open the start-up bench has no decode run to take its drive from.
     - serious
     - The coupler and the calibration are macros of ``cuasize/templates/benches/drive.j2``,
       which every driving bench runs itself: the decode, threshold, start-up and supply benches.
     - the ``enable_device_open`` fault in signoff ``faults``: the start-up bench runs alone on
       its copy, calibrates its own drive and gives no t_start_ns, so startup_at_tt_27 fails
   * - V3
     - The largest amplitude derived from the coupler gives 0.21 V while the rows judge 0.55 V.
     - serious
     - ``cuasize size`` reads both amplitudes from decode_200mv and decode_max and prints the
       drive each needs beside what a rail-to-rail driver gives.
     - ``tests/test_sizing.py``
   * - V4
     - An aim of 0.99 · vpk at 0.55 V fails plate_max; a raw maximum reads the peak low.
     - serious
     - ``cuasize size`` writes each plate row's aim from the limits file (0.99 under a max,
       1.01 under a min) and the renderer puts the table in the deck; the deck refines each peak
       by the carrier's sinusoid as ``cuasize.measure`` does (a parabola read a steady 200.1 mV
       carrier as 199.993 mV at 0.4 ns, under the row it lies above).
     - ``tests/test_decode_bench.py`` (the deck's last reading against plate_mv within 0.3 % at
       200 and 550 mV); ``tests/test_measure.py::test_deck_reads_the_plate_as_measure_does`` (the
       deck's macro in ngspice on a steady carrier); signoff ``spec`` rows plate_200mv and
       plate_max
   * - V5
     - ngspice holds xhigh_po at 27 °C; in silicon at −40 °C the mirrored bleeds and tails are
       some 14 % lower and the DCD at ss_m40 grows.
     - serious
     - The sizing predicts every figure twice, with the resistors as ngspice simulates them
       (held to the limits) and with each resistor at its corner's temperature from the kit's
       tc1 and tc2 (printed and marked). ``python -m cuasize.benchrun
       --resistors-at-temperature`` scales every xhigh_po of a netlist the same way for own
       runs.
     - ``tests/test_benchrun.py`` (the factor by hand, and a plain resistor at −40 °C against
       ngspice); ``tests/test_sizing.py::test_resistors_at_temperature_at_ss_m40``; the own
       runs in ``doc/budget.md``, where ff_85 at 200 mV misses dcd (10.85 %), listed as
       ``tests:tests/test_sizing.py:test_every_binding_check_passes_with_resistors_at_temperature``

Reviews of the detector and comparator change
---------------------------------------------

The receiver of the first release missed dcd and dcd_max by its architecture: a linear bleed
falls from a 550 mV step (about 300 mV a half) for some 30 ns. The new receiver clamps the
followers' drains v_clamp beyond their rest (DCP and DCN, from VBH and VBL in VB's own branch),
takes its threshold from a resistor drop in the same branch (the replicas' gates on VTP and VTN,
v_thr over and under VB), and sums all four branch currents of the comparator's two pairs at Z
through 1:2 mirrors. Two fresh reviews read the change against the specification before it was
signed off. The first read an intermediate version (threshold from the replica's
bleed ratio k, v_clamp 150 mV, mirrors 1:1 into CB and CA); the second read the version at
e14606c with v_clamp 100 mV and XMO1P at 3/0.5, and said for each earlier finding whether it
still stands. Their own decks (threshold ramp, steady carrier, start-up, op, the kit's mismatch
section with their own seeds) are not part of the project; the figures below name their runs.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - Intermediate version, ff_85, 198 mV: WAKE never rises. The clamped followers go into
       triode at the carrier's peaks and the step shrinks; the threshold without clamps was
       182 mV, with them 199 mV.
     - serious
     - The threshold is a resistor drop, v_thr = 30 mV a half at every corner, no longer
       n_s U_T ln k, which grew at 85 °C while the step shrank. The second review measured
       140 mV at ff_85 on the extracted netlist.
     - signoff ``spec`` decode_200mv at all 11 corners (0 wrong bits in own runs of the
       extracted netlist); signoff ``spec`` threshold_corners (142.4 mV at ff_85)
   * - W2
     - Intermediate version, 198 mV: dcd 10.1 % UI at tt_85 and 13.4 % at fs_85.
     - serious
     - The same threshold change; Z's output mirrors back to 1:2; the first inverter's trip
       raised (XMO1P 4.5/0.5 beside a 0.5/0.5 nMOS).
     - signoff ``spec`` dcd at every corner; the own runs in ``doc/budget.md``
   * - W3
     - tt_27, 30 mismatch samples of the intermediate version: threshold 152 ± 30 mV, mean
       plus 3σ 243 mV; the comparator's offset (σ 23.6 mV) outweighs the detector's (6.6 mV).
     - serious
     - The lower, resistor-defined threshold; the second review's draws give mean plus 3σ
       of 182.5 mV. The comparator's mirrors were not enlarged.
     - signoff ``spec`` decode_200mv_mc and threshold_mc (198.4 mV, 30 samples, CI of
       b9e9e0a); ``doc/mc.md``
   * - W4
     - ff_85, a carrier near the threshold leaves Z between the rails: the output inverters
       conduct through, 159 to 218 µA a one-bit, and WAKE chattered in one mismatch sample.
     - serious
     - Not fixed. The second review saw no chatter in 32 slow ramps (X3) and 82 µA at and
       above 195 mV, so the rows at 200 mV hold; the crowbar near the threshold stands.
     - signoff ``spec`` i_active (82.6 µA at ff_85 at 200 mV, which lies over the crossing);
       the supply bench's carrier is at 200 mV, so the crowbar near the threshold is not in any
       row, and a steady-carrier sweep through the threshold is not written
   * - W5
     - ff_85, no carrier: the comparator draws 51 of 73 µA, 20 µA of it a fight at Z, where
       both output mirrors always conduct.
     - minor
     - The replicas run at half the detector's width and bleed. The fight at Z stands; the
       i_active_50ua stretch row is not met.
     - signoff ``spec`` i_active and i_active_50ua (51.9 to 82.6 µA over the corners)
   * - W6
     - The netlist in ``build/`` changed while the first review ran.
     - minor
     - The second review read copies frozen at e14606c.
     - the second review's runs
   * - X1
     - e14606c, ss_m40, 555 mV, resistors at −40 °C (V5): dcd 10.62 % UI; every fall lags its
       bit edge by 23.2 ns, every rise by 12.4 ns.
     - serious
     - XMO1P from 3/0.5 to 4.5/0.5: Z falls less far to the trip after a zero. The own V5 run
       then gives 9.65 %.
     - the own V5 runs in ``doc/budget.md``; signoff holds resistors at 27 °C and cannot see it
   * - X2
     - tt_27, the second review's 30 mismatch draws on the extracted netlist: the margin before WAKE
       rises with no carrier is 46.7 ± 21.3 mV; one sample rests with Z at 1.35 V and wakes at
       a 54 mV plate. A normal fit puts some 1.4 % of samples stuck high.
     - serious (a risk)
     - The higher trip of the first inverter moves the trip away from Z's resting level. The
       comparator's mirrors were not enlarged.
     - signoff ``spec`` decode_200mv_mc (30 samples, signoff's seeds). ``make mc`` of b9e9e0a
       shows the risk: sample 42 of 300 at tt_27 wakes on a 40.8 mV carrier, the search's lowest
       step, and an own decode run with its seed gives 0 wrong bits at 200 mV but a DCD of
       34.1 % UI (``doc/mc.md``, ``doc/threshold.md``)
   * - X3
     - ff_85: the comparator's gain is some 43 V/V, so Z crosses the rails over plates of 78 to
       182 mV; a carrier held between 123 and 154 mV draws 106 to 195 µA in 100 ns windows.
     - minor against the rows
     - Not fixed (W4's current part).
     - not covered: the supply bench sends 200 mV, over the plates where Z crosses the rails
   * - X4
     - ff_85, no carrier: 81 µA, 19 µA under the limit; a mismatch sample at tt_27 draws 95 µA.
     - minor
     - Not fixed. With every resistor at temperature an own supply run at ff_85 draws 94.0 µA.
     - signoff ``spec`` i_active (82.6 µA at ff_85); the own runs in ``doc/budget.md``; the
       mismatch sample's current is not in any row, since the supply bench has no samples
   * - X5
     - The sizing predicts a threshold of 92 mV at tt_27 and 99 mV at ff_85 with σ 10.4 mV; the
       extracted runs give 118 and 140 mV with σ 24.9 mV. The σ equation leaves the comparator
       out, and the clamped followers step less than the unclamped law.
     - minor
     - The σ equation now takes every device to Z as a current: the pairs, followers and
       bleeds, Z's mirrors, the chain behind v_thr and its taps. It predicts 18.6 mV against
       25.4 mV from signoff's 30 samples (CI of b9e9e0a) and 24.8 mV from 30 own samples of the
       schematic with the sizing's wiring, and 92.4 mV against the bench's 119.4 mV at tt_27;
       both still read low.
     - ``tests/test_threshold_bench.py`` (the threshold within 30 %, σ within a factor 1.5 of
       30 own samples)

Neither review found a fault in start-up from the power-down clamps at all 11 corners (WAKE
stays low; DCP and DCN settle within 40 ns of VB; DCN and DSW sit at VDD with no path while DSW
is open), in re-enabling after 50 ns low, or in the single zero at 550 mV at ss_m40.

Review of revision 4
--------------------

The third review read the receiver that meets every decode row after extraction, with the
lock that adds dcd_200mv_mc, drive_200mv and its stretch row at 1.1 V, and the stretch rows
decode_100mv, decode_noise_150mv and threshold_corners at three corners.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - Y1
     - The DCD grows some 0.37 % UI a mV of threshold offset, so all 30 samples under 10 % ask
       σ near 10 mV against 25.4 mV; larger mirrors broke the area or dcd.
     - serious
     - Not fixed yet: the comparator needs its offset cancelled over the detector-to-comparator
       path, never sampling while the carrier is on.
     - signoff ``spec`` dcd_200mv_mc, pending ``scrfi_rx:spec:dcd_200mv_mc`` with its figure
   * - Y2
     - The deck printed the lead-in's drive, aimed at 0.99 · vpk, so drive_v read 1 % low.
     - serious
     - drive_v is the last lead-in's drive times vpk over the plate it gave. RX's shielded
       track, the row's main lever, is not shortened yet.
     - ``tests/test_decode_bench.py::test_drive_is_for_exactly_vpk`` (against a second
       calibration within 0.1 % of 200 mV) and ``test_drive_scales_by_vpk_over_the_plate``;
       signoff ``spec`` drive_200mv, pending ``scrfi_rx:spec:drive_200mv`` with its figure
   * - Y3
     - With every planned bench the receiver alone takes 50 to 57 minutes on two cores, and a
       fault re-ran its row at all 11 corners.
     - serious
     - Each resistor is one kit device (a serpentine where it is long), which halves a run; a
       fault runs ``decode_200mv_at_tt_27``, the locked row restated at one corner; the tests run
       on every core the process may use, and the tests that compare a prediction with an
       extracted figure read signoff's report after sign-off.
     - ``tests/test_fault_rows.py`` (each such row's figure, bound and conditions against the
       locked row); ``tests/test_resistors.py``; ``doc/budget.md`` (CI on two cores)
   * - Y4
     - A starved ring's carrier runs some 14 % slow at −40 °C and 16 % fast at 85 °C in
       silicon, which ngspice does not show.
     - serious
     - Not built yet: the transmitter's carrier range is to come from its own runs with the
       reference's resistors scaled, before its limits are locked.
     - pending ``unbuilt:scrfi_tx``
   * - Y5
     - The beacon pattern 1111111000000100 has no lone zero between ones.
     - serious
     - Not built yet: the beacon is to send 1111111000000101.
     - pending ``unbuilt:scrfi_beacon``

Review of the offset store
--------------------------

A fresh reviewer read the comparator that stores its offset at enable (branch ``offset-store``,
``doc/threshold.md``) against the specification, before sign-off, and ran each case on the
branch's schematic. The change is not in the receiver: its sign-off run missed dcd_max, and Z1
asks for a store repeated while EN is high. The findings stand for the next attempt.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - Z1
     - EN held high with no carrier: the held offset drifts towards waking, and WAKE rises on
       nothing after 0.60 s at sf_85 (0.69 s at ff_85). XMSZ's subthreshold current (3.45 pA at
       sf_85, 0.5 V across it) drains GA2.
     - serious
     - On the branch: two hold switches in series with their midpoint held at REFP. The
       junctions still drift GA2 by 1 mV in some 25 ms at 85 °C, and WAKE rises at 1.04 s
       (sf_85) and 0.93 s (ff_85), so the store needs repeating by a short EN pulse, which runs
       it again to within 0.2 mV.
     - branch ``tests/test_store_hold.py`` (100 ms at ff_85 and sf_85, the EN pulse, and a
       strict expected miss for 2 s at sf_85); not in the receiver
   * - Z2
     - i_active at ff_85 reads 101.5 µA on the bare schematic, over 100 µA.
     - serious (withdrawn)
     - The bare schematic of the receiver itself reads 95.8 µA there: without the wiring that
       the layout adds to DETP, DETN and RX, both draw some 50 µA more while a one is received.
       With the sizing's wiring the branch reads 89.4 µA, and its sign-off run 96.2 µA.
     - own supply runs at ff_85 on both schematics, bare and with wiring; signoff ``spec``
       i_active of the branch
   * - Z3
     - The store has not settled when EN3B falls at the fast corners: GA2 − REFP still moves
       5.5 mV in the last 18 ns at ff_m40, and a store three times longer ends 1.3 mV away.
     - minor
     - Not fixed: EN3B comes three times 5 R_B C after EN2, which is 93 ns at ff_m40.
     - reviewer's runs at 11 corners; not in the receiver
   * - Z4
     - The hold switch's charge moves the stored offset by −2.2 to −4.8 mV over the 11
       corners, always towards waking.
     - minor
     - Not fixed. A dummy clocked by RUN took back too much on an earlier branch version (+36 mV
       with a 2 µm switch on 100 fF), since the switch's charge goes mostly to the follower's
       low-impedance side.
     - reviewer's runs at 11 corners; own run at tt_27
   * - Z5
     - A carrier during the store shifts the stored offset by −2.8 mV at ff_m40 and 550 mV.
     - minor
     - None needed: every later burst was received and WAKE stayed low after the carrier.
     - reviewer's runs at tt_27 and ff_m40
   * - Z6
     - The store reaches neither the followers' and bleeds' mismatch nor v_thr's resistors.
     - minor
     - On the branch: the replicas as wide as the detector and VB's string fed by a resistor,
       which took the uncancelled sigma from 9.59 to 6.61 mV at the comparator's input. The
       threshold's sigma over 30 samples was 11.35 mV.
     - own operating points of 100 samples; the branch's sign-off run (threshold_mc)

Review of the plate load
------------------------

A fresh reviewer read the change that lowers the receiver's load on the plate
(``doc/plate_load.md``) against the specification, after its first sign-off run, in the form
that also re-ordered the guarded row so that RX's track ended at the followers. P1 removed that
re-ordering from the change; every other finding stands for the change as it is.

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - threshold_mc at tt_27 over signoff's 30 samples reads 204.89 mV with the re-ordered row,
       over 200 mV; over 90 samples the extracted threshold's sigma is 28.5 mV against 22.3 mV
       over 60 before, while the schematic, which draws the same devices in both, shows no
       growth.
     - serious
     - The row keeps its order. Own extracted runs separate the two parts of the change: the
       old sizes in the new order give a sigma of 28.1 mV (30 samples), the new sizes in the old
       order 21.9 mV (60 samples, 180.8 mV over seeds 1 to 30). Why the order spreads the
       threshold was not found.
     - signoff ``spec`` threshold_mc; own threshold runs with seeds 1 to 60 on both variants
       (``doc/plate_load.md``)
   * - P2
     - dcd_200mv_mc: 8 of 30 samples over 10 % UI, 22.11 % at worst, with the re-ordered row.
     - minor
     - Follows P1: the worst samples are the highest thresholds. Without the re-ordering the row
       reads as in the sign-off run below.
     - signoff ``spec`` dcd_200mv_mc, pending ``scrfi_rx:spec:dcd_200mv_mc``
   * - P3
     - dcd_max at ss_m40 and 550 mV with every xhigh_po at −40 °C: 9.91 % UI (9.21 % before),
       0.09 % UI under the limit.
     - minor
     - None: the smaller followers attack faster, which widens the gap to the fall from the
       clamp. Without the re-ordering it reads 9.78 %. A temperature-stable bias would take it
       back.
     - ``tests/test_at_temperature.py`` (dcd_max-ss_m40)
   * - P4
     - i_active at ff_85 with every xhigh_po at 85 °C: 96.70 µA (94.00 µA before).
     - minor
     - None: the replica bleeds at I_b add some 2.7 µA.
     - ``tests/test_at_temperature.py`` (i_active-ff_85)
   * - P5
     - targets.follower_ic is checked at the typical corner only; XMDP works at IC 0.166 to
       0.187 at the −40 °C tt, sf and ff corners, over the 0.16 target.
     - minor
     - The design file now says the target is the typical corner's and gives the ff_m40
       figure. The attack equation's listed miss stands.
     - ``tests/test_proof.py`` (test_attack_time_constant, a listed miss)
   * - P6
     - The re-ordered row put the followers next to the n-well island's edge and their
       replicas further in; well proximity is not in the kit's models.
     - minor
     - Gone with P1's fix: the followers and replicas keep their places.
     - reading of the layout only
   * - P7
     - The start-up bench at ss_m40 gives one 12 ns WAKE pulse at the tail of a one-bit, a
       truncated correct one, with t_start unchanged (814.30 ns).
     - none to minor
     - None. The pulse stands without the re-ordering too: the sign-off run of 11a58c3 counts one
       glitch at ss_m40 and none at the other corners.
     - the start-up bench's glitch count in signoff's run folder, which no row bounds
   * - P8
     - The reasons of two listed misses quoted the old at-temperature figures.
     - none
     - The decode at ff_85 with the resistors at 85 °C now holds dcd (9.998 % UI); its
       listed miss is gone, and the equations' listed miss quotes 14.76 %.
     - ``tests/test_at_temperature.py`` (dcd-ff_85), ``tests/test_sizing.py``
   * - P9
     - The 0.14 µm RX track: via landings, the shield's windows, the LEF pin, the gate bars.
     - none
     - None: Magic's full DRC is clean, the shield covers RX outside 0.225 µm windows, and a
       via2 landing on the pin keeps 0.215 µm from the VSS tracks.
     - signoff ``drc``, ``lef``; ``make layout-rules``
   * - P10
     - The high-pass corner, power-down, start-up, noise, the detector step and the drive.
     - none
     - None: f_hp rises from 5.02 to 6.06 MHz at ff_m40, against 20 MHz.
     - signoff ``spec``

Other findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 26 8 30 28

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A transmitter resting at a rail between bursts steps RX's mean and delays WAKE's fall,
       past the DCD limit at ss_m40 over the upper carrier range.
     - serious
     - The datasheet names the carrier its figures hold for.
     - pending ``unbuilt:scrfi_link``
