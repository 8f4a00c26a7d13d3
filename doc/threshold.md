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

`make mc` of b9e7de5 (`doc/mc.md`), with the followers resized for the plate load
(`doc/plate_load.md`), puts the mean plus three sigma of 300 samples at 190.2 mV at tt_27,
222.3 mV at ff_85 and 208.8 mV at sf_85, with yields of 99.3, 97.3 and 98.3 %. Five of the 900
samples give no threshold. Sample 238 has WAKE high before any carrier at all three corners, so
that part would wake with no carrier at all. Sample 200 rises on the search's lowest step, under
41.64 mV, at tt_27 and sf_85. `tests/test_lowest_sample.py` runs both at tt_27 on the extracted
netlist. Sample 200 receives all 64 bits at 200 mV, though with a DCD of 65.5 % UI (rise 5.6 ns,
fall 71.1 ns), and stays low for 2 us with EN high and no carrier. Sample 238 gives 33 wrong bits,
and with no carrier WAKE is high for 1397.7 of those 2000 ns. Both of its cases are listed misses.
`make mc` of 703be5d, before the followers were resized, had given 187.5, 221.1 and 206.4 mV
(fs_85 then), with ten samples without a threshold. The extracted netlists of the two have other
fingers, so a seed draws its mismatch onto other devices in each. `make mc` of b9e9e0a, before the resistors were
drawn as single devices, had given 192.6, 223.8 and 210.4 mV, and one sample at the lowest step.
Sample 42 at tt_27 rose on the search's lowest step there, 40.8 mV. An own decode run with its seed
(`python -m cuasize.benchrun decode tt_27 ... --seed 42`, which draws as signoff's sample 42 does:
seed 7 reads 105.432 mV in both) receives all 64 bits at 200 mV, but its mean fall delay exceeds
its mean rise delay by 34.1 % UI.

An estimate from these figures puts the receiver's margin against waking with no carrier at some
2.5 sigma, which the stuck samples of `make mc` bear out (five of 900 for 703be5d, three for
b9e7de5): the detector's summed step at the mean threshold is about 80 mV by the step equation,
and the threshold's 25 mV of sigma is about 32 mV at the comparator's inputs. The least of
signoff's 30 samples wakes at 86.6 mV, and one of the 300 of `make mc` at tt_27 under 41.64 mV.

## An offset store in the comparator

The comparator's own offset, its pairs and mirrors, is three quarters of the threshold's spread.
We built a comparator that stores it at enable. It is kept on the branch `offset-store`
(d6f5e85) rather than in the receiver, because after extraction it breaks dcd_max, and it needs
its store repeated while EN stays high.

### How it works

While EN3B is high after EN rises, the pairs' first inputs take the replica levels instead of
DETP and DETN, and Z closes through an nMOS follower onto GA2, the gate of the pMOS pair's
reference side. The follower puts Z's balance a V_GS over GA2, near the first inverter's trip,
and a switched 250 fF capacitor on Z keeps the loop's dominant pole at Z. When EN3B falls, the
250 fF MIM between REFP and GA2 holds the offset, the pairs take the detector again, and WAKE is
released by RUN through a NAND in place of the first inverter. Two series switches with their
midpoint held at REFP keep the subthreshold current of the hold switch off GA2. The same branch
feeds VB's resistor string from the reference's enabled top through a resistor instead of a pMOS
mirror, so v_thr is a ratio of resistors, and draws the replicas as wide as the detector's
followers. The decode and threshold benches there start from the power-down operating point,
because ngspice's operating point with EN high never stores the offset.

### What it gave

A sign-off run of the branch at 1a22c5e on eight cores (the store before its hold switch was
split) passed lock, rebuilt, lef, drc, lvs, pex and all six faults, with these rows against the
receiver in the CI of f15f55e:

