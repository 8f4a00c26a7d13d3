# Test case: designs/scrfi_rx.toml with targets.sigma_vt_mv = 1.8: followers of 4.2 times the area, whose transit frequency at ss_85 is 199.5 MHz, just under the 200 MHz carrier.
# Design inputs of the SCRFI wake receiver scrfi_rx, with their reasons.
# The limits are the specification's (signoff/scrfi_rx.limits.toml); nothing here restates one,
# and both plate amplitudes, 200 mV and 550 mV, are read from its decode rows.
# `cuasize size` computes every device from these, the limits and cuasize/data/devices.json
# (cuasize/sizing.py, through cuasize/equations.py) and writes build/scrfi_rx/sizing.json.

[inputs]
c_c_fF = 15.0     # coupler: a 20 um face-to-face plate pair at about 1 um of oxide, eps_r 3.9
c_p_fF = 30.0     # the receive plate's own parasitic to the substrate, estimated at twice C_C
pattern = "prbs7" # x^7 + x^6 + 1, seed all ones; its first 64 bits open with seven ones, six zeros
bits = 64
i_ref_uA = 2.0    # the reference current that every mirror scales: some 10 % of the current budget

[targets]
# the mean threshold at the hottest corner, as a share of the threshold limit: the rest is for
# mismatch (3 sigma at tt_27) and for the overdrive of the 200 mV decode. The threshold is a
# resistor drop, so it is least at the cold corners, where the 200 mV step is largest; at 0.6 the
# comparator answered the 200 mV step late at 85 C (schematic runs at ff_85 and fs_85)
thr_share = 0.5
# the share of the DCD limit that the detector's slow fall may take at its worst corner; the
# comparator, which now swings Z from rail to rail on both edges, takes the rest
dcd_share = 0.5
# the drain clamps: DETP may rise this far above its rest and DETN fall this far below, more
# than the 200 mV step with the followers' drain saturation, under half the 550 mV step
v_clamp_mv = 100.0
# the clamp node's capacitor: its sag as the followers draw their charge at each carrier peak
# stays small beside the clamp (at 70 fF the 200 mV DCD rose by some 2 % UI at the hot corners)
c_clamp_fF = 200.0
# the hold capacitor (the MIM alone), and DETP's and DETN's wiring beside it: the tracks to the
# comparator's pairs carried 50 fF (DETN) and 77 fF (DETP) in signoff's extraction
c_h_fF = 50.0
c_det_wire_fF = 60.0
# R_B above its least value (f_hp = fcar / 10 at the low resistor corner) by this factor
f_hp_margin = 1.25
# Z swings VDD / 2 in this time at the slowest corner with both pairs wholly switched into the
# 1:2 mirrors: a small overdrive, a threshold's worth, takes several times as long
t_comp_ns = 1.8
# Z's capacitance: its devices' drains, the inverter's gates and some 18 fF of wiring (extracted)
c_z_fF = 35.0
# RX's wiring: its track at the least met2 width over the VSS shield between VSS tracks, and the
# followers' own strips beside their gates (23.0 fF in signoff's extraction, 17.4 fF of it to
# VSS); the drive that the benches need counts it
c_rx_wire_fF = 23.0
# what WAKE drives in the benches, for the supply's switching term
c_load_fF = 50.0
# mirror devices at this inversion coefficient and length: moderate inversion keeps the gates
# small, so the reference charges them quickly at enable (R4), with a drain saturation near
# 0.2 V; 1 um, since at 0.5 um the drain lowers the barrier so much that a mirror at 2.3 V
# carried twice its diode's current at 0.8 V (an op run at tt_27)
mirror_ic = 0.4
l_mirror_um = 1.0
# the followers stay near weak inversion, where the step is n_s U_T ln I0(A / (n U_T)); checked at
# the typical corner (XMDP at 0.143 there, 0.187 at ff_m40, where I_b is largest)
follower_ic = 0.16
l_follower_um = 0.5
# each follower's sigma(V_T), the replicas' too, since they are as large as the followers: a half's
# offset is sqrt(2) x this, 5.2 mV, as with 3 mV followers and replicas at half their width, at
# two thirds of the followers' gate area on the plate
sigma_vt_mv = 1.8
# the comparator pairs' inversion coefficient: moderate inversion, so that their gates, which the
# hold capacitors see, stay small (at 0.15 the pMOS pair was 59 um wide and halved the slew)
pair_ic = 1.0
# VB from this multiple of the reference, so it recovers from its clamp in tens of ns (R4)
vb_ratio = 2.0
# EN2 comes this many times later than VB and RX settle at the slowest corner
delay_margin = 2.0
i_delay_uA = 1.0

[benches]
# the largest time step of the transient benches: the coarsest of 0.25, 0.4, 0.5 and 1 ns whose
# detector steps, decay time, ripple and plate amplitude at tt_27 lie within 2 % of a 0.05 ns run,
# every peak refined by a parabola (tests/test_proof.py holds it there, and 0.5 ns outside, where
# DETP's ripple reads 3.6 % low)
tmax_ns = 0.4
