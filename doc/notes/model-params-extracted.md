# Corner parameters with the extracted divider

The logic bench runs on `tests/cases/model/tt.params`, `ss_hot.params` and `ff_cold.params`, which `make model-params` writes from the model bench at each corner. The committed files come from the schematic divider. We regenerated them with the extracted divider (`make model-params` at 45a9f08, 51 minutes of wall time and 4315 s of CPU on the 8-core AMD EPYC host). They equal the parameters of the clean-clone CI run at 365110a to the digit. Against the committed files, every band point is 0.18 to 0.29% lower, `static_offset_s` is 0.3 to 0.6 ps larger and `cvar_f` moves by under 1%.

On the new files the logic bench fails 6 of its checks (`benches/logic.sh`, 43 cases).

- `cold_tt`. BAND keeps band 6, which is 0.14 of a band step below 3.2 GHz at the mid preset, where band 5 is the right one. The case then locks, with 0.8 ps of worst phase error in TRACK.
- `cal_fail_band`. With every band moved 300 MHz above its place, BAND no longer ends in FAIL, so KCAL runs and STATUS does not show `cal_fail` (five checks).

Both are the logic's calibration at the true corner parameters, not the bench, so the new files are not committed yet and the logic bench still runs on the schematic divider's. The two misses stand on the pending list (`model_params_extracted`) until BAND's choice near a band edge and its failure test are looked at.