| row | receiver | offset store |
|---|---|---|
| threshold_mc (30 samples at tt_27) | 193.6 mV (mean 123.2, sigma 23.4) | 145.2 mV (mean 111.1, sigma 11.35) |
| dcd_200mv_mc | 19.08 % UI, 4 samples over 10 % | 16.57 % UI, 1 sample over 10 % (sample 24; the others 6.64 % or less) |
| dcd | 9.12 % UI (ff_85) | 7.00 % UI (ss_m40) |
| dcd_max | 7.03 % UI (ss_m40) | 13.06 % UI (ss_m40), over 10 % also at sf_m40, ss_85 and tt_m40 |
| startup | 814.6 ns (ss_m40) | 824.2 ns (ss_85) |
| i_active | 82.6 uA (ff_85) | 96.2 uA (ff_85) |
| area | 12,636 um2 | 14,738 um2 |

On the schematic with the sizing's wiring, 16 own decode runs at tt_27 and 200 mV with seeds 1
to 16 gave a rise-minus-fall spread of 3.0 % UI (sigma) and a worst DCD of 7.36 % for the
receiver, and 1.35 % and 4.15 % for the final branch. Operating points of 100 mismatch samples
put the sigma of (REFP − DETP) + (DETN − REFN), the part that no comparator store can reach, at
9.59 mV with VB's string fed by the mirror, 8.07 mV fed by the resistor, and 6.61 mV with the
replicas at full size.

The store cancels the comparator's systematic offset as well, some 10 mV at the pMOS pair's input
at every corner (the stored GA2 − REFP without mismatch), which in the receiver raises the
threshold. With it gone, WAKE's fall after a 550 mV burst is slow at the cold slow corners: the
detector drops below its replica within 8 ns, but Z falls from 3.2 V to the trip on the small
current that v_thr alone leaves the pairs at rest. On the schematic with the sizing's wiring, the
store with v_thr raised 1.3 times gives 4.25 % UI at ss_m40 and 550 mV and 5.32 % at ff_85 and
200 mV, against 5.33 % and 4.18 % for the receiver, so the circuits are alike there. After
extraction the branch's layout, 46 um wider with 14 more devices, added 9 to 15 fF to Z, CA, CB,
CB2 and ZB and 20 to 26 fF to DETN, REFN and REFP, and no variant found holds both ends:

| variant (own runs, extracted) | DCD, ss_m40 at 550 mV | DCD, ff_85 at 200 mV |
|---|---|---|
| receiver (CI of f15f55e) | 7.03 % UI | 9.12 % UI |
| store, hold switch split, layout as first drawn | 14.31 % | 4.83 % |
| the same, v_thr × 1.3 | 9.57 % | 12.85 % |
| the same, wiring on Z, CA, CA2, CB, CB2 and ZB cut by 40 % in the netlist, v_thr × 1.15 | 9.85 % | 7.29 % |
| comparator devices re-placed, smaller follower | 12.70 % | 5.62 % |
| the same, v_thr × 1.1, tails × 1.25 | 10.64 % | 7.69 % |
| the same, v_thr × 1.15, tails × 1.25, bleeds × 1.15 | 9.14 % | 10.91 % |
| the same, v_thr × 1.2, bleeds × 1.2 | 8.62 % | 13.62 % |
| the same with thr_share 0.55 and 70 fF of detector wiring in the sizing | 10.50 % | 8.85 % |
| the pairs back beside the pMOS mirrors, v_thr × 1.2 | 11.81 % | 11.18 % |
| a pMOS cascode on Z's pull-up, its gate on VM | 14.68 % | 4.70 % |

The variants with v_thr, tails and bleeds scaled were own runs of the re-placed layout's extracted
netlist with those devices edited in it. The tails at 1.25 times also lifted i_active at ff_85 to
101.6 uA. The branch's own tests, with 30 mismatch samples of the schematic for the predicted
sigmas, took 1540 s on two cores against 607 s, which CI's hour cannot take as they stand. There
the branch's sigma equation gave 6.25 mV at tt_27 against 8.25 mV over the 30 samples, and the
signed DCD's sigma 2.10 % UI against 1.65 %.

