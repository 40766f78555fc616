# Quadrature divider layout

The divider is drawn by hand-placed rectangles in one gdstk script. The master latch takes the left half and the slave the right, as mirror images about the centre line, so I and Q see the same device order, the same wiring and the same neighbours. The mirror renames the slave's nets into the master's (qn to ip, qp to in, ip to qp, in to qn, ckng and ckpg exchanged). On the data nets that renaming is a 4-cycle, so wiring that crosses the centre is drawn to meet the symmetry rules below rather than by mirroring alone.

## Floorplan

From the bottom up:

- The two 14 x 14 um coupling MIMs, mirrored, with their bottom-plate contacts facing the centre. The two 59 kOhm gate resistors stand between them.
- The tails, two rows of 23 fingers a latch, with the 4 um mirror diode between the halves in the first row. The 10 x 10 um MIMs on ib and vclk lie over the tails, with their plates on vss as a shield.
- The clock switches of each latch in one lvt row, ordered ABBAABBA. The two clock buses run over the middle of both rows and cross at the centre.
- The data and hold pairs. Each pair is ABBA on two mirrored diffusions with a dummy between them, so all four drains sit at a diffusion end beside a dummy.
- The data bus, four met2 tracks between five vss tracks, tied to vss at both ends.
- The four loads in one common-centroid row, master outside and slave inside, between two dummy resistors, with vdd on li1 and met1 between every two resistors. The bias ladder lies to its left and the header with its ntap and the mirror switch to its right, under the vdd rail.

Every transistor row has a dummy at each end on its own diffusion, with gate, source and drain on vss. A ptap rail on met1 runs between each pair of rows, and met1 spines at both sides join the rails to vss. Vertical connections are met3 risers. Met2 carries the tracks along the rows and the buses.

## Symmetry rules

The capacitance matrix must not change when the data nets are renamed qn to ip to qp to in, with tst and tmt, tsh and tmh, ts and tm, ckng and ckpg exchanged. In practice that means equal ground capacitance on the four data nets, equal coupling between neighbours of the cycle (ip-qp, qp-in, in-qn, qn-ip), equal ip-in and qp-qn, and every coupling of a slave node equal to that of its image in the master. We check it on the extracted netlist by summing the capacitors of each pair of nets and comparing every pair with its images.

- A data track sees only vss on either side, and every riser and every load strap spans the whole bus, so the height of a track does not matter.
- Each latch has its track clock on the lower clock bus and its hold clock on the upper one. The buses cross at the centre as mirror images, ckpg jogging on met2 and ckng on met1, and both clock risers land on the lower bus.
- Inside a latch, p and n must see the same wiring, since the cycle applied twice exchanges them. The pair's tail tracks share the middle height between the qn and qp tracks, each tail riser stands between the p and n risers of its row, and every riser spans both gate bars.
- Anything drawn once at the centre is drawn alike on both sides or under all four loads: ib rises on both sides of the centre, and its track to the mirror switch passes under all four loads.

## Figures

From the extracted layout, capacitance only, by `signoff run signoff/samdip_divq.toml --only drc,lvs,pex`. The net figures are the sums of every extracted capacitor on the net.

| Figure | Value |
|---|---|
| Area | 2405 um2 (41.45 x 58.03 um) |
| Wiring capacitance, all nets | 374 fF |
| ckpg, ckng | 40.4, 40.5 fF |
| ip, in, qp, qn | 22.6, 22.5, 22.6, 22.6 fF |
| tm, ts (tail nodes) | 53.5, 53.5 fF |
| tmt, tst | 13.6, 13.6 fF |
| tmh, tsh | 11.4, 11.4 fF |

The data nets carry about 6 fF more than in the first layout, mostly from the shields.

From the divq bench on the extraction, `signoff sim signoff/samdip_divq.toml divq --corner CORNER --out build/sim/NAME`, nominal devices:

| Corner | quad_error_ps | rise, fall | quad_divq_ps | swing_i, swing_q | divq_ma |
|---|---|---|---|---|---|
| tt | 0.30 | 0.24, 0.23 | 0.22 | 636.4, 637.7 mV | 2.338 |
| ss_hot | 0.28 | 0.24, 0.23 | 0.19 | 740.1, 741.2 mV | 2.469 |

The schematic gives 0.15 ps, 0.04 ps and 651.0 mV on both outputs at tt, with `--schematic` on the same command.

## What moved the error

Each step was run at tt on the extraction with the command above.

| Layout | quad_error_ps | quad_divq_ps | swing_i, swing_q |
|---|---|---|---|
| First layout | 2.05 | 1.29 | 634.1, 645.7 mV |
| Shielded data bus, clock crossover, pair drains at the diffusion ends | 0.98 | 0.52 | 637.3, 640.0 mV |
| Dummy between the two diffusions of each pair | 0.79 | 0.66 | 636.6, 639.2 mV |
| Shared tail track, riser order and span, vdd on met1 between the loads | 0.39 | 0.27 | 636.1, 638.0 mV |
| vdd on li1 as well between the loads | 0.30 | 0.22 | 636.4, 637.7 mV |

The shields and the clock crossover removed most of the offset. The third step took out the difference between p and n inside each latch, which the cycle turns into a difference between I and Q. We also tried the data tracks in the reverse order. It halved the spread of their ground capacitance but gave 0.33 ps at tt, so we kept the order ip, qp, in, qn from the bottom.

## What is left

The largest remaining differences in the extracted pairs are 0.4 fF in the ground capacitance of the data nets (qn lowest, qp highest), 0.4 fF among the neighbour couplings of the cycle (ip-qn highest, ip-qp lowest) and 0.2 fF in their coupling to ib (ip and qp higher). About 0.15 fF of the neighbour coupling comes from the poly bodies of neighbouring loads, which the vdd strips do not screen. The master's tail sees the ib MIM and the slave's the vclk MIM, so tm and ts differ in what they couple to but not in their total, and both plates are held by 0.2 pF.

## Rules met on the way

- The kit's KLayout deck accepts a via2 under capm, but Magic's full rules (capm.8 with via2.4) do not. The vss plates of the tail MIMs are therefore tied down between the capm and the plate's own via3 column.
- Two rows of nfets 0.5 um apart leave their nsdm 0.25 um apart, under the 0.38 um spacing. One nsdm now covers both rows.
- A tap's licons need 0.08 um of li on two adjacent edges (li.5). The licons in the tap rails stand 0.12 um inside the tap for that reason.
- A via1 at the end of a met2 track needs 0.085 um of met2 beyond it in the track's direction (m2.5), so the crossover's tracks stop 0.33 um from the centre.
