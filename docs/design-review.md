# Design review table

The findings R1 to R13 of the design review of the plan (held on revision 1 of the
architecture), each with what in the project now answers it and the test or run that shows it,
or the row of `signoff/pending` that says it is not built yet. A row here says only what was
run; "pending" means the part that would show it does not exist yet.

| finding | what the project does | shown by |
|---|---|---|
| R1 balanced detector and replica | `XMDN` onto DETP and `XMDP` onto DETN as followers (gates on RX, no plate current); a replica pair `XMRN`/`XMRP` on VB gives REFP/REFN; the comparator adds (DETP − REFP) and (REFN − DETN) as currents at Z. The threshold is the replica's bleed at a k-th of the detector's (k from the equations). | LVS of the drawn block (signoff `lvs`); `tests/test_proof.py::test_detector_step_and_sign` (the step at 0.2 V within 30 % and of the predicted sign, REFP − REFN unmoved; the case at 0.1 V misses by 30.4 % and is listed), and its planted polarity swap (`tests/faults/detector_polarity_swapped.patch`) fails it; decode at sf and fs: pending `scrfi_rx:spec:decode_200mv` |
| R2 start-up credited for zeros | not built: the start-up bench and its measure | pending `scrfi_rx:spec:startup`, `unbuilt:edges` |
| R3 plate amplitude | VB, DETP, DETN, REFP, REFN are labelled on metal in the top cell; the decode bench with its lead-in drive is not built | pending `scrfi_rx:spec:plate_200mv`, `scrfi_rx:spec:decode_200mv` |
| R4 start-up after the clamps | each clamp holds its node on the side its follower recovers fast: DETP and REFP to VSS, DETN and REFN to VDD; the pMOS half's drain switch and clamps are released by EN2, a delay after VB and RX have settled; Z is released by a second delay after EN2, once RX has recovered from the drain switch's kick; VB comes from a mirror at twice the reference; the equations' t_su carries the clamp and delay terms | `tests/test_proof.py::test_startup` (settled nodes and Z's release against the prediction at tt_27, within 30 %); the start-up row: pending `scrfi_rx:spec:startup` |
| R5 currents from a transient | not built: the supply bench | pending `scrfi_rx:spec:i_active`, `scrfi_rx:spec:i_pd`, `unbuilt:faults:pd_switch_bypassed` |
| R6 sizing without a simulator | `cuasize size` runs no simulator: it sizes from `cuasize/equations.py` and `cuasize/data/devices.json`, which `cuasize characterise` writes and which is committed with its generator | `tests/test_devices.py` (committed data against a fresh extraction at tt_27, within 0.5 %); the trnoise case: pending `unbuilt:proof:trnoise` |
| R7 Monte Carlo at one corner | not built: `make mc` and the threshold bench | pending `unbuilt:mc300`, `scrfi_rx:spec:threshold_mc` |
| R8 a met row put back | `cuasize/pending.py` reads the history of `signoff/pending`; a removed row, or an item of it, that comes back fails; a shallow clone fails | `tests/test_pending.py` (re-added row, re-added in the work tree, an item of a removed row, narrowing, a placeholder replaced by a case, a shallow clone, the project's own history) |
| R9 faults and dead outputs | not built: the faults and the measure script | pending `unbuilt:faults:*`, `unbuilt:edges` |
| R10 the shield at via landings | RX runs on its m2 track between two VSS m2 tracks over a VSS m1 shield; it leaves the shield only at its columns down to XRB, XMDN and XMDP | the rule check: pending `unbuilt:layout_rules`, `unbuilt:faults:shield_missing` |
| R11 the LEF's generated-file line | `make layout` prepends to the built LEF the line the committed `views/scrfi_rx.lef` carries | signoff `rebuilt` (passes in CI's run) |
| R12 negative noise of fully-on switches | not built: the noise step | pending `unbuilt:proof:trnoise` |
| R13 CI time on 2 cores | one extracted decode transient timed at ss_m40 and `.ci/run` timed by stage on two cores; the benches' largest time step (0.25 ns, `designs/scrfi_rx.toml` [benches]) is the coarsest that keeps the detector's figures within 2 % of 0.05 ns | `docs/budget.md`; `tests/test_proof.py::test_time_step` |

## Second review of the plan

Cases found by reading the plan and the specification, each run as the shortest simulation that
would show it, and answered here.

| case | held for the plan? | what the project does | shown by |
|---|---|---|---|
| 1 the receiver is proved only up to 200 mV, but the transmitter may deliver more | yes, for the plan's numbers: at a 2 mV/ns bleed a 0.55 V carrier leaves a step of some 290 mV that takes 125 ns to fall, longer than the bit | `inputs.vpk_max_v` = 0.55 V (a rail-to-rail driver through C_C onto C_P) is a design input; the sizing makes the fall from the step at vpk_max, with the comparator's answer, shorter than half a bit at every corner (25 ns predicted at ss_m40, where it is slowest); it is the transmitter's upper limit on `unbuilt:scrfi_tx` | `tests/test_proof.py::test_single_zero_at_vpk_max` (1101101011 at 0.59 V at ss_m40 comes back whole); `tests/test_equations.py::test_decay_is_sized_for_the_largest_plate_amplitude`; a scratch run received the same pattern at 0.85 V at ss_m40 and fs_m40; the decode bench at vpk_max at every corner comes with the decode bench (`scrfi_rx:spec:decode_200mv`) |
