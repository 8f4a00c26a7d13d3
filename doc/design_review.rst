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
       (no plate current); a replica pair on VB gives REFP and REFN; the comparator sums
       (DETP − REFP) and (REFN − DETN) at Z.
     - signoff ``lvs``; ``tests/test_proof.py::test_detector_step_and_sign`` and its planted
       polarity swap; decode at sf and fs: pending ``scrfi_rx:spec:decode_200mv``
   * - R2
     - PRBS7 opens with six zeros, so a receiver that holds WAKE low is credited early.
     - serious
     - Not built yet: the start-up bench with 1010 from EN's edge and its measure.
     - pending ``scrfi_rx:spec:startup``, ``unbuilt:edges``
   * - R3
     - A plate amplitude read against VB, or set by a small-signal calibration, lands on the
       wrong side of 200 mV; a calibration can undo a plate fault.
     - serious
     - plate_mv is half of each carrier cycle's peak-to-peak at RX over settled one-bits, each
       peak refined by a parabola, with no reference to VB. The decode bench sets its drive by
       three carrier-on lead-ins read the same way, aiming at 0.99 · vpk, and bounds the drive to
       1.5 times the sizing's prediction. The bench reads only RX and WAKE.
     - ``tests/test_measure.py`` (plates at 199.9 and 200.1 mV); ``tests/test_decode_bench.py``
       (the deck's reading against plate_mv); signoff ``spec`` rows plate_200mv and plate_max;
       the ``bias_res_shorted`` fault in signoff ``faults``
   * - R4
     - The clamped nodes recover at the bleed current, over 1 µs at ss_m40.
     - serious
     - Each clamp holds its node on the side its follower recovers fast; the pMOS half is
       released by a delayed EN2, Z by a second delay; VB comes from a mirror at twice the
       reference; t_su carries the clamp and delay terms.
     - ``tests/test_proof.py::test_startup`` at tt_27; the start-up row: pending
       ``scrfi_rx:spec:startup``
   * - R5
     - A DC point at EN low reads leakage even with the power-down switch bypassed.
     - serious
     - Not built yet: the supply bench as a transient from the enable edge.
     - pending ``scrfi_rx:spec:i_active``, ``scrfi_rx:spec:i_pd``,
       ``unbuilt:faults:pd_switch_bypassed``
   * - R6
     - Sizing that runs a simulator breaks its budget; the device data had no source.
     - serious
     - ``cuasize size`` runs no simulator; ``cuasize characterise`` writes the committed
       ``cuasize/data/devices.json``.
     - ``tests/test_devices.py`` (committed data against a fresh extraction at tt_27); the
       trnoise case: pending ``unbuilt:proof:trnoise``
   * - R7
     - signoff runs mismatch samples at the typical corner only, so the threshold plus 3σ at
       85 °C is never simulated.
     - serious
     - Not built yet: the threshold bench and ``make mc``.
     - pending ``unbuilt:mc300``, ``scrfi_rx:spec:threshold_mc``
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
       columns down to XRB, XMDN and XMDP. The rule check is not built yet.
     - pending ``unbuilt:layout_rules``, ``unbuilt:faults:shield_missing``
   * - R11
     - The committed LEF carries a generated-file line that Magic's lacks.
     - serious
     - ``make layout`` prepends the same line to the built LEF.
     - signoff ``rebuilt`` in CI
   * - R12
     - The kit's fully-on nfet_g5v0d10v5 gives negative thermal noise, so trnoise is undersized.
     - serious
     - Not built yet: the noise step.
     - pending ``unbuilt:proof:trnoise``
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
     - The largest plate amplitude is read from the binding row decode_max; the sizing holds
       the fall from its step, with the comparator's answer, under half a bit at every corner.
     - ``tests/test_proof.py::test_single_zero_at_vpk_max`` at the slowest corner;
       ``tests/test_sizing.py`` (both amplitudes from the limits file); signoff ``spec`` rows
       decode_max, plate_max and dcd_max at every corner (dcd_max is open:
       ``scrfi_rx:spec:dcd_max``)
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
       which every driving bench runs itself; the decode bench does so now.
     - the decode bench run alone by ``signoff sim``; the start-up bench and its fault: pending
       ``unbuilt:templates``, ``unbuilt:faults:enable_device_open``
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
       by a parabola as ``cuasize.measure`` does.
     - ``tests/test_decode_bench.py`` (the deck's last reading against plate_mv within 0.3 % at
       200 and 550 mV); signoff ``spec`` rows plate_200mv and plate_max
   * - V5
     - ngspice holds xhigh_po at 27 °C; in silicon at −40 °C the mirrored bleeds and tails are
       some 14 % lower and the DCD at ss_m40 grows.
     - serious
     - Not built yet: the equations at each corner's resistance and own runs with the
       resistors scaled.
     - ``tests:tests/test_devices.py:test_hand_calculation_resistor_temperature_coefficient``;
       pending ``scrfi_rx:spec:dcd``
