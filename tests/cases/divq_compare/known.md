# Quadrature divider, schematic against extracted

Each column is one run of `DIVQ_FMAX=1 signoff sim signoff/samdip_divq.toml divq --corner CORNER`,
with `--schematic` for the schematic, made by `make divq-compare` on testhost.
The change is extracted less schematic.

## tt

| Figure | Schematic | Extracted | Change |
|---|---|---|---|
| quad_error_ps | 0.15331 | 1.20000 | +1.04669 |
| quad_rise_ps | 0.075207 | -1.200000 | -1.275207 |
| quad_fall_ps | -0.020493 | 0.500000 | +0.520493 |
| fmax_ghz | 5.425 | 4.875 | -0.550 (-10.1%) |
| divq_ma | 2.336 | 2.400 | +0.064 (+2.7%) |
| swing_i_mv | 649.0 | 600.0 | -49.0 (-7.6%) |
| swing_q_mv | 649.1 | 610.5 | -38.6 (-5.9%) |
| f_clock_ghz | 3.1430 | 3.1430 | +0.0000 (+0.0%) |
| cpu_s | 76.0 | 90.0 | +14.0 (+18.4%) |
| fmax_cpu_s | 210.4 | 250.0 | +39.6 (+18.8%) |

## ss_hot

| Figure | Schematic | Extracted | Change |
|---|---|---|---|
| quad_error_ps | 0.15331 | not run |  |
| quad_rise_ps | 0.075207 | not run |  |
| quad_fall_ps | -0.020493 | not run |  |
| fmax_ghz | 5.425 | not run |  |
| divq_ma | 2.336 | not run |  |
| swing_i_mv | 649.0 | not run |  |
| swing_q_mv | 649.1 | not run |  |
| f_clock_ghz | 3.1430 | not run |  |
| cpu_s | 76.0 | not run |  |
| fmax_cpu_s | 210.4 | not run |  |
