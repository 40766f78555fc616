# Quadrature divider, schematic against extracted

The divider is the one drawn block. Its layout (`layout/samdip_divq.py`, notes in `doc/notes/divq-layout.md`) is extracted by Magic with capacitance only and simulated in every bench that holds the divider, in both sign-off configurations. The table compares it with its schematic, from which the estimated wire loads have been removed, at each corner of the drawn divider's configuration.

Every figure comes from one run of `DIVQ_FMAX=1 signoff sim signoff/samdip_divq.toml divq --corner CORNER`, with `--schematic` for the schematic column, all made by `make divq-compare` at commit 433bb66 on an 8-core AMD EPYC host. The oscillator that drives the divider, its four buffers, the bias and the feedback divider are schematics in both columns. Devices are nominal.

| Figure | Corner | Schematic | Extracted | Change |
|---|---|---|---|---|
| Quadrature error at `clk_i`, `clk_q` (ps), worst of rising and falling | tt | 0.15 | 0.30 | +0.16 |
| | ss_hot | 0.15 | 0.28 | +0.12 |
| | ff_cold | 0.14 | 0.28 | +0.13 |
| Highest input frequency divided (GHz) | tt | 11.98 | 8.85 | −26% |
| | ss_hot | 10.73 | 7.85 | −27% |
| | ff_cold | 13.45 | 10.15 | −25% |
| Divider current (mA) | tt | 2.336 | 2.338 | +0.1% |
| | ss_hot | 2.505 | 2.469 | −1.4% |
| | ff_cold | 2.088 | 2.133 | +2.2% |
| Differential output swing, I / Q (mV peak) | tt | 651.0 / 651.0 | 636.4 / 637.7 | −2.1% |
| | ss_hot | 765.6 / 765.1 | 740.1 / 741.2 | −3.2% |
| | ff_cold | 530.4 / 530.2 | 527.8 / 529.0 | −0.4% |
| Oscillator frequency driving it (GHz) | tt | 3.1450 | 3.1358 | −0.3% |

The quadrature error row (`quad_spacing_corners`, at most 5 ps) holds with 4.7 ps of margin at every corner. The highest frequency is found by a sine drive at the common mode and swing that the oscillator gives the divider in the same run, through 150 Ω a side, stepped up from 2.8 GHz by 0.8 GHz until it fails and then halved five times (25 MHz). "Divides" means the right ratio within 0.2% with over 0.4 V of differential swing peak to peak. The extracted wiring takes about a quarter off it, which still leaves more than twice the top of the oscillator's range (3.57 GHz at ff_cold).

## Differences and what they needed

- The first layout had a quadrature error of 2.05 ps at tt and 2.97 ps at ss_hot, from wiring that I and Q saw differently. It needed a change of layout, and `doc/notes/divq-layout-quadrature.md` gives its cause and fix.
- The lower highest frequency comes from the wiring on the data and tail nodes (about 23 fF on each data net and 53 fF on each tail node). It needed no change.
- The swing falls by 2 to 3% with the same wiring, and I and Q stay within 1.3 mV of each other. It needed no change.
- The current moves by up to 2.2% between the views while the tail devices keep their size. The extracted tails are split into single fingers with their own drain and source areas and perimeters. No change was made, and the cause was not looked into further.

## Mismatch

With mismatch the divider is held to `quad_spacing` (20 fixed-seed samples at tt, at most 5 ps) in `signoff/samdip.toml`, whose benches simulate the extracted divider too. On the final layout (commit e486228), `signoff sim signoff/samdip.toml divq --corner tt --samples 20` gave a worst of 3.50 ps (sample 19) and values from 0.80 ps. On the first layout (commit 776ba1c) the same command gave 7.32 ps (sample 14). The samples of a drawn and a schematic divider are different draws, because the extraction splits the devices into fingers, each with its own mismatch.
