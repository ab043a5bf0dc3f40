# Comparator layout

The comparator is drawn by layout/comparator.py from the kit's PCells (library SG13_dev) in KLayout, and `make layout` writes build/gds/comparator.gds. Every finger is a single-gate nmos or pmos PCell. The device table at the top of the script is the only place that holds sizes, and the rows, tracks and straps are derived from it, so a change of width, length or finger count is an edit to that table alone. With COMPARATOR_VARIANT=twin the same script draws the conventional double-tail twin (cells/comparator_twin.sp) into build/gds/comparator_twin.gds, without the control and switching pairs and with the input pair's sources on the first tail.

Each row is drawn as its left half, and the right half is the mirror image about the cell's vertical centre line with every device and net exchanged for its twin (in_p for in_n, stage1_p for stage1_n and so on). The two nets of a pair are therefore loaded alike by construction, and the only places where they differ are the twists at the centre line described in section 2.

The comparator measures 18.40 um by 54.14 um over its wells, and the twin 17.00 um by 48.74 um. The picture below (doc/comparator_layout.png, written by `make layout-plot` from the drawn GDS) shows the comparator with the input pair at the bottom.

![Comparator layout](comparator_layout.png)

## 1 Floorplan

The devices stand in eleven rows, each of one kind of transistor and centred on the centre line. The first stage takes rows 1 to 3, the second stage rows 4 to 7, the SR latch rows 8 and 9 and the clock buffers rows 10 and 11. The rows are listed in the following table from the bottom up, with the Metal2 straps that run over each row from bottom to top. A and B stand for the p and n device of a pair, a dash for a free strap position, and two nets joined by "and" share one strap, the first in the left half and the second in the right half.

| Row | Kind | Devices | Order of fingers | Straps over the row |
|---|---|---|---|---|
| 1 | nMOS | input pair | poly stripe, ABBA BAAB, poly stripe | stage1_p, -, -, -, stage1_n |
| 2 | nMOS | switching pair, first tail | ABBA, tail1 x2, BAAB | vss, tail1 |
| 3 | pMOS | control pair, precharge | ABBA, pre_p, pre_n, BAAB | stage1_n, -, -, -, stage1_p, -, -, -, vdd |
| 4 | nMOS | neutralisers, lower row of the reset and latch nMOS quads | kick_p, A (reset), A (latch), B (latch), B (reset), kick_n | vss, -, latch_p and latch_n |
| 5 | nMOS | upper row of the reset and latch nMOS quads | B (reset), B (latch), A (latch), A (reset) | latch_n and latch_p, -, vss |
| 6 | pMOS | lower row of the latch pMOS quad | A, B | tail2, -, latch_p and latch_n |
| 7 | pMOS | upper row of the latch pMOS quad, second tail | tail2, B, A, tail2 | latch_n and latch_p, -, vdd, tail2 |
| 8 | pMOS | SR latch pMOS | srp_p1, srp_p2, srn_p2, srn_p1 | vdd, srp_mid and srn_mid, outp and outn |
| 9 | nMOS | SR latch nMOS | srp_n1, srp_n2, srn_n2, srn_n1 | outp and outn, vss |
| 10 | nMOS | clock buffer nMOS | clk_an, clk_bn, clk_bn, clk_an | vss, ckb, - |
| 11 | pMOS | clock buffer pMOS | clk_ap, clk_bp, clk_bp, clk_ap | ck, ckb, vdd |

Gates run out in poly to lines in the channel between two rows, and two rows that face one channel share its lines. The channels are listed in the following table. Lines of paired nets are Metal2 over their gate contacts, the others Metal1 unless a source or drain lands on them.

| Channel | Tracks, bottom to top | Serves |
|---|---|---|
| below row 1 | inp, inn | input pair gates |
| rows 1 and 2 | src_p, -, src_n | input pair sources, switching pair drains |
| rows 2 and 3 | ck, stage1_p, -, stage1_n | first-tail, precharge, switching and control gates |
| rows 4 and 5 | stage1_p, -, stage1_n, -, -, latch_n, -, latch_p | reset, neutraliser and latch nMOS gates of both rows |
| rows 6 and 7 | latch_n, -, latch_p | latch pMOS gates of both rows |
| rows 7 and 8 | ckb | second-tail gates |
| rows 8 and 9 | latch_n and latch_p, outp, outn, outn, outp | SR latch gates of both rows |
| rows 9 and 10 | -, ck | clock buffer nMOS drains, fork of ck |
| rows 10 and 11 | ckb, clk | clock buffer gates |

