# The receiver's load on the plate

The transmitter reaches the receive plate RX through the coupler, so the plate amplitude is the
drive times C_C / (C_C + C_P + C_in), where C_in is what the receiver hangs on RX. With C_C = 15 fF
and C_P = 30 fF, drive_200mv (at most 1.375 V of carrier peak for 200 mV at the plate) asks for
C_in under 58.1 fF. A rail-to-rail transmitter on the 3.3 V supply then reaches the plate with
1.2 times the 200 mV row.

C_in has three parts: the two followers' gates (XMDN, XMDP), RX's wiring and a third of XRB's
poly. The followers are sized by their mismatch, and the wiring is RX's met2 track over the VSS
met1 shield, out from the port at the cell's left edge to the pMOS follower, plus the followers'
own strips beside their gates.

| part | before (517f827) | now |
|---|---|---|
| followers' gates (sizing) | 48.2 fF | 32.2 fF |
| RX's wiring (signoff's extraction) | 29.1 fF, 21.0 fF of it to VSS | 23.0 fF, 17.4 fF of it to VSS |
| XRB (sizing) | 0.39 fF | 0.39 fF |
| C_in, sizing | 76.6 fF | 55.6 fF |
| C_in from the drive at tt_27 | 76.3 fF (1.6176 V) | 56.0 fF (1.3472 V) |
| drive_200mv, worst corner | 1.622 V (ff_m40) | 1.350 V (ff_85) |

The row before the last takes C_in from the calibrated drive of the extracted decode run at
tt_27, C_C (drive / vpk - 1) - C_P. The figures before are from the CI of ffe3c03, and the
figures now from the sign-off run of the change (eight cores), which gives 1.344 to 1.350 V over
the 11 corners: a rail-to-rail transmitter reaches the plate with 1.22 times the 200 mV row.
`tests/test_delays.py` holds the sizing's C_in and drive within 5 % of signoff's calibration at
tt_27 for both amplitudes.

## What changed

Each half of the detector compares its follower with a replica of the same density, so the
threshold's offset from a half is the follower's and the replica's V_T mismatch in power. The
replicas were half the followers' width, with 3 mV followers and 4.24 mV replicas, 5.2 mV a half.
They are now as large as the followers, and both are sized for 3.67 mV, which gives the same
5.2 mV at two thirds of the followers' gate area. The replicas' gates sit on VTP and VTN, not on
the plate, and their bleeds carry I_b instead of I_b / 2, some 2.7 uA more supply current.

RX's track is drawn at the least met2 width, 0.14 um instead of 0.4 um, which moves it from
0.2 to 0.33 um from its VSS neighbours. The shield under it is unchanged.

A gate's met1 bar now ends 0.18 um past its gate column. It used to end a pad's half width past
it, which for a 1 um gate reached the gate bar of a mirrored neighbour and shorted NB to VTP in
LVS.

## Options weighed

| option | figure that decided |
|---|---|
| followers at 1 um, the same gate area at half the width and half the overlap | 31 wrong bits at tt_27 on the schematic and after extraction; on the re-ordered row below, the drive fell only from 1.524 to 1.509 V, since the followers then work near IC 0.4, where their gate-to-channel capacitance grows as the overlap shrinks |
| followers at two thirds of their area with replicas as large | the threshold's spread on the schematic with the sizing's wiring, 40 seeds at tt_27 drawing the same devices in both: sigma 22.63 mV before and 22.87 mV after, mean 118.4 and 118.0 mV; the design's choice |
| the guarded row re-ordered, XMDN last in the nMOS half and XMDP first in the pMOS island, RX 50 um instead of 63.6 um long | 3.7 fF less on RX (drive 1.30 V), but the extracted threshold's sigma grew to 28.5 mV over 90 samples (threshold_mc 204.9 mV over signoff's 30) against 22.3 mV over 60 before; the old sizes in the new order gave 28.1 mV over 30, the new sizes in the old order 21.9 mV over 60, so the order and not the sizes moved it |
| RX from a port beside the followers | would take most of the track's 17 fF off the plate, but the port then lies inside the channel |

The new sizes in the old order were extracted and run with seeds 1 to 60 at tt_27 (threshold
bench, `--seed`): 180.8 mV for seeds 1 to 30 and 192.9 mV for seeds 31 to 60, sigma 21.9 mV over
all 60. Why the re-ordered row spreads the threshold more was not found. It changes no device,
and its largest coupling changes are on DETN to REFN and REFP (12.7 to 15.1 fF and 12.8 to
14.0 fF); the well-proximity effect that the review named (P6) is not in the kit's models.

## Resistors at temperature

`tests/test_at_temperature.py` runs the extracted layout with every xhigh_po body scaled to its
corner's temperature:

| run | before | now |
|---|---|---|
| decode, ff_85, 200 mV (dcd) | 11.22 % UI | 9.998 % UI |
| decode, ss_m40, 550 mV (dcd_max) | 9.21 % UI | 9.78 % UI |
| supply, ff_85 (i_active) | 94.0 uA | 96.7 uA |

The smaller followers put less gate on DETP and DETN, so the detector attacks faster: the DCD at
ff_85 drops, and at ss_m40 and 550 mV the gap between the fast rise and the fall from the clamp
widens. Both rows hold at temperature, with little margin. The bias still follows 1/R of xhigh_po.
