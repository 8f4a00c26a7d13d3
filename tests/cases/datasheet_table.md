| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| duty-cycle distortion at 200 mV | at most 10 | 10.1 | % UI | ff_85 noise=0 vpk=0.2 | 2.5 | 10.1 | missed |
| carrier peak at the plate at 550 mV | at least 550 | 549.9 | mV | ss_m40 noise=0 vpk=0.55 | 549.9 | 555.6 | missed |
| enable to the first valid bit | at most 1000 |  | ns |  |  |  | not measured |
| integrated noise at the detector output | no limit |  | uV |  |  |  | not measured (stretch) |
