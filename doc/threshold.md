# The comparator threshold

The threshold is the carrier amplitude at the plate at which WAKE first rises. It sets how small
a burst the receiver can take, and the margin that every decode row keeps above it. The
specification holds the mean plus three sigma of 30 mismatch samples at tt_27 under 200 mV
(threshold_mc), and a stretch row reads the threshold at every corner without mismatch
(threshold_corners). `make mc` takes 300 samples at tt_27 and at the two corners where
threshold_corners lies highest, and writes `doc/mc.md`.

## The bench

The receiver's threshold is where the comparator's net current into Z changes sign, and near
that point the current is small, so Z takes long to reach the first inverter's trip. A ramp
therefore reads the comparator's delay as part of the threshold. The bench instead holds the
carrier for 200 ns at each step of a bisection between 40 and 250 mV, so the comparator has
time to answer a small overdrive. Eight steps bring the bracket to 0.82 mV, and a last run at
the upper end writes the waveform that `cuasize.measure threshold` reads. The figure is the
plate amplitude over the carrier cycle in which WAKE first rises, taken from RX itself, so the
calibration only has to place the steps.

These own runs (`python -m cuasize.benchrun threshold`, extracted netlist of the design at
187fc7d, one core each) compare the stimuli:

| carrier at the plate | tt_27 | ss_m40 |
|---|---|---|
| ramped from 40 to 250 mV in 2 us | 122.4 mV | |
| ramped in 8 us | 119.8 mV | |
| held 100 ns a step | 120.2 mV | 98.8 mV |
| held 200 ns a step (the bench) | 119.4 mV | 97.1 mV |
| held 800 ns a step | 118.6 mV | 97.1 mV |

The 2 us ramp that the plan named reads some 3 % above the longest hold, and a hold of 100 ns
reads 1.3 % (tt_27) and 1.8 % (ss_m40) above it. At 200 ns the bench lies within 0.7 %, under the
0.82 mV step. `tests/test_threshold_bench.py` repeats the comparison against an 800 ns hold on
the schematic with the sizing's wiring. One run simulates 2.34 us and takes some 40 s on one
core on the extracted netlist, against 33 s for the 2 us ramp.

## Where the spread comes from

A gate offset source of three sigma (the kit's V_T mismatch over the square root of the gate
area) was put on each device in turn, and each resistor's body was lengthened by three of its
sigma. The runs used the schematic with the sizing's wiring at tt_27 and a bisection of 12 steps
(0.05 mV); the study's script is not part of the project. The shifts, divided by three and added
in power, give 23.9 mV, against the 25.4 mV sigma of signoff's 30 samples on the extracted netlist
in CI of b9e9e0a.

| group | devices | share of sigma |
|---|---|---|
| the comparator's mirrors | XMCN1, XMCN2, XMCN3, XMCN5, XMCP1, XMCP2, XMCP3, XMCP5 | 17.3 mV |
| the comparator's pairs | XMCA1, XMCA2, XMCB1, XMCB2 | 10.8 mV |
| the reference chain behind v_thr | XMNB, XMNPB, XMPB, XMPVB, XRREF | 7.0 mV |
| the bleeds | XMBN, XMRBN, XMBP, XMRBP | 7.0 mV |
| the followers | XMDN, XMRN, XMDP, XMRP | 6.9 mV |
| the threshold taps | XRTP, XRTN, XRVH, XRVL | 2.9 mV |

The mirrors' diodes weigh most (XMCN1 8.2 mV, XMCP1 7.4 mV a sigma), because each carries two
branches into a 1:2 output. The mirrors work in moderate inversion at 1 um, 2 and 4 um wide, so
each moves its current by about as much as a pair's own offset does.

Larger mirrors were tried on copies of the design, each drawn, extracted and run through the
decode bench at 200 and 550 mV:

| mirrors, nMOS and pMOS (W/L, um) | cell width | sigma from gate offsets | DCD, ff_85 at 200 mV | DCD, ss_m40 at 550 mV |
|---|---|---|---|---|
| 2/1 and 4/1 (the design) | 349.7 um | 23.9 mV | 8.79 % UI | 7.42 % UI |
| 1.42/2.75 and 4.61/2.85 | 367.7 um (over the area limit) | 17.9 mV | | |
| 5/1.7 and 5/2.2 | 359.2 um | 18.5 mV | 12.32 % UI | 10.29 % UI |
| 0.56/1.8 and 5/1.25 | 355.0 um | | | |

The last variant, with strong-inversion nMOS mirrors, moved the DCD at ss_m40 and 200 mV from
3.6 to 7.0 % UI and at tt_27 and 550 mV to 8.4 %; its remaining runs were stopped. At the same
tail current a more exact mirror is a slower one: its larger gate or its larger gate swing slows
the nodes that carry the pairs' current to Z, and the DCD at ff_85, 8.79 % UI against 10 %, leaves
no room for that. The mirrors therefore stay as they are, and threshold_mc is met by 1.6 mV
(198.4 mV in CI of b9e9e0a; 30 samples, mean 122.4 mV, sigma 25.4 mV). A comparator with less
offset needs more current or a topology that cancels its offset, and the supply's 100 uA limit
bounds the former.

`make mc` of b9e9e0a (`doc/mc.md`) puts the mean plus three sigma of 300 samples at 192.6 mV at
tt_27, 223.8 mV at ff_85 and 210.4 mV at fs_85; 8 of the 300 samples at ff_85 lie over 200 mV.
Sample 42 at tt_27 rises on the search's lowest step, 40.8 mV. An own decode run with its seed
(`python -m cuasize.benchrun decode tt_27 ... --seed 42`, which draws as signoff's sample 42 does:
seed 7 reads 105.432 mV in both) receives all 64 bits at 200 mV, but its mean fall delay exceeds
its mean rise delay by 34.1 % UI.

An estimate from these figures puts the receiver's margin against waking with no carrier at some
2.5 sigma: the detector's summed step at the mean threshold is about 80 mV by the step equation,
and the threshold's 25 mV of sigma is about 32 mV at the comparator's inputs. The least of
signoff's 30 samples wakes at 65.3 mV, and one of the 300 of `make mc` at tt_27 under 41 mV.
