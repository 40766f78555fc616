# Quadrature divider layout

The divider is drawn by hand-placed rectangles in one gdstk script. The master latch takes the left half and the slave the right, as mirror images about the centre line, so I and Q see the same device order, the same wiring and the same neighbours. The two halves differ only where the quadrature twist needs it: the data nets ip, in, qp and qn each run as one full-width met2 track above the data pairs, and each device drops onto its own net's track.

## Floorplan

From the bottom up:

- The two 14 x 14 um coupling MIMs, mirrored, with their bottom-plate contacts facing the centre. The two 59 kOhm gate resistors stand between them.
- The tails, two rows of 23 fingers a latch, with the 4 um mirror diode between the halves in the first row. The 10 x 10 um MIMs on ib and vclk lie over the tails, with their plates on vss as a shield.
- The clock switches of each latch in one lvt row, ordered ABBAABBA. The two clock buses run over the middle of both rows.
- The data and hold pairs, each ABBA on its own diffusion.
- The four loads in one common-centroid row, master outside and slave inside, between two dummy resistors. The bias ladder lies to its left and the header with its ntap and the mirror switch to its right, under the vdd rail.

Every transistor row has a dummy at each end on its own diffusion, with gate, source and drain on vss. A ptap rail on met1 runs between each pair of rows, and met1 spines at both sides join the rails to vss. Vertical connections are met3 risers. Met2 carries the tracks along the rows and the buses.

## Figures

From the extracted layout, capacitance only, by `signoff run signoff/samdip_divq.toml --only drc,lvs,pex`:

| Figure | Value |
|---|---|
| Area | 2322 um2 (41.45 x 56.03 um) |
| Wiring capacitance, all nets | 334 fF |
| ckpg, ckng | 40.1, 40.0 fF |
| ip, in, qp, qn | 16.2, 16.0, 15.9, 16.6 fF |
| tm, ts (tail nodes) | 53.5, 53.4 fF |
| tmt, tst | 12.2, 12.2 fF |
| tmh, tsh | 10.3, 10.3 fF |

The tail nodes carry more than the schematic's old 2 fF estimate, because each tail's drain track runs 15 um under the vss plate of the MIM above it. Both latches carry the same load. The divider's bench has not yet been run on this extraction.

## Rules met on the way

- The kit's KLayout deck accepts a via2 under capm, but Magic's full rules (capm.8 with via2.4) do not. The vss plates of the tail MIMs are therefore tied down between the capm and the plate's own via3 column.
- Two rows of nfets 0.5 um apart leave their nsdm 0.25 um apart, under the 0.38 um spacing. One nsdm now covers both rows.
- A tap's licons need 0.08 um of li on two adjacent edges (li.5). The licons in the tap rails stand 0.12 um inside the tap for that reason.
