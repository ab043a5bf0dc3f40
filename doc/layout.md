# Comparator layout

The comparator is drawn by layout/comparator.py from the kit's PCells (library SG13_dev) in KLayout, and `make layout` writes build/gds/comparator.gds. Every finger is a single-gate nmos or pmos PCell. The device table at the top of the script is the only place that holds sizes, and the rows, tracks and straps are derived from it, so a change of width, length or finger count is an edit to that table alone. Pairs drawn in common centroid need an even finger count per device. With COMPARATOR_VARIANT=twin the same script draws the conventional double-tail twin (cells/comparator_twin.sp) into build/gds/comparator_twin.gds, without the control and switching pairs and with the input pair's sources on the first tail.

The comparator measures 20.80 um by 38.85 um over its wells, and the twin 19.40 um by 33.39 um. The picture below (doc/comparator_layout.png, written by layout/plot.py) shows the comparator with the input pair at the bottom.

![Comparator layout](comparator_layout.png)

## 1 Floorplan

The devices stand in ten rows, each of one kind of transistor and centred on the cell's vertical centre line. The first stage takes rows 1 to 3, the second stage rows 4 to 6, the SR latch rows 7 and 8 and the clock buffer rows 9 and 10. The rows are listed in the following table from the bottom up, with the Metal2 straps that run over each row from bottom to top.

| Row | Kind | Devices | Order of fingers | Straps over the row |
|---|---|---|---|---|
| 1 | nMOS | input pair | poly stripe, ABBA BAAB, poly stripe | stage1_p, stage1_n |
| 2 | nMOS | switching pair, first tail | ABBA, tail1 x2, BAAB | vss, tail1 |
| 3 | pMOS | control pair, precharge | AB, pre_p, pre_n, BA | stage1_p, vdd, stage1_n |
| 4 | nMOS | reset pair, neutralisers | kick_p, ABBA, kick_n | latch_p, vss, latch_n |
| 5 | nMOS | latch nMOS | ABBA | latch_n, vss, latch_p |
| 6 | pMOS | second tail, latch pMOS | tail2 x2, ABBA | vdd and latch_p, tail2, latch_n |
| 7 | pMOS | SR latch pMOS | srp_p1, srp_p2, srn_p2, srn_p1 | vdd, srp_mid and srn_mid, outp, outn |
| 8 | nMOS | SR latch nMOS | srp_n1, srp_n2, srn_n2, srn_n1 | vss, outn, outp |
| 9 | nMOS | clock buffer nMOS | clk_bn, clk_an | vss, ck, ckb |
| 10 | pMOS | clock buffer pMOS | clk_bp, clk_ap | ck, ckb, vdd |

Gates run out in poly to Metal1 lines in the channel between two rows. Two rows that face one channel share its lines, so one pair of stage1 lines serves the switching, first-tail, control and precharge gates, and one pair of latch lines serves both latch pairs. A row whose poly or strips would cross those of the other row in a shared channel is moved sideways in 50 nm steps until none does. The channels are listed in the following table.

| Channel | Tracks, bottom to top | Serves |
|---|---|---|
| below row 1 | inp, inn | input pair gates |
| rows 1 and 2 | src_p, src_n (Metal2, in the middle of the channel) | input pair sources, switching pair drains |
| rows 2 and 3 | stage1_p, ck, stage1_n | switching, first-tail, control and precharge gates |
| rows 3 and 4 | stage1_n, stage1_p | reset and neutraliser gates |
| rows 5 and 6 | latch_n, latch_p | latch gates of both kinds |
| rows 6 and 7 | ckb | second-tail gates |
| rows 7 and 8 | latch_n, outn, outp, latch_p, side by side | SR latch gates of both rows |
| rows 9 and 10 | ckb, clk | clock buffer gates |

A net on more than one track rises on one vertical Metal3 wire. The first-stage nodes rise 1.6 um either side of the centre line, the latch nodes over the outer SR latch columns and outp and outn over the inner ones. The clock ck runs down the centre line from the clock rows to the first stage, so that it couples alike into both sides, and ckb rises 1.5 um from the left edge, clear of the latch. Every wire spans only the pins that it joins and its vertical. Signal wires are 0.20 um (Metal2, Metal3) or 0.26 um (Metal1) wide and supply wires 0.38 um, below the widths at which the wide-metal spacing rules apply.

## 2 Matching

Every matched pair is drawn in common centroid. The input and switching pairs have four fingers a side, ordered ABBA BAAB, and the switching pair is split at the centre line by the first tail. The control, reset and latch pairs of both kinds have two fingers a side, ordered ABBA, the control pair split by the precharge devices. The precharge devices and the kickback neutralisers are single fingers drawn as mirror images of each other about the centre line.

Each finger is turned so that as many neighbours as possible face each other with one net, with the source nodes weighted most, then the latch nodes, while every device keeps as many fingers one way as the other. Neighbours with one net stand 0.25 um apart and others 0.60 um. The ends of the input pair carry a poly stripe each at the finger pitch, over field and tied to vss, in place of dummy transistors. No device has its drain and source on one net, since the extraction would then take the node's whole Metal1 as its junction (doc/failures/comparator_neutraliser_junction.md). Each neutraliser has a drain node of its own (kd_p, kd_n) with no strap.

