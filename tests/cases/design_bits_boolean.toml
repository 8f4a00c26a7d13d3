# Test case: designs/scrfi_rx.toml with a boolean bit count, inputs.bits = true.
# Design inputs of the SCRFI wake receiver scrfi_rx, with their reasons.
# The limits are the specification's (signoff/scrfi_rx.limits.toml); nothing here restates one,
# and both plate amplitudes, 200 mV and 550 mV, are read from its decode rows.
# `cuasize size` computes every device from these, the limits and cuasize/data/devices.json
# (cuasize/sizing.py, through cuasize/equations.py) and writes build/scrfi_rx/sizing.json.

[inputs]
c_c_fF = 15.0     # coupler: a 20 um face-to-face plate pair at about 1 um of oxide, eps_r 3.9
c_p_fF = 30.0     # the receive plate's own parasitic to the substrate, estimated at twice C_C
pattern = "prbs7" # x^7 + x^6 + 1, seed all ones; its first 64 bits open with seven ones, six zeros
bits = true
i_ref_uA = 2.0    # the reference current that every mirror scales: some 10 % of the current budget

[targets]
# the mean threshold at the hottest corner, as a share of the threshold limit: the rest is for
# mismatch (3 sigma at tt_27, where the threshold is lower) and for the overdrive of the 200 mV decode
thr_share = 0.7
# the share of the DCD limit that the detector's slow fall may take at its worst corner; the
# comparator's slower answer to a slow ramp takes most of the rest
dcd_share = 0.4
# the hold capacitor: ten times the comparator pair's input in weak inversion, so the detector
# is not loaded; I_b follows from the slew
c_h_fF = 100.0
# R_B above its least value (f_hp = fcar / 10 at the low resistor corner) by this factor
f_hp_margin = 1.25
# the comparator's output swings VDD / 2 on Z in this time at the slowest corner
t_comp_ns = 4.0
# Z's capacitance: its devices' drains, the inverter's gates and some 18 fF of wiring (extracted)
c_z_fF = 35.0
# RX's wiring: its track over the VSS shield between VSS tracks (28 fF in signoff's extraction
# of the layout at 0.6 um track pitch); the drive that the benches need counts it
c_rx_wire_fF = 28.0
# what WAKE drives in the benches, for the supply's switching term
c_load_fF = 50.0
# mirror devices at this inversion coefficient and length: moderate inversion keeps the gates
# small, so the reference charges them quickly at enable (R4), with a drain saturation near
# 0.2 V; 1 um, since at 0.5 um the drain lowers the barrier so much that a mirror at 2.3 V
# carried twice its diode's current at 0.8 V (an op run at tt_27)
mirror_ic = 0.4
l_mirror_um = 1.0
# the followers stay in weak inversion, where the step is n_s U_T ln I0(A / (n U_T))
follower_ic = 0.1
l_follower_um = 0.5
# each follower's sigma(V_T): the four followers put some sqrt(4) x this into the threshold
sigma_vt_mv = 3.0
# the comparator pairs' inversion coefficient: moderate inversion, so that their gates, which the
# hold capacitors see, stay small (at 0.15 the pMOS pair was 59 um wide and halved the slew)
pair_ic = 1.0
# VB from this multiple of the reference, so it recovers from its clamp in tens of ns (R4)
vb_ratio = 2.0
# EN2 comes this many times later than VB and RX settle at the slowest corner
delay_margin = 2.0
i_delay_uA = 1.0

[benches]
# the largest time step of the transient benches: the coarsest of 0.1, 0.2, 0.25, 0.4 and 0.5 ns
# whose detector steps, decay time, ripple and plate amplitude at tt_27 lie within 2 % of a
# 0.05 ns run (tests/test_proof.py holds it there, and 0.5 ns outside)
tmax_ns = 0.25