A net on more than one track rises on vertical Metal3. The first-stage nodes rise 2.4 um either side of the centre line from row 1 to the channel of rows 4 and 5. Each latch node rises over the outer SR latch column of its own net from that channel to the SR latch gates, and a second vertical 1.1 um from the centre line in the other half is drawn in pieces, each joining a latch strap of row 4 or 6 to the nearest gate line of that node. tail2 rises on the centre line from row 6 to row 7, and the SR outputs 1.1 um either side of it. Each vertical lies in one half of the cell and meets its net's half of every track there.

The clock ck leaves its buffer on the centre line and forks on its own Metal2 track between rows 9 and 10 into two branches 6.0 um either side of it, which reach the ck line between rows 2 and 3 beyond the ends of most paired tracks. ckb drops 2.4 um either side of the centre line from the clock buffer to the second tail. Signal wires are 0.20 um (Metal2 to Metal4) or 0.26 um (Metal1) wide and supply wires 0.38 um, below the widths at which the wide-metal spacing rules apply.

## 2 Matching and twists

The input, switching and control pairs are drawn in common centroid with four fingers a side, ordered ABBA BAAB, which is also its own mirror image with A and B exchanged. The reset pair and both latch pairs have two fingers a side and are drawn as cross-coupled quads over two rows, with one finger of each device in each row. The left half of the lower row holds A and that of the upper row holds B, so the mirror image with A and B exchanged reads A B in the lower row and B A in the upper one. The fingers of a quad stand at the same distance from the centre line in both of its rows. Where the gaps of the two rows differ (rows 6 and 7), the nearer finger is padded on its inner side. The script computes the centroid of every pair drawn in common centroid or as a quad, and stops if the two devices' centroids differ by more than 1 nm in either direction. The precharge devices and the kickback neutralisers are single fingers, mirror images of each other. The first and second tails and the clock buffer devices have one finger on each side of the centre line.

Both rows of a quad turn their gates to the channel between them. The lines there are ordered so that of two aligned fingers the lower row's reaches the lower line and the upper row's the upper line, and their poly never meets. Each quad row holds a latch node in one half only, so the latch straps over rows 4 to 7 carry latch_p in one half and latch_n in the other on one track, without a twist.

The fingers of the left half are turned so that as many neighbours as possible face each other with one net, with the source nodes weighted most, then the latch nodes, while every device keeps as many fingers one way as the other. The right half follows as the mirror image. Neighbours with one net stand 0.25 um apart and others 0.60 um, and a row whose two middle fingers face with different nets is widened by 0.1 um at the centre to leave room for a twist. A row whose poly or strips would meet those of the row below in a shared channel has its two halves moved apart in 50 nm steps until none does. The ends of the input pair carry a poly stripe each at the finger pitch, over field and tied to vss. No device has its drain and source on one net (doc/failures/comparator_neutraliser_junction.md).

The two nets of a pair on neighbouring tracks are twisted at the centre line. Left of it one track holds the p net and the next the n net, and right of it the two are exchanged, so each net spends half its length on each track. At the centre one net steps from one track to the other in Metal2, and the other bridges over the step in Metal4, through Metal3 pads 0.55 um either side of the centre line. The stepping net carries the same Metal3 pads at the mirrored places. The first net of a pair steps at its lowest twists until it has stepped half the pair's whole length, and the other net steps at the rest. With alternate steps, stage1_p stepped 4.0 um and stage1_n 2.4 um, and the two nodes' totals were 0.06 fF apart. The SR outputs are twisted twice on four tracks, once each way round, and each row's gates take the nearer pair, so that each output steps once and bridges once.

The tracks of a pair stand at least one free track apart, and three apart over rows 1 and 3. A strap next to a channel carries, where the floorplan allows, the net of the line beside it (stage1_n over row 3 faces the stage1_n half of the line below), so that the two nets of a pair seldom face each other across a channel's edge. Over row 3 this took 1.2 fF off the coupling between the first-stage nodes. In the channel of rows 4 and 5 the first-stage and latch lines stand two free tracks apart, and latch_n is the latch net that steps there. Their twists face each other at the centre line, and the bridge of one couples to the bridge of the other in Metal4 more than the steps do in Metal2. With one free track between them the twin had 0.32 mV of systematic offset at 0.75 V common mode, and with two free tracks and latch_p stepping -0.28 mV.

