# Comparator layout

The comparator is drawn by layout/comparator.py from the kit's PCells (library SG13_dev) in KLayout, and `make layout` writes build/gds/comparator.gds. Every finger is a single-gate nmos or pmos PCell. The device table at the top of the script is the only place that holds sizes, and the rows, tracks and straps are derived from it, so a change of width, length or finger count is an edit to that table alone. With COMPARATOR_VARIANT=twin the same script draws the conventional double-tail twin (cells/comparator_twin.sp) into build/gds/comparator_twin.gds, without the control and switching pairs and with the input pair's sources on the first tail.

Each row is drawn as its left half, and the right half is the mirror image about the cell's vertical centre line with every device and net exchanged for its twin (in_p for in_n, stage1_p for stage1_n and so on). The two nets of a pair are therefore loaded alike by construction, and the only places where they differ are the twists at the centre line described in section 2.

The comparator measures 18.56 um by 44.70 um over its wells, and the twin 18.56 um by 40.00 um. The picture below (doc/comparator_layout.png, written by `make layout-plot` from the drawn GDS) shows the comparator with the input pair at the bottom.

![Comparator layout](comparator_layout.png)

## 1 Floorplan

The devices stand in nine rows, each of one kind of transistor and centred on the centre line. The first stage takes rows 1 to 3, the second stage rows 4 and 5, the SR latch rows 6 and 7 and the clock buffers rows 8 and 9. The rows are listed in the following table from the bottom up, with the Metal2 straps that run over each row from bottom to top. A and B stand for the p and n device of a pair, and a dash for a free strap position.

| Row | Kind | Devices | Order of fingers | Straps over the row |
|---|---|---|---|---|
| 1 | nMOS | input pair | poly stripe, ABBA BAAB, poly stripe | stage1_p, -, stage1_n |
| 2 | nMOS | switching pair, first tail | ABBA, tail1 x2, BAAB | vss, tail1 |
| 3 | pMOS | control pair, precharge | ABBA, pre_p, pre_n, BAAB | stage1_p, -, stage1_n, -, vdd |
| 4 | nMOS | neutralisers, reset pair, latch nMOS | kick_p, AB (reset), AB (latch), AB (latch), AB (reset), kick_n | vss, -, latch_p, -, latch_n |
| 5 | pMOS | latch pMOS, second tail | AB, tail2 x2, AB | latch_p, -, latch_n, -, vdd, tail2 |
| 6 | pMOS | SR latch pMOS | srp_p1, srp_p2, srn_p2, srn_p1 | vdd, srp_mid and srn_mid, outp and outn |
| 7 | nMOS | SR latch nMOS | srp_n1, srp_n2, srn_n2, srn_n1 | outp and outn, vss |
| 8 | nMOS | clock buffer nMOS | clk_an, clk_bn, clk_bn, clk_an | vss, ckb, ck |
| 9 | pMOS | clock buffer pMOS | clk_ap, clk_bp, clk_bp, clk_ap | ck, ckb, vdd |

Gates run out in poly to lines in the channel between two rows, and two rows that face one channel share its lines. The channels are listed in the following table. Lines of paired nets are Metal2 over their gate contacts, the others Metal1.

| Channel | Tracks, bottom to top | Serves |
|---|---|---|
| below row 1 | inp, inn | input pair gates |
| rows 1 and 2 | src_p, src_n | input pair sources, switching pair drains |
| rows 2 and 3 | ck, stage1_p, -, stage1_n | first-tail, precharge, switching and control gates |
| rows 3 and 4 | stage1_p, -, stage1_n | reset and neutraliser gates |
| rows 4 and 5 | latch_p, -, latch_n | latch gates of both kinds |
| rows 5 and 6 | ckb | second-tail gates |
| rows 6 and 7 | latch_n and latch_p, outp, outn, outn, outp | SR latch gates of both rows |
| rows 8 and 9 | ckb, clk | clock buffer gates |

