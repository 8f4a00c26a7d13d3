# cuasize

`cuasize` sizes `scrfi_rx`, an always-on wake receiver for the SKY130 process, and builds it.
The receiver takes on-off keyed carrier bursts from a face-to-face capacitive coupler (the
self-synchronised single-carrier RF interconnect, SCRFI) and turns them into a 3.3 V logic
signal WAKE: a bias resistor, a complementary peak detector whose followers' drains are clamped
a little beyond their rest, a comparator that sums both halves against replicas set off by a
resistor-defined threshold, and an output buffer, all built from the kit's 3.3 V thick-oxide
devices.

From the design inputs (`designs/scrfi_rx.toml`) and the specification
(`signoff/scrfi_rx.limits.toml`) the tool sizes the receiver through its equation layer,
renders the SPICE netlist from Jinja2 templates and writes the Magic Tcl that draws the layout.
The machine's `signoff` command judges the result.

## Set-up and use

```
make          # creates .venv, installs cuasize there, builds build/scrfi_rx/ (netlist, benches, layout,
              # the layout rule check, the noise step and the views)
make test     # the project's own tests (pytest, a worker on each core the process may use)
make signoff  # signoff run signoff/scrfi_rx.toml on what make built
make test-signoff  # the tests that compare predictions with the last sign-off run's extracted figures
make mc       # 300 mismatch samples of the threshold at three corners; writes doc/mc.md (54 min on 6 cores)
```

`make` needs Python 3.11 or later with `venv`; it installs Jinja2, numpy, klayout, matplotlib, pytest and pytest-xdist from PyPI
into `.venv` once. Single steps: `make size`, `make netlist`, `make layout`, `make layout-rules`
(the detector's guard ring and RX's shield on the built GDS, which extraction cannot see),
`make noise` (it extracts the layout, runs `.noise` at every corner and writes
build/scrfi_rx/noise.json, whose largest input-referred noise sizes the decode's trnoise
source), `make views` (the xschem symbol and the behavioural Verilog model); `make clean`
removes `build/`; `make characterise` renews the device data (rarely); `make budget` times one
extracted decode run. CI runs `.ci/run`: set-up and build, tests, sign-off and the tests that read
its report, each stage timed.

## Tools this project needs

- ngspice: the operating point in the tests; signoff's simulations.
- Magic: runs the layout Tcl (`magic -dnull -noconsole`) and writes GDS, LEF and the `.mag` cell.
- Netgen and KLayout: used by `signoff` for LVS and layout checks.
- `signoff`: the machine's sign-off command. Its last line decides: only `SIGNOFF PASS` is
  signed off; `SIGNOFF OPEN` means that everything that fails is listed on `signoff/pending`.
- The SKY130 kit `sky130A` in `$PDK_ROOT` (default `/opt/pdk`).

## Data flow

```
designs/scrfi_rx.toml ----------+
signoff/scrfi_rx.limits.toml ---+--> cuasize size --> build/scrfi_rx/sizing.json
                                                         |
              cuasize netlist (cuasize/templates/*.j2) <-+-> cuasize layout (cuasize/layout/)
                        |                                             |
          build/scrfi_rx/scrfi_rx.spice              build/scrfi_rx/layout.tcl --magic--> .mag .gds .lef
          build/scrfi_rx/benches/decode.sp, threshold.sp, .json       |
                        +----------------------+----------------------+
                                               v
                                signoff run signoff/scrfi_rx.toml
                                (post: python3 -m cuasize.measure decode | threshold)
```

The templates and the layout generator read only `sizing.json`. A bad design file stops
`cuasize size` with `cuasize: error:` naming the file and key, exit code 2, and nothing written;
so does a binding prediction that misses its bound, which the printed table marks `MISS`
with the input to change.

The decode bench is a plain ngspice deck. It sizes the coupler's MIMs for the corner, sets the
carrier's drive by three carrier-on lead-ins so that the plate gets 0.99 x vpk under a plate row
with a max (1.01 x under one with a min), then sends the first 64 bits of PRBS7 at the rate and
writes RX and WAKE. It prints drive_v, the drive for exactly vpk: the last lead-in's drive times
vpk over the plate it gave. `cuasize.measure` (standard library only) reads the wrong bits, the
plate amplitude, the duty-cycle distortion, the worst pulse, the latency and the mean rise and
fall delays from that waveform. Both read each carrier peak from the sinusoid of the carrier's
frequency through the largest sample and its two neighbours, which is exact for a steady carrier.
`cuasize.benchrun` runs a rendered bench outside signoff, with the header signoff would give it.