The twists are the only parts that are not mirror images, apart from tail2's vertical, which passes between the step and the bridge of the latch pMOS gate lines and takes 0.013 fF more of latch_p than of latch_n. ck was first drawn on the centre line, where it passed over every twist. Its couplings to the two first-stage nodes then differed by 0.03 fF, and the ck couplings alone gave the twin 0.7 mV of systematic offset. With Metal1 gate lines bridged in Metal2 among the twists, the twin still had 2.1 mV at 0.75 V common mode, and 0.2 mV once every paired line was drawn in Metal2. The fork of ck was a Metal4 bar above the SR latch, 0.04 fF nearer one SR output's bridge than the other's. The offset testbench starts the SR latch from its balanced operating point, and the first clock edge tips it towards one side, which then loads one latch node more than the other. Averaging those two couplings alone moved the twin's offset at 0.75 V by 1.0 mV, and the fork was moved to its own Metal2 track. A free track keeps it off the SR latch's vss strap.

## 3 Ties and supplies

Each row ends in a ptap1 (nMOS rows) or a 1 um wide ntap1 (pMOS rows) at both edges of the cell. The furthest N+ area of an nMOS row lies well inside the 20 um of LU.b. Neighbouring pMOS rows share one n-well, and the buried layer that the ntap1 PCell draws is joined between their ties (NBL.b). Each supply rises on Metal3 over both tie columns, the two trunks of a supply are joined by a Metal2 bar at the foot of the cell (vss) or at its head (vdd), and every supply strap runs from one trunk to the other.

## 4 Ports

Every port is labelled on metal in the top cell, and so are the inner nets stage1_p, stage1_n, latch_p and latch_n that the converter testbench sets initial conditions on. Their layers are listed in the following table.

| Net | Label on |
|---|---|
| vdd, vss | Metal3 trunk at the left edge |
| stage1_p, stage1_n, latch_p, latch_n, outp, outn | Metal3 vertical |
| inp, inn | Metal2 gate line under the input pair |
| clk | Metal1 gate line between the clock rows |

## 5 Results

Every figure in this section is from the extracted layout (Magic, capacitance only) at the sizes of cells/comparator.sp, run on 2026-12-26 at commit 38538dd, with nominal devices unless a sample count is given. The first drawing, which stood in ten rows with Metal3 trunks over the whole height (commit 6b489ef), is given beside it where it was measured.

### 5.1 Checks

`signoff run signoff/comparator.toml` ended in SIGNOFF PASS. DRC found no error in either cell, LVS matched both, the planted layout fault (tests/faults/comparator_layout_source.patch) was caught by LVS, and the delay rows were met. The layout's area figure is 996.18 um2 for the comparator and 828.58 um2 for the twin, against 986 um2 for the first drawing. `make rules` found no LU.b or wide-metal spacing violation in either cell. Every device line of build/extracted/comparator.spice and build/extracted/comparator_twin.spice (60 and 44 devices) has as, ad, ps and pd no larger than one diffusion of its drawn finger, and none has its drain and source on one net (doc/failures/comparator_neutraliser_junction.md).

### 5.2 Wiring capacitance

The wiring capacitance of a node is the sum of every capacitor that touches it in the netlist of `signoff extract signoff/comparator.toml comparator comparator_twin`. It is given in the following table as p / n in fF, against the aims that the delay and noise budget set for this drawing.

| Node | First drawing | This drawing | Aim |
|---|---|---|---|
| stage1 | 16.77 / 17.09 | 16.53 / 16.53 | 6 |
| latch | 15.74 / 15.92 | 8.92 / 8.92 | 5 |
| src | 11.57 / 11.99 | 7.13 / 7.11 | 3 |
| in | not taken | 4.41 / 4.43 | none |
| out | not taken | 3.49 / 3.50 | none |
| twin stage1 | none | 9.79 / 9.80 | none |

The aims are missed, and the figures are listed in signoff/pending. Each gate that a node drives brings about 0.25 fF of poly and contact stack to the substrate, and each drain strip 0.2 to 0.3 fF, before any wire is drawn, and each first-stage node has 20 such pins after the resizing for noise (doc/comparator_attempts.md, section 5). The twist that balances a pair keeps its two nets side by side over the row, so each first-stage node couples 4.37 fF to its twin. The source nodes couple 1.79 fF to their own first-stage node and 1.44 fF to tail1, the nets on the other sides of the input and switching fingers. The delay row holds with this wiring (section 5.4), and the capacitance on the first-stage nodes lengthens the integration, which lowers the noise estimate.

