# Budget

The figures come from runs on this machine (x86_64, AMD EPYC, 8 cores, 24 GiB). One-core figures
were taken under `taskset` on one core (6 or 7) while other work ran on other cores, and
two-core figures under `taskset -c 0,1`.

## One extracted decode run

`make budget` extracts the layout (`signoff extract`) and runs the rendered decode bench at ss_m40
on the extracted netlist (Magic, parasitic capacitance only) at 200 mV, through
`python -m cuasize.benchrun`. The run is the whole deck as signoff runs it: two loads of the
circuit, the AC point that sizes the coupler for the corner, three carrier-on lead-ins of 120 ns
and the 6.65 us transient of 64 bits, 7.01 us simulated in all, then `cuasize.measure`.

| commit | largest step | wall time, one core | time points of the 6.65 us run | s per simulated us |
|---|---|---|---|---|
| 1268466 | 0.4 ns | 94.6 s (99.8 s through `make budget`'s command) | 17,013 | 13.5 |
| 1268466, deck edited to 0.25 ns | 0.25 ns | 137.4 s | 26,945 | 19.6 |
| 1268466, KLU solver (`.option klu`) | 0.4 ns | 145.1 s | 17,013 | 20.7 |
| 158017e (clamped detector, four-branch comparator) | 0.4 ns | 86.9 s | 17,041 | 12.4 |
| bfdb7f0 (each resistor one kit device) | 0.4 ns | 37.8 s | 17,041 | 5.4 |

The KLU run was taken while signoff ran on the other cores, so it shows no gain over the default
solver rather than a loss; it was not adopted. The run through `make budget`'s command gave the
same figures as signoff's run at ss_m40 (0 wrong bits, 197.964 mV, 12.0781 % UI), which checks the
header that `cuasize.benchrun` writes against signoff's.

The time step is 0.4 ns, chosen by `tests/test_proof.py::test_time_step` with every peak refined
by a parabola: the coarsest of 0.25, 0.4, 0.5 and 1 ns whose burst figures at tt_27 lie within
2 % of a 0.05 ns run. At 0.4 ns the plate reads -0.15 %, the two steps +0.37 % and +0.71 %, the
decay +0.36 % and DETP's ripple -1.78 %; at 0.5 ns the ripple reads -3.62 %. With the peaks read
from the samples, as before, the ripple already missed at 0.4 ns (-2.87 %) and the step stayed at
0.25 ns. The decode bench's own figures at 0.4 ns match 0.05 ns at tt_27 (the same wrong bits, the
plate within 0.3 %, each edge within 0.1 ns: `tests/test_decode_bench.py`).

Each run starts from the operating point with EN high, saves only RX and WAKE, and sets the
drive with `alter`, so that the circuit is loaded twice instead of five times as in the first
version of the deck.

The kit's xhigh_po is two voltage-dependent behavioural resistors an instance, and until bfdb7f0
the layout drew the seven resistors as 52 segments of at most 5.5 um, which Magic extracts as 52
devices: some 60 % of every extracted run went into them. Each resistor is now one kit device,
a straight one up to 5.5 um and otherwise a serpentine of the kit's generator (`snake 1`, an even
number of legs), whose turns Magic extracts as body (`tests/test_layout_geometry.py` and
`tests/test_resistors.py` hold the extracted lengths and values to the sizing). The same run at
ss_m40 went from 86.9 s to 37.8 s on one core (`make budget`'s command on an extraction of
bfdb7f0, core 7, while other work ran on other cores), with the same 17,041 time points. The
layout also narrowed from 349.7 to 313.3 um (14,564 to 12,636 um2).

Every decode row's figure at its worst corner, before (CI of 4f312d2) and after (CI of bfdb7f0
on two cores) the change; the plate is read by the carrier's sinusoid since bfdb7f0 and by a
parabola before, and drive_v is the drive for exactly vpk since bfdb7f0 and that of the last
lead-in (aimed at 0.99 x vpk) before:

