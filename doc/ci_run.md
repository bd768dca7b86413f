# Check lines of the CI run of commit 85dcedb

Generated: the lines below were copied from the output of `.ci/run` on a clean clone of commit 85dcedb with an empty HOME (2026-12-27, this session's machine; `.ci/run` exited 0) by `grep -E '^(ci:|signoff 1|SIGNOFF|PASS|OPEN|FAIL|ERROR|figures:|Ran |[0-9]+ passed)'`. The README, the datasheet and the review table name this run. Waveforms and tool logs of the run are not kept.

```
ci: installing packages
ci: building
ci: tests
Ran 357 tests in 21.232s
357 passed, 0 failed
ci: 80 s: signoff run signoff/dubhe_tank.toml, in the background
signoff 1.6c: dubhe_tank (models, ihp-sg13g2); logs in build/signoff/dubhe_tank
OPEN  spec         34 of 37 items passed, 3990 s
ci: 4073 s: the macro's planted faults began, or its run ended; the other configurations start
ci: 4091 s: signoff run signoff/band_bank.toml ended
ci: 4103 s: signoff run signoff/bias.toml ended
ci: 4117 s: signoff run signoff/buffer.toml ended
ci: 4498 s: signoff run signoff/divider.toml ended
ci: 4851 s: signoff run signoff/low_supply_hot.toml ended
ci: 4912 s: signoff run signoff/osc_core.toml ended
ci: 4956 s: signoff run signoff/varactor.toml ended
ci: 5120 s: signoff run signoff/cold_bcs.toml ended
OPEN  faults       4 of 5 items passed, 1594 s
SIGNOFF OPEN dubhe_tank (not signed off): 0 passed; open: spec, faults; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals
ci: 5666 s: signoff run signoff/dubhe_tank.toml ended
ci: signoff run signoff/band_bank.toml
signoff 1.6c: band_bank (analog, ihp-sg13g2); logs in build/signoff/band_bank
PASS  pex          1 of 1 items passed, 1 s
PASS  lvs          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 2 s
PASS  drc          1 of 1 items passed, 12 s
PASS  faults       1 of 1 items passed, 5 s
figures: band_bank.area_um2=2593.3
SIGNOFF PASS band_bank: 5 passed; not applicable: lock, lef, rebuilt, goals
ci: signoff run signoff/bias.toml
signoff 1.6c: bias (analog, ihp-sg13g2); logs in build/signoff/bias
PASS  pex          1 of 1 items passed, 2 s
PASS  lvs          1 of 1 items passed, 2 s
PASS  spec         2 of 2 items passed, 4 s
PASS  drc          1 of 1 items passed, 12 s
figures: bias.area_um2=3989.5
SIGNOFF PASS bias: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/buffer.toml
signoff 1.6c: buffer (analog, ihp-sg13g2); logs in build/signoff/buffer
PASS  lvs          1 of 1 items passed, 1 s
PASS  pex          1 of 1 items passed, 1 s
PASS  spec         2 of 2 items passed, 10 s
PASS  drc          1 of 1 items passed, 12 s
figures: buffer.area_um2=463.45
SIGNOFF PASS buffer: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/cold_bcs.toml
signoff 1.6c: cold_bcs (models, ihp-sg13g2); logs in build/signoff/cold_bcs
PASS  spec         5 of 5 items passed, 1046 s
SIGNOFF PASS cold_bcs: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
ci: signoff run signoff/divider.toml
signoff 1.6c: divider (analog, ihp-sg13g2); logs in build/signoff/divider
PASS  lvs          1 of 1 items passed, 2 s
PASS  pex          1 of 1 items passed, 2 s
PASS  drc          1 of 1 items passed, 22 s
PASS  spec         3 of 3 items passed, 380 s
figures: divider.area_um2=1547.2
SIGNOFF PASS divider: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff run signoff/low_supply_hot.toml
signoff 1.6c: low_supply_hot (models, ihp-sg13g2); logs in build/signoff/low_supply_hot
PASS  spec         1 of 1 items passed, 351 s
SIGNOFF PASS low_supply_hot: 1 passed; not applicable: lock, logic, liberty, arcs, reference, rebuilt, goals, faults
ci: signoff run signoff/osc_core.toml
signoff 1.6c: osc_core (analog, ihp-sg13g2); logs in build/signoff/osc_core
PASS  pex          1 of 1 items passed, 6 s
PASS  lvs          1 of 1 items passed, 6 s
PASS  spec         2 of 2 items passed, 8 s
PASS  drc          1 of 1 items passed, 47 s
PASS  faults       1 of 1 items passed, 12 s
figures: osc_core.area_um2=27442
SIGNOFF PASS osc_core: 5 passed; not applicable: lock, lef, rebuilt, goals
ci: signoff run signoff/varactor.toml
signoff 1.6c: varactor (analog, ihp-sg13g2); logs in build/signoff/varactor
PASS  pex          1 of 1 items passed, 4 s
PASS  lvs          1 of 1 items passed, 4 s
PASS  spec         2 of 2 items passed, 6 s
PASS  drc          1 of 1 items passed, 42 s
figures: varactor.area_um2=15181
SIGNOFF PASS varactor: 4 passed; not applicable: lock, lef, rebuilt, goals, faults
ci: signoff/pending
ci: finished in 5666 s
```
