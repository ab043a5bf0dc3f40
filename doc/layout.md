# Comparator layout

The comparator is drawn by layout/comparator.py from the kit's PCells (library SG13_dev) in KLayout, and `make layout` writes build/gds/comparator.gds. Every finger is a single-gate nmos or pmos PCell, so a change of width, length or finger count is an edit to the device table at the top of the script. Every position is computed from the PCells' active areas. The cell measures 20.85 um by 47.27 um (986 um2), and the picture below (doc/comparator_layout.png, written by layout/plot.py) shows it with the first stage at the bottom.

![Comparator layout](comparator_layout.png)

## 1 Floorplan

The devices stand in ten rows. Each row holds one kind of transistor, centred on the cell's vertical centre line, with a tie column at each edge of the cell. The rows are listed in the following table from the bottom up.

| Row | Devices | Order of fingers |
|---|---|---|
| 1 | switching pair, first-stage tail | sw ABBA, tail1 x2, sw BAAB |
| 2 | input pair with two dummies | D ABBA BAAB D |
| 3 | reset pair, kickback neutralisers | rst AB, kick_p, kick_n, rst AB |
| 4 | clock buffer nMOS | clk_an, clk_bn |
| 5 | clock buffer pMOS | clk_ap, clk_bp |
| 6 | control pair, precharge | ctl AB, pre_p, pre_n, ctl AB |
| 7 | latch pMOS, second-stage tail | lat AB, tail2 x2, lat AB |
| 8 | latch nMOS | lat AB AB |
| 9 | SR latch nMOS | srp_n1, srp_n2, srn_n2, srn_n1 |
| 10 | SR latch pMOS | srp_p1, srp_p2, srn_p2, srn_p1 |

Sources and drains reach Metal2 straps that run along the row over the fingers. Gates run down in poly to Metal1 lines under the row. Nets that appear in more than one row rise on vertical Metal3 trunks, which are placed as near the centre line as the trunks already placed allow. The clock ck has its trunk on the centre line. Supplies have a Metal3 trunk at each edge of the cell, and every supply strap and line runs from one edge to the other.

## 2 Matching

The input pair is a common-centroid quad (ABBA BAAB) of four 2 um fingers a side, with a dummy finger at each end whose gate, source and drain are tied to vss. The switching pair is a common-centroid quad of four 2.5 um fingers, split at the centre line by the tail. The control, reset and latch pairs are interdigitated (ABAB), two fingers a side.

Every finger right of the centre line is mirrored, so the right half of the cell is the mirror image of the left with the two sides of the circuit exchanged. Each device of a pair therefore has half of its fingers in each orientation, and the single-finger precharge and kickback devices are mirror images of each other. The wires of a pair run the same length in every row and are stacked as mirror images about the middle of the row's stack, with a supply wire or a single unpaired net between them. The strips and gates of a paired net cross the whole stack, so both nets of a pair cross the same wires. The net of a pair that lies nearer the fingers picks up more capacitance than its twin, so the stacks turn over from one row to the next. The straps are centred on the tallest finger of their row.

## 3 Ties

Each row ends in a ptap1 (nMOS rows) or a 1 um ntap1 (pMOS rows) at both edges of the cell, tied to the supply strap of the row. The furthest N+ area of an nMOS row is about 9.4 um from a tie, well inside the 20 um of LU.b. The pMOS rows share one n-well per group of neighbouring rows, and the buried layer that the ntap1 PCell draws is joined between neighbouring ties (NBL.b).

## 4 Ports

Every port is labelled on metal in the top cell, and so are the inner nets stage1_p, stage1_n, latch_p and latch_n that the converter testbench sets initial conditions on. Their layers are listed in the following table.

| Net | Label on |
|---|---|
| vdd, vss | Metal3 trunk at the left edge |
| clk, outp, outn, stage1_p, stage1_n, latch_p, latch_n | Metal3 trunk |
| inp, inn | Metal1 gate line under the input pair |

## 5 Results

The checks and figures below come from `signoff run signoff/comparator.toml` and from `signoff sim signoff/mikrosar.toml comparator_delay --corner CORNER --samples 0`, run on 2026-12-25 on the extracted layout (capacitance only), and with `--schematic` on the schematic, which no longer carries estimated wire loads. DRC found no error, LVS matched and the planted layout fault was caught. The delay at each corner is given in the following table.

| Corner | Delay, extracted (ns) | Delay, schematic (ns) | Limit (ns) |
|---|---|---|---|
| tt | 1.72 | 1.19 | 1.2 (stretch) |
| ss_hot | 2.42 | 1.63 | 2.5 |
| ss_cold | 2.34 | 1.46 | 2.5 |

The wiring adds about 17 fF to each first-stage node, 16 fF to each latch node and 6 fF to each output, against the 1 fF that the schematic estimated before the layout. The offset of the extracted layout is given in the following table, from `signoff sim signoff/mikrosar.toml comparator_offset --corner CORNER --at vcm=0.5,0.75`, with the mismatch-free models (`--samples 0`) for the systematic part and over 20 mismatch samples (`--samples 20`) for the sigma.

| Corner | Systematic at 0.5 V (mV) | Systematic at 0.75 V (mV) | Sigma at 0.5 V (mV) | Sigma at 0.75 V (mV) |
|---|---|---|---|---|
| tt | 0.11 | 0.46 | not run | not run |
| ss_hot | 0.07 | 0.87 | 3.44 | 4.12 |

At tt, `signoff sim signoff/mikrosar.toml converter --corner tt --samples 0` on the extracted comparator gives 0.42 LSB of INL over the eight DC codes, 9.0 % gain error and 27.8 uW of analog power. No other corner of the converter was run on the extracted comparator.