The threshold bench calibrates the drive the same way at 150 mV, then holds the carrier for 200 ns
at each step of a bisection between 40 and 250 mV: a step whose run raises WAKE lowers the upper
end, any other raises the lower. After eight steps (0.82 mV) it runs once more at the upper end
and writes RX and WAKE, and `cuasize.measure threshold` reads the plate amplitude over the carrier
cycle in which WAKE first rises. A WAKE that is high before the carrier starts, or never rises,
gives no figure. `doc/threshold.md` explains why the carrier is held rather than ramped, and how
each device's mismatch moves the threshold. `make mc` runs the bench at every corner without
mismatch, then 300 samples at tt_27 and at the two corners of greatest threshold, and
`cuasize mc-summary` writes `doc/mc.md` and `doc/mc.png` from those runs.

The quiet bench is the start-up bench with no carrier after the calibration: EN rises from
power-down and stays high for 2 us, and `cuasize.measure quiet` gives the time that WAKE spends
over half the supply and its largest value. No row of the specification uses it. The tests run it
on the sample of `make mc` with the lowest threshold, which must stay low.

## Repository

```
README.md  Makefile  pyproject.toml  .ci/run
cuasize/             cli, design (inputs, limits), equations, sizing, render, measure (the benches' post),
                     benchrun (own bench runs), devices (device data), spice (own ngspice runs),
                     proof (the proof benches), pending (open-list history), mc (make mc's report),
                     rows (the project's one-corner rows), noise (the noise step), layout_rules,
                     views (symbol and Verilog model), datasheet, layout/
cuasize/data/        devices.json: device data per corner (generated by `make characterise`, committed)
cuasize/templates/   scrfi_rx.spice.j2, benches/decode.sp.j2, threshold.sp.j2, startup.sp.j2,
                     quiet.sp.j2, supply.sp.j2, noise.sp.j2, benches/drive.j2 (coupler and calibration)
designs/             scrfi_rx.toml: design inputs and targets, with reasons
signoff/             scrfi_rx.toml, scrfi_rx.limits.toml (locked copy of the specification), pending
views/               scrfi_rx.lef, scrfi_rx.sym, scrfi_rx.v (generated, committed)
doc/                 scrfi_rx.md (the datasheet, generated by cuasize datasheet), budget.md,
                     design_review.rst (the review table), threshold.md, mc.md and mc.png
                     (generated by make mc)
tests/               test_*.py, cases/ (inputs written for the tests), faults/ (deliberate test bugs),
                     signoff_run.py (the reader of signoff's report for make test-signoff)
build/               everything generated (ignored)
```

`signoff/pending` is the list of what is not met or not built yet. A row removed from it never
comes back; `tests/test_pending.py` checks the file's history (and fails on a shallow clone).

## Status

`cuasize size` sizes every device from the specification, the targets of
`designs/scrfi_rx.toml` and the device data (`cuasize/data/devices.json`), prints each
prediction at its worst corner beside the bound it is held to, once with the resistors as ngspice
simulates them and once at each corner's temperature, and refuses (exit 2, nothing written) when
a binding one misses. It predicts WAKE's rise and fall delays and the DCD at 200 mV and 550 mV,
and the receiver's load on the plate. The receiver is drawn: 71 devices (30 nMOS, 27 pMOS,
7 resistors, 7 MIM capacitors) in 310.6 by 40.2 um, 12,529 um2 by signoff's figure. Each
resistor is one kit device: a straight xhigh_po up to 5.5 um, else a serpentine of the kit's
generator (`snake 1`) with an even number of legs, whose turns Magic extracts as body. The
extracted netlist has 7 resistors where it had 52 segments, and an extracted decode run takes
37.8 s instead of 86.9 s on one core (`doc/budget.md`).

The detector's followers work into drain clamps 100 mV beyond their rest, so a 550 mV carrier
leaves them no further to fall than a small one; the threshold is a 30 mV resistor drop on each
half, the same at every corner; the comparator sums both branches of both pairs at Z. With every
resistor scaled to its corner's temperature the DCD at ff_85 and 200 mV was 10.85 % before the
resistors were drawn as single devices, a listed miss (`doc/budget.md`).

