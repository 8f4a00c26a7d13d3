# Budget (design review R13)

Figures from runs on this machine (x86_64, 8 cores, 24 GiB); two-core figures were taken under
`taskset -c 0,1`, one-core figures under `taskset -c 0`.

## One extracted decode transient at ss_m40

`make budget` extracts the layout (`signoff extract`) and runs `doc/budget/decode_ss_m40.sp`:
6.6 us of a 200 MHz carrier, on-off keyed with the first 62 bits of PRBS7 at 10 Mb/s after a
400 ns start, on the extracted netlist (Magic, parasitic capacitance only) at ss devices with the
high resistor and capacitor corners and -40 C, batch ngspice, one thread. The drive is the tt_27
schematic's 0.2 V-at-the-plate value, not calibrated at this corner; the run serves timing only.

| commit | maximum step | wall time | memory |
|---|---|---|---|
| 87f1b4b (sized by the equations) | 0.5 ns | 30.7 s (`taskset -c 0`) | 142 MB |
| 3c6ab33 (hand sizing) | 0.5 ns | 34.9 s (`taskset -c 0`) | 125 MB |
| f6fba5d | 0.25 ns | 57.1 s (two runs side by side) | 165 MB |
| f6fba5d | 0.5 ns | 30.5 s (two runs side by side) | 124 MB |

The 0.25 ns and 0.5 ns runs of f6fba5d gave the same rise and fall delays of WAKE to 0.1 ns
(19.8 ns and 28.4 ns), read by a scratch script from their waveforms. Since then
`tests/test_proof.py::test_time_step` fixes the benches' largest step at 0.25 ns: the coarsest
whose detector figures and plate amplitude lie within 2 % of 0.05 ns at tt_27 (0.5 ns moves the
plate amplitude by 5 %). At 0.5 ns one run takes 31 to 35 s on one core, at or over the 30 s that
architecture section 13 allows; at 0.25 ns it takes about twice that. The benches will need a
shorter run than 6.6 us or a cheaper extraction.

On 87f1b4b the same run, read by the scratch script, gave 0.35 V at the plate (the fixed drive
meets the high capacitor corner), WAKE rise and fall delays of 10.6 and 19.0 ns (8.4 % DCD), and
wrong bits only at the first two (the receiver is not ready 400 ns after EN at ss_m40, where the
sizing predicts a start-up of 780 ns) and the last (cut off at 6.6 us). The decode bench's lead-in
must therefore be longer than the start-up at the slowest corner.

Counted for one `signoff run` when the benches exist (architecture section 13): about 137 spec
runs and 44 fault runs; at 35 s each on one of two cores that is about 53 minutes, over the
40-minute budget. This is the figure the bench lengths and step must be chosen against.

## `.ci/run` by stage, two cores

A clean clone beside a copy of shared/, empty HOME, `CI=true taskset -c 0,1 bash .ci/run`:

| stage | 3c6ab33 (hand sizing, no proofs) | db15ea9 (sized, with the proofs) |
|---|---|---|
| setup (`make`: venv, size, netlist, layout) | 16 s | 16 s |
| test (`make test`) | 16 s (42 passed, 1 expected miss) | 67 s (86 passed, 3 expected misses) |
| signoff (`signoff run`, SIGNOFF OPEN) | 6 s | 6 s |
| total | 38 s | 89 s |