| row | 4f312d2 | bfdb7f0 |
|---|---|---|
| decode_200mv, decode_max, decode_200mv_mc | 0 wrong bits | 0 wrong bits |
| plate_200mv | 198.08 mV (ff_m40) | 198.09 mV (ff_m40) |
| plate_max | 555.58 mV (ss_85) | 555.57 mV (ss_m40) |
| dcd | 8.79 % UI (ff_85) | 9.12 % UI (ff_85) |
| dcd_max | 7.42 % UI (ss_m40) | 7.03 % UI (ss_m40) |
| dcd_200mv_mc | 20.6 % UI (6 of 30 over 10 %) | 19.08 % UI (4 of 30 over 10 %) |
| drive_200mv | 1.651 V | 1.622 V (ff_m40) |
| threshold_mc | 198.42 mV (mean 122.36, sigma 25.35) | 193.56 mV (mean 123.23, sigma 23.44) |
| threshold_corners | 97.10 to 142.41 mV | 97.86 to 143.27 mV |

No nominal figure moved by more than 0.5 % UI or 1 mV: the threshold at tt_27 reads 119.40 mV in
both, dcd and dcd_max moved by +0.33 and -0.39 % UI, and RX's track is shorter beside the
narrower bias resistor, so the plate needs 1.8 % less drive. The figures under mismatch moved
more (threshold_mc by -4.9 mV, dcd_200mv_mc's worst by -1.5 % UI). The extracted netlist has 45
fewer devices, so each fixed seed draws its mismatch onto other devices, and a 30-sample sigma
carries a standard error of some 3.3 mV (sigma / sqrt(2 x 29)): the change lies within it.

## Resistors at temperature

The runs of this section were made on the layout of 44a7a28, before the resistors were drawn as
single devices.

ngspice applies no temperature coefficient to the xhigh_po body, so every corner of `signoff run`
simulates the resistors at the model's nominal value. In silicon at -40 C they carry some 17 %
more (18 % at the high-resistance corner), so I_ref and every mirrored bleed and tail are some
14 % lower; at 85 C they carry some 14 % less. `python -m cuasize.benchrun decode CORNER FOLDER
--resistors-at-temperature` scales the body of every xhigh_po instance of the netlist by
1 + tc1 (T - 25) + tc2 (T - 25)^2 (tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6, from the kit's
resbody model) and runs the bench as signoff would. The runs below are of the extracted netlist
of the design committed with this table (signoff's extraction, 0.4 ns step), one core each,
beside the same runs with the resistors as ngspice simulates them.

| corner | plate | wrong bits | DCD, resistors at temperature | DCD, as simulated | supply, at temperature | supply, as simulated |
|---|---|---|---|---|---|---|
| ss_m40 | 200 mV | 0 | 5.55 % | 3.64 % | 45.5 uA | 53.2 uA |
| ss_m40 | 550 mV | 0 | 9.65 % | 7.42 % | 44.5 uA | 52.1 uA |
| fs_m40 | 200 mV | 0 | 1.86 % | 0.36 % | 52.0 uA | 60.4 uA |
| fs_m40 | 550 mV | 0 | 5.86 % | 4.17 % | 50.8 uA | 59.1 uA |
| tt_m40 | 200 mV | 0 | 2.83 % | 1.29 % | 53.6 uA | 62.3 uA |
| tt_m40 | 550 mV | 0 | 6.81 % | 4.99 % | 52.4 uA | 60.9 uA |
| ff_85 | 200 mV | 0 | 10.85 % | 8.79 % | 97.5 uA | 85.8 uA |
| ff_85 | 550 mV | 0 | 0.04 % | 1.41 % | 94.5 uA | 83.0 uA |

The supply is the mean of the bench's VDD current from 100 ns on, carrier on and off as the
pattern gives; it is not the supply bench's i_active, which is not written yet.

At ff_85 and 200 mV the DCD with the resistors at temperature, 10.85 % UI, is over the 10 % of
dcd: a listed miss (`tests/test_sizing.py::test_every_binding_check_passes_with_resistors_at_temperature`,
whose equations give 14.2 % there). At 85 C the lower resistors raise every current, the larger
bleed ripples more on the 200 mV step, and WAKE rises later. At ss_m40 and 550 mV the lower
currents slow the fall, and the first inverter's trip was raised (XMO1P from 3/0.5 to
4.5/0.5) to bring that run from 10.62 % under the limit; a higher trip again would move the
ff_85 run further over. The supply at ff_85 comes within 2.5 uA of i_active's 100 uA.

## One extracted threshold run

In the two-core CI of bfdb7f0 a threshold run took 12.3 to 21.0 s (median 14.8 s) and a decode run
without noise 36.6 s at the median, each on one core beside one other run. The figures below are
of the layout before that.

The threshold bench calibrates the drive like the decode bench, then runs nine transients of
220 ns each (eight steps of the bisection and the run at its upper end): 2.34 us simulated in all.
On the extracted netlist it takes some 40 s on one core (`python -m cuasize.benchrun threshold`,
four runs side by side: 40.1 s at tt_27 and 39.0 s at ss_m40, against 32.5 s for the 2 us ramp
that it replaced). Eleven corners
and 30 samples in `signoff run` add 41 runs, some 27 CPU-minutes; `make mc` makes 11 runs and
then 903 (300 samples and one run without mismatch at each of three corners), some 10
CPU-hours.

## One extracted start-up and supply run

Both benches calibrate the drive as the decode bench does, with EN high, and then run one
transient from the power-down operating point at the same 0.4 ns largest step. The start-up
transient is 2.7 us (EN low for 200 ns, then 23 bits of 1010 and two idle bits), the supply
transient 2.55 us (EN low for 50 ns, 1 us of 1010, 0.5 us without carrier, 1 us after EN falls).
On the extracted netlist of f15f55e, one run on one core
(`python -m cuasize.benchrun`, two runs side by side under `taskset -c 6` and `taskset -c 7`)
took 19.6 s (start-up, ss_m40), 18.1 s (start-up, ff_85), 15.2 s (supply, ss_m40) and 15.7 s
(supply, ff_85), each under 85 MB. Eleven corners of each add 22 runs to `signoff run`, some
6.5 CPU-minutes. The spec check with both benches took 1465 s with `-j 2` (`taskset -c 2-7`,
beside other work), and the faults check of the same run 70 s for all four faults, the two new
ones included.

With the resistors at temperature (`--resistors-at-temperature`, the same netlist), beside
signoff's figures at the same corners:

| corner | t_start, at temperature | t_start, as simulated | i_active, at temperature | i_active, as simulated | i_pd, at temperature | i_pd, as simulated |
|---|---|---|---|---|---|---|
| ss_m40 | 815.5 ns | 814.6 ns | 44.2 uA | 51.9 uA | 17.3 nA | 16.3 nA |
| ff_85 | 421.6 ns | 430.6 ns | 94.0 uA | 82.6 uA | 41.2 nA | 42.6 nA |

startup, i_active and i_pd still hold. Note that t_start moves in steps of 200 ns, one per
one-bit of the 1010 pattern, so both ss_m40 runs become ready on the one-bit at 800 ns; the
equations put t_su at 802 ns as simulated and 926 ns with the resistors at temperature. A
receiver that misses the one-bit at 800 ns is next credited at some 1016 ns, over the limit, so
ss_m40 keeps less margin than 815 ns suggests. At ff_85 the supply comes within 6 uA of
i_active's 100 uA.

## One `signoff run`

In the CI of bfdb7f0 the decode bench ran 58 points: 11 corners at 200 and 550 mV, 100 mV at
three corners, the noisy 150 mV at three corners (which stopped at once, since its source was not
sized yet) and 30 mismatch samples at tt_27; the rows dcd_200mv_mc and drive_200mv read the same
runs as decode_200mv_mc and decode_200mv. The threshold bench ran 33: 30 samples and three
corners. The run folders' times add up to 2018 CPU-seconds for the decode bench and 496 for the
threshold bench, 1281 s of spec check on two cores. Each decode fault runs
`decode_200mv_at_tt_27`, the locked row decode_200mv restated at one corner where the fault must
fail (`tests/test_fault_rows.py` holds it to the locked row), after its own build and extraction:
the faults check took 44 s on two cores where it took 1172 s with eleven corners a fault.

The start-up, supply and noise benches came in f15f55e. In its CI on eight cores the spec check
ran 124 points in 738 s: 58 decode runs (now with the noisy 150 mV runs, 232 to 237 s each), 33
threshold runs, 11 each of the start-up, supply and noise benches (some 25, 21 and 2 s a run),
all eight at a time, so each run took some 40 % longer than beside one other run on two cores.
The six faults took 69 s: the four on rows run one point each, and the two layout faults run
`make layout-rules` on their copies.

## The noise step

`make noise` runs after the layout: `signoff extract`, then `cuasize noise`, which runs the noise
bench (one `.op` and one `.noise` from 156 kHz to 1.41 GHz) at each of the 11 corners on the
extracted netlist, two at a time, and writes `build/scrfi_rx/noise.json`. The benches are then
rendered again, so that the decode deck carries the trnoise source. Timed on two cores
(`taskset -c 2,3`) on the tree that added the step, while other simulations ran on the machine,
it took 24.5 s: 5.0 s to extract,
18.3 s for the 11 runs and 1.1 s to render. CI's set-up stage pays it once, and no fault's build
runs it.

In `signoff run` the noise bench adds 11 runs of a few seconds: `signoff sim` of the noise bench
took 15.4 s for the 11 corners with `-j 2`. The decode with noise, which stopped at once before
it had a source, now simulates at its three corners, and trnoise sets a breakpoint every NT. The
run of tt_27 at 150 mV on the extracted netlist took 188 s on one core (83,222 time points,
against some 17,000 without noise), and `signoff sim` of the three corners took 361 s with
`-j 2`, so decode_noise_150mv costs some 9 CPU-minutes.

Since ffe3c03, `tests/test_at_temperature.py` repeats three of these checks in CI on the extracted
netlist of the single-device resistors, each bounded by its row: the decode at ff_85 and 200 mV
gives 11.22 % UI (a listed miss against dcd's 10 %; 9.12 % as simulated), the decode at ss_m40
and 550 mV 9.21 % (dcd_max; 7.03 % as simulated), and the supply bench's i_active at ff_85
94.0 uA (82.6 uA as simulated). The three runs took 73 s on two cores.

## `.ci/run` by stage

A clean clone beside a copy of shared/, empty HOME, `CI=true bash .ci/run`. Since bfdb7f0 the
tests run on a pytest worker a core that the process may use, and the tests that compare a
prediction with an extracted figure read signoff's run in a stage after it (`make
test-signoff`) instead of repeating the run. The two-core runs went under `taskset -c 0,1`; that
of bfdb7f0 beside other simulations on the other six cores, that of f15f55e alone on the machine,
as was the eight-core run of f15f55e. Both runs of f15f55e gave the same spec table. The run of
ffe3c03 (no `CI=true`) shared the machine with `make mc` on the other six cores, which slowed its
spec check by some 14 % against f15f55e alone; it gave the same spec table again, and its test
stage holds the three extracted runs with the resistors at temperature. The run of 3453b8a had
the machine to itself; its test stage also holds the two extracted runs of the stuck mismatch
sample, and its spec check took 2215 s against 2032 s for f15f55e, with the same table. The run
of 107d7ec, after the followers were resized, had the machine to itself; its test stage holds
the lowest and the stuck sample of `make mc` (four extracted runs), the quiet bench's tests and
the reference current's op runs, and its spec check took 1944 s. The run of 11a58c3, the same
circuit, shared the machine with a sign-off run and then `make mc` on the other six cores, which
slowed every stage by some 25 % and took it to 67 min: a two-core time is only read with the
machine otherwise idle. The run of 95f3bb9 has the circuit, benches and tests of 107d7ec and had
the machine to itself, on a fresh start of the machine. Every stage took some 40 % less, with the
same spec table, so the difference lies in the host and not in the project.

| stage | 2 cores, 95f3bb9 | 2 cores, 107d7ec | 2 cores, 11a58c3 (shared) | 2 cores, 3453b8a | 2 cores, ffe3c03 | 2 cores, f15f55e | 8 cores, f15f55e | 2 cores, bfdb7f0 | 2 cores, 4f312d2 | 2 cores, b9e9e0a |
|---|---|---|---|---|---|---|---|---|---|---|
| setup (`make`: venv, size, netlist and benches, layout, layout rules, noise step, views) | 42 s | 66 s | 96 s | 75 s | 63 s | 68 s | 68 s | 45 s | | 31 s |
| test (`make test`) | 450 s (584 passed, 11 expected misses) | 677 s (584 passed, 11 expected misses) | 947 s (565 passed, 9 expected misses) | 773 s (550 passed, 12 expected misses) | 660 s (542 passed, 10 expected misses) | 620 s (539 passed, 9 expected misses) | 394 s (539, 9) | 500 s (407, 8) | 1182 s | 903 s (330, 12) |
| signoff spec | 1114 s | 1944 s | 2787 s | 2215 s | 2317 s | 2032 s | 738 s | 1281 s | | 3896 s |
| signoff faults | 54 s (6 faults) | 79 s (6 faults) | 171 s (6 faults) | 110 s (6 faults) | 99 s (6 faults) | 94 s (6 faults) | 69 s | 44 s (2 faults) | | 1172 s (2 faults) |
| signoff (`signoff run`, SIGNOFF OPEN) | 1169 s | 2025 s | 2960 s | 2327 s | 2418 s | 2127 s | 809 s | 1327 s | 6676 s | 5069 s |
| test-signoff | 8 s (14 passed, 1 expected miss) | 14 s (14 passed, 1 expected miss) | 22 s (14 passed, 1 expected miss) | 25 s (14 passed, 1 expected miss) | 14 s (14 passed, 1 expected miss) | 17 s (14 passed, 1 expected miss) | 19 s | 6 s (11 passed) | | |
| total | 1669 s (28 min) | 2782 s (46 min) | 4025 s (67 min) | 3200 s (53 min) | 3155 s (53 min) | 2832 s (47 min) | 1290 s (22 min) | 1878 s (31 min) | 132 min | 6003 s (100 min) |

The 4f312d2 column is the figure of the lock's open list; its other stages were not recorded.
The saving came from the single-device resistors (each extracted run takes less than half the
time), the faults at one corner, the stretch rows at three corners, and the tests in parallel
without the extracted decodes and the 30 own threshold samples that they used to repeat. The
benches of f15f55e added 954 s on two cores against bfdb7f0, most of it the three noisy decode
runs (some 83,000 time points each, where a decode without noise has 17,041) and the 22 start-up
and supply runs; the eight-core spec check waits on the noisy runs, which take some 235 s each.
On eight cores the test stage waits on its longest single tests: the fine-step decode runs and
the extracted transient with noise.

## `make mc`

`make mc` in the working tree of b9e7de5, `taskset -c 2-7` with `MC_JOBS=6`, beside the shared
two-core CI of 11a58c3 on cores 0 and 1 for its first 36 minutes: 3703 s (62 min). It ended with
signoff sim's exit 1, since five samples gave no threshold.

`make mc` in the working tree of 703be5d, `taskset -c 2-7` with `MC_JOBS=6`, beside the two-core
CI of ffe3c03 on cores 0 and 1: 3191 s (53 min) from its record to `doc/mc.md`, for the 11 corner
runs, the extractions and the 900 sample runs. It ended with signoff sim's exit 1, since ten
samples gave no threshold. The single-device resistors halved each run against b9e9e0a below.

`make mc` on a clean clone of b9e9e0a, `taskset -c 2-7` with `MC_JOBS=6`, beside the two-core CI
above: 5885 s (98 min) for the 11 corner runs, the two extractions and the 903 sample runs. The
sample run ended with signoff sim's exit 1, since sample 42 at tt_27 gave no threshold, and
`doc/mc.md` was written from its run folders by `cuasize mc-summary` afterwards.