The review of the change found that the held offset drifts towards waking. The junctions on GA2
leak it by 1 mV in some 25 ms at 85 C, and with EN held high and no carrier WAKE rises after
1.04 s at sf_85 and 0.93 s at ff_85 (0.60 s before the hold switch was split). An always-on
receiver built this way needs its store repeated, for example by a short EN pulse, which runs the
store again and lands within 0.2 mV of the first one (an own run at ff_85).

### Options weighed

| option | figure that decided |
|---|---|
| larger mirrors (the table above) | over the area limit, or dcd over 10 % at ff_85 and ss_m40 |
| an offset stored over the whole path, followers included | the followers' gates are the plate: a series switch of some 1 kOhm at VB ± 0.55 V is W/L near 40, some 20 fF more on the plate, and its resistance rises several-fold at the carrier's positive peak; a shunt switch to VB only divides the carrier by ω C_C R_on |
| a current trimmed into Z | Z's offset current is some 4 uA a sigma, so ± 4 sigma costs ± 16 uA |
| Z fed straight back onto GA2 | the store balances Z at 0.65 V, and the output mirrors' channel-length modulation leaves 14.5 mV at the pMOS pair (DCD 4.15 % at tt_27 on the schematic); the loop rang near 80 MHz, as it did with a follower at 1 uA on 250 fF |
| the follower at 10 uA during the store, 250 fF on Z | settles without ringing at ff_m40 and sf_m40; the branch's choice |

Larger mirrors (revision 4), the offset store, and the store with its threshold, layout, tail and
cascode variants are the three recorded attempts at dcd_200mv_mc. None meets it: the store's
best is 16.57 % UI, and it costs dcd_max. The row stays open with the receiver's 19.08 % UI.

## Degenerated mirrors

A resistor in the source of each of the comparator's eight mirror devices divides their V_T
mismatch by 1 + g_m R, at the cost of the resistor's own mismatch times its drop. This was tried
on the schematic with the sizing's wiring only (the followers and replicas of `doc/plate_load.md`),
with the threshold bench at tt_27 and seeds 1 to 40, which draw the same devices in every variant.
XMCN2 and XMCP2 carry twice the current and took two resistors in parallel.

| mirror sources | sigma | mean | mean + 3 sigma |
|---|---|---|---|
| on the rails (the design) | 22.87 mV | 117.96 mV | 186.6 mV |
| xhigh_po 0.35 um wide, 2.12 um (about 0.15 V at the diodes) | 28.05 mV | 115.22 mV | 199.4 mV |
| xhigh_po 0.35 um wide, 3.53 um (about 0.25 V) | 28.22 mV | 115.67 mV | 200.3 mV |
| xhigh_po 2.85 um wide, 20 um (about 0.15 V) | 17.70 mV | 114.65 mV | 167.7 mV |
| xhigh_po 2.85 um wide, 40 um (about 0.3 V) | 18.65 mV | 115.56 mV | 171.5 mV |

The kit gives the xhigh_po body a mismatch of 0.0347 / sqrt(W L) (W, L in um), 4 % for a 0.35 by
2.12 um resistor, which at 0.15 V is worse than the device it degenerates. A 2.85 um wide body
of 20 um is 0.46 %, and the threshold's sigma then falls by a quarter. The DCD hardly moved on
the same schematic: 3.86 % UI at ff_85 and 200 mV (4.00 % on the rails) and 6.35 % at ss_m40 and
550 mV (5.48 %). It has not been drawn. Eight source nets in the channel add some 1,500 um2 at
today's width, and the wide resistors their own row, against the 2,364 um2 left under the area
limit, so the layout needs the sources joined to their resistors beside the devices, not by tracks.
