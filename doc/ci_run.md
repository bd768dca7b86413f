# Check lines of the CI run of commit 3d3c859

Generated: the lines below were copied from the output of `.ci/run` on a clean clone of commit 3d3c859 (2026-12-26, exit 0) by `grep -E '^(ci:|signoff 1|SIGNOFF|PASS|OPEN|FAIL|ERROR|figures:|Ran |[0-9]+ passed)'`. The README, the datasheet and the review table name this run. Waveforms and tool logs of the run are not kept.

```
ci: installing packages
ci: building
ci: tests
Ran 312 tests in 10.032s
312 passed, 0 failed
ci: signoff run signoff/band_bank.toml
signoff 1.6c: band_bank (analog, ihp-sg13g2); logs in build/signoff/band_bank
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 1 s
PASS  drc          1 of 1 items passed, 5 s
PASS  faults       1 of 1 items passed, 2 s
figures: band_bank.area_um2=2593.3
SIGNOFF PASS band_bank: 5 passed; not applicable: lock, lef, rebuilt, goals
ci: signoff run signoff/bias.toml
signoff 1.6c: bias (analog, ihp-sg13g2); logs in build/signoff/bias
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 1 s
PASS  drc          1 of 1 items passed, 5 s
figures: bias.area_um2=3989.5
SIGNOFF PASS bias: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/buffer.toml
signoff 1.6c: buffer (analog, ihp-sg13g2); logs in build/signoff/buffer
PASS  lvs          1 of 1 items passed, 0 s
PASS  pex          1 of 1 items passed, 0 s
PASS  spec         2 of 2 items passed, 4 s
PASS  drc          1 of 1 items passed, 6 s
figures: buffer.area_um2=463.45
SIGNOFF PASS buffer: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/divider.toml
signoff 1.6c: divider (analog, ihp-sg13g2); logs in build/signoff/divider
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  drc          1 of 1 items passed, 6 s
PASS  spec         3 of 3 items passed, 59 s
figures: divider.area_um2=1547.2
SIGNOFF PASS divider: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/dubhe_tank.toml
signoff 1.6c: dubhe_tank (models, ihp-sg13g2); logs in build/signoff/dubhe_tank
OPEN  spec         34 of 37 items passed, 4963 s
OPEN  faults       4 of 5 items passed, 868 s
SIGNOFF OPEN dubhe_tank (not signed off): 0 passed; open: spec, faults; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
ci: signoff run signoff/low_supply_hot.toml
signoff 1.6c: low_supply_hot (models, ihp-sg13g2); logs in build/signoff/low_supply_hot
PASS  spec         1 of 1 items passed, 72 s
SIGNOFF PASS low_supply_hot: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
ci: signoff run signoff/osc_core.toml
signoff 1.6c: osc_core (analog, ihp-sg13g2); logs in build/signoff/osc_core
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  spec         2 of 2 items passed, 2 s
PASS  drc          1 of 1 items passed, 7 s
PASS  faults       1 of 1 items passed, 4 s
figures: osc_core.area_um2=27442
SIGNOFF PASS osc_core: 5 passed; not applicable: lock, lef, rebuilt, goals
ci: signoff run signoff/varactor.toml
signoff 1.6c: varactor (analog, ihp-sg13g2); logs in build/signoff/varactor
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 1 s
PASS  drc          1 of 1 items passed, 7 s
figures: varactor.area_um2=15181
SIGNOFF PASS varactor: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff/pending
ci: finished in 6043 s
```
