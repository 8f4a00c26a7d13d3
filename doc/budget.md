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

## Resistors at temperature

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

The threshold bench calibrates the drive like the decode bench, then runs nine transients of
220 ns each (eight steps of the bisection and the run at its upper end): 2.34 us simulated in all.
On the extracted netlist it takes some 40 s on one core (`python -m cuasize.benchrun threshold`,
four runs side by side: 40.1 s at tt_27 and 39.0 s at ss_m40, against 32.5 s for the 2 us ramp
that it replaced). Eleven corners
and 30 samples in `signoff run` add 41 runs, some 27 CPU-minutes; `make mc` makes 11 runs and
then 903 (300 samples and one run without mismatch at each of three corners), some 10
CPU-hours.

## One `signoff run`

The decode bench runs 11 corners at each of four amplitudes (0.2, 0.55 and 0.1 V, and 0.15 V
with noise, which stops at once until the noise source is sized) and 30 mismatch samples at
tt_27: 74 runs, 63 of which simulate. The threshold bench runs 11 corners and 30 samples: 41
runs. Each decode fault re-runs decode_200mv at 11 corners after its own build and extraction:
22 runs. At about 95 s a decode run and 40 s a threshold run on one core, that is some 160
CPU-minutes.

## `.ci/run` by stage

A clean clone beside a copy of shared/, empty HOME, `CI=true bash .ci/run`. The two-core run of
b9e9e0a went under `taskset -c 0,1` while `make mc` ran on the other six cores (`taskset -c 2-7`,
`MC_JOBS=6`); the two runs of 1268466 and 0d3bde4 went side by side in the same way.

| stage | 2 cores, b9e9e0a | 8 cores, c63f32d | 2 cores, 1268466 | 8 cores, 1268466 | 6 cores, 0d3bde4 |
|---|---|---|---|---|---|
| setup (`make`: venv, size, netlist and benches, layout) | 31 s | 26 s | 30 s | 25 s | 26 s |
| test (`make test`) | 903 s (330 passed, 12 expected misses) | 727 s (263 passed, 12) | 409 s | 407 s (221 passed, 10) | 434 s (224 passed, 10) |
| signoff spec | 3896 s | 836 s | 3515 s | 1044 s | 1543 s |
| signoff faults | 1172 s | 283 s | 856 s | 408 s | 488 s |
| signoff (`signoff run`, SIGNOFF OPEN) | 5069 s | 1119 s | 4372 s | 1454 s | 2032 s |
| total | 6003 s (100 min) | 1872 s (31 min) | 4811 s (80 min) | 1886 s (31 min) | 2492 s (42 min) |

The clamped receiver of 158017e was also timed by stage on four cores (`taskset -c 4-7` for the
sign-off of a copy of the tree, `taskset -c 0-3` for the tests), side by side: `make test` took
848 s (263 passed, 12 expected misses), `signoff run` 1896 s (spec 1422 s, faults 473 s).

On two cores CI takes 100 minutes, over the 60 minutes that the architecture allows; on this
machine's eight cores it took 31 before the threshold bench. Against 1268466 the tests take
eight minutes more (the delay tests run the extracted netlist four times, the threshold tests a
30-sample Monte Carlo of the schematic), and the sign-off's threshold rows add 41 runs of some
40 s. The decode bench still makes 85 runs that simulate, at some 90 s each, and `make test`
runs serially. The run already starts from the operating point, saves two nets, reads its plate
from three short lead-ins and loads the circuit twice; a coarser step is ruled out by the
ripple, and bits, corners and samples are never cut. Most of the time is the extracted
receiver's own cost per time point, about 5.5 ms at 0.4 ns, which the KLU solver did not lower.
The two-core budget is a miss until a cheaper run is found.

## `make mc`

`make mc` on a clean clone of b9e9e0a, `taskset -c 2-7` with `MC_JOBS=6`, beside the two-core CI
above: 5885 s (98 min) for the 11 corner runs, the two extractions and the 903 sample runs. The
sample run ended with signoff sim's exit 1, since sample 42 at tt_27 gave no threshold, and
`doc/mc.md` was written from its run folders by `cuasize mc-summary` afterwards.
