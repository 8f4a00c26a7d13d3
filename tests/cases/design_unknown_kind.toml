# Test case derived from designs/scrfi_rx.toml: device.XMDN.kind is 'diode'.
# Deliberately wrong input for tests/test_design_input.py.
# Design inputs of the SCRFI wake receiver scrfi_rx, with their reasons.
# The limits are the specification's (signoff/scrfi_rx.limits.toml); nothing here restates one.
# [device.*] is the first hand sizing: `cuasize size` copies it into build/scrfi_rx/sizing.json
# until the equation layer computes it. w and l in um; m parallel fingers of width w.
# Currents assume the reference of 2 uA and the mirror density of 0.2 uA per um of width at
# L = 1 um that XMNB sets; U_T = 25.9 mV and n = 1.6 at tt, 27 C. A resistor may give segments:
# it is drawn as that many pieces in series, each l / segments long.

[inputs]
c_c_fF = 15.0     # coupler: a 20 um face-to-face plate pair at about 1 um of oxide, eps_r 3.9
c_p_fF = 30.0     # the receive plate's own parasitic to the substrate, estimated at twice C_C
pattern = "prbs7" # x^7 + x^6 + 1, seed all ones; its first 64 bits open with seven ones, six zeros
bits = 64
i_ref_uA = 2.0    # the reference current that every mirror scales

# enable inverter: ENB for the power-down switches, minimum thick-oxide logic
[device.XMIEN]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "logic inverter EN -> ENB; its load is a few switch gates, some 20 fF"
[device.XMIEP]
kind = "pfet"
w = 2.0
l = 0.5
m = 1
why = "pMOS twice the nMOS for about equal edges with the lower hole mobility"

# reference: VDD - XMEN - XRREF - XMNB (diode) - VSS
[device.XMEN]
kind = "pfet"
w = 2.0
l = 0.5
m = 1
why = "enable switch of the reference; at 2 uA its drop is under 10 mV"
[device.XRREF]
kind = "res"
w = 0.35
l = 165.0
m = 1
segments = 10
why = "I_ref = (3.3 - 0.85 V) / 1.22 MOhm = 2 uA; 1.22 MOhm x 0.271 um / 2 kOhm/sq = 165 um, drawn as 10 segments in series"
[device.XMNB]
kind = "nfet"
w = 5.0
l = 1.0
m = 2
why = "reference diode, 10 um / 1 um at 2 uA sets 0.2 uA/um, weak inversion (V_GS about 0.85 V)"
[device.XMPDNB]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of NB to VSS, so every nMOS mirror is off with EN low"

# pMOS bias PB from the nMOS mirror
[device.XMNPB]
kind = "nfet"
w = 5.0
l = 1.0
m = 2
why = "mirror 1:1 of the reference, 2 uA into the pMOS diode"
[device.XMPB]
kind = "pfet"
w = 5.0
l = 1.0
m = 2
why = "pMOS diode at 2 uA, 0.2 uA/um like the nMOS side"
[device.XMPDPB]
kind = "pfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of PB to VDD"

# VB = V_GS(XMVB1) + I x R(XRVB) from a 4 uA mirror: DETP near 0.75 V, DETN near 2.55 V
[device.XMPVB]
kind = "pfet"
w = 5.0
l = 1.0
m = 4
why = "4 uA, twice the reference, so VB recovers from its clamp in tens of ns (R4)"
[device.XRVB]
kind = "res"
w = 0.35
l = 20.0
m = 1
why = "4 uA x 150 kOhm = 0.6 V above the diode; 150 kOhm x 0.271 um / 2 kOhm/sq = 20 um; tracks the reference resistor"
[device.XMVB1]
kind = "nfet"
w = 4.0
l = 2.0
m = 1
why = "diode at 4 uA, V_GS about 0.95 V, so VB = 1.55 V and both followers have 0.7 V of headroom"
[device.XMPDVB]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of VB (and through XRB, RX) to VSS"
[device.XCVB]
kind = "cap"
w = 7.0
l = 7.0
m = 1
why = "100 fF on VB: 8 kOhm at 200 MHz against XRB's 250 kOhm keeps the carrier off the replica"

# bias resistor RX - VB
[device.XRB]
kind = "res"
w = 0.35
l = 34.0
m = 1
why = "f_hp = 1 / (2 pi R_B (C_C + C_P)) = 14 MHz at 250 kOhm, under fcar / 10 at the low resistor corner; 34 um"

# detector, nMOS half: follower XMDN onto DETP with bleed sink and hold capacitor
[device.XMDN]
kind = "diode"
w = 5.0
l = 0.5
m = 4
why = "20 um / 0.5 um at 1 uA stays in weak inversion, where the step is U_T ln I0(A / (n U_T))"
[device.XMBN]
kind = "nfet"
w = 5.0
l = 1.0
m = 1
why = "bleed sink I_b = 1 uA (5 um at 0.2 uA/um); slew I_b / C_H = 10 mV/ns for a fall delay near 10 ns"
[device.XCHP]
kind = "cap"
w = 7.0
l = 7.0
m = 1
why = "C_H = 98 fF; ripple I_b T_c / C_H = 51 mV peak-to-peak, which the comparator's band removes"
[device.XMPDDP]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of DETP to VSS: the follower recovers it upwards, its fast direction (R4)"