A net on more than one track rises on vertical Metal3. The first-stage nodes rise 1.6 um either side of the centre line, the latch nodes over the outer SR latch columns and the SR outputs 1.1 um either side of it. Each vertical lies in one half of the cell and meets its net's half of every track there. The clock ck leaves its buffer on the centre line and forks above the SR latch into two branches 6.0 um either side of it, which reach the ck line between rows 2 and 3 beyond the ends of most paired tracks. ckb drops 2.4 um either side of the centre line from the clock buffer to the second tail. Signal wires are 0.20 um (Metal2 to Metal4) or 0.26 um (Metal1) wide and supply wires 0.38 um, below the widths at which the wide-metal spacing rules apply.

## 2 Matching and twists

The input, switching and control pairs are drawn in common centroid with four fingers a side, ordered ABBA BAAB, which is also its own mirror image with A and B exchanged. The reset and latch pairs have two fingers a side, interleaved ABAB, because a common centroid that is also a mirror image needs four fingers a side, and in a trial drawing that raised each latch node by about 5 fF. Their offset is divided by the first stage's gain. The precharge devices and the kickback neutralisers are single fingers, mirror images of each other. The first and second tails and the clock buffer devices have one finger on each side of the centre line.

The fingers of the left half are turned so that as many neighbours as possible face each other with one net, with the source nodes weighted most, then the latch nodes, while every device keeps as many fingers one way as the other. The right half follows as the mirror image. Neighbours with one net stand 0.25 um apart and others 0.60 um, and a row whose two middle fingers face with different nets is widened by 0.1 um at the centre to leave room for a twist. A row whose poly or strips would meet those of the row below in a shared channel has its two halves moved apart in 50 nm steps until none does. The ends of the input pair carry a poly stripe each at the finger pitch, over field and tied to vss. No device has its drain and source on one net (doc/failures/comparator_neutraliser_junction.md).

The two nets of a pair on neighbouring tracks are twisted at the centre line. Left of it one track holds the p net and the next the n net, and right of it the two are exchanged, so each net spends half its length on each track. At the centre one net steps from one track to the other in Metal2, and the other bridges over the step in Metal4, through Metal3 pads 0.55 um either side of the centre line. The stepping net carries the same Metal3 pads at the mirrored places. The two nets take turns to step, from the bottom of the cell up. The SR outputs are twisted twice on four tracks, once each way round, and each row's gates take the nearer pair, so that each output steps once and bridges once. A free track separates the first-stage and latch nets of a pair, which keeps their coupling to each other down, and the supply straps of rows 3 to 5 stand one track away from them.

The twists are the only parts that are not mirror images. ck was first drawn on the centre line, where it passed over every twist. Its couplings to the two first-stage nodes then differed by 0.03 fF, and the ck couplings alone gave the twin 0.7 mV of systematic offset. With Metal1 gate lines bridged in Metal2 among the twists, the twin still had 2.1 mV at 0.75 V common mode, and 0.2 mV once every paired line was drawn in Metal2.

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

Every figure in this section is from the extracted layout (Magic, capacitance only) at the first-stage sizes of cells/comparator.sp (input pair 17u/0.25u, switching pair 16u/0.2u, precharge 7u/0.13u, first tail 2.2u/0.13u), run on 2026-12-26 on the layout script and schematics committed with this description. Mismatch was off in every run.

### 5.1 Checks

`signoff run signoff/comparator.toml` ended in SIGNOFF PASS. DRC found no error in either cell, LVS matched both, the planted layout fault (tests/faults/comparator_layout_source.patch) was caught by LVS, and the delay rows were met. The layout's area figure is 829.63 um2 for the comparator and 742.40 um2 for the twin. `make rules` found no LU.b or wide-metal spacing violation in either cell. Every device line of build/extracted/comparator.spice and build/extracted/comparator_twin.spice (60 and 44 devices) has as, ad, ps and pd no larger than one diffusion of its drawn finger.

### 5.2 Wiring capacitance

The wiring capacitance of a node is the sum of every capacitor that touches it in the netlist of `signoff extract signoff/comparator.toml comparator comparator_twin`. It is given in the following table for the previous drawing (commit 8f797e4, earlier first-stage sizes), for that drawing redrawn by hand with the sizes above (not kept), and for this drawing, as p / n in fF.