`signoff run` in the two-core CI of 107d7ec passes lock, rebuilt, lef, drc, lvs, pex and faults,
and ends SIGNOFF OPEN. The six faults are caught: detector_nmos_tenth and
bias_res_shorted by decode_200mv at tt_27, enable_device_open by startup at tt_27,
pd_switch_bypassed by i_pd at tt_27 (each a locked row restated at one corner), and
guard_ring_missing and shield_missing by `make layout-rules`. Every binding row but one is met:

| row | figure after extraction | worst corner |
|---|---|---|
| decode_200mv, decode_max, decode_200mv_mc | 0 wrong bits | |
| plate_200mv | 198.02 to 198.10 mV | ff_m40 |
| plate_max | 555.59 to 555.66 mV | ss_m40 |
| dcd | 0.80 to 8.04 % UI | ff_85 |
| dcd_max | 2.26 to 7.61 % UI | ss_m40 |
| threshold_mc | 180.8 mV (mean 120.5 mV, sigma 20.1 mV, 30 samples at tt_27) | |
| startup | 431.9 to 814.2 ns | ss_m40 |
| i_active | 53.9 to 84.7 uA | ff_85 |
| i_pd | 18.0 to 44.1 nA | sf_85 |
| area | 12,529 um2 | |
| drive_200mv | 1.344 to 1.350 V | ff_85 |
| dcd_200mv_mc | 0.57 to 32.47 % UI, 3 of 30 samples over 10 % (missed) | sample 17 |

i_pd is read 0.7 to 1 us after EN falls, while the comparator's mirror nodes still settle, so it
lies far above the leakage (0.33 nA at the schematic's operating point with EN low) and bounds
it from above. The decode with the trnoise source at 150 mV gives 0 wrong bits at tt_27, ss_m40
and ff_85; noise_det is 268.7 to 348.7 uV.

The datasheet `doc/scrfi_rx.md`, written by `cuasize datasheet` from a signoff run folder, gives
the pins, the conditions and every row by corner with the worst corner marked, and pictures of
the symbol, the layout and a decode run. It also states the behavioural model's defaults (the
sizing's predicted latency and start-up) beside the run's figures.

Without mismatch the threshold lies between 97.9 mV (ss_m40) and 140.1 mV (ff_85). `make mc` of
b9e7de5 puts the mean plus three sigma of 300 samples at 190.2 mV at tt_27, 222.3 mV at ff_85 and
208.8 mV at sf_85 (yields 99.3, 97.3 and 98.3 %). One sample (238) has WAKE high with no carrier
at all three corners, and one (200) wakes on the search's lowest step at tt_27 and sf_85
(`doc/mc.md`, `doc/threshold.md`). The comparator's mirrors carry
most of that spread, and the DCD under mismatch follows the threshold's offset. A comparator that
stores its offset at enable halved the threshold's sigma (11.35 mV over signoff's 30 samples) but
broke dcd_max after extraction (13.06 % UI at ss_m40) and wakes on no carrier about 1 s after
enable at 85 C unless its store is repeated; it stays on the branch `offset-store`, and
`doc/threshold.md` records it with the other attempts at dcd_200mv_mc.

The receiver's load on the plate is 55.6 fF by the sizing and 56.0 fF by the calibration at
tt_27: the followers are sized at two thirds of their former gate area, with replicas as large
as they are, so each half keeps its 5.2 mV of offset, and RX's track is drawn at the least met2
width (`doc/plate_load.md`). A rail-to-rail transmitter then reaches the plate with 1.22 times
the 200 mV row at the worst corner.

`tests/test_at_temperature.py` runs the extracted receiver with every xhigh_po body at its
corner's temperature: the DCD at ff_85 and 200 mV reads 9.998 % UI there, dcd_max at ss_m40
9.78 %, and i_active at ff_85 stays under 100 uA; all three hold, with little margin, since the
bias still follows 1/R of xhigh_po.
`signoff/pending` lists all that is open. `doc/budget.md` gives the time of one extracted run, the count of runs, CI by
stage and `make mc`, and `doc/design_review.rst` says which test or run answers each finding
of the design reviews.