# detector, pMOS half: follower XMDP onto DETN with bleed source and hold capacitor
[device.XMDP]
kind = "pfet"
w = 5.0
l = 0.5
m = 4
why = "the pMOS twin of XMDN, 20 um / 0.5 um at 1 uA"
[device.XMBP]
kind = "pfet"
w = 5.0
l = 1.0
m = 1
why = "bleed source I_b = 1 uA, equal to the nMOS side"
[device.XCHN]
kind = "cap"
w = 7.0
l = 7.0
m = 1
why = "C_H = 98 fF, the same as XCHP"
[device.XMPDDN]
kind = "pfet"
w = 1.0
l = 0.5
m = 1
why = "clamp of DETN to VDD until EN2: the follower then recovers it downwards, its fast direction (R4)"
[device.XMSW]
kind = "nfet"
w = 4.0
l = 0.5
m = 1
why = "drain switch of both pMOS followers, open until EN2 so the clamped DETN draws nothing"

# replica: the same followers with their gates on VB; a fifth of the bleed sets the threshold
[device.XMRN]
kind = "nfet"
w = 5.0
l = 0.5
m = 4
why = "equal to XMDN; at I_b / 5 REFP sits about n U_T ln 5 = 67 mV above DETP with no carrier"
[device.XMRBN]
kind = "nfet"
w = 1.0
l = 1.0
m = 1
why = "replica bleed 0.2 uA = I_b / 5: the threshold is A_thr where ln I0(A / (n U_T)) = ln 5, about 0.14 V"
[device.XMPDRP]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of REFP to VSS"
[device.XMRP]
kind = "pfet"
w = 5.0
l = 0.5
m = 4
why = "equal to XMDP"
[device.XMRBP]
kind = "pfet"
w = 1.0
l = 1.0
m = 1
why = "replica bleed 0.2 uA, the pMOS twin of XMRBN"
[device.XMPDRN]
kind = "pfet"
w = 1.0
l = 0.5
m = 1
why = "clamp of REFN to VDD until EN2"

# comparator: pMOS pair on DETP / REFP and nMOS pair on DETN / REFN, summed as currents at Z
[device.XMCTA]
kind = "pfet"
w = 5.0
l = 1.0
m = 4
why = "tail of the pMOS pair, 4 uA: Z slews 4 uA x 2 / 20 fF = 0.4 V/ns"
[device.XMCA1]
kind = "pfet"
w = 5.0
l = 1.0
m = 2
why = "pMOS pair for inputs near 0.75 V; 10 um / 1 um at 2 uA is weak inversion, g_m = 49 uS"
[device.XMCA2]
kind = "pfet"
w = 5.0
l = 1.0
m = 2
why = "the other half of the pMOS pair (REFP); its drain goes to VSS"
[device.XMCN1]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "mirror diode of the pMOS pair's current; small, so the mirror pole lies far above the band"
[device.XMCN2]
kind = "nfet"
w = 1.0
l = 0.5
m = 2
why = "mirror output 1:2 into Z, sinking while DETP is below REFP"
[device.XMCTB]
kind = "nfet"
w = 5.0
l = 1.0
m = 4
why = "tail of the nMOS pair, 4 uA"
[device.XMCB1]
kind = "nfet"
w = 5.0
l = 1.0
m = 2
why = "nMOS pair for inputs near 2.55 V; its drain goes to VDD"
[device.XMCB2]
kind = "nfet"
w = 5.0
l = 1.0
m = 2
why = "the other half of the nMOS pair (REFN)"
[device.XMCP1]
kind = "pfet"
w = 2.0
l = 0.5
m = 1
why = "mirror diode of the nMOS pair's current"
[device.XMCP2]
kind = "pfet"
w = 2.0
l = 0.5
m = 2
why = "mirror output 1:2 into Z, sourcing while DETN is below REFN"
[device.XMPDZ]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "holds Z, and so WAKE, low until EN2"

# output buffer
[device.XMO1N]
kind = "nfet"
w = 1.0
l = 1.0
m = 1
why = "first inverter small and long: a light load on Z and little crowbar current on its slow edges"
[device.XMO1P]
kind = "pfet"
w = 2.0
l = 1.0
m = 1
why = "pMOS of the first inverter"
[device.XMO2N]
kind = "nfet"
w = 2.0
l = 0.5
m = 1
why = "output inverter, drives WAKE's load of some 50 fF in about 1 ns"
[device.XMO2P]
kind = "pfet"
w = 4.0
l = 0.5
m = 1
why = "pMOS of the output inverter"

# delayed enable EN2 of the pMOS detector half: 1 uA into 98 fF crosses 1.6 V after about 160 ns
[device.XMDL]
kind = "pfet"
w = 5.0
l = 1.0
m = 1
why = "1 uA charging current of the delay capacitor"
[device.XCDL]
kind = "cap"
w = 7.0
l = 7.0
m = 1
why = "98 fF: 98 fF x 1.6 V / 1 uA = 160 ns, after VB and RX have settled"
[device.XMPDDL]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "power-down clamp of the delay node to VSS"
[device.XMD1N]
kind = "nfet"
w = 1.0
l = 2.0
m = 1
why = "long first inverter on the slow ramp, crowbar current under 1 uA"
[device.XMD1P]
kind = "pfet"
w = 1.0
l = 2.0
m = 1
why = "pMOS of the long inverter"
[device.XMD2N]
kind = "nfet"
w = 1.0
l = 0.5
m = 1
why = "inverter EN2B -> EN2"
[device.XMD2P]
kind = "pfet"
w = 2.0
l = 0.5
m = 1
why = "pMOS of that inverter"