| Node | Previous drawing | Previous drawing, these sizes | This drawing |
|---|---|---|---|
| stage1 | 11.04 / 11.18 | 13.13 / 13.25 | 17.79 / 17.81 |
| latch | 7.65 / 7.38 | 7.67 / 7.37 | 9.50 / 9.49 |
| src | 5.72 / 5.71 | 7.64 / 7.61 | 7.23 / 7.23 |
| in | 3.94 / 3.61 | 3.43 / 3.22 | 4.21 / 4.23 |
| out | 2.87 / 3.09 | 2.86 / 3.09 | 3.53 / 3.52 |
| twin stage1 | 5.50 / 6.06 | 7.24 / 7.68 | 9.48 / 9.54 |

The totals of every pair now agree within 0.7 %, but they are higher than before and miss the goals of 6, 5 and 3 fF. Of the first-stage node, 6.43 fF is its coupling to its twin, which the twisted tracks run beside for the whole width of a row even with a free track between them.

The couplings of the first-stage nodes are given in the following table, each p figure beside the n figure of the mirrored node (stage1_p to inp beside stage1_n to inn). Every pair of figures in the extraction agrees within 5 % or 0.05 fF. The previous drawing had 2.37 / 3.27 fF to vdd, 3.26 / 2.94 fF to vss and 0.26 / 0.04 fF to the other input.

| Other node | stage1_p (fF) | stage1_n (fF) |
|---|---|---|
| vdd | 3.617 | 3.555 |
| vss | 3.802 | 3.879 |
| ck | 0.653 | 0.661 |
| tail1 | 0.407 | 0.429 |
| own source | 1.483 | 1.483 |
| other source | 0.431 | 0.411 |
| own input | 0.273 | 0.303 |
| other input | 0.535 | 0.534 |
| own latch node | 0.059 | 0.060 |
| other latch node | 0.085 | 0.049 |
| its twin | 6.426 | 6.426 |

The couplings of the latch nodes are given in the following table in the same way.

| Other node | latch_p (fF) | latch_n (fF) |
|---|---|---|
| vdd | 1.206 | 1.165 |
| vss | 2.821 | 2.802 |
| ck | 0.154 | 0.154 |
| ckb | 0.339 | 0.342 |
| tail2 | 0.363 | 0.358 |
| own neutraliser drain | 0.314 | 0.315 |
| own SR output | 0.061 | 0.074 |
| other SR output | 0.103 | 0.104 |
| its twin | 3.970 | 3.970 |

The source nodes have 1.452 / 1.430 fF to vss and 1.437 / 1.437 fF to tail1. In the twin the first-stage nodes have 1.608 / 1.595 fF to tail1, 2.003 / 2.012 fF to vdd and 0.268 / 0.265 fF to ck.

### 5.3 Systematic offset

The systematic offset of the comparator is from `signoff sim signoff/mikrosar.toml comparator_offset --corner ss_hot --samples 0 --at vcm=0.5,0.75`. That of the twin is from the same deck on a copy of each run folder with the device under test changed to comparator_twin and the twin's extracted netlist added, run by hand with ngspice. Both are given in the following table. The schematics give -0.01 mV for both cells at both common modes.

| Cell | At 0.5 V (mV) | At 0.75 V (mV) |
|---|---|---|
| comparator | -0.03 | -0.05 |
| twin | 0.28 | 0.11 |

### 5.4 Delay and twin

The delay of the comparator is from `signoff sim signoff/mikrosar.toml comparator_delay --corner CORNER --samples 0` and is given in the following table.

| Corner | Delay (ns) | Limit (ns) |
|---|---|---|
| tt | 1.39 | 1.2 (stretch) |
| ss_hot | 1.95 | 2.1 |
| ss_cold | 2.05 | 2.1 |

The figures of `signoff sim signoff/mikrosar.toml comparator_twin --corner ss_hot --samples 0` are given in the following table.

| Figure | Value |
|---|---|
| comparator delay | 1.951 ns |
| twin delay | 1.984 ns |
| twin margin | 0.033 ns |
| comparator energy | 414.9 fJ |
| twin energy | 289.2 fJ |

No mismatch sample of this drawing was run, nor the offset at other corners, nor the converter benches.