The totals of every pair agree within 0.5 %, and every pair of mirrored couplings within 5 % or 0.05 fF. The couplings of the first-stage nodes are given in the following table, each p figure beside the n figure of the mirrored node (stage1_p to inp beside stage1_n to inn).

| Other node | stage1_p (fF) | stage1_n (fF) |
|---|---|---|
| vdd | 3.353 | 3.440 |
| vss | 3.712 | 3.681 |
| ck | 0.663 | 0.653 |
| tail1 | 0.446 | 0.424 |
| own source | 1.790 | 1.790 |
| other source | 0.464 | 0.446 |
| own input | 0.327 | 0.349 |
| other input | 0.562 | 0.557 |
| own latch node | 0.640 | 0.624 |
| other latch node | 0.178 | 0.173 |
| its twin | 4.367 | 4.367 |

The couplings of the latch nodes are given in the following table in the same way. ckb couples 0.34 fF into each latch node, against 1.4 to 1.5 fF in the first drawing.

| Other node | latch_p (fF) | latch_n (fF) |
|---|---|---|
| vdd | 1.155 | 1.120 |
| vss | 2.411 | 2.460 |
| ck | 0.127 | 0.127 |
| ckb | 0.339 | 0.339 |
| tail2 | 0.600 | 0.587 |
| own first-stage node | 0.640 | 0.624 |
| other first-stage node | 0.173 | 0.178 |
| own neutraliser drain | 0.325 | 0.325 |
| own SR output | 0.066 | 0.079 |
| other SR output | 0.101 | 0.101 |
| its twin | 2.926 | 2.926 |

The source nodes have 1.716 / 1.684 fF to vss, 1.436 fF each to tail1 and 1.340 fF to each other. In the twin the first-stage nodes have 1.946 / 1.928 fF to tail1, 1.934 / 1.929 fF to vdd, 0.264 fF each to ck and 1.718 fF to each other.

### 5.3 Systematic offset

The systematic offset of the comparator is from `signoff sim signoff/mikrosar.toml comparator_offset --corner ss_hot --samples 0 --at vcm=0.5,0.75`. That of the twin is from the same deck on a copy of each run folder with the device under test changed to comparator_twin and the twin's extracted netlist added, run by hand with ngspice. The bisection resolves 0.02 mV. Both are given in the following table, beside 0.11 / 0.46 mV at tt and 0.07 / 0.87 mV at ss_hot for the first drawing.

| Cell | At 0.5 V (mV) | At 0.75 V (mV) |
|---|---|---|
| comparator | -0.03 | -0.13 |
| twin | -0.03 | 0.03 |

An earlier mirror-image drawing with ck on the centre line over every twist coupled ck 0.03 fF differently into the two first-stage nodes, which alone gave the twin 0.7 mV of systematic offset. A fork of ck in Metal4 coupled 0.04 fF more into one SR output than the other and moved the twin's offset by 1.0 mV, because the testbench starts the SR latch balanced and its first decision tips it. ck therefore forks on a Metal2 track of its own.

### 5.4 Delay and twin

The delay of the comparator is from `signoff sim signoff/mikrosar.toml comparator_delay --corner tt,ss_hot,ss_cold,ff_cold --samples 0` and is given in the following table.

| Corner | Delay (ns) | First drawing (ns) | Limit (ns) |
|---|---|---|---|
| tt | 1.357 | 1.717 | 1.2 (stretch) |
| ss_hot | 1.930 | 2.422 | 2.1 (own row), 2.5 |
| ss_cold | 1.995 | 2.341 | 2.1 (own row), 2.5 |
| ff_cold | 1.139 | not run | none |

The figures of `signoff sim signoff/mikrosar.toml comparator_twin --corner ss_hot,ss_cold --samples 0`, both cells drawn by this script and simulated from their own extractions, are given in the following table.

| Figure | ss_hot | ss_cold |
|---|---|---|
| comparator delay | 1.930 ns | 1.995 ns |
| twin delay | 1.915 ns | 1.867 ns |
| twin margin | -0.016 ns | -0.128 ns |
| comparator energy a decision | 422.6 fJ | 391.8 fJ |
| twin energy a decision | 310.5 fJ | 303.8 fJ |

The comparator trails its twin by 16 ps at ss_hot and 128 ps at ss_cold. Its control and switching pairs add their gates and drains to the first-stage and source nodes, which the twin does not carry.