A decision at 1 mV depends on the two first-stage nodes being loaded alike to about 0.1 fF, to ground and to every node that moves, and not on equal totals alone. The clock devices therefore stand in rows of their own, ck runs on the centre line, the source straps lie in the middle of their channel and the control row's straps lie symmetrically about its vdd strap. The stacking order of the first-stage wires was chosen among candidates by the first-stage imbalance of the extracted cell at ss_hot with the mismatch-free models, at 0.5 V and 0.75 V common mode, in hand runs of the comparator_delay deck.

## 3 Ties and supplies

Each row ends in a ptap1 (nMOS rows) or a 1 um wide ntap1 (pMOS rows) at both edges of the cell. The furthest N+ area of an nMOS row is about 9.4 um from a tie, inside the 20 um of LU.b. Neighbouring pMOS rows share one n-well, and the buried layer that the ntap1 PCell draws is joined between their ties (NBL.b). Each supply rises on Metal3 over both tie columns, and the two trunks of a supply are joined by a Metal2 bar at the foot of the cell (vss) or at its head (vdd). A supply strap runs from its pins to the nearer trunk only.

## 4 Ports

Every port is labelled on metal in the top cell, and so are the inner nets stage1_p, stage1_n, latch_p and latch_n that the converter testbench sets initial conditions on. Their layers are listed in the following table.

| Net | Label on |
|---|---|
| vdd, vss | Metal3 trunk at the left edge |
| stage1_p, stage1_n, latch_p, latch_n, outp, outn | Metal3 vertical |
| inp, inn | Metal1 gate line under the input pair |
| clk | Metal1 gate line between the clock rows |

## 5 Results

The checks below come from `signoff run signoff/comparator.toml` on 2026-12-26 at commit 60dc7b5, which judges both cells and ended in SIGNOFF PASS. DRC found no error in either cell, LVS matched both, the planted layout fault (tests/faults/comparator_layout_source.patch) was caught by LVS, and the extracted comparator met the delay row with 1.94 ns at ss_hot and 1.83 ns at ss_cold. The layout's area figure is 808 um2 for the comparator and 648 um2 for the twin. `make rules` found no LU.b or wide-metal spacing violation in either cell. Every device line of the extracted netlists of both cells has junctions (as, ad, ps, pd) no larger than one diffusion of its drawn finger.

The wiring capacitance of each node is the sum of every capacitor that touches it in the extracted netlist (`signoff extract signoff/comparator.toml comparator`, capacitance only), to any other node. It is given in the following table for the previous drawing (commit 6b489ef, with the neutralisers of that time) and for this one.

| Node | Previous drawing (fF) | This drawing (fF) |
|---|---|---|
| stage1_p | 16.77 | 11.04 |
| stage1_n | 17.09 | 11.18 |
| latch_p | 15.74 | 7.65 |
| latch_n | 15.92 | 7.38 |
| src_p | 11.57 | 5.72 |
| src_n | 11.99 | 5.71 |
| ckb to latch_p | 1.50 | 0.01 |
| ckb to latch_n | 1.42 | 0.05 |

About 4.5 fF of each first-stage node lies in the devices' own contacts and strips before any wire is drawn. An extraction of single isolated fingers with their gate contacts (Magic, the kit's technology, same date) gave each switching-pair gate connection 0.25 fF to substrate and 0.04 fF to each strip of its finger, and each drain strip of the input pair 0.09 fF to substrate and 0.10 fF to its source. The first-stage node has seventeen such pins.

The delay of the extracted comparator at each corner is given in the following table, from `signoff sim signoff/mikrosar.toml comparator_delay --corner CORNER --samples 0` on the same commit and date. The previous drawing's figures are from the layout description of 2026-12-25.

| Corner | Delay, extracted (ns) | Previous drawing, extracted (ns) | Limit (ns) |
|---|---|---|---|
| tt | 1.42 | 1.72 | 1.2 (stretch) |
| ss_hot | 1.95 | 2.42 | 2.5 |
| ss_cold | 1.84 | 2.34 | 2.5 |

The systematic offset of the extracted comparator with the mismatch-free models is given in the following table, from `signoff sim signoff/mikrosar.toml comparator_offset --corner CORNER --samples 0 --at vcm=0.5,0.75` on the same commit and date. The schematic gave -0.01 mV at ss_hot at both common modes. The previous drawing's figures are from its layout description.

| Corner | At 0.5 V (mV) | At 0.75 V (mV) | Previous drawing, 0.5 V / 0.75 V (mV) |
|---|---|---|---|
| tt | -0.01 | -0.48 | 0.11 / 0.46 |
| ss_hot | -0.03 | -0.71 | 0.07 / 0.87 |
| ss_cold | 0.05 | -0.50 | not run |

The twin is judged by DRC and LVS only. No bench simulates its layout yet, and no mismatch sample of the new drawing was run.
